hnmc_opamp hand analysis
========================

This report is written by `laz-nester report` from the sizing
(build/size/hnmc_opamp.tcl), the simulate step (build/sim/hnmc_opamp.json) and
the trim step (build/trim/hnmc_opamp.json). It is rebuilt with the design, so
it is not edited by hand.

1. Dimensioning
===============

The compensation is sized for cl = 12.15 pF, the load with Cm3 and the output wiring. The table gives the rules of the HNMC paper with the figures reached (Cm1 2.00 pF, Cm2 0.92 pF, Cm3 1.85 pF).

.. list-table::
   :header-rows: 1

   * - Rule
     - Condition
     - Reached
     - Ratio
   * - (5)
     - gm20 Cm3 / (Cm1 Cm2) = gm10 / (2 cl)
     - 1.59e+08 rad/s against 6.46e+07 rad/s
     - 2.46 times
   * - (6)
     - gm40 / Cm3 <= gm10 / (4 cl)
     - 3.08e+07 rad/s against 3.23e+07 rad/s
     - margin 1.05
   * - (7)
     - gm30 / Cm3 > gm10 / cl
     - 4.09e+08 rad/s against 1.29e+08 rad/s
     - 3.17 times

2. Devices at tt
================

Every device is listed with its size and its operating point at tt,
27 C, as the sizer's finger fit simulated it. The region follows gm/ID:
weak from 20 per volt up, strong under 10.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - W x L (um)
     - Fingers
     - ID or value
     - gm/ID
     - gm
     - gds
     - Region
     - Role
   * - M110
     - pmos
     - 76.48 x 0.5
     - 16
     - 1.91 uA
     - 29.9
     - 57.0 uS
     - 0.103 uS
     - weak
     - input
   * - M120
     - pmos
     - 76.48 x 0.5
     - 16
     - 1.91 uA
     - 29.9
     - 57.0 uS
     - 0.103 uS
     - weak
     - input
   * - M400
     - pmos
     - 38.88 x 0.5
     - 12
     - 59.96 uA
     - 12.4
     - 746.8 uS
     - 7.419 uS
     - moderate
     - output
   * - M560
     - pmos
     - 9.72 x 0.5
     - 3
     - 14.99 uA
     - 12.4
     - 186.7 uS
     - 1.855 uS
     - moderate
     - sense
   * - M410
     - nmos
     - 14.36 x 0.5
     - 4
     - 60.15 uA
     - 13.7
     - 824.1 uS
     - 31.450 uS
     - moderate
     - output
   * - M590
     - nmos
     - 3.59 x 0.5
     - 1
     - 15.04 uA
     - 13.7
     - 206.0 uS
     - 7.863 uS
     - moderate
     - sense
   * - M3
     - nmos
     - 9.12 x 4
     - 4
     - 5.00 uA
     - 14.2
     - 70.9 uS
     - 1.912 uS
     - moderate
     - bias
   * - M4
     - nmos
     - 4.56 x 4
     - 2
     - 2.89 uA
     - 13.5
     - 39.0 uS
     - 0.633 uS
     - moderate
     - bias
   * - M5
     - pmos
     - 45.30 x 2
     - 10
     - 2.90 uA
     - 22.3
     - 64.8 uS
     - 0.199 uS
     - weak
     - bias
   * - M6
     - nmos
     - 9.12 x 4
     - 4
     - 5.60 uA
     - 13.7
     - 76.5 uS
     - 1.393 uS
     - moderate
     - bias
   * - M7
     - pmos
     - 8.96 x 2
     - 4
     - 5.64 uA
     - 10.5
     - 59.4 uS
     - 0.316 uS
     - moderate
     - bias
   * - M8
     - pmos
     - 4.48 x 2
     - 2
     - 2.85 uA
     - 10.5
     - 30.0 uS
     - 0.100 uS
     - moderate
     - bias
   * - M9
     - nmos
     - 0.41 x 1
     - 1
     - 2.85 uA
     - 8.8
     - 25.0 uS
     - 0.838 uS
     - strong
     - bias
   * - M171
     - pmos
     - 2.24 x 2
     - 1
     - 1.43 uA
     - 10.5
     - 15.0 uS
     - 0.041 uS
     - moderate
     - bias
   * - M172
     - nmos
     - 1.95 x 2
     - 1
     - 1.42 uA
     - 16.1
     - 22.9 uS
     - 0.756 uS
     - moderate
     - bias
   * - M100
     - pmos
     - 58.89 x 2
     - 13
     - 3.76 uA
     - 22.3
     - 83.8 uS
     - 0.303 uS
     - weak
     - tail
   * - M170
     - nmos
     - 5.85 x 2
     - 3
     - 4.02 uA
     - 16.4
     - 66.0 uS
     - 2.459 uS
     - moderate
     - sink
   * - M190
     - nmos
     - 5.85 x 2
     - 3
     - 4.04 uA
     - 16.4
     - 66.2 uS
     - 2.438 uS
     - moderate
     - sink
   * - M130
     - nmos
     - 18.65 x 2
     - 5
     - 2.13 uA
     - 25.7
     - 54.6 uS
     - 1.729 uS
     - weak
     - cascode
   * - M150
     - nmos
     - 18.65 x 2
     - 5
     - 2.49 uA
     - 25.2
     - 62.6 uS
     - 1.528 uS
     - weak
     - cascode
   * - M160
     - pmos
     - 4.26 x 1
     - 2
     - 2.51 uA
     - 14.1
     - 35.3 uS
     - 0.263 uS
     - moderate
     - mirror
   * - M180
     - pmos
     - 4.26 x 1
     - 2
     - 2.56 uA
     - 14.1
     - 36.0 uS
     - 0.169 uS
     - moderate
     - mirror
   * - M240
     - nmos
     - 4.86 x 1
     - 2
     - 48.59 uA
     - 7.6
     - 370.8 uS
     - 15.030 uS
     - strong
     - stage2
   * - M250
     - nmos
     - 4.86 x 1
     - 2
     - 51.64 uA
     - 7.5
     - 386.1 uS
     - 11.790 uS
     - strong
     - stage2
   * - M570
     - nmos
     - 10.83 x 1
     - 3
     - 15.09 uA
     - 16.2
     - 244.4 uS
     - 10.020 uS
     - moderate
     - sense
   * - M580
     - nmos
     - 3.61 x 1
     - 1
     - 6.80 uA
     - 14.7
     - 100.2 uS
     - 2.252 uS
     - moderate
     - sense
   * - R560
     - rppd
     - 1 x 72.00
     - 1
     - 18.68 kOhm
     - -
     - -
     - -
     - -
     - -
   * - R561
     - rppd
     - 1 x 72.00
     - 1
     - 18.68 kOhm
     - -
     - -
     - -
     - -
     - -
   * - R590
     - rppd
     - 1 x 72.00
     - 1
     - 18.68 kOhm
     - -
     - -
     - -
     - -
     - -
   * - M530
     - nmos
     - 18.24 x 4
     - 8
     - 10.73 uA
     - 13.8
     - 148.6 uS
     - 3.154 uS
     - moderate
     - tail
   * - M510
     - nmos
     - 1.56 x 1
     - 1
     - 2.66 uA
     - 15.0
     - 40.1 uS
     - 1.733 uS
     - moderate
     - selector
   * - M520
     - nmos
     - 1.56 x 1
     - 1
     - 2.66 uA
     - 15.0
     - 40.1 uS
     - 1.733 uS
     - moderate
     - selector
   * - M500
     - nmos
     - 1.56 x 1
     - 1
     - 2.66 uA
     - 15.0
     - 40.1 uS
     - 1.733 uS
     - moderate
     - selector
   * - M501
     - nmos
     - 1.56 x 1
     - 1
     - 2.66 uA
     - 15.0
     - 40.1 uS
     - 1.733 uS
     - moderate
     - selector
   * - M503
     - pmos
     - 14.16 x 0.3
     - 4
     - 5.38 uA
     - 21.9
     - 117.9 uS
     - 1.434 uS
     - weak
     - classab
   * - M513
     - pmos
     - 14.16 x 0.3
     - 4
     - 5.38 uA
     - 21.9
     - 117.9 uS
     - 1.434 uS
     - weak
     - classab
   * - M504
     - pmos
     - 38.94 x 0.3
     - 11
     - 16.06 uA
     - 22.1
     - 354.9 uS
     - 2.696 uS
     - weak
     - classab
   * - M514
     - pmos
     - 38.94 x 0.3
     - 11
     - 15.39 uA
     - 22.0
     - 338.9 uS
     - 3.186 uS
     - weak
     - classab
   * - M502
     - pmos
     - 7.08 x 0.3
     - 2
     - 2.92 uA
     - 22.1
     - 64.6 uS
     - 0.487 uS
     - weak
     - classab
   * - M512
     - pmos
     - 7.08 x 0.3
     - 2
     - 2.76 uA
     - 22.0
     - 60.6 uS
     - 0.624 uS
     - weak
     - classab
   * - M260
     - pmos
     - 53.52 x 2
     - 12
     - 32.57 uA
     - 10.6
     - 343.9 uS
     - 1.082 uS
     - moderate
     - load
   * - M270
     - pmos
     - 60.45 x 2
     - 13
     - 36.34 uA
     - 10.6
     - 384.2 uS
     - 1.803 uS
     - moderate
     - load
   * - M601
     - nmos
     - 1.57 x 4
     - 1
     - 0.89 uA
     - 14.0
     - 12.5 uS
     - 0.240 uS
     - moderate
     - trim
   * - M602
     - nmos
     - 3.14 x 4
     - 2
     - 1.77 uA
     - 14.0
     - 24.8 uS
     - 0.494 uS
     - moderate
     - trim
   * - M603
     - nmos
     - 6.28 x 4
     - 4
     - 3.65 uA
     - 13.9
     - 50.7 uS
     - 0.903 uS
     - moderate
     - trim
   * - M600
     - nmos
     - 7.85 x 4
     - 5
     - 4.81 uA
     - 13.6
     - 65.6 uS
     - 0.966 uS
     - moderate
     - trim
   * - M611
     - nmos
     - 0.30 x 0.13
     - 1
     - -
     - -
     - -
     - -
     - -
     - switch
   * - M612
     - nmos
     - 0.30 x 0.13
     - 1
     - -
     - -
     - -
     - -
     - -
     - switch
   * - M613
     - nmos
     - 0.60 x 0.13
     - 1
     - -
     - -
     - -
     - -
     - -
     - switch
   * - R500
     - rppd
     - 1 x 72.00
     - 1
     - 18.68 kOhm
     - -
     - -
     - -
     - -
     - -
   * - R501
     - rppd
     - 1 x 72.00
     - 1
     - 18.68 kOhm
     - -
     - -
     - -
     - -
     - -
   * - M320
     - pmos
     - 8.20 x 2
     - 2
     - 4.94 uA
     - 10.6
     - 52.3 uS
     - 0.289 uS
     - moderate
     - load
   * - M300
     - nmos
     - 0.73 x 0.3
     - 1
     - 7.68 uA
     - 11.1
     - 85.1 uS
     - 3.277 uS
     - moderate
     - stage3
   * - M310
     - pmos
     - 1.60 x 0.3
     - 1
     - 7.70 uA
     - 9.6
     - 74.1 uS
     - 1.091 uS
     - strong
     - stage3
   * - M330
     - nmos
     - 18.96 x 4
     - 8
     - 10.66 uA
     - 14.1
     - 149.9 uS
     - 3.715 uS
     - moderate
     - load
   * - CM3
     - cap_cmim
     - 17.5 x 17.5
     - 4
     - 1.849 pF
     - -
     - -
     - -
     - -
     - -
   * - CM2A
     - cap_cmim
     - 17.5 x 17.5
     - 1
     - 0.462 pF
     - -
     - -
     - -
     - -
     - -
   * - CM2B
     - cap_cmim
     - 17.5 x 17.5
     - 1
     - 0.462 pF
     - -
     - -
     - -
     - -
     - -
   * - CM1A
     - cap_cmim
     - 18.2 x 18.2
     - 2
     - 0.999 pF
     - -
     - -
     - -
     - -
     - -
   * - CM1B
     - cap_cmim
     - 18.2 x 18.2
     - 2
     - 0.999 pF
     - -
     - -
     - -
     - -
     - -
   * - CAB
     - cap_cmim
     - 28.2 x 28.2
     - 5
     - 5.987 pF
     - -
     - -
     - -
     - -
     - -
   * - CAB2
     - cap_cmim
     - 28.2 x 28.2
     - 5
     - 5.987 pF
     - -
     - -
     - -
     - -
     - -

