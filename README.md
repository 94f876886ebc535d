# COIRE

COIRE is an open library of SKY130 (sky130A) layout primitives written as Magic Tcl generators, and the analog blocks that we build from them: the 8-bit, 128-tap Kelvin reference ladder of a 2-bit-per-cycle resistive-DAC SAR ADC, and a switched resistive step attenuator for the same ADC's input. The reference design is "An 8-b 400-MS/s 2-b-Per-Cycle SAR ADC With Resistive DAC" (Wei et al., IEEE Journal of Solid-State Circuits, 2012).

Every layout and netlist is built from source. Nothing built is committed.

## Use

On a fresh machine with the tools below:

```
make        # builds every layout and netlist, runs the own checks and signoff run on every configuration
make test   # runs our own tests, two suites at a time, ending with 'N passed, N failed'
```

`make cace-ladder` runs the ladder's CACE datasheet (cace/ladder.yaml) on the extracted ladder, the netlist that `signoff extract signoff/ladder.toml ladder` writes, and `make cace-ladder-schematic` on the schematic. Either installs CACE 2.13.0 into build/cace/venv when it is missing and keeps every run under build/cace/runs. The datasheet drives the linearity and settle benches over VDD 1.62, 1.8 and 1.98 V, -40, 27 and 125 C and the tt, ss and ff corners, and the linearity over 30 mismatch samples at each corner, all against the sign-off limits. cace/templates.tcl writes its templates from the benches, and the figures come from bench/figures.tcl as in sign-off. `make cace-ladder-plots` draws the datasheet's two plots from the newest run (cace/plots.py). None of these is part of `make` or CI. Two simulations run at a time (CACE_JOBS), because each run of the extracted ladder holds about 2.5 GB.

`make cace-attenuator-schematic` runs the attenuator's datasheet (cace/attenuator.yaml) on its schematic, with the gain and bandwidth benches over the same supplies, temperatures and corners and the gain over 30 mismatch samples at each corner, and keeps its runs under build/cace/runs/attenuator. `make cace-attenuator-plots` draws its plots from the newest of them. Neither is part of `make` or CI.

`make compare-bandwidth-schematic` holds the attenuator's sizing to its bandwidth bench on the schematic at ss_hot (sizing/compare_bandwidth.tcl), outside CI.

`make crossings-ladder` runs the ladder's benches at the crossings that the sign-off corners leave out (signoff/ladder_crossings.toml, doc/crossings.md) with `signoff sim`, outside CI.

`make extracted` writes build/extracted/ladder_rc.spice, the ladder extracted by Magic with wire resistance on its taps, ends and buses and capacitance on every net (extract/analog_rc.tcl), which the ladder's sign-off simulates. `make` and CI build it. `make extracted-full` gives every net its wire resistance and reduces the netlist for the simulator (extract/reduce.tcl). `make compare-extraction` holds both to the sign-off's own resistance extraction (signoff/ladder_rc.toml) on the settle and supply benches at ss_hot, outside CI.

`tclsh bench/timing.tcl signoff/ladder.benches.toml RUNS OUT CORE` runs each bench of a `signoff sim` run folder (RUNS is its spec folder) again at each corner on one core, the mismatch samples left out, from its own copy in OUT, and prints a table of the time to read the netlist, to the first solution and in the analyses, from ngspice's own counters (doc/ladder.md, CI time).

The settling study runs outside CI too: `make cell-parasitics` writes doc/cell_parasitics.csv from plain extractions of the candidate cells, `make ladder-wiring` writes doc/ladder_wiring.csv, the wiring of the extracted ladder that the sizing reads, and `make candidates` prints the candidates of doc/sizing.md on the sizing's network model, scaled from the first layout's wiring in doc/ladder_wiring_f4.csv.

`make images` renders the datasheet pictures in doc/images from the built layouts, and `make lock` copies the locked limits from ../shared/lock, the folder beside the project that holds them (CI never does).

## Sign-off

The project needs the `signoff` command. Only its last line, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason, and the CI prints that list last. Each design has one configuration, signoff/NAME.toml for NAME in primitives, ladder and attenuator, which includes the locked limits signoff/NAME.limits.toml. The ladder's includes them through signoff/ladder.benches.toml, its benches, solver options and own rows, which signoff/ladder_full.toml shares to sign the ladder off on `make extracted-full` outside CI. The locked files are never edited. `.ci/run` lets signoff run at most four simulations at once, because a run of the extracted ladder holds up to 2.8 GB.

## Tools

| tool | used for | how it is installed |
|---|---|---|
| signoff | DRC, LVS, extraction and the specification rows | on the machine image, /usr/local/bin |
| Magic 8.3 | the generators, extraction and DRC (through signoff) | on the machine image; Debian 13 does not serve it |
| netgen 1.5 | LVS (through signoff) | on the machine image; Debian's netgen-lvs is the nearest package (Debian's netgen is a mesh generator) |
| xschem 3.4 | schematics, symbols and testbench netlists | on the machine image; Debian serves xschem 3.4.4 |
| ngspice 45 | simulation (through signoff) | on the machine image; Debian serves ngspice 44.2 |
| KLayout 0.30 | the guard ring decks and the datasheet pictures (Python module) | pip install klayout==0.30.12 into $PYTHON_EXE; Debian serves klayout 0.30.8 |
| Matplotlib 3.11 | the CACE datasheet's plots and their tests | pip install matplotlib==3.11.2 into $PYTHON_EXE; CACE brings its own into build/cace/venv |
| CACE 2.13 | the datasheets of the ladder and the attenuator over wider conditions than the sign-off corners | pip install cace==2.13.0 into build/cace/venv, by `make cace-ladder` or `make cace-attenuator-schematic` |
| make, tclsh 8.6, tcllib | build and tests | apt-get install make tcl8.6 tcllib |

The sky130A kit is read from $PDK_ROOT (default /opt/pdk), and PDK selects it (default sky130A). `.ci/run` installs the packages above that a registry serves and stops when a tool that it cannot install is missing.

## Layout of the repository

| folder | contents |
|---|---|
| layout/ | Magic Tcl generators in the namespace coire, one file for each primitive, and the build script |
| design/ | the sizes of each design, read by the generators and the schematics |
| xschem/ | schematics and symbols of the signed-off cells, and the scripts that write the blocks' schematics |
| bench/ | testbench schematics, the scripts that write some of them, and the figure library |
| rules/ | our own layout checks: the block guard ring deck and the guard ring cell's check |
| sizing/ | the device characterisation, the ladder and attenuator sizing that write the sizes files, the wiring of the extracted ladder and of the candidate cells, the settling candidates, the settle and bandwidth comparisons with the benches and the bus wiring study (sizing/settle_wiring.tcl) |
| cace/ | the CACE datasheets of the ladder and the attenuator, the script that writes their templates from the benches and the script that draws their plots |
| extract/ | our own extraction of a block for its sign-off, and its comparison with the sign-off's own |
| signoff/ | signoff configurations, locked limits and the pending list |
| tests/ | our own tests, with cases/ for inputs we write and fixtures/ for files from elsewhere |
| doc/ | datasheets and design notes |

Built files go under build/.
