=======================================
hnmc_opamp design review and its cases
=======================================

This table follows every finding of the design review of the hnmc_opamp plan
(Design review of the hnmc_opamp plan, sections 1 to 10), the cases of the
second review of the plan, and the findings 15 to 19 of the review of the
layout, extraction and views plan (section 9). Each row gives the case that failed, its severity,
the fix, and the test or run of this repository that holds it. A row whose part
is not built yet names the step that will hold it, and the matching item stands
in signoff/pending.

1. Findings of the first review
===============================

The findings are numbered as in the review.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Held by
   * - 1
     - At gm10 0.92 mS with (6) at equality and (7) at twice its bound, the
       phase margin is 45 degrees at tt and 20 degrees at ff_cold with the idle
       current 15 % low.
     - high
     - gm10 about 1.5 mS, (6) with margin at the worst corner, (7) at three to
       four times its bound, cl counts Cm3 and wiring, the sizer refuses a
       design under 62 degrees at any corner with the idle current at 0.85 and
       1.15 of target, phase read continuously.
     - The sizer (`laz-nester size`) holds (6) with a margin of 1.3 and (7)
       at three times its bound, counts Cm3 and 300 fF of wiring in cl, and
       refuses a design whose small-signal network gives under 62 degrees at
       any locked corner with the idle current at 0.85, 1.0 or 1.15 of its
       corner value (tests/amplifier.test, case with Cm3 halved). The loop
       bench reads the phase with cph, and a stand-in past -180 degrees at
       crossover reads -18.1 degrees (tests/benches.test). The prediction
       check holds the sizer's margin within 8 degrees of the loop bench at
       every corner (`make predict`), and the fault halved_cm3 fails
       spec:phase_margin/schematic in sign-off.
   * - 2
     - A trim search with `alterparam` and `reset` draws a new mismatch die
       at each code.
     - high
     - The code is stepped with `alter` on the trim-pin sources and `op`,
       never `reset`.
     - `laz-nester trim` and its sign-off bench step the code with `alter` on
       the trim-pin sources and `op` in one deck. Every deck carries a
       witness NMOS outside the amplifier, and a run whose witness current
       moves between codes is refused (tests/trim.test).
   * - 3
     - A weak-inversion M240 starves n1 at fs_hot, costing 15 dB of stage-1
       gain.
     - medium
     - M240, M250 and M300 in moderate inversion with L of at least 1 um, and
       VDS minus VDSAT of at least 50 mV on every device at every corner.
     - `laz-nester simulate` writes VDS minus VDSAT of every device at every
       locked corner into build/sim/hnmc_opamp.json and `make margins` fails
       under 50 mV on any device whose drain is not tied to its gate. Diodes
       and the trim switches are listed apart (section 6). The fix was changed in one point: M240 and M250 run at
       gm/ID 7.75 with L = 0.3 um, not at L of at least 1 um, because the
       higher threshold at short L lifts n1 at fs_hot to 0.48 V, where the
       longer devices left the folded cascode M130 in its linear region. The
       DC-gain row still holds (section 5).
   * - 4
     - The input pair leaves 75 mV for the tail at ss, -40 C, 1.08 V.
     - medium
     - ss_cold is a locked corner, the pair is sized deep in weak inversion
       and the tail for a saturation voltage of at most 60 mV.
     - The sizer places M110 and M120 deep in weak inversion at 2.4e-8 A/um
       (gm/ID 30 at tt) and records their source-gate voltage at every
       locked corner. The simulate step holds the tail's current at ss_cold
       with the input 50 mV above VDD/2 at 90 % of its current with the input
       at 0.3 V, where the tail has all its headroom (`make margins`). A tail
       saturation voltage of 60 mV cannot be shown, because the kit's model
       reports no VDSAT under about 90 mV at -40 C even in weak inversion, so
       the tail is judged by its current.
   * - 5
     - The factor-of-two test reads 1.39 because the two designs sit at
       different fractions of their bounds.
     - medium
     - miller_opamp sits at the fraction of its bound that matches the phase
       margin of hnmc_opamp, counts its output-stage gain, and each
       gain-bandwidth is read a decade below the unity-gain frequency.
     - miller_opamp is sized for the same gm10 and load at the phase margin
       of hnmc_opamp (65.3 against 66.7 degrees at tt) and counts its output
       stage's gain. hnmc_opamp now sits at the bound of (6), as the paper's
       comparison does (section 5). Read a decade below each predicted
       unity-gain frequency the gain-bandwidths are 4.69 and 11.01 MHz, a
       ratio of 2.35 at tt with the capacitors as drawn in their arrays, inside 1.6 to 2.5 (`make factor`, which fails
       `make test` outside the window). At the earlier margin of 1.36 below
       the bound the check read 3.31; that factor split into the paper's 2,
       1.23 from Cm3 loading the HNMC output, 1.23 from the two fractions of
       bound that equal margins need, and 1.12 from the reading points. The
       planted fault doubled_miller_cap doubles the Miller capacitor and is
       caught by the window (ratio 1.19, with 8.8 degrees more margin, in a
       `make miller factor` run with the patch applied). The equality pair of the finding reads 1.65 and fails
       on its margins (tests/miller.test).
   * - 6
     - The pole bench reading v(n2)/v(out) passes a design with gm30 halved.
     - medium
     - The pole is read from v(n1)/v(out), and v(n2)/v(out) gives only the
       mid-band gain.
     - The pole bench reads pole_hz as the 3 dB corner of v(n1)/v(out) and
       midband_db from the mean of v(n2a) and v(n2b) over v(out) a decade
       below it, because the class-AB loop drives n2a and n2b apart. On a
       stand-in it reads the pole within 10 % of gm30/(2 pi Cm3) and 0.505 of
       it with gm30 halved (tests/benches.test). The fault halved_gm30, the
       stage-2 devices and loads at half width, fails the prediction check on
       the pole at every corner.
   * - 7
     - A 1/10 sense copy at minimum length gives a sigma of the idle current
       near 26 %, beyond the trim reach.
     - medium
     - Sense ratio N at most 4, output and sense devices above minimum
       length, mismatch budget from the kit's Pelgrom coefficients.
     - The sizer refuses a sense ratio above 4 and places M400/M560 and
       M410/M590 as unit fingers of one width at L = 0.5 um. It budgets the
       idle current's sigma from the kit's Pelgrom coefficients (5.0 %) and
       refuses a design whose trim reach misses the corner spread plus 3.5
       sigma (tests/amplifier.test). Thirty fixed-seed mismatch samples at
       tt give a sigma of 3.3 % at code 3 before the trim, and the trimmed
       rows hold on all 30 (section 7).
   * - 8
     - gm/ID has a second root in the leakage start and a plateau at short L.
     - low
     - Lookups by VGS or ID/W, the leakage start dropped, a plateau or a
       second root refused.
     - tests/gmid.test: the three failing cases of the finding, the edges of
       every table, garbled and missing tables, and a comparison with a
       separate operating point.
   * - 9
     - The report reads simulations that no step writes.
     - medium
     - Every step writes a file, and a step whose input is missing stops and
       writes nothing.
     - tests/make.test removes the sizing and the schematics and requires
       the later steps, simulate and predict among them, to fail and leave no
       output. The simulate step writes build/sim/hnmc_opamp.json. The report
       step comes with the hand analysis.
   * - 10
     - `setseed` in the control block leaves the first mismatch draw
       unseeded.
     - medium
     - Every deck sets `.option seed=N` in the netlist.
     - tests/spice.test runs one mismatch deck twice with one seed and
       requires equal figures, and once with another seed. The trim decks
       take the seed that the sign-off header sets, or SIGNOFF_SEED, and
       tests/trim.test runs one mismatch die twice.

2. Cases of the second review
=============================

The second review found four cases by reading the plan. Each is held as a
rule of the part it concerns. The layout of the whole amplifier, after which
the rows hold on the extracted netlist, stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 34 32

   * - No.
     - Case
     - Rule
     - State
   * - 1
     - The class-AB loop's phase margin is measured by the classab bench but
       no row limits it. With two integrators in the loop and 12 degrees of
       lead from the direct mirrors, lag in the sense diodes can make it
       oscillate while every AC row still passes.
     - The classab bench's classab_pm_deg must be at least 45 degrees on the
       extracted netlist at every locked corner, at idle and at full source
       and sink current. It is the project's own check.
     - Held on the schematic by the own row classab_pm, at least 49.3
       degrees (ff_cold, sourcing) in the sign-off run (section 5).
   * - 2
     - The calibration picks the code from the internal output-stage current,
       which cannot be measured on a die. The total supply current mixes in
       the other branches, so a correct die can be trimmed away.
     - The trim routine chooses the code from pin measurements only (the vdd
       current at several codes, or a sense-current test pin), and uses the
       internal current only to score the result.
     - Built (section 7). The routine reads the die's supply current only.
       It does read the output current of the typical die, a simulation of
       the design at typical models, as its table of current against code.
   * - 3
     - The minimum selector puts a PMOS diode and an NMOS decision pair with
       its tail in series, the stack rejected for translinear control at
       1.08 V.
     - The selector stack must keep VDS minus VDSAT of at least 50 mV on its
       tail at ss_cold, or convert the sense and reference currents to
       voltages in matched resistors from VDD.
     - See section 3.
   * - 4
     - The gm/ID tables held VDS at 0.1, 0.3 and 0.6 V only, and gds read
       between them missed by up to 82 % near 0.2 V, so the stage gains and
       the DC-gain prediction could not be trusted.
     - Every table holds VDS from 0.05 to 1.3 V in 50 mV steps, read between
       points by interpolation, and a VDS outside that range is refused.
     - tests/gmid.test compares the tables with a separate operating point at
       L 0.5 um, VGS 0.5 V and VDS 0.225 and 0.475 V (gm/ID and ID/W within
       2 %, gds within 5 %), prints the point at L 0.4 um, and refuses VDS
       0.049 and 1.301 V.

3. Selector stack at ss_cold
============================