3. Capacitor arrays
===================

Each array is drawn from one square cap_cmim unit, and each capacitor
takes the whole number of units nearest its target. The rules, the
network check and the predictions take the drawn values.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Array
     - Units
     - Unit (um)
     - Target (pF)
     - Drawn (pF)
     - Deviation (%)
   * - CM3
     - miller
     - 4
     - 17.5 x 17.5
     - 1.8500
     - 1.8490
     - -0.07
   * - CM2A
     - miller
     - 1
     - 17.5 x 17.5
     - 0.4625
     - 0.4622
     - -0.07
   * - CM2B
     - miller
     - 1
     - 17.5 x 17.5
     - 0.4625
     - 0.4622
     - -0.07
   * - CM1A
     - output
     - 2
     - 18.2 x 18.2
     - 1.0000
     - 0.9995
     - -0.05
   * - CM1B
     - output
     - 2
     - 18.2 x 18.2
     - 1.0000
     - 0.9995
     - -0.05
   * - CAB
     - classab
     - 5
     - 28.2 x 28.2
     - 6.0000
     - 5.9870
     - -0.22
   * - CAB2
     - classab
     - 5
     - 28.2 x 28.2
     - 6.0000
     - 5.9870
     - -0.22

4. Stage gains at tt
====================

The gain of each stage is its transconductance over the conductance
of its output node in the sizer's small-signal network.

