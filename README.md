# laz-nester

hnmc_opamp is a four-stage, cascode-free operational amplifier for IHP SG13G2 at 1.2 V. Its push-pull output stage is biased in class AB by a feedback loop with a minimum selector, and its four inverting stages are compensated by hybrid nested Miller compensation (HNMC). The amplifier drives 10 kOhm in parallel with 10 pF returned to VDD/2 and aims at 4.9 MHz of unity-gain frequency at the typical corner, the bound of the dimensioning rule (6); the simulate step of `make` reads 5.0 MHz from 302 uA there. Its specification, with six locked corners from ss at 1.08 V and -40 C to fs at 1.32 V and 125 C, is signoff/hnmc_opamp.limits.toml.

laz-nester is the Tcl tool that designs it. It builds gm/ID tables from the kit's models, sizes the devices from them, and writes the xschem schematics and the Magic layouts. It runs under tclsh and can be loaded into xschem and Magic (`package require nester` with lib/ on auto_path).

## 1. State

The gm/ID tables, the ngspice runner, the sizing of the whole amplifier, its schematic and testbenches, the trim calibration, the Monte Carlo characterisation of the offset and the trimmed idle current, the hand-analysis report and the layouts of thirteen sub-cells are built. The ngspice runner judges each analysis of a run on its own, so an operating point that only source stepping reaches is kept, and an analysis that ends on a failed stepping voids the run. The sizer solves the dimensioning rules of the hybrid nested Miller compensation, sizes every device of the four stages, the class-AB control, the trim legs and the bias from the tables, checks the small-signal network at every locked corner, budgets the mismatch of the idle current and checks the trim reach. A design that the network check refuses by up to 5 degrees is offered again with the margin of rule (6) raised, and one that it cannot size is refused with the rule and the figure that stopped it. The sizer also sizes nearby specifications: `make sweep` sizes loads from 5 to 50 pF and unity-gain targets from 2 to 6 MHz and simulates each design that it takes. The schematics are drawn as a designer draws them: each cell with its PMOS above its NMOS and wires between the terminals, the top cell from the symbols of its layout cells in signal-flow order, and the testbenches with the amplifier's symbol wired to its sources; the top netlist is hierarchical, and its flat view is held device by device against the sizing. Every binding row of the specification and the three own rows of the class-AB loop (its phase margin, its loop gain and the selector's tail margin) are held on the schematic at all six locked corners, and the trimmed idle current on 30 mismatch samples. The input pair hnmc_input_pair and the output stage hnmc_output_stage are carried through layout to sign-off, and so are three cuts of the whole amplifier's device table that designs/hnmc_opamp/spec.tcl names under layout_cells: the minimum selector with the sense mirror hnmc_selector, the class-AB mirrors hnmc_classab_mirror and the second stage with its loads hnmc_stage2. Four more cuts, the folded-cascode stage hnmc_folding, the third stage hnmc_stage3, the trim legs with their switches hnmc_trim and the bias hnmc_bias, are carried through layout to sign-off in the same way. The passives are too: the five sense and reference resistors as one matched row of equal rppd units with a dummy at each end (hnmc_resistors), and the seven MIM capacitors as three arrays of equal cap_cmim units, one unit for Cm3, Cm2a and Cm2b (hnmc_cap_miller), one for Cm1a and Cm1b (hnmc_cap_output) and one for the class-AB capacitors (hnmc_cap_classab). The sizer picks each array's unit and counts, and the network check and the predictions take the drawn values. Every device of the amplifier lies in a laid-out cell. The top cell hnmc_opamp places them by Tcl in Magic from the floorplan of designs/hnmc_opamp/spec.tcl, in two rows about one routing channel: stage 1 on the left of the lower row, stages 2 and 3 in the middle and the output stage on the right, with the capacitors along the upper row and the class-AB capacitors over the bias and the trim legs. Every port reaches its own Metal2 track in the channel by a Metal3 column, the capacitor plates come down from Metal5 and TopMetal1, and the supplies are Metal4 straps. The pins and the inner nets that benches probe are labelled in the top cell, and the project's own checks of the guard rings, of latch-up (LU.b), of the spacing beside wide metal and of these labels run on every cell and on the top cell. The whole amplifier passes sign-off's DRC, LVS and extraction, and every binding and own row is met on its extracted netlist at the six locked corners and on 30 mismatch samples; the sizer's predictions of gain, unity-gain frequency, phase margin, the pole gm30/Cm3 and the mid-band gain, moved by the wiring that extraction finds on the nodes of its network, are held against the extracted netlist at every corner by five own rows; the last line of `signoff run signoff/hnmc_opamp.toml` is SIGNOFF PASS, while the stretch rows of settling and supply rejection stand in signoff/pending. `laz-nester layout` prints the area of each cell against the budget of its kind and of the top cell with its routing. The two-stage Miller reference miller_opamp is sized and simulated for the factor-of-two check, which passes at tt. The hand-over views are built: the symbol, which a parent schematic netlists into a user's design, the LEF of the top cell, a Verilog-A model compiled by OpenVAF with a card for each corner, and the datasheet doc/datasheet_hnmc_opamp.rst. The model and the datasheet are written from a sign-off run's figures, and sign-off holds the model against the extracted netlist at every corner by seven own rows. Everything not built or not met is listed in signoff/pending with its reason.

