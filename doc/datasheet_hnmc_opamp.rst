.. Written by laz-nester views hnmc_opamp from the sign-off run named below.

===========================================================
hnmc_opamp: 1.2 V four-stage class-AB operational amplifier
===========================================================

hnmc_opamp is a four-stage operational amplifier for IHP SG13G2 at 1.2 V, built from low-voltage devices without stacked cascodes. Its stages are compensated by hybrid nested Miller capacitors, and its class-AB output stage is biased by a feedback loop that holds the smaller of the two output currents at a reference. A 3-bit code trims the idle current of the output stage after the calibration has picked it.

The figures of this datasheet were measured by the sign-off run (`signoff run signoff/hnmc_opamp.toml`) on the extracted netlist at each corner of section 2. That run's spec/values.csv has the SHA-256 c29ad782717e. The mismatch figures of section 6 come from `make mc`, at the commit that its summary names.

1. Pins
-------

The pins are listed in the order of the symbol, the LEF and the model.

+-------+-----------+--------------------------------------------------------------------+
| Pin   | Direction | Description                                                        |
+=======+===========+====================================================================+
| vdd   | supply    | positive supply, 1.08 to 1.32 V                                    |
+-------+-----------+--------------------------------------------------------------------+
| vss   | supply    | ground                                                             |
+-------+-----------+--------------------------------------------------------------------+
| inp   | input     | non-inverting input                                                |
+-------+-----------+--------------------------------------------------------------------+
| inn   | input     | inverting input                                                    |
+-------+-----------+--------------------------------------------------------------------+
| out   | output    | output, loaded by 10 kOhm in parallel with 10 pF returned to VDD/2 |
+-------+-----------+--------------------------------------------------------------------+
| ibias | input     | reference current of 5 uA, sunk by the block, no power-down        |
+-------+-----------+--------------------------------------------------------------------+
| trim0 | input     | calibrated idle-current trim code, least significant bit           |
+-------+-----------+--------------------------------------------------------------------+
| trim1 | input     | calibrated idle-current trim code                                  |
+-------+-----------+--------------------------------------------------------------------+
| trim2 | input     | calibrated idle-current trim code, most significant bit            |
+-------+-----------+--------------------------------------------------------------------+

2. Operating conditions
-----------------------

Every figure holds at the corners below. The output is loaded by 10 kOhm in parallel with 10 pF returned to VDD/2, the input common mode is VDD/2, and ibias carries 5 uA.

+---------+---------+--------+-------------+------------------+
| Corner  | Process | VDD    | Temperature | Passives         |
+=========+=========+========+=============+==================+
| tt      | tt      | 1.20 V | 27 C        | typical          |
+---------+---------+--------+-------------+------------------+
| ss_hot  | ss      | 1.08 V | 125 C       | res wcs, cap wcs |
+---------+---------+--------+-------------+------------------+
| ss_cold | ss      | 1.08 V | -40 C       | res wcs, cap wcs |
+---------+---------+--------+-------------+------------------+
| ff_cold | ff      | 1.32 V | -40 C       | res bcs, cap bcs |
+---------+---------+--------+-------------+------------------+
| sf_cold | sf      | 1.08 V | -40 C       | typical          |
+---------+---------+--------+-------------+------------------+
| fs_hot  | fs      | 1.32 V | 125 C       | typical          |
+---------+---------+--------+-------------+------------------+

With the 10 kOhm returned to VSS instead, the phase margin misses its row at ff_cold. The block has no power-down. While ibias carries no current, it draws far more than its idle supply current, and it returns to idle when the reference current returns.

3. Electrical characteristics
-----------------------------

Table 3.1 gives each row of the specification with its limit, its value at tt, and its worst value with the corner or sample set where it occurs. A stretch row gates no release.

**Table 3.1** Specification