.. list-table::
   :header-rows: 1

   * - Stage
     - Transconductance
     - Output node
     - gm (uS)
     - Gain (dB)
   * - 1
     - gm40
     - n1
     - 55.9
     - 47.2
   * - 2
     - gm240
     - n2a
     - 341.6
     - 25.6
   * - 2
     - gm250
     - n2b
     - 356.1
     - 27.0
   * - 3
     - gm300
     - gp
     - 74.4
     - 25.9
   * - 3
     - gm310
     - gn
     - 74.0
     - 23.6
   * - 4
     - gm400 + gm410
     - out
     - 1384.1
     - 20.4

5. Predicted and simulated figures
==================================

Each cell gives the sizer's prediction and the simulated figure of the
schematic at that corner, with the trim code of the benches.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - sf_cold
     - fs_hot
   * - UGF (MHz)
     - 5.48 / 5.08
     - 3.54 / 3.25
     - 6.63 / 5.51
     - 8.48 / 7.98
     - 7.41 / 6.32
     - 3.91 / 3.88
   * - Phase margin (deg)
     - 71.2 / 66.7
     - 73.0 / 69.4
     - 68.0 / 65.1
     - 67.3 / 61.6
     - 67.7 / 63.7
     - 73.3 / 68.6
   * - DC gain (dB)
     - 118.6 / 120.0
     - 112.3 / 112.0
     - 120.8 / 120.0
     - 122.2 / 125.6
     - 121.2 / 120.7
     - 113.5 / 116.5
   * - Pole gm30/Cm3 (MHz)
     - 60.1 / 65.6
     - 40.4 / 44.7
     - 65.8 / 68.1
     - 83.5 / 91.4
     - 73.1 / 76.4
     - 45.4 / 52.0
   * - Mid-band (dB)
     - 4.72 / 4.26
     - 4.48 / 4.15
     - 4.78 / 4.31
     - 4.80 / 4.24
     - 4.79 / 4.27
     - 4.51 / 4.11
   * - Idle current (uA)
     - 52.7 / 58.6
     - 48.6 / 55.7
     - 50.1 / 51.6
     - 56.4 / 62.5
     - 51.3 / 53.9
     - 54.4 / 63.9