The stack was simulated at ss, -40 C and 1.08 V with the deck
designs/hnmc_opamp/studies/selector_stack.sp (ngspice 45, kit section mos_ss,
run once in this repository). Each stack carries a sense current of 15 uA into
one side of an NMOS decision pair (W/L 10/1 um) at idle, whose tail mirror
(W/L 10/1 um) is set for 15 uA. The table gives its operating point.

.. list-table::
   :header-rows: 1

   * - Sense element
     - Drop from VDD
     - Tail node
     - Tail current
   * - PMOS diode, W/L 10/2 um
     - 0.660 V
     - 0.081 V
     - 11.2 uA
   * - resistor, 13.3 kOhm
     - 0.200 V
     - 0.477 V
     - 15.9 uA

The tail saturation voltage is 0.111 V. With the diode the tail node sits
below it, and the tail delivers 75 % of its current, so the case of the second
review holds. With the resistor the tail keeps 0.37 V above its saturation
voltage. The class-AB control is therefore planned with matched resistors
(rppd) from VDD for both sense currents and the reference current. The own
row selector_tail_margin holds the tail at 50 mV above saturation on the
schematic at every locked corner, with at least 206 mV at ss_hot in the
sign-off run (section 5).

4. Narrow fingers
=================

The gm/ID tables hold one finger of 10 um. An sg13_lv_nmos finger of a few
micrometres draws clearly less current per width at the same bias, while
sg13_lv_pmos changes little. Read from the tables alone, the sizing of
`make size` put M410 at four fingers of 1.8 um, and a separate operating point
of that device at the table's VGS drew 36 % less than the idle current. The
sizer therefore simulates each output and input device at its chosen fingers,
at the table's VGS and VDS at tt and 27 C, and scales the finger width until
the current is within 1 % (six proportional steps, then up to four more
on the slope of log current over log width; section 12.1). A width over
the 5 um finger limit asks for more fingers (section 12.1). The sense device takes its output device's finger width.

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers
     - Width from the table
     - Fitted finger width
     - gm/ID after the fit
   * - M110, M120
     - 6
     - 4.17 um
     - 3.99 um
     - 25.9
   * - M400 (M560: 2)
     - 8
     - 3.25 um
     - 3.13 um
     - 12.5
   * - M410 (M590: 1)
     - 4
     - 1.80 um
     - 2.64 um
     - 13.9

The figures are those of build/size/hnmc_opamp.tcl from `make size` in this
repository. tests/size.test simulates each device again from the written
sizing with a deck of its own and requires its current and gm within 3 %. The
corner figures of the sizing still read the tables by ID/W at the table width,
so they leave out how the narrow-finger effect changes with corner and
temperature; the simulate step will measure them.

5. Whole amplifier on the schematic
===================================

The whole amplifier is sized by `laz-nester size` from designs/hnmc_opamp
spec.tcl and simulated on its schematic netlist at every locked corner with
the trim code held at 3, with the capacitors as drawn in their arrays
(section 10). The table gives the figures of the simulate step
(build/sim/hnmc_opamp.json of `make` in this repository at the commit that
last changed this section). The sign-off run of the same commit (`signoff run
signoff/hnmc_opamp.toml`) reads the same worst figures for every row held on
the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - sf_cold
     - fs_hot
   * - DC gain (dB)
     - 120.0
     - 112.0
     - 120.0
     - 125.6
     - 120.7
     - 116.5
   * - Unity-gain frequency (MHz)
     - 5.08
     - 3.25
     - 5.51
     - 7.98
     - 6.32
     - 3.88
   * - Phase margin (deg)
     - 66.7
     - 69.4
     - 65.1
     - 61.6
     - 63.7
     - 68.6
   * - Supply current (uA)
     - 259.8
     - 247.6
     - 236.0
     - 276.5
     - 243.9
     - 274.9
   * - Low output level (mV)
     - 6.9
     - 11.2
     - 5.5
     - 5.1
     - 5.3
     - 10.2
   * - High output level below VDD (mV)
     - 11.1
     - 14.5
     - 10.0
     - 9.0
     - 9.2
     - 14.1
   * - Class-AB phase margin (deg)
     - 71.0
     - 69.9
     - 71.3
     - 49.3
     - 69.0
     - 69.8
   * - Selector tail margin (mV)
     - 370
     - 206
     - 233
     - 530
     - 268
     - 470
   * - Idle current at code 3 (uA)
     - 58.6
     - 55.7
     - 51.6
     - 62.5
     - 53.9
     - 63.9
   * - Smallest VDS minus VDSAT of the held devices (mV)
     - 81.8 (M170)
     - 105.2 (M170)
     - 59.1 (M100)
     - 64.1 (M170)
     - 89.0 (M170)
     - 67.1 (M130)

The stretch rows were measured in the same sign-off run. Settling to 1 % of
a 100 mV step takes at most 282 ns (fs_hot) against 400 ns, the common-mode
rejection at 1 kHz is at least 75.9 dB (ff_cold) against 60 dB, and the
offset over 30 mismatch samples at tt reaches -6.6 mV at three sigma against
8 mV. The supply rejection misses, 45.4 dB from VDD and 45.3 dB from VSS at
1 kHz at ss_hot against 60 dB. Stretch rows gate nothing, so they are only
printed. The supply rejection is set mostly by the output conductance of
M180, whose drain-source voltage follows VDD while n1 stays at the gate
voltage of stage 2. In a scratch copy a PMOS cascode on M180, biased from a
PMOS diode, raised it to 53.8 dB and the DC gain at ss_hot to 120 dB, but
the offset at three sigma rose to 7.7 mV, and with the cascode bias moved to
match the mirror's drain voltages the cascode lost its margin at ss_hot. It
is not in the design.

The offset comes from the threshold mismatch of the input pair, the folding
sinks M170 and M190 and the folding mirror M160 and M180. Each pair's
threshold difference, from the sizer's Pelgrom coefficients (AVT 3.9 mV um
for NMOS, 2.2 mV um for PMOS), referred to the input by its gm over gm40,
gives a sigma of 2.15 mV: 0.50 mV from the pair, 1.87 mV from the sinks and
0.94 mV from the mirror. The estimate was worked out from the areas and gm
of build/size/hnmc_opamp.tcl by a short script outside the repository. The 30 samples of the sign-off run read
1.79 mV (mean -1.23 mV). With the sinks at L = 1 um the same estimate gave
3.75 mV, of which the sinks gave 3.6 mV, against 2.97 mV sampled, so the
sinks were lengthened.

Among the binding rows the tightest is the phase margin at ff_cold, 61.6
against 55 degrees; the own row classab_pm is tighter, 49.3 against 45
degrees at ff_cold with the output sourcing. The unity-gain frequency
reaches 3.25 MHz at ss_hot against 2 MHz. The supply current reaches 276 uA
of its 350 uA at ff_cold, still above the plan's 180 uA, mainly because
stage 2 runs at gm30 of three times the bound of (7).

The dimensioning was moved for the factor-of-two check (finding 5 of the
first review). The unity-gain frequency had sat at 1/1.36 of the bound of
(6), with gm20 at 1.9 times the maximally flat value of (5), and the check
read 3.31. It now sits at the bound, 1.05 of it after the finger fits, for
a target of 4.9 MHz at tt, with gm20 at 2.4 times (5) to give back the
phase margin. The way there was run in a scratch copy of the repository,
each step sized, simulated and read by `make factor` and by the sign-off
spec group; the table gives the steps and what stopped each.

.. list-table::
   :header-rows: 1
   :widths: 40 10 50

   * - Design point
     - Ratio
     - What stopped it
   * - 1/1.36 of the bound of (6), gm20 1.9 times (5), target 3.8 MHz
     - 3.31
     - the window (the earlier sign-off)
   * - gm10 scaled to the bound, gm20 2.8 times (5)
     - 2.47
     - class-AB margin 10 degrees and the main loop unstable at ff_cold
   * - gm10 scaled to the bound, gm20 1.9 times (5)
     - none
     - refused by the sizer: predicted margin 55.7 degrees at ff_cold, and
       the trim reach at ss_hot
   * - target 4.9 MHz at the bound, gm20 2.8 times (5), direct feeds cut to
       two units, M300 and M310 at L = 0.5 um
     - 2.45
     - M240 35 mV into its linear region at fs_hot, predicted margin 9.6
       degrees above the simulated one at ff_cold
   * - tail M100 at 13 units, mirror M160 and M180 at L = 1 um, M300 and
       M310 at L = 0.3 um, more current in M320
     - 2.02
     - refused by the sizer: the trim reach at ss_hot and ss_cold
   * - gm20 2.4 times (5), sense drop 0.28 V, CAB 12 pF
     - 2.34
     - none; every row, margin and prediction holds
   * - the same, folding sinks and their diode at L = 2 um
     - 2.36
     - none; the offset row is met as well
   * - the same, capacitors drawn as arrays of equal units
     - 2.35
     - none

The higher gm20 made the class-AB loop the limit. With the direct feeds
M502 and M512 at three and four units of the four-unit diodes, the loop
crossed over at 20 to 25 MHz at ff_cold with under 40 degrees, worst with
the output sourcing, when M300 and M310 were wide at L = 2 um. Short and
narrow devices there, two-unit direct feeds and CAB at 12 pF bring it to at
least 50 degrees. The tail took 13 units, because with 12 the input pair ran
10 % under its current at tt, which had held the simulated unity-gain
frequency under the predicted one. The folding mirror at L = 1 um moves its
pole well above the unity-gain frequency. Together the two changes raised
the simulated phase margin by 2.4 degrees at tt and 2.9 at ff_cold, although
the pair's gm rose by a tenth. The sense drop of 0.28
V lowers the selector's and stage 2's share of the sigma of the idle
current and lifts the idle current at the slow corners, so the trim reach
covers ss_hot with 0.5 % to spare.