+---------------------+-------------------+-----------+-----------+--------------------------------+---------+---------+
| Row                 | Limit             | Typical   | Worst     | Worst at                       | Kind    | Verdict |
+=====================+===================+===========+===========+================================+=========+=========+
| dc_gain             | at least 95 dB    | 120.5 dB  | 112.2 dB  | ss_hot                         | binding | met     |
+---------------------+-------------------+-----------+-----------+--------------------------------+---------+---------+
| ugf                 | at least 2 MHz    | 5.04 MHz  | 3.24 MHz  | ss_hot                         | binding | met     |
+---------------------+-------------------+-----------+-----------+--------------------------------+---------+---------+
| phase_margin        | at least 55 deg   | 62.43 deg | 56.71 deg | ff_cold                        | binding | met     |
+---------------------+-------------------+-----------+-----------+--------------------------------+---------+---------+
| supply_current      | at most 350 uA    | 302.2 uA  | 324.5 uA  | ff_cold                        | binding | met     |
+---------------------+-------------------+-----------+-----------+--------------------------------+---------+---------+
| swing_low           | at most 150 mV    | 6.9 mV    | 11.2 mV   | ss_hot                         | binding | met     |
+---------------------+-------------------+-----------+-----------+--------------------------------+---------+---------+
| swing_high          | at most 150 mV    | 11.1 mV   | 14.5 mV   | ss_hot                         | binding | met     |
+---------------------+-------------------+-----------+-----------+--------------------------------+---------+---------+
| trimmed_iq          | at most 15 %      | 2.36 %    | 10.94 %   | ss_hot                         | binding | met     |
+---------------------+-------------------+-----------+-----------+--------------------------------+---------+---------+
| trimmed_iq_mismatch | at most 15 %      |           | 10.19 %   | tt sample 30                   | binding | met     |
+---------------------+-------------------+-----------+-----------+--------------------------------+---------+---------+
| settling            | at most 400 ns    | 317.7 ns  | 428.8 ns  | ff_cold                        | stretch | missed  |
+---------------------+-------------------+-----------+-----------+--------------------------------+---------+---------+
| offset              | -8 mV to 8 mV     |           | -6.672 mV | tt, 3sigma of 30 samples       | stretch | met     |
+---------------------+-------------------+-----------+-----------+--------------------------------+---------+---------+
| psrr_vdd            | at least 60 dB    | 49.32 dB  | 45.34 dB  | ss_hot                         | stretch | missed  |
+---------------------+-------------------+-----------+-----------+--------------------------------+---------+---------+
| psrr_vss            | at least 60 dB    | 49.06 dB  | 45.3 dB   | ss_hot                         | stretch | missed  |
+---------------------+-------------------+-----------+-----------+--------------------------------+---------+---------+
| cmrr                | at least 60 dB    | 80.82 dB  | 75.87 dB  | ff_cold                        | stretch | met     |
+---------------------+-------------------+-----------+-----------+--------------------------------+---------+---------+
| area                | at most 40000 um2 |           | 39675 um2 | the bounding box of hnmc_opamp | stretch | met     |
+---------------------+-------------------+-----------+-----------+--------------------------------+---------+---------+

Table 3.2 gives the design's own rows: the class-AB loop, the pole of the stage-2 amplifier, the sizer's predictions against the extracted netlist and the behavioural model against it.

**Table 3.2** Design rows

+-------------------------+-----------------+-------------+-------------+----------+------+---------+
| Row                     | Limit           | Typical     | Worst       | Worst at | Kind | Verdict |
+=========================+=================+=============+=============+==========+======+=========+
| pole                    | at least 21 MHz | 48.6 MHz    | 34.6 MHz    | ss_hot   | own  | met     |
+-------------------------+-----------------+-------------+-------------+----------+------+---------+
| classab_pm              | at least 45 deg | 59.1 deg    | 58.07 deg   | ff_cold  | own  | met     |
+-------------------------+-----------------+-------------+-------------+----------+------+---------+
| classab_loop_gain       | at least 40 dB  | 45.31 dB    | 41.36 dB    | ss_hot   | own  | met     |
+-------------------------+-----------------+-------------+-------------+----------+------+---------+
| selector_tail_margin    | at least 50 mV  | 417.5 mV    | 257.7 mV    | ss_hot   | own  | met     |
+-------------------------+-----------------+-------------+-------------+----------+------+---------+
| prediction_gain         | at most 6 dB    | 0.8129 dB   | 3.125 dB    | ff_cold  | own  | met     |
+-------------------------+-----------------+-------------+-------------+----------+------+---------+
| prediction_ugf          | at most 30 %    | 4.642 %     | 14.93 %     | ss_cold  | own  | met     |
+-------------------------+-----------------+-------------+-------------+----------+------+---------+
| prediction_phase_margin | at most 8 deg   | 2.892 deg   | 4.029 deg   | ff_cold  | own  | met     |
+-------------------------+-----------------+-------------+-------------+----------+------+---------+
| prediction_pole         | at most 30 %    | 5.538 %     | 7.525 %     | fs_hot   | own  | met     |
+-------------------------+-----------------+-------------+-------------+----------+------+---------+
| prediction_midband      | at most 2 dB    | 0.7822 dB   | 0.9082 dB   | ff_cold  | own  | met     |
+-------------------------+-----------------+-------------+-------------+----------+------+---------+
| model_gain              | at most 20 %    | 0.1498 %    | 0.4049 %    | ff_cold  | own  | met     |
+-------------------------+-----------------+-------------+-------------+----------+------+---------+
| model_ugf               | at most 20 %    | 0.06796 %   | 0.08719 %   | ss_hot   | own  | met     |
+-------------------------+-----------------+-------------+-------------+----------+------+---------+
| model_phase_margin      | at most 8 deg   | 0.1624 deg  | 0.259 deg   | ff_cold  | own  | met     |
+-------------------------+-----------------+-------------+-------------+----------+------+---------+
| model_supply_current    | at most 20 %    | 0.0006287 % | 0.0009125 % | ss_hot   | own  | met     |
+-------------------------+-----------------+-------------+-------------+----------+------+---------+
| model_swing_low         | at most 20 mV   | 0.5925 mV   | 0.6542 mV   | ff_cold  | own  | met     |
+-------------------------+-----------------+-------------+-------------+----------+------+---------+
| model_swing_high        | at most 20 mV   | 0.5883 mV   | 0.6503 mV   | ff_cold  | own  | met     |
+-------------------------+-----------------+-------------+-------------+----------+------+---------+
| model_offset            | at most 0.1 mV  | 1e-06 mV    | 2.4e-06 mV  | ss_hot   | own  | met     |
+-------------------------+-----------------+-------------+-------------+----------+------+---------+

