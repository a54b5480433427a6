# hnmc_opamp hand-sizing study

## 1. Design

The netlist hnmc_opamp_study.sp is a hand-sized transistor-level version of the four-stage amplifier in "laz-nester architecture", sections 1.1 to 1.6. It follows the ultimate low-voltage amplifier of "A Programmable 1.5 V CMOS Class-AB Operational Amplifier with Hybrid Nested Miller Compensation for 120 dB Gain and 6 MHz UGF" (Sections II.A and III). It uses only sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim, and the trim code is held at 3 (trim0 and trim1 high, trim2 low). Every figure below comes from the benches of section 4, run by run_study.sh, one ngspice run per bench and corner in build/study/run_BENCH_CORNER.

The 5 uA at ibias enters the NMOS diode M3, and every current is a mirror of it. M4 and M6 feed the PMOS diodes M5 (tail bias, weak inversion) and M7 (general PMOS bias). M8 feeds the long-channel NMOS diode M9, which gives the cascode gate vcn. No bias loop has a zero-current state.

Stage 1 is the PMOS pair M110/M120 with its n-well on the common source cs1, the PMOS tail M100, the NMOS folding sinks M170/M190, the NMOS folded cascodes M130/M150 and the PMOS mirror M160/M180. M110 (inp) drains into the fold node fa on the n1 side, so inp to n1 is inverting and the whole amplifier is non-inverting. Stage 2 is M240 (n2a) and M250 (n2b) with the PMOS loads M260 and M270. Stage 3 is M300 (gate n2a, drain gp) with the PMOS load M320 and M310 (gate n2b, drain gn) with the NMOS load M330. Stage 4 is M400 and M410.

The class-AB control works as follows. M560 (1/4 of M400) feeds the NMOS diode M570, and M580 mirrors half of that current, which drops across two rppd units (R560, R561) to make vsp. M590 (1/4 of M410) drops its current across one unit (R590) to make vsn. The reference current of the trim legs drops across two units (R500, R501) to make vref. The selector M510 (vsp) and M520 (vsn) shares the source node cs5 with M500 and M501 (both on vref) and the tail M530. The selector-side current goes to the PMOS diode M503 and the reference-side current to M513. M504 (from M503) sources into n2a and M514 (from M513) into n2b, which is the main correction path. M502 (from M503) sources into gn and M512 (from M513) into gp, which is the direct path of the paper's M502/M503 and M512/M513. Too little idle current raises the selector-side current, which raises n2a and gn and lowers n2b and gp (less current from M512), so gp falls and gn rises.

## 2. Sizing

### 2.1 Devices

The table below lists every device at tt (run_oppoint_tt). The margin is |VDS| minus |VDSAT| as the model reports it. M603 and its switch M613 carry no current at code 3.

