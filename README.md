# laz-nester

hnmc_opamp is a four-stage, cascode-free operational amplifier for IHP SG13G2 at 1.2 V. Its push-pull output stage is biased in class AB by a feedback loop with a minimum selector, and its four inverting stages are compensated by hybrid nested Miller compensation (HNMC). The amplifier drives 10 kOhm in parallel with 10 pF and aims at 3.5 MHz of unity-gain frequency from about 180 uA. Its specification, with six locked corners from ss at 1.08 V and -40 C to fs at 1.32 V and 125 C, is signoff/hnmc_opamp.limits.toml.

laz-nester is the Tcl tool that designs it. It builds gm/ID tables from the kit's models, sizes the devices from them, and writes the xschem schematics and the Magic layouts. It runs under tclsh and can be loaded into xschem and Magic (`package require nester` with lib/ on auto_path).

## 1. State

The gm/ID tables, the ngspice runner, the layout primitives and the first two cells of the amplifier are built: the input pair hnmc_input_pair and the output stage with its sense devices hnmc_output_stage. Both are sized by the tool and carried through layout to sign-off. Everything not built yet is listed in signoff/pending with its reason.

## 2. Commands

On a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make` | gm/ID tables, sizing, schematics, netlists and layouts of every cell built so far, into build/ |
| `make test` | the test suites, `make`, the guard-ring check, `signoff run signoff/hnmc_opamp.toml`, then the open list |

.ci/run checks the tools, installs what it can from Debian, runs `make test` with an empty HOME and prints signoff/pending. The single steps are `make tables`, `size`, `schematic`, `netlist`, `layout`, `check-rings` and `signoff`, and each fails when the output of the step before it is missing.

## 3. Tools

The flow needs tclsh 8.6 with tcllib, ngspice, Magic, Netgen, KLayout with its Python module ($PYTHON_EXE), xschem, OpenVAF, GNU make and the IHP SG13G2 kit under $PDK_ROOT. Sign-off is the machine's `signoff` command, which the project needs and does not contain. It runs the kit's DRC, LVS with device sizes, parasitic extraction and the specification's benches, and judges the build against the locked specification.

## 4. Layout of the repository

| folder | contents |
|---|---|
| bin/ | laz-nester, the command |
| lib/nester/ | the package: runner, tables, sizing, xschem writer, layout in Magic |
| designs/hnmc_opamp/ | spec.tcl, the design targets |
| xschem/ | generated schematics and symbols, rebuilt and compared in sign-off |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| checks/ | the project's own layout checks in KLayout Python |
| doc/ | design review |
| tests/ | tcltest suites, cases, fixtures and planted faults |

Only SIGNOFF PASS, the last line of `signoff run`, is signed off.