4. Frequency and step response
------------------------------

Figure 4.1 shows the open-loop gain and phase of the extracted netlist at tt and at ff_cold, the corner of the least phase margin, with the behavioural model of section 9 dashed.

.. figure:: datasheet/bode.svg
   :width: 100%

   **Figure 4.1** Open-loop gain and phase

Figure 4.2 shows the output for a 100 mV input step in unity-gain feedback, rising and falling, at tt and at ff_cold, the corner of the longest settling time.

.. figure:: datasheet/step.svg
   :width: 100%

   **Figure 4.2** Step response in unity-gain feedback

5. Idle-current trim
--------------------

The calibration runs the amplifier at idle in unity-gain feedback at each of the eight codes and reads the supply current less the reference current. The least-squares slope of that current over the codes, divided by the slope of the simulated typical die at the same supply and temperature, scales the typical die's idle current at each code into an estimate of the block's, and the code whose estimate lies nearest the target is kept. The slope does not see an offset of the minimum selector, which stays in the trimmed current.

The code on the trim pins is the one that the calibration picks at the supply and temperature where the block runs. A code picked at another supply or temperature is not covered by the trimmed_iq row and can miss it. At ff_cold, codes 0 to 2 miss the phase_margin row and the follower oscillates at code 0, so the trim pins must carry the calibrated code whenever the output is in use.

Table 5.1 gives the idle current of the output stage at the middle code and after trim.

**Table 5.1** Trim at each corner

+---------+----------------+------+--------------+-----------+
| Corner  | Untrimmed (uA) | Code | Trimmed (uA) | Error (%) |
+=========+================+======+==============+===========+
| tt      | 58.5           | 3    | 58.5         | 2.36      |
+---------+----------------+------+--------------+-----------+
| ss_hot  | 53.4           | 3    | 53.4         | 10.94     |
+---------+----------------+------+--------------+-----------+
| ss_cold | 48.9           | 4    | 56.5         | 5.83      |
+---------+----------------+------+--------------+-----------+
| ff_cold | 64.6           | 3    | 64.6         | 7.67      |
+---------+----------------+------+--------------+-----------+
| sf_cold | 52.2           | 4    | 59.9         | 0.09      |
+---------+----------------+------+--------------+-----------+
| fs_hot  | 65.9           | 2    | 57.1         | 4.83      |
+---------+----------------+------+--------------+-----------+

6. Mismatch
-----------

Sign-off runs 30 mismatch samples. `make mc` runs 200 at tt on the schematic, and its summary follows as written.

::

    # written by laz-nester mc at commit 69ed78d
    hnmc_opamp at tt, 200 mismatch samples (seeds 1 to 200), trim target 59.96 uA
    figure           row                  limits            mean      sigma      least   greatest  outside
    vos_mv           offset               -8 to 8         -1.389      2.188      -7.34      4.911        0
    iq_error_pct     trimmed_iq_mismatch  at most 15       4.253      2.675    0.03489      12.15        0
    iq_ua            -                    -                58.89      2.821      53.21      67.25        -
    iq_untrimmed_ua  -                    -                58.66      2.684      53.06       66.7        -
    vos_mv three sigma about the mean: -7.952 to 5.174, inside the row offset (-8 to 8)
    trim codes: 3 on 194, 4 on 6

7. Layout
---------

The layout measures 339.16 um by 117.18 um, 39675 um2 in all. Figure 7.1 shows the floorplan with the pins, and Figure 7.2 the schematic of the top cell.

.. figure:: datasheet/floorplan.svg
   :width: 100%

   **Figure 7.1** Floorplan