| device | type | W (um) | L (um) | ng | ID (uA) | gm/ID (1/V) | margin (mV) | role and reason for the size |
|---|---|---|---|---|---|---|---|---|
| M3 | nmos | 8 | 2 | 4 | 5.00 | 16.9 | 161 | bias diode, 0.625 uA/um is the unit density of every NMOS mirror |
| M4 | nmos | 4 | 2 | 2 | 3.15 | 15.8 | 704 | feeds the tail bias diode |
| M5 | pmos | 50 | 2 | 10 | 3.15 | 22.4 | 246 | tail bias diode, weak inversion so that the tail saturates at a low voltage |
| M6 | nmos | 8 | 2 | 4 | 5.99 | 16.0 | 560 | feeds the general PMOS bias diode |
| M7 | pmos | 10 | 2 | 2 | 5.99 | 10.6 | 328 | general PMOS bias diode, moderate inversion for the load mirrors |
| M8 | pmos | 2.5 | 2 | 1 | 1.58 | 10.5 | 532 | cascode bias current |
| M9 | nmos | 0.5 | 4 | 1 | 1.58 | 7.0 | 238 | long-channel diode for vcn, strong inversion so that the fold node rises with temperature as the sink's VDSAT does |
| M100 | pmos | 60 | 2 | 12 | 3.76 | 22.4 | 197 | input tail, 6/5 of M5 |
| M110, M120 | pmos | 80 | 0.5 | 16 | 1.84, 1.92 | 30 | 570 | input pair, deep weak inversion (about 2.3e-8 A/um) for a source-gate voltage near 0.40 V at ss_cold, gm40 = 55 uS |
| M170, M190 | nmos | 8 | 2 | 4 | 4.7 | 17.2 | 64 | folding sinks, copies of M3 |
| M130, M150 | nmos | 6 | 1 | 2 | 2.9 | 22 | 84 | folded cascodes, weak inversion for a low VGS |
| M160, M180 | pmos | 10 | 2 | 2 | 2.9 | 14.2 | 299 | stage-1 mirror, L of 2 um for the output resistance at n1 |
| M240, M250 | nmos | 8 | 1 | 2 | 38.5, 41.2 | 10.2 | 270 | stage 2, moderate inversion and L of 1 um so that n1 stays near 0.36 V or more |
| M260, M270 | pmos | 60 | 2 | 12 | 36 | 10.6 | 371 | stage-2 loads, 6 times M7 |
| M300 | nmos | 2 | 2 | 1 | 8.9 | 8.2 | 500 | stage 3 to gp, strong inversion because its current includes the direct class-AB feed |
| M320 | pmos | 2 | 2 | 1 | 1.27 | 10.5 | 305 | fixed part of the gp pull-up |
| M310 | pmos | 4 | 2 | 1 | 3.7 | 8.9 | 562 | stage 3 to gn |
| M330 | nmos | 12 | 2 | 6 | 8.1 | 16.6 | 301 | gn pull-down, carries M310 plus M502 |
| M400 | pmos | 28 | 0.3 | 8 | 58.0 | 13.2 | 444 | output, gm/ID near 13 gives gm10 = 1.48 mS at Iq 58 uA |
| M410 | nmos | 7 | 0.3 | 4 | 58.2 | 12.2 | 442 | output |
| M560 | pmos | 7 | 0.3 | 2 | 15.2 | 13.1 | 710 | sense, 2 of the 8 fingers of M400 |
| M570 | nmos | 8 | 1 | 2 | 15.2 | 14.6 | 187 | sense mirror diode |
| M580 | nmos | 4 | 1 | 1 | 9.6 | 13.5 | 732 | sense mirror at 1:2 into two rppd units, to save current |
| M590 | nmos | 1.75 | 0.3 | 1 | 16.9 | 11.5 | 761 | sense, 1 of the 4 fingers of M410 |
| M510, M520 | nmos | 1 | 1 | 1 | 0.66, 1.37 | 16 to 20 | 174 | selector pair, moderate inversion so that its VGS is at least the VSG of M503 less 50 mV at ss_cold |
| M500, M501 | nmos | 1 | 1 | 1 | 2.49 | 13.1 | 115 | reference side, two devices so that both sense voltages equal vref at idle |
| M530 | nmos | 10 | 2 | 5 | 7.0 | 16.4 | 393 | selector tail |
| M503, M513 | pmos | 10 | 0.3 | 4 | 2.0, 5.0 | 21 to 25 | 245 | selector loads, L of 0.3 um to keep their pole above 300 MHz |
| M504, M514 | pmos | 10 | 0.3 | 4 | 2.2, 5.2 | 21 to 25 | 423 | correction into n2a and n2b, ratio 1 |
| M502 | pmos | 20 | 0.3 | 8 | 4.4 | 25.1 | 648 | direct feed into gn, ratio 2 |
| M512 | pmos | 15 | 0.3 | 6 | 7.6 | 20.6 | 359 | direct feed into gp, ratio 1.5 |
| M600 | nmos | 6 | 2 | 5 | 4.6 | 15.9 | 827 | fixed trim part, 5 units of 1.2 um |
| M601, M602, M603 | nmos | 1.2, 2.4, 4.8 | 2 | 1, 2, 4 | 0.86, 1.70, 0 | 16 | 575 | trim legs of 1, 2 and 4 units |
| M611, M612, M613 | nmos | 2 | 0.13 | 1 | 0.86, 1.70, 0 | 24 | 102 | trim switches, gates on trim0 to trim2 |

The resistors are rppd of w = 1 um and l = 65 um (16.6 kOhm at res_typ). R590 is one unit, and R560/R561 and R500/R501 are two units in series. The capacitors are cap_cmim, about 1.5 fF/um2, as listed below.

| capacitor | between | W x L (um) | value at cap_typ |
|---|---|---|---|
| Cm3 | out, n1 | 40.8 x 40.8 | 2.50 pF |
| Cm2a, Cm2b | n2a, n1 and n2b, n1 | 20.4 x 20.4 | 0.63 pF each |
| Cm1a, Cm1b | out, gp and out, gn | 25.8 x 25.8 | 1.00 pF each |

