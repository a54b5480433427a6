hnmc_opamp hand analysis
========================

This report is written by `laz-nester report` from the sizing
(build/size/hnmc_opamp.tcl), the simulate step (build/sim/hnmc_opamp.json) and
the trim step (build/trim/hnmc_opamp.json). It is rebuilt with the design, so
it is not edited by hand.

1. Dimensioning
===============

The compensation is sized for cl = 12.68 pF, the load with Cm3 and the output wiring. The table gives the rules of the HNMC paper with the figures reached (Cm1 2.01 pF, Cm2 1.19 pF, Cm3 2.38 pF).

.. list-table::
   :header-rows: 1

   * - Rule
     - Condition
     - Reached
     - Ratio
   * - (5)
     - gm20 Cm3 / (Cm1 Cm2) = gm10 / (2 cl)
     - 1.23e+08 rad/s against 6.51e+07 rad/s
     - 1.89 times
   * - (6)
     - gm40 / Cm3 <= gm10 / (4 cl)
     - 2.39e+07 rad/s against 3.25e+07 rad/s
     - margin 1.36
   * - (7)
     - gm30 / Cm3 > gm10 / cl
     - 4.09e+08 rad/s against 1.3e+08 rad/s
     - 3.14 times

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
     - 41.04 x 0.5
     - 12
     - 63.08 uA
     - 12.5
     - 785.9 uS
     - 7.816 uS
     - moderate
     - output
   * - M560
     - pmos
     - 10.26 x 0.5
     - 3
     - 15.77 uA
     - 12.5
     - 196.5 uS
     - 1.954 uS
     - moderate
     - sense
   * - M410
     - nmos
     - 14.96 x 0.5
     - 4
     - 63.28 uA
     - 13.7
     - 864.5 uS
     - 32.970 uS
     - moderate
     - output
   * - M590
     - nmos
     - 3.74 x 0.5
     - 1
     - 15.82 uA
     - 13.7
     - 216.1 uS
     - 8.243 uS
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
     - 1.11 x 1
     - 1
     - 1.44 uA
     - 16.4
     - 23.7 uS
     - 0.941 uS
     - moderate
     - bias
   * - M100
     - pmos
     - 54.36 x 2
     - 12
     - 3.47 uA
     - 22.3
     - 77.4 uS
     - 0.280 uS
     - weak
     - tail
   * - M170
     - nmos
     - 3.33 x 1
     - 3
     - 4.04 uA
     - 16.8
     - 67.6 uS
     - 3.027 uS
     - moderate
     - sink
   * - M190
     - nmos
     - 3.33 x 1
     - 3
     - 4.07 uA
     - 16.7
     - 68.0 uS
     - 3.003 uS
     - moderate
     - sink
   * - M130
     - nmos
     - 18.80 x 2
     - 5
     - 2.15 uA
     - 25.7
     - 55.2 uS
     - 1.747 uS
     - weak
     - cascode
   * - M150
     - nmos
     - 18.80 x 2
     - 5
     - 2.51 uA
     - 25.2
     - 63.3 uS
     - 1.543 uS
     - weak
     - cascode
   * - M160
     - pmos
     - 8.84 x 2
     - 2
     - 2.52 uA
     - 14.1
     - 35.6 uS
     - 0.170 uS
     - moderate
     - mirror
   * - M180
     - pmos
     - 8.84 x 2
     - 2
     - 2.55 uA
     - 14.1
     - 36.1 uS
     - 0.107 uS
     - moderate
     - mirror
   * - M240
     - nmos
     - 6.14 x 1
     - 2
     - 63.24 uA
     - 7.5
     - 477.5 uS
     - 19.430 uS
     - strong
     - stage2
   * - M250
     - nmos
     - 6.14 x 1
     - 2
     - 67.17 uA
     - 7.4
     - 497.0 uS
     - 15.210 uS
     - strong
     - stage2
   * - M570
     - nmos
     - 11.28 x 1
     - 3
     - 15.91 uA
     - 16.1
     - 256.8 uS
     - 10.530 uS
     - moderate
     - sense
   * - M580
     - nmos
     - 3.76 x 1
     - 1
     - 7.17 uA
     - 14.7
     - 105.2 uS
     - 2.363 uS
     - moderate
     - sense
   * - R560
     - rppd
     - 1 x 61.07
     - 1
     - 15.85 kOhm
     - -
     - -
     - -
     - -
     - -
   * - R561
     - rppd
     - 1 x 61.07
     - 1
     - 15.85 kOhm
     - -
     - -
     - -
     - -
     - -
   * - R590
     - rppd
     - 1 x 61.07
     - 1
     - 15.85 kOhm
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
     - 56.64 x 0.3
     - 16
     - 23.36 uA
     - 22.1
     - 516.2 uS
     - 3.921 uS
     - weak
     - classab
   * - M514
     - pmos
     - 56.64 x 0.3
     - 16
     - 22.39 uA
     - 22.0
     - 493.0 uS
     - 4.635 uS
     - weak
     - classab
   * - M502
     - pmos
     - 10.62 x 0.3
     - 3
     - 4.39 uA
     - 22.1
     - 97.0 uS
     - 0.731 uS
     - weak
     - classab
   * - M512
     - pmos
     - 14.16 x 0.3
     - 4
     - 5.51 uA
     - 22.0
     - 121.2 uS
     - 1.248 uS
     - weak
     - classab
   * - M260
     - pmos
     - 65.94 x 2
     - 14
     - 39.96 uA
     - 10.6
     - 422.3 uS
     - 1.329 uS
     - moderate
     - load
   * - M270
     - pmos
     - 74.72 x 2
     - 16
     - 44.89 uA
     - 10.6
     - 474.7 uS
     - 2.227 uS
     - moderate
     - load
   * - M601
     - nmos
     - 1.64 x 4
     - 1
     - 0.94 uA
     - 13.9
     - 13.1 uS
     - 0.252 uS
     - moderate
     - trim
   * - M602
     - nmos
     - 3.28 x 4
     - 2
     - 1.86 uA
     - 14.0
     - 26.1 uS
     - 0.521 uS
     - moderate
     - trim
   * - M603
     - nmos
     - 6.56 x 4
     - 4
     - 3.85 uA
     - 13.8
     - 53.3 uS
     - 0.951 uS
     - moderate
     - trim
   * - M600
     - nmos
     - 8.20 x 4
     - 5
     - 5.07 uA
     - 13.6
     - 69.0 uS
     - 1.017 uS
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
     - 1 x 61.07
     - 1
     - 15.85 kOhm
     - -
     - -
     - -
     - -
     - -
   * - R501
     - rppd
     - 1 x 61.07
     - 1
     - 15.85 kOhm
     - -
     - -
     - -
     - -
     - -
   * - M320
     - pmos
     - 2.24 x 2
     - 1
     - 1.41 uA
     - 10.5
     - 14.8 uS
     - 0.081 uS
     - moderate
     - load
   * - M300
     - nmos
     - 2.18 x 2
     - 1
     - 6.91 uA
     - 9.4
     - 65.1 uS
     - 1.455 uS
     - strong
     - stage3
   * - M310
     - pmos
     - 6.80 x 2
     - 2
     - 6.92 uA
     - 8.5
     - 58.9 uS
     - 0.224 uS
     - strong
     - stage3
   * - M330
     - nmos
     - 19.92 x 4
     - 8
     - 11.33 uA
     - 14.0
     - 158.8 uS
     - 3.939 uS
     - moderate
     - load
   * - CM3
     - cap_cmim
     - 39.8 x 39.8
     - 1
     - 2.382 pF
     - -
     - -
     - -
     - -
     - -
   * - CM2A
     - cap_cmim
     - 19.9 x 19.9
     - 1
     - 0.597 pF
     - -
     - -
     - -
     - -
     - -
   * - CM2B
     - cap_cmim
     - 19.9 x 19.9
     - 1
     - 0.597 pF
     - -
     - -
     - -
     - -
     - -
   * - CM1A
     - cap_cmim
     - 25.8 x 25.8
     - 1
     - 1.003 pF
     - -
     - -
     - -
     - -
     - -
   * - CM1B
     - cap_cmim
     - 25.8 x 25.8
     - 1
     - 1.003 pF
     - -
     - -
     - -
     - -
     - -
   * - CAB
     - cap_cmim
     - 73.0 x 73.0
     - 1
     - 8.005 pF
     - -
     - -
     - -
     - -
     - -