## 2. Commands

On a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make` | gm/ID tables, sizing, schematics, testbenches, netlists (the top one hierarchical, and flattened and held against the sizing), SVG drawings of every schematic, simulations and trim at every corner, the hand-analysis report, the layouts of every cell and of the top cell, the LEF of the top cell, the compiled Verilog-A model, and the two-stage Miller reference, into build/ |
| `make test` | the test suites, `make`, the operating-point and prediction checks, the sweep of nearby specifications, the guard-ring, latch-up, wide-metal and label checks, the picture of the top cell, `signoff run signoff/hnmc_opamp.toml`, the predictions against that run and its table against the committed doc/hnmc_opamp.extracted.txt, the model and the datasheet written again from that run and compared with the committed copies, then the open list |

.ci/run checks the tools, installs what it can from Debian, runs `make test` with an empty HOME and prints signoff/pending. The single steps are `make tables`, `size`, `schematic`, `netlist`, `svg` (build/svg, every schematic drawn by xschem), `simulate`, `trim`, `report`, `layout`, `miller` (the two-stage Miller reference miller_opamp, into build/miller_opamp) and `picture` (build/doc/hnmc_opamp.png, the top cell drawn by KLayout) and the checks `margins`, `predict`, `factor`, `check-rings`, `check-latchup`, `check-wide-metal`, `check-labels` and `signoff`. `make predict-extracted` holds the predictions, moved by the extracted wiring, against the last sign-off run instead of the schematic, and `make extracted-table` compares its table with the committed copy that the hand-analysis report reads. Each fails when the output of the step before it is missing. `make mc` draws 200 mismatch samples of the offset and the trimmed idle current at tt (`make mc SAMPLES=N FIRST=M` draws another count from another first seed). It takes minutes, so neither `make` nor `make test` runs it; a run of the 200 samples from seed 1 leaves its summary in doc/hnmc_opamp.mc.txt, which names its commit and which the datasheet quotes. `make model` compiles the committed views/veriloga/hnmc_opamp.va into build/veriloga for sign-off's model bench. `make views` writes the model, its corner cards, the datasheet and its drawings (Bode and step plots by gnuplot, the floorplan, the schematic) into build/views and build/doc from the last sign-off run, and `make views-check` compares them with the committed copies. `make sweep` sizes the specifications of designs/hnmc_opamp/sweep.tcl (loads from 5 to 50 pF, unity-gain targets from 2 to 6 MHz, a bias of 4 uA and a load of 1 nF that must be refused), each in its own folder under build/sweep, and simulates each one that the sizer takes at tt to hold its predictions; it prints one line per specification into build/sweep/hnmc_opamp.txt. `make bench` times the tables step against the same decks run bare by ngspice, three paired runs; it is a benchmark, not a test.

The steps of the tool are the subcommands of bin/laz-nester.

| subcommand | reads | writes |
|---|---|---|
| `tables ?-jobs N? ?-bench PAIRS?` | kit models | build/gmid, the gm/ID tables; with -bench, the ratio of its wall and CPU time to bare ngspice on the same decks |
| `size DESIGN` | designs/DESIGN/spec.tcl, tables | build/size/DESIGN.tcl, with the predictions at every corner |
| `schematic DESIGN` | sizing | build/xschem: schematics, symbols and testbenches; each cell drawn with PMOS above NMOS and wires, the top cell from the layout cells' symbols in signal-flow order |
| `flatten DESIGN` | build/spice/DESIGN.spice, sizing | build/spice/flat/DESIGN.spice, the flat netlist without dummies that the tool's benches read; fails on any device that differs from the sizing's table |
| `simulate DESIGN ?-corners NAMES?` | netlists | build/sim/DESIGN.json: bench figures and operating-point margins at every corner, or at the named ones (the input-pair tail check only with ss_cold) |
| `margins DESIGN` | build/sim | fails below 50 mV of VDS minus VDSAT on a device whose drain is not tied to its gate, or with the input-pair tail under 90 % at ss_cold; prints the least figure of the diodes and the trim switches apart |
| `predict DESIGN ?-extracted\|-bench?` | sizing, build/sim, or with -extracted the sign-off run in build/signoff/DESIGN | build/sim/DESIGN.prediction.txt or DESIGN.extracted.txt, fails outside the tolerances; with -bench, run by sign-off on the extracted netlist at one corner, prints the wiring of each network node and each prediction moved by it, the extracted figure and the error |
| `classab DESIGN` | the netlist that sign-off hands it | the class-AB loop's phase margin (where its gain crosses 0 dB), its loop gain at 1 Hz and the selector's tail margin |
| `trim DESIGN ?-bench?` | sizing, netlist (or the netlist that sign-off hands it) | build/trim/DESIGN.json: the code picked from the supply current at every corner, the idle current before and after |
| `mc DESIGN ?-samples N? ?-first SEED? ?-out FILE?` | sizing, netlist, build/benches/tb_offset.spice, limits | build/mc/DESIGN.json: the offset and the trimmed idle current of N mismatch samples (200 unless set) with seeds from SEED (1 unless set) at tt, with their mean, standard deviation, least and greatest value, the count outside the rows offset and trimmed_iq_mismatch, and the offset's mean minus and plus three sigma against its row |
| `report DESIGN` | sizing, build/sim, build/trim, doc/DESIGN.extracted.txt | build/doc/hand_analysis_DESIGN.rst, committed as doc/hand_analysis_DESIGN.rst |
| `factor HNMC MILLER -benches {...}` | both sizings, their openloop and loop benches | gain, UGF, phase margin and gain-bandwidth of each and their ratio; fails outside 1.6 to 2.5, on margins more than 3 degrees apart, gm10 more than 5 % apart or another load |
| `sweep DESIGN ?-file FILE? ?-only NAMES?` | spec.tcl, designs/DESIGN/sweep.tcl | build/sweep/NAME for each specification, build/sweep/DESIGN.txt; fails on a prediction miss or an outcome other than the one expected |
| `lef DESIGN` | build/gds/DESIGN.gds, sizing | build/lef/DESIGN.lef: the top cell's abstract by Magic, its ports as pins from their labels and the rest as obstruction; committed as views/lef/DESIGN.lef and judged by sign-off's lef check |
| `model DESIGN ?-bench?` | views/veriloga/DESIGN.va; with -bench, the netlist that sign-off hands it | build/veriloga/DESIGN.osdi, by OpenVAF; with -bench, the model card of the corner against the extracted netlist on the openloop, loop, supply, swing and settle benches, each figure and its error, and the offset parameter at +1 and -1 mV seen at a follower |
| `views DESIGN` | the sign-off run in build/signoff/DESIGN, doc/DESIGN.mc.txt, designs/DESIGN/datasheet.tcl, the LEF, build/gds and build/svg | build/views/veriloga: the model with the figures at tt as defaults and a card for each corner, compiled once; build/doc/datasheet_DESIGN.rst and its drawings in build/doc/datasheet; fails when the model bench's figures differ from sign-off's own |
| `layout DESIGN` | sizing | build/gds, every cell and the top cell DESIGN with its groups file, with EXTBlock added to the rppd rows by $PYTHON_EXE; prints every cell's area, the sum of each kind and the top cell's routing against the spec's area_budget |

## 3. Tools

The flow needs tclsh 8.6 with tcllib, ngspice, Magic, Netgen, KLayout with its Python module ($PYTHON_EXE), xschem, OpenVAF, gnuplot, GNU make and the IHP SG13G2 kit under $PDK_ROOT. Sign-off is the machine's `signoff` command, which the project needs and does not contain. It runs the kit's DRC, LVS with device sizes, parasitic extraction and the specification's benches, and judges the build against the locked specification.

## 4. Layout of the repository

| folder | contents |
|---|---|
| bin/ | laz-nester, the command |
| lib/nester/ | the package: runner, tables, sizing, small-signal network, xschem and testbench writers, simulation, prediction, class-AB bench, layout in Magic (transistor groups, rppd rows, MIM arrays, the top cell's placement and channel routing), the EXTBlock step and the picture in KLayout Python |
| designs/hnmc_opamp/ | spec.tcl, the design targets and the device table; datasheet.tcl, the datasheet's title, summary and pin table; studies/, the hand-sized study and its benches |
| designs/miller_opamp/ | spec.tcl of the two-stage Miller reference |
| xschem/ | generated schematics, symbols and testbenches, rebuilt and compared in sign-off |
| views/ | hand-over views: the LEF of the top cell and the Verilog-A model with its corner cards, each generated and committed |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| checks/ | the project's own layout checks in KLayout Python: guard rings, latch-up (LU.b), spacing beside wide metal, and the labels of the top cell |
| doc/ | design review, the hand-analysis report, the datasheet with its drawings in doc/datasheet, and the summary of `make mc` |
| tests/ | tcltest suites, cases, fixtures and planted faults |

Only SIGNOFF PASS, the last line of `signoff run`, is signed off.