The class-AB loop had first had 25 degrees with the output sinking at
ss_cold, when its margin was limited by a weak direct feed into gp and by a
selector pushed far from balance. Three changes of that time still stand:
the loads M260 and M270 are solved from the currents at n2a and n2b with the
selector balanced, the correction mirrors into n2a and n2b run at several
times the selector's current with a larger tail, and CAB between n2a and n2b
loads only the class-AB mode, which drives the two nodes apart, while the
main loop moves them together. The class-AB bench opens the loop in the
drains of the selector and injects antiphase currents into the correction
nodes, so every gate load stays in place; a voltage injection at the mirror
gates reads within 1.6 degrees of it at tt (tests/classab.test).

The predictions of the sizer lie within the check's tolerances at every
corner (`make predict`). The predicted phase margin is 2.9 to 5.7 degrees
above the simulated one, because the small-signal network holds the gate
capacitances but neither the gate-drain capacitance of the output devices
nor the drain junctions, and the unity-gain frequency 1 to 20 % above it.

5.1 Candidates for supply rejection and offset
----------------------------------------------

A first pass of the study of architecture section 1.7 edits the flat view
of the schematic's netlist at stage 1 and runs every bench of the flow, the
class-AB bench and the operating point at the six locked corners, and the
offset bench at tt without mismatch and on seeds 1 to 30
(designs/hnmc_opamp/studies/run_psrr.tcl, build/study/psrr/table.txt, on
the design of b7b3b11). It runs on the schematic, so its phase margins
read above those after extraction (65.2 against 56.7 degrees for the base
at ff_cold). The candidates are:

- mirror_l2 and mirror_l4, the folding mirror M160 and M180 at L = 2 um and
  4 um with W scaled to keep W/L;
- mirror_cascode, a PMOS cascode (W = 8.52 um, L = 0.5 um) under each
  mirror device, with its gate held at VDD minus 0.55 V by an ideal source.
  This bounds what a cascode can give and is not a design;
- sinks_l4, the folding sinks M170 and M190 at L = 4 um with W doubled.

Each cell gives the worst figure over the six corners, and the corner.

.. list-table::
   :header-rows: 1

   * - Candidate
     - PSRR VDD (dB)
     - Phase margin (deg)
     - DC gain (dB)
     - Settling (ns)
     - Least VDS minus VDSAT (mV)
     - Offset without mismatch (mV)
     - Offset on 30 seeds, 3 sigma (mV)
   * - base
     - 45.3 (ss_hot)
     - 65.2 (ff_cold)
     - 112.2 (ss_hot)
     - 218.8 (ss_hot)
     - 54.5 (ss_hot, M510)
     - -1.19
     - -7.94 to 4.66
   * - mirror_l2
     - 47.8 (ss_hot)
     - 59.6 (ff_cold)
     - 114.5 (ss_hot)
     - 215.5 (ss_hot)
     - 54.6 (ss_hot, M510)
     - -0.89
     - -7.26 to 4.57
   * - mirror_l4
     - 49.7 (ss_hot)
     - 51.4 (ff_cold)
     - 116.4 (ss_hot)
     - 255.8 (ss_hot)
     - 54.6 (ss_hot, M510)
     - -0.69
     - -6.98 to 4.68
   * - mirror_cascode
     - 53.5 (ss_hot)
     - 65.1 (ff_cold)
     - 120.0 (ss_hot)
     - 219.5 (ss_hot)
     - -38.5 (ss_cold, M180)
     - -0.37
     - -7.74 to 6.47
   * - sinks_l4
     - 42.9 (ss_hot)
     - 66.1 (ff_cold)
     - 109.9 (ss_hot)
     - 217.0 (ss_hot)
     - 46.7 (ff_cold, M170)
     - -1.40
     - -7.63 to 4.68

PSRR on VSS follows PSRR on VDD within 0.1 dB in every candidate. The
supply current, the swing, the pole gm30/Cm3 and the class-AB loop
(41.4 dB and 66.2 to 66.3 degrees at ss_hot) are the same as the base's in every
candidate, within 2.4 uA.

- **Longer mirror.** L = 2 um gains 2.5 dB, and L = 4 um 4.4 dB. The larger gate
  capacitance on dm lowers the mirror pole, so the phase margin falls by
  5.6 degrees at L = 2 um and by 13.8 degrees at L = 4 um. L = 4 um misses
  the binding phase-margin row on the schematic alone.
- **Cascoded mirror.** Even with an ideal gate bias it gains only 8.2 dB,
  where a mirror output conductance cut by the cascode's gain should give
  more than 20 dB. At 1.08 V and -40 C the mirror device M180 falls out of
  saturation (-38.5 mV), so a cascode does not fit the slow corner.
- **Longer sinks.** They lower the rejection by 2.4 dB and barely move the
  offset's sigma (2.05 against 2.10 mV on the same seeds), and M170 falls to
  46.7 mV of margin at ff_cold.

Two more runs locate the path at ss_hot. In the first, one node at a time
is held to its rail by 1 F, which keeps the operating point and stops the
ripple on that node at 1 kHz. Holding the bias lines nbs, vcn, pbt or pb
moves the rejection by at most 0.8 dB (45.0 to 45.3 dB for the base, 53.2
to 53.5 dB with the cascode), while holding the mirror's diode node dm, as
a check of the method, drops it to 32.9 and 30.6 dB. In the second, one
group of devices at a time takes its VDD through 1 GH and 1 F, so that its
DC is VDD's and no ripple reaches it.

.. list-table::
   :header-rows: 1

   * - Group on a clean supply
     - base (dB)
     - mirror_cascode (dB)
   * - none
     - 45.3
     - 53.5
   * - mirror M160 and M180
     - 70.2
     - 67.1
   * - every group but the mirror
     - 44.9
     - 53.1
   * - tail M100
     - 36.8
     - 47.2
   * - stage 2 loads M260 and M270
     - 38.0
     - 45.9
   * - bias M5, M7, M8 and M171
     - 39.7
     - 50.7
   * - stage 3, output stage, class-AB control
     - 45.2 to 45.8
     - 53.4 to 54.0

The mirror's connection to VDD carries the whole rejection, as architecture
section 1.7 gives it. The tail, the stage-2 loads and the bias carry
shares of the opposite sign, which cancel each other: a clean supply on
one of them alone lowers the rejection. With the cascode, a clean supply on
the mirror devices still lifts the rejection from 53.5 to 67.1 dB, so the
mirror devices stay the path under their cascodes. This pass does not show
why the cascode gains only 8.2 dB, nor why the longer sinks lose 2.4 dB. No candidate of this pass reaches 60
dB. Not run yet: a larger gm40 with Cm3, Cm2 and Cm1 scaled (the area row
stands at 39675 of its 40000 um2), the mirror on the NMOS side under a
cascoded PMOS source, so that n1 sees no device referred to VDD, and
degenerated sinks. The study goes on under laz-nester:stretch-rows.

6. Crossings outside the locked corners
=======================================

The crossings that the locked corners leave out were run on the schematic
of the present sizing, with designs/hnmc_opamp/studies/run_crossings.tcl at
the commit that last changed this text. It runs the benches of the simulate
step, the class-AB bench, the operating point and the trim routine of the
trim step at each crossing. Every binding row and both own rows hold at each
of them, and so does the operating-point rule: every device whose drain is
not tied to its gate keeps at least 51.5 mV of VDS minus VDSAT (M130 at ff,
1.08 V and 125 C). The trimmed idle current is the distance from target after
the routine's pick; the rows on mismatch samples are run at tt only.

.. list-table::
   :header-rows: 1

   * - Crossing
     - DC gain (dB)
     - UGF (MHz)
     - Phase margin (deg)
     - Supply (uA)
     - Class-AB margin (deg)
     - Selector tail (mV)
     - Trimmed idle current (%)
     - Least held VDS minus VDSAT (mV)
     - Least diode VDS minus VDSAT (mV)
   * - ff, 1.08 V, 125 C
     - 112.7
     - 3.72
     - 68.8
     - 268.1
     - 69.4
     - 289
     - +5.9
     - 51.5 (M130)
     - 31.4 (M172)
   * - tt, passives bcs
     - 119.9
     - 5.69
     - 65.5
     - 259.5
     - 70.2
     - 393
     - -3.2
     - 81.9 (M170)
     - 163.6 (M3)
   * - tt, passives wcs
     - 120.0
     - 4.57
     - 67.7
     - 260.2
     - 71.6
     - 347
     - -1.2
     - 81.8 (M170)
     - 163.6 (M3)
   * - ss, 1.08 V, 125 C, passives bcs
     - 111.9
     - 4.01
     - 67.5
     - 245.7
     - 67.5
     - 250
     - -10.2
     - 66.5 (M510)
     - 111.5 (M3)
   * - ss, 1.08 V, -40 C, passives bcs
     - 119.9
     - 6.89
     - 62.3
     - 234.0
     - 70.9
     - 275
     - -4.7
     - 59.1 (M100)
     - 256.7 (M3)
   * - ff, 1.32 V, -40 C, passives wcs
     - 125.6
     - 6.35
     - 64.4
     - 276.1
     - 54.2
     - 481
     - +5.2
     - 64.1 (M170)
     - 182.3 (M3)
   * - ff, 1.32 V, 125 C, passives wcs
     - 116.3
     - 3.55
     - 69.6
     - 281.8
     - 70.5
     - 461
     - -3.6
     - 51.9 (M240)
     - 33.7 (M172)

A diode is exempt from the rule, because its VDS equals its VGS and it is
saturated whenever it conducts (Architecture, section 1.6). Its VDS minus
VDSAT is its gate-source voltage less its saturation voltage, which shrinks
at ff and 125 C. The sink diode M172 at L = 2 um keeps 31.4 mV at 1.08 V and
33.7 mV at 1.32 V there. The margin that matters belongs to the devices that
mirror it, the sinks M170 and M190, which keep the rule at every crossing.
On the earlier rule these two crossings stood open on the list. On an earlier
sizing the selector M510 also fell to 49 mV at ss and 125 C with the
resistors at bcs; on the present sizing it keeps 66.5 mV there.

