=======================================
hnmc_opamp design review and its cases
=======================================

This table follows every finding of the design review of the hnmc_opamp plan
(Design review of the hnmc_opamp plan, sections 1 to 10) and the cases of the
second review of the plan. Each row gives the case that failed, its severity,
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
     - Not built yet. The HNMC sizing and the loop bench (laz-nester:sizing,
       hnmc_opamp:spec:phase_margin) will hold it.
   * - 2
     - A trim search with `alterparam` and `reset` draws a new mismatch die
       at each code.
     - high
     - The code is stepped with `alter` on the trim-pin sources and `op`,
       never `reset`.
     - Not built yet. The trim routine (laz-nester:trim) will carry the test
       of an untouched device at all eight codes.
   * - 3
     - A weak-inversion M240 starves n1 at fs_hot, costing 15 dB of stage-1
       gain.
     - medium
     - M240, M250 and M300 in moderate inversion with L of at least 1 um, and
       VDS minus VDSAT of at least 50 mV on every device at every corner.
     - Not built yet. The operating-point margin report of the simulate step
       will hold it.
   * - 4
     - The input pair leaves 75 mV for the tail at ss, -40 C, 1.08 V.
     - medium
     - ss_cold is a locked corner, the pair is sized deep in weak inversion
       and the tail for a saturation voltage of at most 60 mV.
     - The sizer places M110 and M120 at gm/ID 26 at tt (designs/hnmc_opamp
       spec.tcl) and records their source-gate voltage at every locked
       corner in the sizing dict. The tail check at ss_cold comes with the
       simulate step.
   * - 5
     - The factor-of-two test reads 1.39 because the two designs sit at
       different fractions of their bounds.
     - medium
     - miller_opamp sits at the fraction of its bound that matches the phase
       margin of hnmc_opamp, counts its output-stage gain, and each
       gain-bandwidth is read a decade below the unity-gain frequency.
     - Not built yet (laz-nester:miller-reference).
   * - 6
     - The pole bench reading v(n2)/v(out) passes a design with gm30 halved.
     - medium
     - The pole is read from v(n1)/v(out), and v(n2)/v(out) gives only the
       mid-band gain.
     - Not built yet (laz-nester:prediction, bench pole).
   * - 7
     - A 1/10 sense copy at minimum length gives a sigma of the idle current
       near 26 %, beyond the trim reach.
     - medium
     - Sense ratio N at most 4, output and sense devices above minimum
       length, mismatch budget from the kit's Pelgrom coefficients.
     - The sizer refuses a sense ratio above 4 and places M400/M560 and
       M410/M590 as unit fingers of one width at L = 0.3 um, interdigitated
       in one ring (tests/size.test). Each finger is fitted by simulation
       to its current (section 4). The budget comes with the trim step.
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
       the later steps to fail and leave no output. The simulate and report
       steps come later.
   * - 10
     - `setseed` in the control block leaves the first mismatch draw
       unseeded.
     - medium
     - Every deck sets `.option seed=N` in the netlist.
     - tests/spice.test runs one mismatch deck twice with one seed and
       requires equal figures, and once with another seed.

2. Cases of the second review
=============================

The second review found four cases by reading the plan. Each is held as a
rule of the part it concerns, and each stands in signoff/pending until that
part exists, except the fourth, which is built.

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
     - Not built yet (the own row classab_pm of the sign-off configuration, pending).
   * - 2
     - The calibration picks the code from the internal output-stage current,
       which cannot be measured on a die. The total supply current mixes in
       the other branches, so a correct die can be trimmed away.
     - The trim routine chooses the code from pin measurements only (the vdd
       current at several codes, or a sense-current test pin), and uses the
       internal current only to score the result.
     - Not built yet (the trimmed_iq rows, pending).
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
(rppd) from VDD for both sense currents and the reference current, and the
operating-point check of the simulate step will hold the tail at 50 mV above
saturation at ss_cold. Until then the own row selector_tail_margin of the
sign-off configuration stands in signoff/pending.

4. Narrow fingers
=================

The gm/ID tables hold one finger of 10 um. An sg13_lv_nmos finger of a few
micrometres draws clearly less current per width at the same bias, while
sg13_lv_pmos changes little. Read from the tables alone, the sizing of
`make size` put M410 at four fingers of 1.8 um, and a separate operating point
of that device at the table's VGS drew 36 % less than the idle current. The
sizer therefore simulates each output and input device at its chosen fingers,
at the table's VGS and VDS at tt and 27 C, and scales the finger width until
the current is within 1 % (at most six steps; a width over the 5 um finger
limit is refused). The sense device takes its output device's finger width.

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
