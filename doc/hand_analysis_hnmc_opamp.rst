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
     - 1.86e+08 rad/s against 6.46e+07 rad/s
     - 2.87 times
   * - (6)
     - gm40 / Cm3 <= gm10 / (4 cl)
     - 3.08e+07 rad/s against 3.23e+07 rad/s
     - margin 1.05
   * - (7)
     - gm30 / Cm3 > gm10 / cl
     - 5.39e+08 rad/s against 1.29e+08 rad/s
     - 4.17 times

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
     - 6.26 x 1
     - 2
     - 64.77 uA
     - 7.5
     - 488.1 uS
     - 19.880 uS
     - strong
     - stage2
   * - M250
     - nmos
     - 6.26 x 1
     - 2
     - 68.79 uA
     - 7.4
     - 508.1 uS
     - 15.550 uS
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
     - 1 x 56.52
     - 1
     - 14.68 kOhm
     - -
     - -
     - -
     - -
     - -
   * - R561
     - rppd
     - 1 x 56.52
     - 1
     - 14.68 kOhm
     - -
     - -
     - -
     - -
     - -
   * - R590
     - rppd
     - 1 x 56.52
     - 1
     - 14.68 kOhm
     - -
     - -
     - -
     - -
     - -
   * - M530
     - nmos
     - 27.36 x 4
     - 12
     - 16.09 uA
     - 13.8
     - 222.9 uS
     - 4.731 uS
     - moderate
     - tail
   * - M510
     - nmos
     - 2.25 x 1
     - 1
     - 4.04 uA
     - 14.8
     - 59.9 uS
     - 2.619 uS
     - moderate
     - selector
   * - M520
     - nmos
     - 2.25 x 1
     - 1
     - 4.04 uA
     - 14.8
     - 59.9 uS
     - 2.619 uS
     - moderate
     - selector
   * - M500
     - nmos
     - 2.25 x 1
     - 1
     - 4.04 uA
     - 14.8
     - 59.9 uS
     - 2.619 uS
     - moderate
     - selector
   * - M501
     - nmos
     - 2.25 x 1
     - 1
     - 4.04 uA
     - 14.8
     - 59.9 uS
     - 2.619 uS
     - moderate
     - selector
   * - M503
     - pmos
     - 21.24 x 0.3
     - 6
     - 8.07 uA
     - 21.9
     - 176.7 uS
     - 2.151 uS
     - weak
     - classab
   * - M513
     - pmos
     - 21.24 x 0.3
     - 6
     - 8.07 uA
     - 21.9
     - 176.7 uS
     - 2.151 uS
     - weak
     - classab
   * - M504
     - pmos
     - 38.94 x 0.3
     - 11
     - 16.06 uA
     - 22.1
     - 354.8 uS
     - 2.695 uS
     - weak
     - classab
   * - M514
     - pmos
     - 38.94 x 0.3
     - 11
     - 15.39 uA
     - 22.0
     - 338.9 uS
     - 3.185 uS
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
     - 80.41 x 2
     - 17
     - 48.81 uA
     - 10.6
     - 515.3 uS
     - 1.623 uS
     - moderate
     - load
   * - M270
     - pmos
     - 89.11 x 2
     - 19
     - 53.52 uA
     - 10.6
     - 566.0 uS
     - 2.656 uS
     - moderate
     - load
   * - M601
     - nmos
     - 1.60 x 4
     - 1
     - 0.92 uA
     - 14.0
     - 12.8 uS
     - 0.245 uS
     - moderate
     - trim
   * - M602
     - nmos
     - 3.20 x 4
     - 2
     - 1.81 uA
     - 14.0
     - 25.4 uS
     - 0.506 uS
     - moderate
     - trim
   * - M603
     - nmos
     - 6.40 x 4
     - 4
     - 3.74 uA
     - 13.9
     - 51.9 uS
     - 0.925 uS
     - moderate
     - trim
   * - M600
     - nmos
     - 8.00 x 4
     - 5
     - 4.93 uA
     - 13.6
     - 67.1 uS
     - 0.989 uS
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
     - 1 x 56.52
     - 1
     - 14.68 kOhm
     - -
     - -
     - -
     - -
     - -
   * - R501
     - rppd
     - 1 x 56.52
     - 1
     - 14.68 kOhm
     - -
     - -
     - -
     - -
     - -
   * - M320
     - pmos
     - 10.11 x 2
     - 3
     - 6.17 uA
     - 10.6
     - 65.1 uS
     - 0.358 uS
     - moderate
     - load
   * - M300
     - nmos
     - 0.85 x 0.3
     - 1
     - 8.93 uA
     - 11.1
     - 99.1 uS
     - 3.854 uS
     - moderate
     - stage3
   * - M310
     - pmos
     - 1.90 x 0.3
     - 1
     - 8.96 uA
     - 9.7
     - 86.6 uS
     - 1.283 uS
     - strong
     - stage3
   * - M330
     - nmos
     - 20.80 x 4
     - 8
     - 11.91 uA
     - 14.0
     - 166.6 uS
     - 4.135 uS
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
     - 454.7
     - 25.8
   * - 2
     - gm250
     - n2b
     - 473.7
     - 27.3
   * - 3
     - gm300
     - gp
     - 86.8
     - 26.0
   * - 3
     - gm310
     - gn
     - 86.5
     - 24.0
   * - 4
     - gm400 + gm410
     - out
     - 1498.8
     - 20.9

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
     - 5.16 / 5.00
     - 3.40 / 3.21
     - 6.15 / 5.44
     - 7.63 / 7.76
     - 6.77 / 6.21
     - 3.75 / 3.82
   * - Phase margin (deg)
     - 71.2 / 69.2
     - 73.0 / 71.5
     - 69.1 / 67.8
     - 68.1 / 65.2
     - 68.7 / 66.6
     - 72.9 / 70.9
   * - DC gain (dB)
     - 119.7 / 120.5
     - 113.3 / 112.2
     - 122.0 / 120.4
     - 123.3 / 126.4
     - 122.4 / 121.2
     - 114.7 / 117.0
   * - Pole gm30/Cm3 (MHz)
     - 86.7 / 83.1
     - 60.1 / 57.1
     - 94.9 / 88.0
     - 118.6 / 114.5
     - 104.8 / 97.6
     - 66.9 / 65.8
   * - Mid-band (dB)
     - 4.82 / 4.26
     - 4.58 / 4.07
     - 4.88 / 4.27
     - 4.90 / 4.31
     - 4.88 / 4.27
     - 4.61 / 4.06
   * - Idle current (uA)
     - 59.9 / 58.5
     - 53.7 / 53.4
     - 56.5 / 48.9
     - 64.1 / 64.6
     - 58.6 / 52.2
     - 62.1 / 65.9

