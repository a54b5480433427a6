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
     - 1.23e+08 rad/s against 6.57e+07 rad/s
     - 1.87 times
   * - (6)
     - gm40 / Cm3 <= gm10 / (4 cl)
     - 2.39e+07 rad/s against 3.29e+07 rad/s
     - margin 1.37
   * - (7)
     - gm30 / Cm3 > gm10 / cl
     - 4.32e+08 rad/s against 1.31e+08 rad/s
     - 3.29 times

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
     - 26.32 x 0.3
     - 8
     - 63.12 uA
     - 12.5
     - 787.4 uS
     - 12.340 uS
     - moderate
     - output
   * - M560
     - pmos
     - 6.58 x 0.3
     - 2
     - 15.78 uA
     - 12.5
     - 196.8 uS
     - 3.086 uS
     - moderate
     - sense
   * - M410
     - nmos
     - 11.00 x 0.3
     - 4
     - 63.41 uA
     - 13.9
     - 879.3 uS
     - 39.780 uS
     - moderate
     - output
   * - M590
     - nmos
     - 2.75 x 0.3
     - 1
     - 15.85 uA
     - 13.9
     - 219.8 uS
     - 9.945 uS
     - moderate
     - sense
   * - M3
     - nmos
     - 5.04 x 2
     - 4
     - 5.00 uA
     - 14.5
     - 72.6 uS
     - 2.342 uS
     - moderate
     - bias
   * - M4
     - nmos
     - 2.52 x 2
     - 2
     - 2.99 uA
     - 13.7
     - 40.9 uS
     - 0.801 uS
     - moderate
     - bias
   * - M5
     - pmos
     - 46.90 x 2
     - 10
     - 3.00 uA
     - 22.3
     - 67.0 uS
     - 0.206 uS
     - weak
     - bias
   * - M6
     - nmos
     - 5.04 x 2
     - 4
     - 5.75 uA
     - 13.9
     - 79.7 uS
     - 1.752 uS
     - moderate
     - bias
   * - M7
     - pmos
     - 9.24 x 2
     - 4
     - 5.79 uA
     - 10.5
     - 61.0 uS
     - 0.324 uS
     - moderate
     - bias
   * - M8
     - pmos
     - 4.62 x 2
     - 2
     - 2.92 uA
     - 10.5
     - 30.8 uS
     - 0.103 uS
     - moderate
     - bias
   * - M9
     - nmos
     - 0.41 x 1
     - 1
     - 2.93 uA
     - 8.7
     - 25.4 uS
     - 0.855 uS
     - strong
     - bias
   * - M171
     - pmos
     - 2.31 x 2
     - 1
     - 1.47 uA
     - 10.5
     - 15.5 uS
     - 0.042 uS
     - moderate
     - bias
   * - M172
     - nmos
     - 1.13 x 1
     - 1
     - 1.46 uA
     - 16.4
     - 24.0 uS
     - 0.956 uS
     - moderate
     - bias
   * - M100
     - pmos
     - 56.28 x 2
     - 12
     - 3.58 uA
     - 22.3
     - 80.0 uS
     - 0.289 uS
     - weak
     - tail
   * - M170
     - nmos
     - 3.39 x 1
     - 3
     - 4.09 uA
     - 16.8
     - 68.6 uS
     - 3.075 uS
     - moderate
     - sink
   * - M190
     - nmos
     - 3.39 x 1
     - 3
     - 4.12 uA
     - 16.7
     - 69.0 uS
     - 3.051 uS
     - moderate
     - sink
   * - M130
     - nmos
     - 19.05 x 2
     - 5
     - 2.20 uA
     - 25.6
     - 56.3 uS
     - 1.783 uS
     - weak
     - cascode
   * - M150
     - nmos
     - 19.05 x 2
     - 5
     - 2.57 uA
     - 25.1
     - 64.6 uS
     - 1.575 uS
     - weak
     - cascode
   * - M160
     - pmos
     - 9.04 x 2
     - 2
     - 2.57 uA
     - 14.1
     - 36.4 uS
     - 0.174 uS
     - moderate
     - mirror
   * - M180
     - pmos
     - 9.04 x 2
     - 2
     - 2.60 uA
     - 14.1
     - 36.8 uS
     - 0.110 uS
     - moderate
     - mirror
   * - M240
     - nmos
     - 2.88 x 0.3
     - 2
     - 57.24 uA
     - 8.7
     - 497.7 uS
     - 28.490 uS
     - strong
     - stage2
   * - M250
     - nmos
     - 2.88 x 0.3
     - 2
     - 63.07 uA
     - 8.4
     - 531.4 uS
     - 22.900 uS
     - strong
     - stage2
   * - M570
     - nmos
     - 11.28 x 1
     - 3
     - 15.92 uA
     - 16.1
     - 256.9 uS
     - 10.530 uS
     - moderate
     - sense
   * - M580
     - nmos
     - 3.76 x 1
     - 1
     - 7.17 uA
     - 14.7
     - 105.3 uS
     - 2.365 uS
     - moderate
     - sense
   * - R560
     - rppd
     - 1 x 61.03
     - 1
     - 15.84 kOhm
     - -
     - -
     - -
     - -
     - -
   * - R561
     - rppd
     - 1 x 61.03
     - 1
     - 15.84 kOhm
     - -
     - -
     - -
     - -
     - -
   * - R590
     - rppd
     - 1 x 61.03
     - 1
     - 15.84 kOhm
     - -
     - -
     - -
     - -
     - -
   * - M530
     - nmos
     - 10.08 x 2
     - 8
     - 10.90 uA
     - 14.1
     - 153.9 uS
     - 3.933 uS
     - moderate
     - tail
   * - M510
     - nmos
     - 1.59 x 1
     - 1
     - 2.71 uA
     - 15.1
     - 40.8 uS
     - 1.765 uS
     - moderate
     - selector
   * - M520
     - nmos
     - 1.59 x 1
     - 1
     - 2.71 uA
     - 15.1
     - 40.8 uS
     - 1.765 uS
     - moderate
     - selector
   * - M500
     - nmos
     - 1.59 x 1
     - 1
     - 2.71 uA
     - 15.1
     - 40.8 uS
     - 1.765 uS
     - moderate
     - selector
   * - M501
     - nmos
     - 1.59 x 1
     - 1
     - 2.71 uA
     - 15.1
     - 40.8 uS
     - 1.765 uS
     - moderate
     - selector
   * - M503
     - pmos
     - 14.40 x 0.3
     - 4
     - 5.46 uA
     - 21.9
     - 119.7 uS
     - 1.457 uS
     - weak
     - classab
   * - M513
     - pmos
     - 14.40 x 0.3
     - 4
     - 5.46 uA
     - 21.9
     - 119.7 uS
     - 1.457 uS
     - weak
     - classab
   * - M504
     - pmos
     - 28.80 x 0.3
     - 8
     - 11.86 uA
     - 22.1
     - 262.2 uS
     - 1.992 uS
     - weak
     - classab
   * - M514
     - pmos
     - 28.80 x 0.3
     - 8
     - 11.37 uA
     - 22.0
     - 250.4 uS
     - 2.354 uS
     - weak
     - classab
   * - M502
     - pmos
     - 10.80 x 0.3
     - 3
     - 4.46 uA
     - 22.1
     - 98.5 uS
     - 0.743 uS
     - weak
     - classab
   * - M512
     - pmos
     - 14.40 x 0.3
     - 4
     - 5.60 uA
     - 22.0
     - 123.1 uS
     - 1.268 uS
     - weak
     - classab
   * - M260
     - pmos
     - 75.20 x 2
     - 16
     - 45.48 uA
     - 10.6
     - 481.0 uS
     - 1.513 uS
     - moderate
     - load
   * - M270
     - pmos
     - 86.58 x 2
     - 18
     - 51.79 uA
     - 10.6
     - 548.4 uS
     - 2.571 uS
     - moderate
     - load
   * - M601
     - nmos
     - 0.87 x 2
     - 1
     - 0.95 uA
     - 14.1
     - 13.3 uS
     - 0.302 uS
     - moderate
     - trim
   * - M602
     - nmos
     - 1.74 x 2
     - 2
     - 1.87 uA
     - 14.1
     - 26.4 uS
     - 0.623 uS
     - moderate
     - trim
   * - M603
     - nmos
     - 3.48 x 2
     - 4
     - 3.88 uA
     - 13.9
     - 54.2 uS
     - 1.144 uS
     - moderate
     - trim
   * - M600
     - nmos
     - 4.35 x 2
     - 5
     - 5.17 uA
     - 13.7
     - 70.6 uS
     - 1.233 uS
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
     - 1 x 61.03
     - 1
     - 15.84 kOhm
     - -
     - -
     - -
     - -
     - -
   * - R501
     - rppd
     - 1 x 61.03
     - 1
     - 15.84 kOhm
     - -
     - -
     - -
     - -
     - -
   * - M320
     - pmos
     - 2.31 x 2
     - 1
     - 1.45 uA
     - 10.5
     - 15.2 uS
     - 0.083 uS
     - moderate
     - load
   * - M300
     - nmos
     - 2.12 x 2
     - 1
     - 7.02 uA
     - 9.3
     - 65.0 uS
     - 1.453 uS
     - strong
     - stage3
   * - M310
     - pmos
     - 6.66 x 2
     - 2
     - 7.04 uA
     - 8.4
     - 58.9 uS
     - 0.226 uS
     - strong
     - stage3
   * - M330
     - nmos
     - 11.20 x 2
     - 8
     - 11.48 uA
     - 14.4
     - 165.0 uS
     - 4.933 uS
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
     - 44.7 x 44.7
     - 1
     - 3.004 pF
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
     - 55.8
     - 48.9
   * - 2
     - gm240
     - n2a
     - 445.8
     - 23.6
   * - 2
     - gm250
     - n2b
     - 476.7
     - 25.6
   * - 3
     - gm300
     - gp
     - 59.0
     - 26.8
   * - 3
     - gm310
     - gn
     - 59.1
     - 20.9
   * - 4
     - gm400 + gm410
     - out
     - 1433.8
     - 20.1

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
     - 3.99 / 3.55
     - 2.62 / 2.28
     - 4.80 / 3.79
     - 5.94 / 5.46
     - 5.29 / 4.33
     - 2.86 / 2.75
   * - Phase margin (deg)
     - 72.6 / 66.8
     - 73.0 / 68.2
     - 70.7 / 65.1
     - 71.0 / 63.6
     - 70.8 / 64.2
     - 73.8 / 68.6
   * - DC gain (dB)
     - 117.7 / 116.8
     - 110.2 / 108.0
     - 120.2 / 117.2
     - 122.0 / 123.1
     - 120.7 / 118.0
     - 112.3 / 113.0
   * - Pole gm30/Cm3 (MHz)
     - 61.6 / 64.3
     - 43.5 / 47.2
     - 63.5 / 63.3
     - 81.0 / 83.0
     - 70.7 / 69.9
     - 48.9 / 54.2
   * - Mid-band (dB)
     - 4.48 / 4.01
     - 4.20 / 3.75
     - 4.59 / 4.07
     - 4.61 / 4.06
     - 4.59 / 4.04
     - 4.22 / 3.84
   * - Idle current (uA)
     - 54.2 / 61.0
     - 42.8 / 51.4
     - 48.0 / 48.4
     - 62.6 / 70.9
     - 51.3 / 53.3
     - 58.7 / 69.8

5. Mismatch budget of the idle current
======================================

The sigmas come from the kit's Pelgrom coefficients for the devices'
areas and gm/ID at tt.

.. list-table::
   :header-rows: 1

   * - Source
     - Sigma of Iq (%)
   * - NMOS sense path, M590 against M410
     - 6.69
   * - PMOS sense path, M560 against M400 and the mirror M570, M580
     - 4.14
   * - selector offset against the sense drop
     - 1.24
   * - reference legs against M3
     - 2.08
   * - sense and reference resistors
     - 1.84
   * - total, the wider sense path with the common terms
     - 7.35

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
     - 61.0
     - 3
     - 61.0
     - -3.4
   * - ss_hot
     - 51.4
     - 4
     - 59.6
     - -5.6
   * - ss_cold
     - 48.4
     - 5
     - 63.7
     - +0.9
   * - ff_cold
     - 70.9
     - 2
     - 61.8
     - -2.1
   * - sf_cold
     - 53.3
     - 4
     - 61.1
     - -3.3
   * - fs_hot
     - 69.8
     - 2
     - 60.5
     - -4.2