The MIM area is about 3,830 um2.

### 2.2 Stage currents and transconductances

The supply current at tt divides as below (run_oppoint_tt and run_supply_tt).

| block | current (uA) | transconductance at tt |
|---|---|---|
| bias (M3, M4, M6, M8) | 15.7 | |
| stage 1 (tail and two cascode branches) | 9.5 | gm40 = 55 uS |
| stage 2 (M240, M250) | 79.7 | gm30 = 0.82 mS |
| stage 3 (M300, M330) | 17.0 | gm20 = 0.11 mS |
| stage 4 at idle | 58.1 | gm10 = 1.48 mS |
| sense (M560, M580, M590) | 41.7 | |
| trim reference | 7.2 | |
| selector tail | 7.0 | |
| total from VDD | 235.8 | |

With cl = 10 pF + Cm3 = 12.5 pF, rule (6) gives gm40/Cm3 = 22e6 rad/s against gm10/(4 cl) = 30e6 rad/s, and rule (7) gives gm30/Cm3 = 3.3e8 rad/s, 2.8 times gm10/cl. gm20 is about twice the value of rule (5), because M300 also sinks the direct class-AB feed of M512.

### 2.3 Changes from the plan

The following numbers of "laz-nester architecture" were changed, each for the reason given.

1. The input pair runs at 1.9 uA per device, not 2.5 uA. Deep weak inversion was needed for the headroom at ss_cold, and there gm/ID is 30 at tt, so 2.5 uA gave gm40 = 73 uS and 4.8 MHz.
2. The plan asks for a tail VDSAT of at most 60 mV. The model never reports VDSAT under about 90 mV at -40 C and 135 mV at 125 C, even in weak inversion. The tail instead was checked by its current, which is 94.5 % of its current with the input at 0.2 V at ss_cold with the input 50 mV above VDD/2 (run_supply_ss_cold).
3. The sense drop is 0.25 V, not 0.2 V, because the drain of the selector sits one PMOS diode below VDD and needs the extra room at ss_cold.
4. The correction mirrors use L = 0.3 um. With L = 1 um their gate capacitance put a pole near 40 MHz on ds and dr, and the class-AB loop had 34 degrees at tt.
5. The NMOS mirrors give up to 26 % more current at high VDS than M3 (for example M4 at 0.84 V), so the trim legs and the sense mirror were scaled from simulation, not from the width ratio.

## 3. Results

The table below gives every figure at every corner, as run_study.sh prints it. The classab figures are given at idle (@0), with 50 uA sourced (@50u) and with 50 uA sunk (@-50u).

| figure | tt | ss_hot | ss_cold | ff_cold | sf_cold | fs_hot | row |
|---|---|---|---|---|---|---|---|
| gain_db | 117.9 | 107.6 | 116.0 | 126.5 | 118.1 | 108.3 | >= 95 |
| ugf_hz | 3.56e6 | 2.27e6 | 3.74e6 | 5.47e6 | 4.31e6 | 2.79e6 | >= 2e6 |
| phase_margin_deg | 65.7 | 65.7 | 62.4 | 64.4 | 62.8 | 67.6 | >= 55 |
| gain_margin_db | 7.1 | 8.5 | 6.9 | 5.3 | 6.4 | 7.9 | |
| idd_ua | 235.8 | 215.6 | 194.7 | 269.9 | 209.6 | 263.8 | <= 350 |
| iq_ua | 58.1 | 51.2 | 42.2 | 71.1 | 47.8 | 70.4 | near 60 |
| low_v | 0.010 | 0.015 | 0.008 | 0.007 | 0.008 | 0.013 | <= 0.15 |
| high_v | 0.018 | 0.022 | 0.016 | 0.015 | 0.014 | 0.021 | <= 0.15 |
| tail_up_pct | 97.6 | 98.4 | 94.5 | 96.9 | 96.2 | 98.6 | >= 90 |
| classab_pm_deg@0 | 64.3 | 68.3 | 68.5 | 48.5 | 65.9 | 63.5 | >= 45 |
| classab_pm_deg@50u | 50.2 | 61.2 | 64.0 | 30.0 | 56.1 | 47.5 | >= 45 |
| classab_pm_deg@-50u | 58.6 | 55.0 | 47.3 | 61.9 | 51.2 | 64.8 | >= 45 |
| classab_fc_hz@0 | 2.1e7 | 1.2e7 | 2.3e7 | 3.0e7 | 2.5e7 | 1.7e7 | |
| selector_tail_margin_mv | 393 | 241 | 272 | 542 | 299 | 486 | >= 50 |
| n1 (V) | 0.404 | 0.420 | 0.459 | 0.380 | 0.439 | 0.361 | >= 0.35 |
| n2a (V) | 0.451 | 0.465 | 0.474 | 0.433 | 0.462 | 0.442 | >= 0.25 |
| n2b (V) | 0.652 | 0.567 | 0.516 | 0.765 | 0.564 | 0.764 | |
| gp (V) | 0.716 | 0.612 | 0.544 | 0.847 | 0.607 | 0.850 | |
| gn (V) | 0.435 | 0.434 | 0.502 | 0.425 | 0.483 | 0.376 | |
| smallest margin (mV) | 64 (M170) | 8 (M130) | 50 (M170) | 58 (M170) | 53 (M170) | -58 (M130) | >= 50 |
| devices under 50 mV | 0 | 2 | 1 | 0 | 0 | 4 | 0 |