5.1 After extraction
--------------------

The table is the committed copy, doc/hnmc_opamp.extracted.txt, of the one that
`make predict-extracted` writes from the sign-off run on the extracted
netlist, and `make test` fails when the table of its own sign-off run
differs from it. Each cell gives the prediction, moved by the wiring
that extraction puts on the network's nodes, and the figure of the
extracted netlist; the idle current is not moved.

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
     - 5.27 / 5.04
     - 3.46 / 3.24
     - 6.31 / 5.49
     - 7.88 / 7.83
     - 6.97 / 6.27
     - 3.81 / 3.85
   * - Phase margin (deg)
     - 65.3 / 62.4
     - 67.9 / 65.8
     - 63.1 / 60.7
     - 60.7 / 56.7
     - 62.2 / 59.0
     - 67.4 / 64.9
   * - DC gain (dB)
     - 119.7 / 120.5
     - 113.3 / 112.2
     - 122.0 / 120.4
     - 123.3 / 126.4
     - 122.4 / 121.2
     - 114.7 / 117.0
   * - Pole gm30/Cm3 (MHz)
     - 45.9 / 48.6
     - 33.3 / 34.6
     - 52.4 / 53.3
     - 59.7 / 64.3
     - 55.5 / 57.1
     - 35.5 / 38.4
   * - Mid-band (dB)
     - 4.74 / 3.95
     - 4.49 / 3.88
     - 4.80 / 4.00
     - 4.82 / 3.91
     - 4.81 / 3.97
     - 4.51 / 3.77
   * - Idle current (uA)
     - 59.9 / 58.5
     - 53.7 / 53.4
     - 56.5 / 48.9
     - 64.1 / 64.6
     - 58.6 / 52.2
     - 62.1 / 65.9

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
     - 1.18
   * - stage-2 pair, through the correction mirrors and the selector
     - 2.23
   * - reference legs against M3
     - 1.08
   * - sense and reference resistors
     - 0.24
   * - total, the wider sense path with the common terms
     - 5.26

7. Trim
=======

The calibration picks the code at every corner. The untrimmed current
is that of the middle code. The sizer scales the reference legs by
1.022, which puts the idle current that it predicts at tt with the
middle code on the target.

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed (uA)
     - Code
     - Trimmed (uA)
     - Error (%)
   * - tt
     - 58.5
     - 3
     - 58.5
     - -2.4
   * - ss_hot
     - 53.4
     - 3
     - 53.4
     - -10.9
   * - ss_cold
     - 48.9
     - 4
     - 56.5
     - -5.8
   * - ff_cold
     - 64.6
     - 3
     - 64.6
     - +7.7
   * - sf_cold
     - 52.2
     - 4
     - 59.9
     - -0.1
   * - fs_hot
     - 65.9
     - 2
     - 57.1
     - -4.8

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
     - 81.9 (M170)
     - 54.5 (M510)
     - 59.1 (M100)
     - 64.1 (M170)
     - 89.0 (M170)
     - 70.0 (M130)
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
     - 267.9
     - 211.8
     - 380.8
     - 277.9
     - 306.8
     - 181.1
   * - M513 (diode)
     - 265.8
     - 199.7
     - 368.0
     - 284.0
     - 298.5
     - 187.1
   * - M570 (diode)
     - 177.7
     - 123.9
     - 276.1
     - 196.6
     - 255.3
     - 67.3
   * - M611 (switch)
     - 199.3
     - 158.9
     - 301.7
     - 211.6
     - 285.1
     - 85.4
   * - M612 (switch)
     - 222.2
     - 185.8
     - 318.7
     - 230.7
     - 303.0
     - 113.8
   * - M613 (switch)
     - 848.4
     - 689.7
     - 761.6
     - 998.9
     - 771.6
     - 918.9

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