6. Mismatch budget of the idle current
======================================

The sigmas come from the kit's Pelgrom coefficients for the devices'
areas and gm/ID at tt.

.. list-table::
   :header-rows: 1

   * - Source
     - Sigma of Iq (%)
   * - NMOS sense path, M590 against M410
     - 4.48
   * - PMOS sense path, M560 against M400 and the mirror M570, M580
     - 3.86
   * - selector offset against the sense drop
     - 1.11
   * - stage-2 pair, through the correction mirrors and the selector
     - 1.50
   * - reference legs against M3
     - 1.09
   * - sense and reference resistors
     - 0.22
   * - total, the wider sense path with the common terms
     - 4.98

7. Trim
=======

The calibration picks the code at every corner. The untrimmed current
is that of the middle code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed (uA)
     - Code
     - Trimmed (uA)
     - Error (%)
   * - tt
     - 58.6
     - 3
     - 58.6
     - -2.2
   * - ss_hot
     - 55.7
     - 3
     - 55.7
     - -7.2
   * - ss_cold
     - 51.6
     - 4
     - 59.5
     - -0.8
   * - ff_cold
     - 62.5
     - 3
     - 62.5
     - +4.3
   * - sf_cold
     - 53.9
     - 4
     - 61.8
     - +3.1
   * - fs_hot
     - 63.9
     - 3
     - 63.9
     - +6.5