3. Stage gains at tt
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
     - 49.1
   * - 2
     - gm240
     - n2a
     - 444.0
     - 25.4
   * - 2
     - gm250
     - n2b
     - 462.6
     - 26.8
   * - 3
     - gm300
     - gp
     - 59.1
     - 26.9
   * - 3
     - gm310
     - gn
     - 59.1
     - 22.5
   * - 4
     - gm400 + gm410
     - out
     - 1459.2
     - 20.7

4. Predicted and simulated figures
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
     - 4.03 / 3.47
     - 2.65 / 2.25
     - 4.79 / 3.76
     - 6.00 / 5.31
     - 5.29 / 4.27
     - 2.92 / 2.67
   * - Phase margin (deg)
     - 72.9 / 67.5
     - 73.7 / 69.7
     - 71.3 / 66.8
     - 71.2 / 63.7
     - 71.3 / 65.5
     - 73.9 / 68.9
   * - DC gain (dB)
     - 120.8 / 120.1
     - 113.9 / 112.1
     - 123.2 / 121.4
     - 124.7 / 125.6
     - 123.7 / 121.9
     - 115.2 / 115.7
   * - Pole gm30/Cm3 (MHz)
     - 60.6 / 58.0
     - 40.7 / 40.0
     - 66.4 / 60.9
     - 84.2 / 79.6
     - 73.7 / 67.6
     - 45.8 / 45.9
   * - Mid-band (dB)
     - 4.68 / 4.19
     - 4.44 / 4.04
     - 4.74 / 4.21
     - 4.76 / 4.18
     - 4.75 / 4.18
     - 4.47 / 4.05
   * - Idle current (uA)
     - 55.6 / 62.0
     - 51.0 / 58.7
     - 53.3 / 56.0
     - 59.6 / 66.1
     - 54.6 / 58.1
     - 56.9 / 66.2

5. Mismatch budget of the idle current
======================================

The sigmas come from the kit's Pelgrom coefficients for the devices'
areas and gm/ID at tt.

.. list-table::
   :header-rows: 1

   * - Source
     - Sigma of Iq (%)
   * - NMOS sense path, M590 against M410
     - 4.38
   * - PMOS sense path, M560 against M400 and the mirror M570, M580
     - 3.77
   * - selector offset against the sense drop
     - 1.25
   * - stage-2 pair, through the correction mirrors and the selector
     - 1.33
   * - reference legs against M3
     - 1.07
   * - sense and reference resistors
     - 0.24
   * - total, the wider sense path with the common terms
     - 4.86

6. Trim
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
     - 62.0
     - 3
     - 62.0
     - -1.7
   * - ss_hot
     - 58.7
     - 3
     - 58.7
     - -6.9
   * - ss_cold
     - 56.0
     - 4
     - 64.2
     - +1.7
   * - ff_cold
     - 66.1
     - 3
     - 66.1
     - +4.7
   * - sf_cold
     - 58.1
     - 4
     - 66.4
     - +5.2
   * - fs_hot
     - 66.2
     - 3
     - 66.2
     - +5.0