The swing bench runs open loop with inn at VDD/2 and inp at VDD/2 minus and plus 100 mV, as the output-level rows of a datasheet do. The loop bench reads the phase of the open-loop gain at its unity crossing. The classab bench breaks the loop at the gates of the correction mirrors on ds and dr, driven in antiphase, with the main loop closed as a follower.

## 4. Benches and runs

The benches below include corner.inc, study_common.inc and hnmc_opamp_study.sp, which run_study.sh copies into each run folder with the kit's .spiceinit and `set num_threads=1`. The script runs 36 decks, six at a time, and prints the table of section 3.

| deck | figures |
|---|---|
| study_openloop.sp | gain_db, ugf_hz |
| study_loop.sp | phase_margin_deg, crossover_hz, gain_margin_db |
| study_supply.sp | idd_ua, iq_ua, tail_ua, tail_up_pct |
| study_swing.sp | low_v, high_v |
| study_classab.sp | classab_pm_deg, classab_fc_hz, selector_tail_margin_mv |
| study_oppoint.sp | node voltages, and ID, gm/ID, VDS, VDSAT and margin of every device |

## 5. Open problems

Every binding row holds at every corner. The open problems are in the own rows and the further aims.

1. The class-AB loop fails its 45-degree row at ff_cold with 50 uA sourced (30.0 degrees), and it has only 47.3 degrees at ss_cold when sinking and 47.5 degrees at fs_hot when sourcing. Its crossover is 15 to 30 MHz, where the parasitic poles of the sense and correction nodes cost 20 to 30 degrees. Raising the direct ratio of M502 from 1.5 to 2 improved the sourcing case by 7 to 9 degrees, and lowering the n2 ratios made it worse. The next step is a lower crossover with the zero of the n2 path kept a factor of three below it, which needs either more transconductance in the selector or a lower gm300/Cm2a.
2. The selector is not balanced at idle. M240 and M250 differ by 7 % because their drains sit at 0.45 V and 0.65 V and the NMOS has a high output conductance, so M504 and M514 carry 2.2 and 5.2 uA instead of 3.5 uA each. The lower sense voltage then sits up to 75 mV below vref (43 mV at tt, 74 mV at ff_cold), and Iq spreads from 42 uA (ss_cold) to 71 uA (ff_cold). Offsetting the loads M260 and M270 by the expected difference, or raising the n2 ratio, would narrow it, and the second conflicts with problem 1.
3. The fold cascode M130 has a margin of 8 mV at ss_hot and -58 mV at fs_hot, because n1 (0.36 V at fs_hot) is too low for the fold node (0.26 V) and a cascode VDSAT of 0.16 V at 125 C. A higher VGS of M240 and M250 (lower gm/ID or a smaller width) would raise n1, at the cost of gm30.
4. The trim switches M611 and M612 and the bias diode M3 fall under 50 mV at fs_hot. The switches carry their leg current as source followers, so this does not change the current, but a wider switch would clear it.
5. The rppd models warn that the voltage from the resistor body to the substrate exceeds vmax, because the sense and reference resistors sit near VDD. This must be checked against the kit's limits for rppd.
6. gm20 is about twice the value of rule (5), because the direct feed of M512 flows through M300. The phase margin holds (62 to 68 degrees), but a tool that sizes from rule (5) will not reproduce M300 unless it counts that current.