.. figure:: datasheet/schematic.svg
   :width: 100%

   **Figure 7.2** Schematic of the top cell

8. Views
--------

The block is handed over in the views of Table 8.1. A parent schematic finds the symbol once the repository's xschem folder is on xschem's library path, for example through XSCHEM_USER_LIBRARY_PATH, which the kit's xschemrc appends.

**Table 8.1** Views

+-------------+-----------------------------------------+-----------------------------------------------------------------+
| View        | File                                    | Use                                                             |
+=============+=========================================+=================================================================+
| symbol      | xschem/hnmc_opamp.sym                   | xschem, with the repository's xschem folder on the library path |
+-------------+-----------------------------------------+-----------------------------------------------------------------+
| LEF         | views/lef/hnmc_opamp.lef                | placement and routing, pins on their own metal                  |
+-------------+-----------------------------------------+-----------------------------------------------------------------+
| model       | views/veriloga/hnmc_opamp.va            | ngspice through OSDI, after OpenVAF                             |
+-------------+-----------------------------------------+-----------------------------------------------------------------+
| model cards | views/veriloga/hnmc_opamp_corners.spice | one card of the model for each corner                           |
+-------------+-----------------------------------------+-----------------------------------------------------------------+

9. Behavioural model
--------------------

views/veriloga/hnmc_opamp.va is a Verilog-A model of the block with three poles, the DC gain, the output swing, the supply current and an input offset parameter vos. Its defaults are the figures at tt, and views/veriloga/hnmc_opamp_corners.spice holds a card for each corner. OpenVAF compiles it (`openvaf hnmc_opamp.va`), and ngspice loads it as below.

::

    .control
    pre_osdi hnmc_opamp.osdi
    .endc
    .include hnmc_opamp_corners.spice
    .subckt hnmc_opamp vdd vss inp inn out ibias trim0 trim1 trim2
    Nmodel vdd vss inp inn out ibias trim0 trim1 trim2 hnmc_opamp_tt
    .ends

The model draws its supply current from vdd to vss, returns the output current at vss and sinks the reference current at ibias through 100 kOhm. It has no slew limit, so it settles faster than the block. Its three poles are real, so it leaves out the resonance of the inner stages above the unity-gain frequency and overstates the gain margin. A load other than that of section 2 must be checked on the extracted netlist. Table 9.1 compares it with the extracted netlist on the same benches, each cell extracted / model, and gives the output of a follower with vos at +1 and -1 mV.

**Table 9.1** Model against the extracted netlist

+---------+---------------+-------------+-------------+-----------+-------------+-------------+----------------------+
| Corner  | Gain (dB)     | UGF (MHz)   | PM (deg)    | IDD (uA)  | Low (mV)    | High (mV)   | Offset at +1 / -1 mV |
+=========+===============+=============+=============+===========+=============+=============+======================+
| tt      | 120.5 / 120.5 | 5.04 / 5.04 | 62.4 / 62.3 | 302 / 302 | 6.9 / 7.5   | 11.1 / 11.7 | +1.000 / -1.000      |
+---------+---------------+-------------+-------------+-----------+-------------+-------------+----------------------+
| ss_hot  | 112.2 / 112.2 | 3.24 / 3.24 | 65.8 / 65.8 | 285 / 285 | 11.2 / 11.7 | 14.5 / 15.0 | +1.000 / -1.000      |
+---------+---------------+-------------+-------------+-----------+-------------+-------------+----------------------+
| ss_cold | 120.4 / 120.4 | 5.49 / 5.49 | 60.7 / 60.5 | 272 / 272 | 5.5 / 6.0   | 10.0 / 10.5 | +1.000 / -1.000      |
+---------+---------------+-------------+-------------+-----------+-------------+-------------+----------------------+
| ff_cold | 126.4 / 126.5 | 7.83 / 7.83 | 56.7 / 56.5 | 324 / 324 | 5.1 / 5.8   | 9.0 / 9.7   | +1.000 / -1.000      |
+---------+---------------+-------------+-------------+-----------+-------------+-------------+----------------------+
| sf_cold | 121.2 / 121.2 | 6.27 / 6.26 | 59.0 / 58.8 | 282 / 282 | 5.3 / 5.8   | 9.2 / 9.7   | +1.000 / -1.000      |
+---------+---------------+-------------+-------------+-----------+-------------+-------------+----------------------+
| fs_hot  | 117.0 / 117.0 | 3.85 / 3.85 | 64.9 / 64.8 | 322 / 322 | 10.2 / 10.9 | 14.0 / 14.6 | +1.000 / -1.000      |
+---------+---------------+-------------+-------------+-----------+-------------+-------------+----------------------+