The diode study is kept for the record. A 10 um NMOS diode alone
(designs/hnmc_opamp/studies/run_diode_margin.tcl) keeps 50 mV at ff and 125 C
only in strong inversion. At L = 2 um it keeps 42.7 mV at 1.6 uA/um and 9.3 mV
at 0.8 uA/um, and at L = 4 um 66.7 mV at 1.6 uA/um. In a scratch copy of the
design, M172 at gm/ID 11 took the sinks M170 and M190, which share its gate
voltage, to 41.5 mV at ff_cold, and raising the cascode bias to give them room
took the cascode M130 to -49 mV at fs_hot.

6.1 Crossings after the top cell
--------------------------------

The crossings were run again on the design of section 11, on the schematic
(`tclsh designs/hnmc_opamp/studies/run_crossings.tcl`) and on the netlist
that sign-off extracts from the top cell (`signoff extract
signoff/hnmc_opamp.toml hnmc_opamp`, then the same script with the argument
extracted). The extracted netlist renumbers the devices, so the
operating-point margins are read on the schematic only. The idle current is
that of the middle code, from the trim routine. The table gives the
extracted figures, with the schematic's phase margins, class-AB margins and
held margins in the last columns.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - UGF (MHz)
     - PM (deg)
     - IDD (uA)
     - Class-AB (deg)
     - Class-AB gain (dB)
     - Trimmed (%)
     - Schematic PM, class-AB (deg)
     - Least held (mV), schematic
   * - ff 1.08 V 125 C
     - 113.0
     - 3.72
     - 65.2
     - 311.7
     - 58.8
     - 40.5
     - +7.1
     - 70.9, 66.2
     - 52.9 (M240)
   * - tt, passives bcs
     - 120.5
     - 5.64
     - 60.5
     - 301.9
     - 57.9
     - 44.6
     - -3.2
     - 68.1, 66.6
     - 66.5 (M510)
   * - tt, passives wcs
     - 120.5
     - 4.56
     - 64.0
     - 302.6
     - 60.1
     - 46.0
     - -1.5
     - 70.1, 69.2
     - 81.9 (M170)
   * - ss 1.08 V 125 C bcs
     - 112.1
     - 4.01
     - 62.6
     - 282.3
     - 56.8
     - 39.6
     - -1.0
     - 69.6, 63.6
     - 19.0 (M510)
   * - ss 1.08 V -40 C bcs
     - 120.2
     - 6.86
     - 56.4
     - 269.1
     - 58.1
     - 45.5
     - -10.1
     - 65.2, 67.1
     - 26.2 (M510)
   * - ff 1.32 V -40 C wcs
     - 126.4
     - 6.31
     - 60.7
     - 323.5
     - 59.1
     - 48.4
     - +7.8
     - 67.5, 70.6
     - 64.1 (M170)
   * - ff 1.32 V 125 C wcs
     - 116.9
     - 3.54
     - 66.5
     - 330.8
     - 59.4
     - 42.8
     - +1.3
     - 71.8, 67.4
     - 49.0 (M240)

Every binding row that the crossings measure holds at every crossing after
extraction, and so do classab_pm and selector_tail_margin. Three crossings miss:

- The class-AB loop gain reads 39.6 dB at ss, 1.08 V, 125 C with the
  passives at bcs, under its row of 40 dB.
- At ss with the passives at bcs, at 1.08 V, the selector M510 keeps only
  19.0 mV (125 C) and 26.2 mV (-40 C) of VDS minus VDSAT. The lower rppd
  sheet resistance drops less across the sense resistors, which raises vsp
  and the selector's source cs5 towards its drain ds.
- At ff, 1.32 V, 125 C with the passives at wcs, M240 keeps 49.0 mV.

Before the class-AB changes of section 11 every crossing held (the table
above this section). The sense drop of 0.22 V, taken down from 0.28 V for
the class-AB margin after extraction, costs the selector its headroom at
bcs, and the crossings stand in signoff/pending until the selector and the
sense drop are balanced again.

7. Trim and mismatch
====================

The calibration (`laz-nester trim`, and the same routine as the sign-off
bench trim) reads only the supply current at the eight codes, with the 5 uA
of ibias taken off. Its slope over the codes, against the slope of the
design at typical models and the corner's supply and temperature, scales
that typical die's idle current against code, and the code nearest the
target is picked. A die whose other branches draw 10 % more is trimmed
alike, because a slope does not see them (tests/trim.test). The selector's
offset is not seen either, which is why the mismatch samples trim less well
than the corners.

The figures below are those of the sign-off run at the commit that last
changed this text (`signoff run signoff/hnmc_opamp.toml`, rows trimmed_iq and
trimmed_iq_mismatch on the schematic) and of the trim step
(build/trim/hnmc_opamp.json).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Figure
   * - target idle current
     - 60.0 uA, the sizing's current of M400
   * - untrimmed at code 3, six corners
     - -13.9 % (ss_cold) to +6.5 % (fs_hot)
   * - trimmed, six corners
     - within 7.2 % (ss_hot, code 3); codes 3 and 4
   * - sizer's sigma budget at tt
     - 5.0 %
   * - sigma over 30 fixed-seed samples at tt, untrimmed
     - 3.3 % (mean 59.0 uA) before the sinks were lengthened
   * - trimmed, 30 samples at tt
     - within 6.5 % (sample 20)

The sampled sigma is the standard deviation of the untrimmed idle current
that the sign-off bench trim printed for the 30 samples (iq_untrimmed_ua) in
the sign-off run of .ci/run at 9cea512, worked out from those printed
figures. The sizer's budget lies 50 % above it, and 10 % above the sigma of
200 samples (section 8). It counts the NMOS sense
path in full, although the minimum selector follows mostly the PMOS path at
idle, where M590 carries more than a quarter of M410's current.

8. Monte Carlo at tt
====================

`make mc` runs 200 fixed-seed mismatch samples (seeds 1 to 200) of the
offset bench and of the trim routine at tt, with the kit's mismatch model
sections, and writes build/mc/hnmc_opamp.json. The limits are read from the
specification's rows offset and trimmed_iq_mismatch. The table gives the run
at the commit that added this section (146 s with four runs at once).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Mean
     - Sigma
     - Least
     - Greatest
     - Outside
   * - input offset (mV)
     - -8 to 8
     - -1.32
     - 2.25
     - -8.93
     - 4.21
     - 1
   * - trimmed idle current, distance from target (%)
     - at most 15
     - 3.84
     - 2.66
     - 0.01
     - 13.24
     - 0
   * - idle current before trim (uA)
     - none
     - 58.79
     - 2.66
     - 52.02
     - 66.17
     - none

The trim picks code 3 on 193 samples and code 4 on 7. The untrimmed sigma is
4.5 % of the mean, against the sizer's budget of 5.0 %, so the 30 samples of
section 7 had read it low. One sample in 200 lies outside the offset's
stretch limit of 8 mV. The first 30 samples are the dies of the sign-off
offset row, and their mean and sigma (-1.23 and 1.79 mV) are those that the
row reads.

The offset row judges three sigma about the mean, and `laz-nester mc` prints
both ends against the row. On seeds 1 to 200 they are -8.07 and 5.44 mV, so
the row is missed on the larger draw although the 30 samples of sign-off
meet it (-6.60 mV). A second draw on seeds 7001 to 7100 (`make mc SAMPLES=100
FIRST=7001`, 34 s on eight cores) reads a mean of -1.18 mV and a sigma of
2.52 mV, so -8.72 to 6.37 mV, with the trimmed idle current within 13.7 % of
target on every sample. On the netlist of that draw, with each capacitor a
single square, the trim run of seed 7058 reached its operating point at code
7 only by source stepping, which under the earlier log rule voided the whole
draw. With the capacitors drawn as arrays the same die (61.27 uA at code 3)
converges by dynamic gmin stepping at every code, and no seed of 7001 to
7100 needs source stepping; the draw's figures are unchanged, because the
capacitors play no part at DC. A later draw on seeds 1 to 200 reads the
offset inside its row (section 15.2).

9. Findings of the review of the layout, extraction and views plan
===================================================================