8. Operating-point margins
==========================

Every device whose drain is not tied to its gate is held to 50 mV of
VDS minus VDSAT at every corner, with the trim code of the benches. A
diode is saturated whenever it conducts, and a trim switch passes the
current that the leg below it sets, so both are listed apart and not
held. A switched-off leg is not held either. Figures are in mV.

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - sf_cold
     - fs_hot
   * - Least of the held devices
     - 81.8 (M170)
     - 105.2 (M170)
     - 59.1 (M100)
     - 64.1 (M170)
     - 89.0 (M170)
     - 67.1 (M130)
   * - M3 (diode)
     - 163.6
     - 111.5
     - 256.7
     - 182.3
     - 237.6
     - 55.2
   * - M5 (diode)
     - 246.9
     - 186.0
     - 350.9
     - 259.1
     - 281.0
     - 165.0
   * - M7 (diode)
     - 327.4
     - 293.6
     - 414.4
     - 322.2
     - 343.7
     - 273.2
   * - M9 (diode)
     - 248.9
     - 229.4
     - 353.8
     - 241.0
     - 325.0
     - 144.5
   * - M160 (diode)
     - 297.5
     - 255.9
     - 389.0
     - 298.1
     - 318.6
     - 237.1
   * - M172 (diode)
     - 166.4
     - 112.1
     - 265.2
     - 185.9
     - 244.8
     - 52.8
   * - M503 (diode)
     - 267.3
     - 210.2
     - 379.3
     - 278.2
     - 305.6
     - 181.4
   * - M513 (diode)
     - 265.5
     - 200.3
     - 369.0
     - 283.1
     - 299.0
     - 185.9
   * - M570 (diode)
     - 177.8
     - 125.9
     - 277.6
     - 195.7
     - 256.2
     - 65.8
   * - M611 (switch)
     - 147.3
     - 103.7
     - 250.0
     - 161.6
     - 236.5
     - 30.5
   * - M612 (switch)
     - 169.6
     - 130.0
     - 266.7
     - 180.3
     - 254.2
     - 58.1
   * - M613 (switch)
     - 794.5
     - 632.1
     - 709.0
     - 947.5
     - 722.1
     - 860.8

9. Class-AB loop gain
=====================

Without the class-AB loop nothing but the levels of n2a and n2b sets
the idle current, so the loop is held against a disturbance of the whole
idle current and leaves 1/(1 + T) of it. The residue must fit into the
trimmed idle-current row beside the half code step of the calibration.
This needs a loop gain of at least 39.9 dB, which the own row
classab_loop_gain holds at its least figure of idle, full source and full
sink at 1 Hz.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - trimmed idle-current row
     - 15.0 %
   * - half code step at the middle code
     - 6.25 %
   * - half code step at the lowest code
     - 10.00 %
   * - disturbance without the loop
     - 100 %
   * - residue allowed to the loop
     - 1.0 %
   * - least loop gain T
     - 99.0, 39.9 dB