The review of the plan for the whole layout, the checks after extraction and
the views (Design review of the hnmc_opamp plan, section 'Review of the
layout, extraction and views plan') found five cases, and a sixth was found
on the landed design. The findings are numbered as in the review.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Held by
   * - 15
     - Extraction keeps the net names but renumbers the devices, and under a
       layout fault only labelled nets can be probed. The classab bench opens
       the loop at the selector's drains and selector_tail_margin reads a
       device probe, so both would fail on the extracted netlist.
     - high
     - The inner nets n1, n2a, n2b, gp, gn, ds, dr and cs5 are labelled in the
       top cell, and a bench finds a device by its nets.
     - The classab bench finds the devices that feed ds and dr, and the
       selector's tail, by their nets, with drain and source in either
       order as extraction writes them, and reads the tail's VDSAT through a
       device probe under the name found; the trim bench finds the output
       PMOS fingers the same way (tests/classab.test, tests/trim.test). Both
       run on the extracted netlist in the sign-off run of `make test`. The
       top cell labels the eight nets, and checks/labels.py fails on a
       missing label (tests/labels.test, `make check-labels`).
   * - 16
     - The trim deck runs eight operating points. A rule that looks only at
       the last stepping of a whole run accepts an earlier operating point
       whose stepping failed, and the rule of the time voided every run that
       printed the word "failed", so seed 7058 (source stepping at code 7)
       voided a whole Monte Carlo draw.
     - high
     - Each analysis of a run, from its 'Doing analysis' line to the next, is
       judged alone. It has converged when the last stepping it started
       reports completion. A failed stepping with no completed one after it,
       or a singular matrix that no completed stepping follows, is an error,
       and a transient operating point after failed stepping does not count.
     - tests/spice.test: the run.log of seed 7058 converges; a deck whose
       every stepping fails, a log with a singular matrix and no stepping
       after it, and a deck whose first operating point fails and whose second
       converges are errors. tests/trim.test runs the trim bench on seed 7058
       at tt, which picks code 3. Since the capacitors are drawn as arrays
       that die converges by dynamic gmin stepping, so the live case is a
       listed miss (tests/misses) and the log stands for it.
   * - 17
     - With the selector sides exchanged, the operating point may settle on
       the balanced but unstable root of the reversed loop, where the trim
       reads the target current. The fault swapped_selector is caught today
       only because ngspice lands on another root.
     - medium
     - swapped_selector is also entered against classab_pm, whose loop-gain
       bench sees the reversed sign.
     - The fault swapped_selector_classab in signoff/hnmc_opamp.toml plants
       the same patch. The swapped netlist settles on a railed root, where
       the loop gain stays under 0 dB (-24.8 dB at 1 Hz at tt), so no margin
       is measured there, and the entry is held against classab_loop_gain
       (finding 20). At its balanced root the swapped loop carries the
       currents of the sound amplifier, so started from every node of the
       sound amplifier's operating point the same netlist settles there,
       with 49.1 dB of loop gain and a phase that starts at 180 degrees.
       The bench of the time read 248.5 degrees there and passed. It now
       counts such a margin from -180 degrees and reads -111.5 degrees
       (tests/classab.test).
   * - 18
     - Halving the Verilog-A model's second pole moves its unity-gain
       frequency by about 16 %, inside a 20 % window, while the phase margin
       falls from 62 to 48 degrees, and a 20 % window on high_v is wider than
       the swing row.
     - medium
     - Phase margin within 8 degrees, supply current within 20 %, the swing
       as the distance from each rail within 20 mV, and the offset parameter
       seen at +1 and -1 mV.
     - The model bench in sign-off, with the seven own rows model_gain to
       model_offset (section 15). tests/views.test halves the second pole of
       a compiled model, reads its UGF within the window and its phase
       margin outside, and holds a case just past each tolerance in both
       directions. The planted fault doubled_model_ugf is entered against
       model_ugf.
   * - 19
     - The model and the datasheet read the figures of a sign-off run that
       the plan had not run yet, and `make mc` never runs in CI.
     - medium
     - The LEF is written after the layout, the model and datasheet after
       `signoff run`, and `make test` writes them again and compares them
       with the committed copies. The Monte Carlo figures come from a
       committed summary of `make mc` that names its seeds and commit.
     - `make test` runs `make views` after its sign-off run and `make
       views-check`, which compares the model, its corner cards, the
       datasheet and its drawings with the committed copies. `make mc`
       leaves doc/hnmc_opamp.mc.txt, which names its seeds and commit and
       which the datasheet quotes (section 15).
   * - 20
     - A reversed class-AB loop on its railed root has no crossover, so the
       classab bench measured no phase margin, the run ended on the failed
       crossing measurement, and sign-off counted the fault as no catch.
     - medium
     - Own row classab_loop_gain on the bench's loop gain at 1 Hz, least of
       idle, full source and full sink, with its least figure of 40 dB
       worked out from the trimmed idle-current row in section 9 of the
       hand-analysis report. The bench measures the crossover only where
       the loop gain starts above 0 dB and falls under it, and prints the
       loop gain in every case. swapped_selector_classab is entered against
       the new row.
     - `signoff run signoff/hnmc_opamp.toml` on the change that adds the row
       catches swapped_selector_classab (faults 8 of 8), and the sound
       amplifier reads 45.4 dB (ss_hot) to 52.3 dB (ss_cold) on the
       schematic. tests/classab.test reads -24.8 dB
       on the swapped netlist and compares the loop gain with a second
       method (section 9.1).

9.1 Class-AB loop gain by two methods
-------------------------------------

The classab bench injects antiphase currents at the selector's drains ds
and dr. The second method breaks the loop at the gates of the correction
mirrors instead, which the PMOS diodes on ds and dr drive, and injects
antiphase voltages there. Both were run at tt on the schematic by
tests/classab.test (case classab-against-gate-break), which holds the
loop gain within 3 dB and the margin within 8 degrees.

.. list-table::
   :header-rows: 1

   * - Condition
     - Current injection (dB)
     - Gate break (dB)
     - Current injection (deg)
     - Gate break (deg)
   * - idle
     - 48.99
     - 50.92
     - 71.7
     - 71.6
   * - full source
     - 49.52
     - 51.67
     - 76.2
     - 75.8
   * - full sink
     - 48.65
     - 50.64
     - 71.0
     - 71.2

The gate break reads about 2 dB more. Each single injection assumes an
infinite impedance on one side of the break, the selector's output
resistance for the current and the gate for the voltage. A factor of two
in the loop gain would show as 6 dB.

10. Passive cells and the area of the parts
===========================================

Every device of hnmc_opamp now lies in a laid-out cell. The sense mirror
M570 and M580 is a second group of hnmc_selector (M570, M580, M570 with a
dummy at each end and a ptap ring), because it drives the selector's gate
vsp. The five resistors and the seven MIM capacitors are cells of their own.
Each passes the kit DRC, LVS with device sizes and extraction in the
sign-off run (`signoff run signoff/hnmc_opamp.toml`).

The resistors are one row of equal rppd units of 1 x 72 um, ordered R560,
R500, R590, R501, R561, so that both halves of the PMOS sense drop and of
the reference drop lie about R590 in the middle, with a dummy at each end
on vss and a ptap ring on vss. The units sit at the generator's own poly
gap of 0.48 um, and the ring keeps 0.6 um from the poly, so that its
implant stays 0.31 um clear of the resistors' EXTBlock (EXTB.c). Magic
writes rppd without EXTBlock, so the layout step adds it with
lib/nester/extblock.py as the kit's PCell draws it: the resistor poly grown
by 0.18 um, with gaps under 0.31 um closed. A second GDS write of an rppd
in one Magic session leaves its pSD out, and the same step restores pSD
under the block. The sizer gives each unit 18.68 kOhm, and an ngspice
operating point of one unit with the kit's res_typ section gives
18.57 kOhm. LVS merges R560 with R561 and R500 with R501 in series on both
sides and compares the lengths.

The capacitors are three arrays, each drawn from one square cap_cmim unit,
so that Cm3 against Cm2a and Cm2b and Cm1a against Cm1b keep their ratios
over process. The sizer splits the smallest capacitor of a family into as
few equal units as keep each at most the family's unit_max (0.5 pF for the
Miller families, 1.2 pF for CAB) and gives every capacitor the nearest
whole number of units. A unit is at most 30 um square, the largest that
Magic's generator draws. The table gives the sizing of `make size`.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Cell
     - Units
     - Unit (um)
     - Target (pF)
     - Drawn (pF)
     - Deviation (%)
   * - CM3
     - hnmc_cap_miller
     - 4
     - 17.5 x 17.5
     - 1.8500
     - 1.8490
     - -0.07
   * - CM2A, CM2B
     - hnmc_cap_miller
     - 1 each
     - 17.5 x 17.5
     - 0.4625
     - 0.4622
     - -0.07
   * - CM1A, CM1B
     - hnmc_cap_output
     - 2 each
     - 18.2 x 18.2
     - 1.0000
     - 0.9995
     - -0.05
   * - CAB, CAB2
     - hnmc_cap_classab
     - 5 each
     - 28.2 x 28.2
     - 6.0000
     - 5.9870
     - -0.22

In the Miller array the units run down one column and up the next, CM2A,
then CM3, then CM2B, so that all top plates on n1 touch and are joined by
TopMetal1 straps, while each capacitor's bottom plates are joined by Metal5
tabs of their own. The rules, the network check and the predictions take
the drawn values.

`laz-nester layout` prints each cell's area against the budget of its kind
(Architecture, section 1.6). The table gives its roll-up at the commit
that added this section.

.. list-table::
   :header-rows: 1

   * - Part
     - Cells
     - Area (um2)
     - Budget (um2)
   * - transistor cells
     - nine, the sense mirror in hnmc_selector
     - 13,673
     - 14,000
   * - MIM capacitors
     - hnmc_cap_miller 2,177, hnmc_cap_output 1,552, hnmc_cap_classab 8,874
     - 12,604
     - 11,800
   * - rppd resistors with dummies
     - hnmc_resistors
     - 1,143
     - 1,000
   * - rings, routing channels, straps and pins
     - the top cell, not drawn yet
     - -
     - 8,200
   * - total
     -
     - 27,420 without the top cell
     - 35,000

The capacitors run 7 % over their line, because the units with their
Metal5 margin and gap fill only 84 to 89 % of their pitch with MIM, and the
resistors 14 %, because the Metal2 tracks and the exit to the right widen
the ring. The budget of the whole block holds if the top cell's routing
stays within 7,580 um2.

11. Top cell and the rows after extraction
==========================================

11.1 Floorplan
--------------

The top cell hnmc_opamp places every cell of the device table by Tcl in
Magic (lib/nester/magic/top.tcl) from the floorplan of the design's
specification. The cells stand in two rows about one horizontal routing
channel, each stack with its first cell next to the channel. Stage 1 lies
on the left of the lower row, stage 2 (mirrored, so that its ports face
those of the folding stage) and stage 3 in the middle, and the output stage
on the right. The upper row holds Cm3 with Cm2a and Cm2b at the left end,
the class-AB capacitors over the bias and the trim legs, Cm1 above stage 3,
and the resistor row (turned so that its ports face the channel) with the
selector and the class-AB mirrors above the output stage. Every signal net
has one Metal2 track in the channel, and every port reaches it by a Metal3
column, from a port on a cell's side through a Metal2 stub into the gap
beside its stack. A capacitor plate comes down from Metal5, or from
TopMetal1 through TopVia1 onto an island of Metal5, to a Metal3 pad in the
strip between the array and the channel. The supplies are Metal4 straps
over the channel. The pins are labelled at the block's edges and the inner
nets n1, n2a, n2b, gp, gn, ds, dr and cs5 on their tracks, which
checks/labels.py holds in `make test`.

The roll-up of `make layout` at the commit that adds this section gives
the parts below. The class-AB array lies over the bias and the trim legs,
which it covers with 6,701 um2.

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
     - Budget (um2)
   * - transistor cells
     - 15,645
     - 14,000
   * - MIM capacitors
     - 12,604
     - 11,800
   * - rppd resistors with dummies
     - 920
     - 1,000
   * - cells under capacitors
     - -6,701
     -
   * - rings, routing channels, straps, pins and the space between stacks
     - 17,186
     - 8,200
   * - hnmc_opamp, 339.16 x 116.92 um
     - 39,655
     - 35,000

Sign-off reads 39,675 um2 for hnmc_opamp, inside the stretch row of
40,000 um2 and 13 % over the budget. The channel and the gaps beside the
stacks take the routing line twice over, because every port has a column
of its own and the cells of a row differ in height by up to 2.5 times.

11.2 Extracted capacitance
--------------------------

The table gives the capacitance of the sensitive nets in the netlist that
sign-off extracts from the top cell (parasitics "c"), summed over every
coupling, and the part of it to the supplies. The sizer's network takes
150 fF on each inner node and 300 fF on out.

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - To vdd and vss (fF)
   * - n1
     - 145
     - 88
   * - n2a
     - 290
     - 100
   * - n2b
     - 445
     - 186
   * - gp
     - 129
     - 46
   * - gn
     - 126
     - 36
   * - out
     - 139
     - 70

n2a and n2b carry 102 fF between each other, which lies beside CAB, and n2b
carries the bottom plate of the class-AB array over the bias cell.

11.3 The class-AB loop and the main loop after extraction
---------------------------------------------------------

The first extraction of the top cell met every binding row but the phase
margin, and missed classab_pm. At full source current at ff_cold the
class-AB loop read -9.1 degrees and the main loop -57.3 degrees (its gain
came back to 0 dB near 19 MHz), where the schematic read 49.3 and 61.6
degrees. Two findings led the repair.

- The track order put out between gn and n2b over the whole channel. A
  coupling from out to n2b feeds stages 3 and 4 back in phase, and one from
  out to gn adds to Cm1b. With every one of out, gp, gn, n2a and n2b given
  quiet neighbours, and Cm1 moved next to the output stage, the couplings
  from out fell from 40 and 51 fF to under 9 fF, and the class-AB loop read
  -3.2 degrees.
- The class-AB loop crosses over where the direct feeds M502 and M512 carry
  it, not where CAB does. Doubling CAB in the schematic left the crossover
  at 18.5 MHz, and on the first layout removing the extracted capacitance
  of any one of n2b, gn, n2a, ds or vsn gained 16 to 47 degrees. The loop had too little margin
  at full source for any wiring.

The design was mended in the device table and the dimensioning, each change
run through the whole flow on a copy of the tree and judged by sign-off on
the extracted netlist. The table gives the worst figure over the six
corners of each run.

.. list-table::
   :header-rows: 1

   * - Change (from the first top cell)
     - classab_pm (deg)
     - phase_margin (deg)
     - classab_loop_gain (dB)
     - Other
   * - none
     - -9.1
     - -57.3
     - 45.4
     -
   * - track order and Cm1 beside the output stage
     - -3.2
     - -65.1
     - 45.4
     -
   * - six-unit diodes M503, M513 and a sense drop of 0.196 V
     - 57.1
     - -54.9
     - 39.8
     - refused by the trim reach of the sizer, run with the refusal lifted
   * - the same with gm30 at 4 times (7), a drop of 0.21 V
     - 57.4
     - 53.6
     - 38.0
     - the resonance near 19 MHz is gone
   * - and gm20 at 2.8 times (5), M530 at 10 units
     - 56.1
     - 57.3
     - 39.5
     -
   * - and M530 at 12 units
     - 57.8
     - 57.5
     - 41.4
     - M240 keeps 35.7 mV of VDS minus VDSAT at fs_hot
   * - and M320 at 1.1 times M6
     - 58.4
     - 57.3
     - 41.6
     - supply current 341 uA at ff_cold
   * - and the idle-current model mended (11.4), drop 0.21 V
     - -
     - -
     - -
     - every row met, figures not kept; M510 keeps 45.6 mV of VDS minus VDSAT at ss_hot
   * - drop 0.25 V
     - 28.3
     - 56.6
     - 42.4
     - a peak near 18 MHz at full source crosses 0 dB
   * - drop 0.22 V (the design)
     - 58.1
     - 56.7
     - 41.4
     - supply current 324 uA at ff_cold

The design reads 58.1 degrees of class-AB margin and 56.7 degrees of phase
margin at ff_cold after extraction. At full source current at ff_cold its
class-AB loop gain stays within 1 dB of 0 dB from 12 to 19 MHz, so a
change that lifts the loop there by 1 dB moves the crossover to the peak
near 18 MHz, as the drop of 0.25 V shows. That flat stretch is the loop's
weakness and is not mended here.

`make mc` on the design (200 samples at tt, seeds 1 to 200, on the
schematic) reads the offset at -8.07 to 5.45 mV about its mean, as before
the change, and the trimmed idle current within 15 % of the target on 199
samples. Seed 184 stays 15.8 % low: its untrimmed current is 50.5 uA, and
the calibration, which estimates the die from the slope of its supply
current over the codes, keeps the middle code. Before the change the worst
of the same seeds was 13.2 %. The 30 samples of sign-off read at most
10.2 % after extraction.

11.4 The idle-current model
---------------------------

Every change to the class-AB loop above was refused by the sizer's trim
reach, because the idle current that the sizer predicted lay 10 to 17 %
under the simulated one at every corner (52.7 uA at tt against 58.6 uA).
The model took the PMOS sense path as one resistor of R590's value, while
its current, mirrored by M570 and M580 in the 3 to 1 that the finger fit
drew, drops across R560 and R561 in series, so the PMOS path was the weaker
one and set the idle current. It also put the selector's current into both
selected devices at one gate voltage, while the gate of the weaker sense
path lies higher by the difference of the two sense drops. The mended model
takes the mirror's current ratio and both resistors, and solves the split of
the selected current between the two gates with the idle current that sets
their difference. It predicts 58.5 uA at tt with the reference unscaled,
against 58.4 uA simulated. The sizer then scales the reference legs so that
the predicted idle current at tt meets the target (reference_scale, 1.026 in
the design).

11.5 Faults on the top cell
---------------------------

The fault output_gate_short joins out to gp by one Metal3 piece in the top
cell's routing, with the schematic unchanged, and fails LVS. The swapped
selector settles on a railed root, where at ss_cold its operating point is
missed at trim code 3 by every stepping, and a run without an operating
point is no catch. The entry swapped_selector is therefore held against the
same trim figure on the 30 mismatch samples at tt, and the class-AB bench
puts a shunt of 10 GOhm on every node, with which the railed root converges
(-23.6 dB of loop gain at ss_cold) and the sound loop reads the same to
0.002 dB and 0.01 degrees at tt (tests/classab.test).

11.6 Predictions after extraction
---------------------------------

The predictions are held against the extracted netlist by sign-off itself.
The bench predict (`laz-nester predict hnmc_opamp -bench`) runs at every
corner on the netlist that sign-off extracts: it reads the capacitance that
extraction puts on each node of the sizer's network, runs that network
bare and with it, moves each prediction of the sizer by the change (a
frequency by the ratio, a gain or a phase by the difference), runs the
flow's openloop, loop and pole benches on the same netlist and prints the
error of each figure. Five own rows, prediction_gain, prediction_ugf,
prediction_phase_margin, prediction_pole and prediction_midband, hold the
errors within the tolerances that `make predict` uses on the schematic
(6 dB, 30 %, 8 degrees, 30 % and 2 dB). The faults halved_gm30_extracted
and doubled_ugf_extracted plant the two prediction faults in a copy that
is laid out and extracted again, and must fail prediction_pole and
prediction_ugf. `make predict-extracted` writes the whole table, with the
idle current of the trim bench, from the sign-off run; its committed copy
is the extracted column of the hand-analysis report (section 5.1), and
`make test` fails when its own run's table differs from it.

The first comparison, on the design of section 11.5, missed the phase
margin by 10 to 16 degrees and the pole by 55 to 73 % at every corner. Two
parts of the sizer's network were missing.

- **Wiring on the nodes of stage 2.** The pole bench reads v(n1)/v(out),
  and n1 is held low by stage 2 through Cm2a and Cm2b. Extraction puts
  176 fF on n2a and 331 fF on n2b (without the 114 fF between them, which
  carries no current there), against 0.46 pF of Cm2a and of Cm2b, and that
  feedback falls with it. With the extracted capacitance of the stage-2
  nodes removed from the netlist, the pole bench read 56.0 MHz (n2a) and
  63.0 MHz (n2b) at tt against 48.6 MHz, and 79.7 MHz with every wiring
  capacitance removed. The network driven at out, as the pole bench is,
  reads 81.5 MHz without wiring and 45.9 MHz with the extracted wiring, so
  the pole is now taken from it, where the sizer had taken gm30/Cm3 alone.
- **The folded stage 1.** The network had stage 1 as one transconductor.
  Removing the extracted capacitance of one net at a time from the loop
  bench at tt gained at most 3.1 degrees (fb), 2.6 (fa) and 2.4 (dm), the
  folding nodes and the mirror's diode node, and 6.6 degrees with every
  wiring capacitance removed (69.1 against 62.4 degrees). The network now
  has stage 1 as its two paths: half of gm40 into fa and through the
  cascode M130 to n1, the other half into fb, through M150, the diode M160
  and the mirror M180. A cascode's gate capacitance is counted on its
  source node. Drain junctions are still not counted.

The predictions for the schematic are now made without wiring, as the
schematic has none, and the network check takes the 150 fF of wiring_node
on every inner node, fa, fb and dm included. With stage 1 in the network
that check reads 56.1 degrees at ff_cold, where the extracted netlist
reads 56.7, so pm_min, set at 62 degrees to cover the network's lead over
the schematic, is now the specification's 55 degrees.

The table gives three corners of the sign-off run of this design
(`signoff run signoff/hnmc_opamp.toml` on a copy of the tree of this
change), each cell the prediction moved by the wiring against the figure of
the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - DC gain (dB)
     - 119.7 / 120.5
     - 113.3 / 112.2
     - 123.3 / 126.4
   * - UGF (MHz)
     - 5.27 / 5.04
     - 3.46 / 3.24
     - 7.88 / 7.84
   * - Phase margin (deg)
     - 65.3 / 62.4
     - 67.9 / 65.8
     - 60.7 / 56.7
   * - Pole gm30/Cm3 (MHz)
     - 45.9 / 48.6
     - 33.3 / 34.6
     - 59.7 / 64.3
   * - Mid-band (dB)
     - 4.74 / 3.95
     - 4.49 / 3.88
     - 4.82 / 3.91

Over the six corners the largest errors are 3.1 dB of gain (ff_cold),
15.0 % of unity-gain frequency (ss_cold), 4.0 degrees of phase margin
(ff_cold), 7.5 % of the pole (fs_hot) and 0.91 dB of mid-band gain
(ff_cold). The phase margin is predicted 2 to 4 degrees high at every
corner. The network leaves the drain junctions out, and counting them
would lower its margin; how much of the lead they account for was not
measured.

11.7 Latch-up and spacing beside wide metal
-------------------------------------------

checks/latchup.py measures LU.b: every part of N+ in the substrate lies
within 20 um of a substrate tie, with the kit's layers (N+ is Activ outside
pSD and nSD:block, a tie is pSD Activ in PWell) and the kit's way of growing
the ties in 0.5 um octagon steps. It follows the rule's text, which asks it
of every part of N+, where the kit's deck flags a piece of N+ only when no
part of it comes near a tie, so a long strip that reaches past 20 um fails
the script and passes the deck (tests/rules.test, case rules-lu-strip).
checks/wide_metal.py measures M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and
TM2.bR: 0.22 um on Metal1 beside a line wider than 0.3 um and 0.24 um on
Metal2 to Metal5 beside one wider than 0.39 um, over a run above 1 um,
0.6 um where width and run pass 10 um, and 5 um on TopMetal2 beside a line
wider than 5 um over a run above 50 um. It also catches two wide lines too
close to each other, which the kit's deck passes (case rules-m2-two-wide).
Both run on every laid-out cell and the top cell in `make test`, and all
fourteen layouts are clean under both.

Each script's verdict was compared once with the kit's deck on the same
file, run as `run_drc.py --path=CASE.gds --table=latchup` (and
`--table=metal1 --table=metaln --table=topmetal2` for the metal case) with
one process. On the LU.b case both flag the same two squares of N+, and on
the wide-metal case the deck reports M1.e and M2.e to M5.e once each at the
gaps that the script reports. The deck also passes hnmc_opamp on the
latch-up and metal rules.

12. Nearby specifications
=========================

The sizer was meant to design the loads and bandwidths that product teams
ask for, but on the design of section 11 it sized one point: on a clean
clone with one value of spec.tcl changed at a time, `make size` refused or
failed at loads of 5, 20 and 50 pF, at unity-gain targets of 3, 4 and
6 MHz, at a bias of 4 uA and at a load resistance of 2 kOhm.

12.1 What changed in the sizer
------------------------------

- **Unit counts.** A device with its own current already takes as many
  fingers as its width needs at the finger limit, with the table's count as
  the least; a device 'like' another keeps a ratio of fingers, which sets
  its current. The tail M100 was the one count tuned for one point: 13
  fingers of M5, which fed the pair its current only at a bias of 5 uA. It
  now takes the fingers of M5 that carry twice the pair's current, 13 at
  5 uA, so the device table of hnmc_opamp is unchanged and a bias of
  4 uA keeps the pair's current.
- **Finger limit.** The output stage took its finger count from the table
  alone, and the finger fit then needed 6.02 um on M410 at 20 pF. A fit
  that ends past the limit now asks for as many fingers as the width that
  it needed (output and sense fingers together, so the sense ratio holds),
  up to four counts, and the last is a refusal that names the device, the
  width and the count.
- **Finger fit.** At a bias of 4 uA the fit of the cascode M130 went past
  its target and back, from 0.51 of the current at 2.3 um to 1.30 at
  4.54 um, and stopped 1.0 % off after six steps. After six proportional
  steps it now takes up to four steps on the slope of log current over log
  width between the last two, and a fit that still ends outside 1 % names
  the device, the current, the best width and its error. The six
  proportional steps come first so that every device of hnmc_opamp keeps
  its width; with the slope from the second step the fitted widths moved
  by up to 0.8 % (M570 and M580, 3.61 to 3.58 um).
- **Phase margin.** A design that the network check refuses by at most
  retry_under (5 degrees) is sized again with the margin of rule (6) at
  1.1, 1.2 and 1.3 in turn: more gm10 for the same unity-gain frequency.
  The sizing records the margin it used.
- **Idle-current model.** At 50 pF the selector's weaker gate fell under
  the table's lowest VGS and the model stopped on the table's range. Below
  that VGS a device's current now falls from the current there by the
  exponential whose slope is the gm/ID there.
- **Reference centring.** The trim legs take whole fingers, so the idle
  current can jump over the target as the reference scale moves; at 50 pF
  it went from -1.1 % to +1.1 % and back. After six passes the pass
  nearest the target is taken if it lies within 2 %, and the sizer says so.
- **One value once.** The benches section gave the load, the bias and the
  frequency hints a second time. The benches now take the load and the
  bias of the design targets and the unity-gain frequency and the pole
  that the sizer predicts at tt, and a benches section that gives one of
  them is refused. The sweeps of the openloop, loop, pole and settle
  benches moved with the hints (5.16 MHz and 86.7 MHz in place of 3.5 and
  80 MHz). Against the sign-off run of section 11.6, every figure of the
  extracted netlist moved by under 0.1 % but the settling time, by up to
  0.7 % (431.8 to 428.8 ns at ff_cold), and the prediction errors, which
  are differences of such figures, by up to 0.03 points
  (`signoff run signoff/hnmc_opamp.toml` of this change).

12.2 The sweep
--------------

`make sweep` sizes each specification of designs/hnmc_opamp/sweep.tcl in
its own folder and, for each one that it sizes, simulates the schematic at
tt and holds its predictions with the tolerances of `make predict`. It
runs in `make test`. The table gives its lines (run of `make sweep` on
this change; bias_4u from `laz-nester sweep hnmc_opamp -only bias_4u` after
the change of M100). Each sized cell gives the predicted and simulated
figure.

.. list-table::
   :header-rows: 1

   * - Specification
     - Outcome
     - UGF (MHz)
     - Phase margin (deg)
     - Supply current (uA)
     - Device area (um2)
     - margin_6
   * - load 5 pF
     - sized
     - 5.17 / 5.00
     - 70.6 / 68.8
     - 262
     - 12815
     - 1.0
   * - load 10 pF (hnmc_opamp)
     - sized
     - 5.16 / 5.00
     - 71.2 / 69.2
     - 302
     - 12655
     - 1.0
   * - load 15 pF
     - sized
     - 5.17 / 5.01
     - 71.4 / 69.3
     - 343
     - 12605
     - 1.0
   * - load 20 pF
     - sized
     - 5.17 / 5.02
     - 71.5 / 69.4
     - 386
     - 12601
     - 1.0
   * - load 50 pF
     - refused: trim reach, ff_cold 14.0 % high
     -
     -
     -
     -
     -
   * - UGF 2 MHz
     - refused: trim reach, ss_hot 23.8 % low
     -
     -
     -
     -
     -
   * - UGF 3 MHz
     - sized
     - 3.13 / 3.02
     - 74.2 / 73.5
     - 271
     - 13929
     - 1.0
   * - UGF 4 MHz
     - sized
     - 4.19 / 4.07
     - 71.9 / 70.4
     - 289
     - 13120
     - 1.0
   * - UGF 5 MHz
     - sized
     - 5.28 / 5.12
     - 71.0 / 69.0
     - 305
     - 12610
     - 1.0
   * - UGF 6 MHz
     - sized
     - 6.27 / 6.07
     - 72.0 / 69.3
     - 349
     - 12325
     - 1.1
   * - bias 4 uA
     - sized
     - 5.05 / 5.04
     - 74.3 / 71.0
     - 339
     - 12609
     - 1.2
   * - load 1 nF
     - refused: M570 needs 5.01 um fingers at 178 fingers
     -
     -
     -
     -
     -

The device area is the sum of the gate, MIM and rppd areas, not of a
layout; the top cell of hnmc_opamp takes 39,675 um2 for 12,655 um2 of
devices. Where the HNMC rules stop in this sweep, the trim stops them: at
50 pF the untrimmed idle current at ff_cold lies 14 % above the target,
and at 2 MHz the idle-current model gives 5.9 uA at ss_hot, both past what
the five fixed and seven switched reference units can move with 3.5 sigma
of mismatch. The 1 nF load is refused by the finger limit of the sense
diode M570. Only the schematic is simulated, at tt; the other corners of
each sized specification are held by the sizer's network check and trim
reach, not by a simulation.

12.3 The tables step
--------------------

The tables step read every run's 26 sweep files after all 210 runs had
ended, cell by cell, which took 8.1 s of the step's time on this machine.
Each run's files are now read as soon as it ends, while the others run
(the runner's -read option), and a row is read as a list whose cells
string is double takes, once the text holds only the characters of plain
numbers. The tables it writes are the same, byte for byte. `make bench`
runs the step and the same decks bare by ngspice, eight at a time, three
paired runs: the wall-time ratios were 1.90, 1.40 and 1.50 (median 1.50)
and the CPU ratios 1.27, 1.06 and 1.20 (median 1.20). The bare runs took
4.9 to 5.8 s.

13. Readable schematics
=======================

The schematics that the tool wrote netlisted correctly but could not be
read: hnmc_opamp.sch placed all 62 devices in one row with a label on
every pin and not one wire, and the testbenches were drawn the same way.
They are now drawn as a designer draws them; every netlist that they give
was compared with the one before, device line by device line, and is the
same.

- **Cells.** Each layout cell is drawn with its PMOS in a row above and its
  NMOS and passives in a row below, matched devices side by side in the
  order of their layout group and the dummies at the right end, VDD as a
  wire along the top and VSS along the bottom. Every other net is one wire
  in the channel between the rows, and each pin reaches it by a wire of its
  own in a column that no other pin uses, so that a wire ends only on a
  pin or on its own net. The ports are pins at the left ends of their
  wires; an inner net has one label on its wire, which keeps its name in
  the netlist.
- **Top cell.** hnmc_opamp.sch instantiates the symbols of the thirteen
  layout cells: the signal path in one row from the input pair to the
  output stage, with Cm3, Cm2a and Cm2b between the folding stage and
  stage 2, CAB between stages 2 and 3 and Cm1a and Cm1b between stage 3
  and the output stage, and the bias, the trim legs, the sense resistors,
  the selector and the class-AB mirrors in a row below, the bias at the
  left. The symbols have their wired ports on the edge that faces the
  channel between the rows; the supplies, the bias lines and the trim code
  stand as labels. The inputs enter at the left and the output leaves at
  the right.
- **Netlists.** The top netlist is hierarchical. `make netlist` flattens it
  (`laz-nester flatten`): every instance expanded with the device and net
  names kept, and the 46 dummies, whose terminals are all on one net, left
  out. The flat devices are held against the sizing's device table, model,
  nets, width, length and fingers, and a difference fails the step. The
  tool's own benches (simulate, trim, mc, classab) read the flat netlist,
  which is the same, line for line, as the flat netlist of the earlier top
  schematic. Sign-off's LVS reads the hierarchical one and passes on all
  fourteen cells (`signoff run signoff/hnmc_opamp.toml --only lvs`).
- **Testbenches.** The amplifier's symbol stands at the left, the sources,
  loads and probes in a row to its right, every net one named wire below,
  and the control script in one code block.
- **Drawings.** `make svg`, a step of `make`, draws every schematic as SVG
  with xschem in batch into build/svg.

The table gives the count of instances (devices and symbols), wires,
labels and pins of each schematic, from the schematics of this change.

.. list-table::
   :header-rows: 1

   * - Schematic
     - Instances
     - Wires
     - Labels
     - Pins
   * - hnmc_opamp
     - 13
     - 66
     - 43
     - 9
   * - hnmc_bias
     - 19
     - 120
     - 1
     - 8
   * - hnmc_folding
     - 14
     - 98
     - 1
     - 7
   * - hnmc_stage2
     - 10
     - 68
     - 0
     - 6
   * - hnmc_selector
     - 10
     - 74
     - 0
     - 8
   * - hnmc_trim
     - 11
     - 78
     - 3
     - 6
   * - hnmc_resistors
     - 7
     - 35
     - 2
     - 5
   * - hnmc_cap_classab
     - 10
     - 42
     - 0
     - 2
   * - tb_pole
     - 17
     - 97
     - 12
     - 0
   * - tb_loop
     - 11
     - 67
     - 9
     - 0

The labels of the cells name inner nets (pbt in the bias, dm in the folding
stage, t1 to t3 in the trim, rp and rr in the resistor row); those of the top cell are the
supplies, the bias lines and the trim code at the symbols' pins, and one on
each channel wire; those of the testbenches name each net's wire. The
other cells have no label. miller_opamp is drawn by the same writer, as
one cell.

14. LEF of the top cell
=======================

`make lef` (`laz-nester lef hnmc_opamp`, a step of `make`) has Magic read
the top cell's GDS, make each of the nine ports a pin from its label in
the order of the cell's ports, and write the abstract with every other
shape as obstruction (`lef write -hide`); the labels of the probed inner
nets are not made pins. The step fails unless the LEF's pins are the
cell's ports. The LEF is committed as views/lef/hnmc_opamp.lef, named in
the sign-off configuration, and held equal to the one just built. Sign-off's
lef check passes on it (`signoff run signoff/hnmc_opamp.toml --only lef`:
3 of 3 items). The block measures 339.16 um by 117.18 um. The Verilog-A
model and the datasheet are in section 15.

15. Behavioural model and datasheet
===================================

The Verilog-A model holds the small-signal behaviour and the large-signal
limits that the extracted netlist shows, with values written by
`laz-nester views` from a sign-off run's spec/values.csv. Its defaults are
the figures at tt, and views/veriloga/hnmc_opamp_corners.spice holds a model
card for each locked corner.

- **Poles.** The model has three poles on unit conductances. The DC gain
  is the dc_gain row's, and the third pole lies at ten times the UGF, so
  that the loop phase reaches -180 degrees and the loop bench's gain margin
  exists. The second pole is solved so that the phase at the UGF gives the
  phase_margin row's figure, and the first so that the gain crosses unity
  at the ugf row's figure. tests/views.test recomputes both in closed
  form, and ngspice reads the gain and the UGF back from the compiled
  model to 1 % and the phase margin to 0.5 degrees.
- **Output.** The output follows the inner node through a 10 Ohm source,
  limited by a tanh to the distance from each rail that the swing rows
  give, with unity slope about mid-supply. The load current returns at vss.
- **Supply and pins.** The model draws the supply_current row's figure less
  the 5 uA reference from vdd to vss, sinks the reference at ibias through
  100 kOhm and ties the trim pins to vss through 1 GOhm.
- **Offset.** vos adds to the differential input, so a follower's output
  moves by the parameter with its sign.

The model bench (`laz-nester model hnmc_opamp -bench`) runs at every corner
in sign-off. It runs the flow's openloop, loop, supply, swing and settle
benches on the extracted netlist and on the model card of the corner, and
the offset bench on the model with vos at +1 and -1 mV. Seven own rows hold
the errors: gain (in V/V), UGF and supply current within 20 %, phase margin
within 8 degrees, each swing distance within 20 mV and the offset seen
within 0.1 mV of the parameter. The views step fails unless the model
bench's own figures of the extracted netlist equal sign-off's at every
corner to 1e-5, so that the two runs are known to have read the same
netlist. A model with its second pole halved keeps its UGF within the
window and is caught by the phase margin (tests/views.test, finding 18).
The planted fault doubled_model_ugf doubles the model's dominant pole.

15.1 Model against extraction
-----------------------------

The table gives the model against the extracted netlist at tt and at the
worst corner of each row that the model carries, from the model bench of
`signoff run signoff/hnmc_opamp.toml --only spec` on the change that adds
the model (spec/values.csv with the SHA-256 c29ad782717e, which the
committed model and datasheet name). Each cell is extracted / model.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Worst corner
     - At the worst corner
     - Worst error
   * - DC gain (dB)
     - 120.51 / 120.53
     - ss_hot
     - 112.24 / 112.24
     - 0.40 % (ff_cold)
   * - UGF (MHz)
     - 5.040 / 5.037
     - ss_hot
     - 3.240 / 3.237
     - 0.087 % (ss_hot)
   * - phase margin (deg)
     - 62.43 / 62.27
     - ff_cold
     - 56.71 / 56.45
     - 0.26 deg (ff_cold)
   * - supply current (uA)
     - 302.23 / 302.23
     - ff_cold
     - 324.46 / 324.47
     - 0.0009 % (ss_hot)
   * - lowest output above VSS (mV)
     - 6.90 / 7.49
     - ss_hot
     - 11.20 / 11.73
     - 0.65 mV (ff_cold)
   * - highest output below VDD (mV)
     - 11.12 / 11.71
     - ss_hot
     - 14.51 / 15.04
     - 0.65 mV (ff_cold)

The offset parameter at +1 and -1 mV reads +1.000 and -1.000 mV at the
follower's output at every corner (the worst error 2.4 nV, ss_hot). The
swing distances are 0.5 to 0.7 mV wider on the model, because the 10 Ohm
output source drops the load current. The phase margin reads 0.1 to 0.3
degrees low, because the first pole is solved for the gain at the UGF with
the two upper poles, and the loop bench reads the crossover of the loop
gain itself. The model settles in 109 to 191 ns, where the extracted netlist
takes 270 to 429 ns. It has neither the slew limit nor the pole-zero
doublets of the amplifier, which the datasheet states.

15.2 Monte Carlo summary
------------------------

`make mc` now writes build/mc/hnmc_opamp.txt, the table that it prints with
the commit of the checkout, and a run of the 200 samples from seed 1 copies
it to doc/hnmc_opamp.mc.txt, which is committed and quoted by the
datasheet. The run at 69ed78d (seeds 1 to 200, a clean checkout with the
build of the design's tree) reads a mean offset of -1.389 mV and a sigma of
2.188 mV, so -7.952 to 5.174 mV at three sigma about the mean, inside the
offset row by 0.05 mV. The trimmed idle current lies within 12.15 % of
target on every sample, and the trim picks code 3 on 194 samples and code
4 on 6. The draw of section 8, -8.07 mV, was taken before the top netlist
became hierarchical, and this one reads the flat view of the hierarchical
netlist. The run did not establish why the two draws differ. The standard
error of a three-sigma bound on 200 samples is about 0.33 mV, so the
offset row is met on this draw by less than that error.

15.3 Datasheet
--------------

doc/datasheet_hnmc_opamp.rst is written by `laz-nester views` from the same
sign-off run and names it by the SHA-256 of its spec/values.csv. It holds
the pin table, the locked corners, every locked row and every own row with
its limit, its figure at tt and its worst figure with the corner or sample
set, the trim table, the summary of `make mc`, the area, the views, the
model's usage and the comparison of section 15.1 at every corner. Its drawings,
in doc/datasheet, are the Bode plot of the open-loop gain and phase and the
step response in unity-gain feedback, each of the extracted netlist at tt
and at the worst corner of its row (ff_cold for both) with the model
dashed, drawn by gnuplot from the model bench's curves; the floorplan of
the top cell with its pins (lib/nester/floorplan.py in KLayout's Python);
and xschem's drawing of the top schematic. `make test` writes all of them
again after its sign-off run and compares them byte for byte with the
committed copies.
