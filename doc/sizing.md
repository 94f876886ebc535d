# Sizing

We size both blocks with code that reads the device table (doc/device_table.csv, `make characterise`), so that every switch and unit enters with its measured figure at its own width, voltage and corner. The ladder follows equations (1) to (3) of the resistive-DAC paper ("An 8-b 400-MS/s 2-b-Per-Cycle SAR ADC With Resistive DAC", Section II-A), recomputed with sky130A figures. Each script writes the sizes file that the generators and schematics read, with a first line naming the command and commit that made it.

## Reference ladder

`make size-ladder` (sizing/ladder.tcl) ran at commit 7a8cfed on the device table made at commit 80d89ed, and wrote design/ladder.tcl. The figures under Choice, Equation (1), Settling at ss_hot, Equations (2) and (3) and Output resistance are from that run, with the first sizing's estimates of the wiring. Candidates holds the settling study, made with the wiring of the extracted ladder.

### Model

- The Thevenin resistance of tap k is k(128 - k)/128 units at the corner's unit resistance.
- The switch resistance is read from the table at the drawn width and interpolated at the tap's voltage. Below 0.25 V the 0.25 V figure is taken, which reads high.
- A bus carries cref (100 fF), its wiring and the drains of 85 switches off, and each tap its wiring and 14 fF for the resistor ends and its two to four switch sources. The first sizing took 50 fF of wiring a bus and none on a tap beyond the 14 fF, as estimates. The sizing now reads the wiring of the layout that it sizes from doc/ladder_wiring.csv, which `make ladder-wiring` (sizing/wiring.tcl) writes from `make extracted` and whose first line names the command, the commit and the netlist. Every bus takes the largest of the four (214.6 fF) and each tap its mean (26.8 fF on the first layout, 45.1 fF on the eight-finger ladder, whose wider unit brings larger heads and longer tap lines). The first layout's extraction stays in doc/ladder_wiring_f4.csv, because the settling study scales from it. With each bus's own wiring the model breaks the balance of the two sides at taps 32 and 96 and reads 5.79 ns at ss_hot against 5.60 ns on the bench, whose four buses settle within 0.1 ns of each other, so the largest is taken.
- The decoder delay was budgeted at 0.5 ns, four gates at ss_hot, before the decoder was drawn, and the first sizing took 0.493 ns from the decoder's fourth attempt. The sizing now takes the drawn decoder's worst on the extracted decoder_timing bench at each corner: 0.473 ns at ss_hot (reference ladder note, Decoder layout) and 0.515 ns at ss_cold (crossings note).
- The one-pole figure takes each bus alone with an ideal ladder, as equation (1) does. The network figure solves the whole ladder, 127 taps with their capacitance and all four buses switching together, by backward Euler in 5 ps steps. It stops once every node is inside the band, because an RC network with fixed sources never leaves it again.
- Settling is the last time a bus lies more than 0.5 LSB (0.98 mV) from its tap, plus the decoder delay.

The legal steps are every cycle into every code the next cycle can resolve (4, 16 and 64 steps), and cycle 4 into the next conversion's cycle 1 (64 steps). The negative side takes tap 128 - a in cycles 1 to 3, and VRLN = 128 - 2c, VRHN = 127 - 2c in cycle 4. The wake-up starts all four buses at 0 V.

### Choice

The script tries every unit (1 to 5 fingers, 0.51 um to 2 um) and switch width (1, 2, 4 and 8 um) of the table. It takes the least ladder current at ff_cold, where the unit is lowest, that settles every legal step at ss_hot within 4 ns, which is 80 % of the 5 ns limit. Currents within 2 % count as equal, and then the smaller unit goes first, because the table steps the unit coarsely. A width is taken only where the table holds its quarter too, so that the quartered switch can be printed beside it and built as a fault.

| Choice | Value |
|---|---|
| unit | 4 fingers of res_high_po_5p73, l = 0.51 um |
| tap switch | nfet_01v8, 4 um in two fingers, l = 0.15 um |
| worst legal step at ss_hot | 3.63 ns (cycle 4, code 0, into cycle 1) |
| same with a quartered switch (1 um) | 4.97 ns (cycle 1 into cycle 2, code 0) |
| wake-up from 0 V | 7.85 ns |

The next unit down in current (five fingers at 1 um) draws 1 % less at ff_cold for a third more area, so the 2 % rule passes it over.

### Equation (1) at ss_hot

| Tap | Rth (Ohm) | Rsw (Ohm) | Cbus (fF) | tau (ns) | tau, quartered (ns) |
|---|---|---|---|---|---|
| 32 | 706.2 | 453.9 | 385.9 | 0.448 | 0.637 |
| 64 | 941.6 | 453.9 | 385.9 | 0.539 | 0.686 |
| 96 | 706.2 | 558.2 | 385.9 | 0.488 | 0.756 |
| 128 | 0.0 | 736.8 | 385.9 | 0.284 | 0.819 |

### Settling at ss_hot

Worst of each group of steps, in ns, decoder delay included.

| Steps | One pole | Network | Network, quartered switch |
|---|---|---|---|
| wake-up | 3.40 | 7.85 | 7.38 |
| cycle 1 into 2 | 3.26 | 3.33 | 4.97 |
| cycle 2 into 3 | 2.82 | 2.94 | 3.99 |
| cycle 3 into 4 | 2.13 | 2.32 | 2.97 |
| cycle 4 into 1 | 3.39 | 3.63 | 4.82 |

On the legal steps the network reads up to 0.25 ns above the one-pole figure, because the string itself carries 127 x 14 fF and the four buses load it together. In the step from cycle 4 into cycle 1 the negative side moves opposite to the positive side, so their charge mostly cancels in the string. The wake-up has no such cancellation, and it is why idle selects the cycle-1 taps (design review DR4). The quartered switch stays inside 5 ns on every legal step, so the settling row cannot catch it, and the output resistance rows below do (DR1).

### Equations (2) and (3)

With the worst step of 3.63 ns as the cycle and a sampling phase of one cycle, (N/n + U) = 5 cycles give a conversion of 18.2 ns, 55 MS/s.

| Corner | Unit (Ohm) | Ladder current (mA) | Reference power (uW) |
|---|---|---|---|
| tt | 25.41 | 0.154 | 76.9 |
| ss_hot | 29.43 | 0.133 | 66.4 |
| ff_cold | 21.77 | 0.179 | 89.7 |

The current row's limit is 1.5 mA, so the settling binds and the current does not.

### Output resistance

Resistance into a bus with the tap selected, Thevenin resistance plus switch, in Ohm. The limits of the ladder's own rows are 1.5 times the largest value over the corners.

| Tap | tt | ss_hot | ff_cold | Limit | Quartered switch at ss_hot |
|---|---|---|---|---|---|
| 64 | 1089 | 1396 | 884 | 2093 | 3266 |
| 96 | 926 | 1264 | 726 | 1897 | 3600 |
| 128 | 375 | 737 | 225 | 1105 | 3898 |

The table reads the switch from the device model with the drawn geometry of a two-finger device. The extracted tap switch measures about 15 % lower (239 Ohm against 276 Ohm at tt and 0.25 V), so the sizing errs slow.

### Candidates

The ladder as drawn misses the settle row after extraction (ladder note, Settling on the extracted ladder), and the settling study compares the designs that could win it back on the network model with the extracted wiring. `make candidates` (sizing/candidates.tcl) prints for each candidate the worst legal step at ss_hot and at ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors), each with the decoder delay of its corner, the ladder current at ff_cold, the output resistance at taps 64, 96 and 128 at ss_hot and an area estimate. It reads three tables, each written by a command named in its first line:

- the device table (`make characterise`), now at the four corners tt, ss_hot, ff_cold and ss_cold, with units of 1 to 12 fingers of res_high_po_5p73 and 2 to 16 fingers of res_high_po_2p85
- the wiring of the extracted ladder (doc/ladder_wiring.csv, `make ladder-wiring`)
- plain extractions of the candidate cells (doc/cell_parasitics.csv, `make cell-parasitics`, sizing/cell_parasitics.tcl), for the drain wiring of each switch cell and the head capacitance of each unit, a narrow unit taking that of the wide unit of half its fingers

A candidate takes the present layout's figures, scaled to its floorplan:

- **Bus.** Each drain on the bus brings the drain wiring of its switch cell (0.78 fF for tap_switch_w4_l0p15), and the rest of the largest present bus (148.3 fF) scales with the length of bus in a row.
- **Tap.** The present mean (26.8 fF) changes by the unit's head capacitance against the four-finger unit's, and by 0.080 fF for each um of met2 that the tap lines grow with the unit's row. The 14 fF of devices scale with the switch width.
- **Output resistance.** The string and the switch at ss_hot, and the wiring of the extracted ladder, 139.9, 112.6 and 74.2 Ohm at taps 64, 96 and 128 (the rout bench of `make extracted` at ss_hot, 1535.5, 1377 and 811 Ohm, less the sizing's string and switch), shared among the rows of a folded string.
- **Area.** The present ladder, 205,149 um², with its string band grown by the unit's row (6.21 um a finger of res_high_po_5p73 and 3.33 um of res_high_po_2p85), 55 um of ends for each further row of a folded string and 10 um of band for local buses. The two decoders keep their 135,047 um², so no candidate comes near the 33,600 um² of the area row.
- **Gate routes.** The decoder delay of each corner comes from the decoder_timing bench, whose outputs carry 2 fF of wiring and no resistance. The routes to the switch gates and the decoder's own nets, given their resistance in the comparison of the ladder note (Extraction), add 30 ps to the settle bench at ss_hot, and every candidate takes those 30 ps, because each keeps its decoder beside its switches.
- **Two-level selection.** The 64 cycle-4 switches of each bus sit on local buses of 8 or 16 codes, each joined to the bus by one group switch, so that the bus carries the 21 switches of cycles 1 to 3 and 8 or 4 group switches. A step into cycle 4 passes both switches, and its local bus starts from the tap of its group that lies farthest from the new one, which it may hold from its last use.

On the present design the model reads 5.51 ns at ss_hot against 5.60 ns on the settle bench of `make extracted` (1.6 % fast, and 3.2 % against the sign-off's own extraction), and 5.04 ns at ss_cold against 5.33 ns (5.4 % fast, `signoff sim signoff/ladder_crossings.toml settle --corner ss_cold` on `make extracted`). A candidate is taken to meet the sizing's 4 ns target only with these offsets added. The figures below are from `make candidates` on the tree of commit 7ed68b2 with the gate routes added as above.

| Candidate | Change from the present design | ss_hot (ns) | ss_cold (ns) | Current at ff_cold (mA) | rout 64 / 96 / 128 (Ohm) | Area (um²) |
|---|---|---|---|---|---|---|
| present | four fingers of res_high_po_5p73, 4 um switch | 5.51 | 5.04 | 0.179 | 1535 / 1377 / 811 | 205,149 |
| unit_f6 | six fingers | 4.38 | 3.92 | 0.269 | 1222 / 1142 / 811 | 215,199 |
| unit_f8 | eight fingers | 3.81 | 3.38 | 0.359 | 1065 / 1024 / 811 | 225,249 |
| unit_f10 | ten fingers | 3.48 | 3.05 | 0.449 | 971 / 953 / 811 | 235,300 |
| unit_f12 | twelve fingers | 3.28 | 2.83 | 0.538 | 908 / 906 / 811 | 245,350 |
| narrow_f16 | sixteen fingers of res_high_po_2p85 | 3.79 | 3.36 | 0.362 | 1059 / 1020 / 811 | 228,163 |
| switch_li | switch with its drain and source strips in li (tap_switch_w4_l0p15_li) | 5.33 | 4.88 | 0.179 | 1535 / 1377 / 811 | 205,149 |
| switch_8um | 8 um switch | 7.23 | 6.71 | 0.179 | 1292 / 1076 / 411 | 205,149 |
| folded_2 | string in two rows | 5.01 | 4.60 | 0.179 | 1466 / 1321 / 774 | 208,842 |
| folded_4 | string in four rows | 4.76 | 4.38 | 0.179 | 1431 / 1293 / 755 | 216,228 |
| two_level_8 | local buses of 8 codes, 8 um group switches | 4.32 | 4.03 | 0.179 | 1746 / 1377 / 1148 | 213,241 |
| two_level_8_wide | the same with 8 um switches throughout | 4.95 | 4.71 | 0.179 | 1503 / 1076 / 748 | 213,241 |
| two_level_16 | local buses of 16 codes, 8 um group switches | 4.14 | 3.88 | 0.179 | 1746 / 1377 / 1148 | 213,241 |
| unit_f6_li | six fingers and the li switch | 4.23 | 3.79 | 0.269 | 1222 / 1142 / 811 | 215,199 |
| unit_f8_li | eight fingers and the li switch | 3.68 | 3.27 | 0.359 | 1065 / 1024 / 811 | 225,249 |
| unit_f6_folded_2 | six fingers in two rows | 3.96 | 3.57 | 0.269 | 1152 / 1085 / 774 | 219,578 |

The worst step of every candidate but unit_f12 at ss_hot is cycle 4 into cycle 1, where the two sides pull the same charge from taps 32 and 96 whatever the code. The output resistance rows allow 2093, 1897 and 1105 Ohm.

- **Lower-resistance units** win the most, because after extraction the string's Thevenin resistance is more than half of each time constant. Each finger adds 6.21 um to the height of the row and none to its length, so the buses keep their length. A finger of res_high_po_2p85 gives half the conductance of one of res_high_po_5p73 for 3.33 um of height against 6.21 um, so sixteen narrow fingers match eight wide ones and cost 3 um more of row.
- **The li switch** takes 0.31 fF of wiring off each drain (0.78 fF to 0.47 fF), 27 fF a bus, and gains 0.18 ns. It is a new switch variant with rows of its own.
- **A wider switch** loses, because its drains add more to every bus than its channel takes off one step.
- **A folded string** shortens the buses' own wiring but not their drains or the coupling inside the switch cells, and gains 0.5 ns in two rows. It would need both decoders folded with it, beside a new floorplan.
- **A two-level selection** takes two thirds of the drains off each bus and settles the steps into cycle 1 faster, but a cycle-4 tap then sees two switches in series. With 4 um local switches it reads 1148 Ohm at tap 128 against the 1105 Ohm of rout_128, and with 8 um local switches, which hold that row, it gains only 0.56 ns.

### Choice with the extracted wiring

We choose the unit of eight fingers of res_high_po_5p73 at l = 0.51 um with the present 4 um switch, one row and one level of selection. It settles every legal step in 3.81 ns at ss_hot and 3.38 ns at ss_cold on the model, 3.87 ns and 3.57 ns with the model's offsets, inside the 4 ns target at both corners. It is the candidate of least current that meets the target (six fingers read 4.38 ns), and it keeps the floorplan and the topology of the architecture, so the plan needs no new review. Its string row grows from 26 um to 51 um, the ladder from 205,149 um² to about 225,000 um², and the current drawn from VREFP at ff_cold from 0.179 mA to 0.359 mA on the model, a quarter of the 1.5 mA row. It lowers the output resistance at taps 64 and 96 and leaves tap 128, where the switch alone sets it. The li switch (unit_f8_li, 3.68 ns) stays available for more margin at the cost of a switch variant of its own.

The unit of eight fingers is a primitive variant of its own, unit_resistor_f8_l0p51, with rows of its own in the primitives' configuration.

**Built.** `make size-ladder` chooses the same design by its own rule, the least current that settles every legal step within 4 ns at ss_hot on the network model with the extracted wiring. At commit 963ee9f, with the first layout's wiring, it read 3.61 ns and wrote the sizes file of the eight-finger ladder. At commit ac4571d, with the wiring of the eight-finger ladder as built (`make ladder-wiring` at commit 00221c4), it chose the same unit and switch and the same output resistance limits, and read 3.80 ns, because each tap carries 59.1 fF in place of 40.8 fF. The study's scaling had put it at 57.4 fF, and the area at 225,249 um² against the 225,248.7 um² built. On the extracted ladder the design settles in 3.93 ns at ss_hot (`make extracted`) and 4.23 ns on the sign-off's own extraction, against the model's 3.87 ns with its offset, and its output resistance at ss_hot reads 1050.5 / 1014.0 / 811.5 Ohm against the study's 1065 / 1024 / 811 (ladder note, Figures). At 0.25 V it reads 12.71 Ohm at tt, 14.71 Ohm at ss_hot, 10.89 Ohm at ff_cold and 14.17 Ohm at ss_cold in the device table. A quartered switch (unit_f8_quartered, 1 um) reads 3972 Ohm at tap 128 on the model, three and a half times the row, and now also misses the settle row on the model (6.91 ns at ss_hot), because the bus keeps its wiring whatever the switch width (design review DR1).

## Step attenuator

`make size-attenuator` (sizing/attenuator.tcl) ran at commit c170ec7 on the device table made at commit 80d89ed, and wrote design/attenuator.tcl. Every figure in this section is from that run.

### Strings

The output is taken k units in from each end of a string of 2H units, so the differential gain of a state is 1 - k/H.

| State | 17/12, H = 136 | gain (dB) | 7/5, H = 56 | gain (dB) |
|---|---|---|---|---|
| 0 | 0 | 0.000 | 0 | 0.000 |
| 1 | 40 | -3.025 | 16 | -2.923 |
| 2 | 68 | -6.021 | 28 | -6.021 |
| 3 | 88 | -9.046 | 36 | -8.943 |
| 4 | 102 | -12.041 | 42 | -12.041 |
| 5 | 112 | -15.067 | 46 | -14.964 |
| 6 | 119 | -18.062 | 49 | -18.062 |
| 7 | 124 | -21.087 | 51 | -20.984 |

Rounding leaves at most 0.025 dB of step error on the 17/12 string and 0.098 dB on the 7/5 string, against the 0.25 dB limit.

### Mismatch

The unit's sigma comes from the kit's head and body mismatch terms (1.60 % for one finger at 0.51 um). The sigma of each step is taken both by Monte Carlo (seed 1) and by hand from the partial derivatives of the two gains, and the two agree within 2 % on every step. For the chosen string the largest step sigma is 0.023 dB (step 6 to 7). Over 200 sets of 30 samples the worst step error in a set is 0.142 dB on average and 0.159 dB at the 95 % point, which the choice uses.

### Bandwidth

The bandwidth is estimated from the first-moment time constant at each output of the differential half circuit, whose middle is at ground. It counts rsource, the tap's Thevenin resistance, the switch at the top of the tap's swing, catt, the eight switch drains on each output with 0.9 fF of wiring each and 20 fF of bus, the string's own capacitance from the model's parasitic terms, and 5 fF of wiring at each tap. In this view the largest Thevenin resistance is at the -6 dB tap (1.66 kOhm at ss_hot), not near the -21 dB taps, which see about 0.5 kOhm.

| Corner | Least bandwidth, switch at the top of the swing | At the common mode |
|---|---|---|
| tt | 199.2 MHz | 211.9 MHz |
| ss_hot | 134.2 MHz | 151.0 MHz |
| ff_cold | 266.1 MHz | 275.3 MHz |

### Choice

The script takes the least area that meets the step error over 30 samples (95 % point) and 125 MHz at ss_hot, a margin of 25 % over the 100 MHz limit for the wiring resistance, the channel of the on switch and the wiring that is only an allowance until the layout exists.

| Choice | Value |
|---|---|
| string | 7/5, 56 units a half, taps at 0, 16, 28, 36, 42, 46, 49 and 51 |
| unit | 1 finger of res_high_po_5p73, l = 0.51 um (101.6 Ohm at tt) |
| tap switch | nfet_01v8, 1 um in two fingers, l = 0.15 um |
| step error | 0.098 dB, 0.159 dB over 30 samples at the 95 % point |
| least bandwidth at ss_hot | 134.2 MHz |
| area estimate | 6708 um² inside the ring, without routing and decoder (stretch goal 10000 um²) |

The 17/12 string meets the bandwidth only with units of two or more fingers and wide switches, at four times the area or more.

## Sizing against the schematic

`make compare-settle-schematic` (sizing/compare_settle.tcl) runs the settle bench on the ladder's schematic at ss_hot and holds the sizing's network model to it for one case, the step from cycle 4 at code 0 into cycle 1, which takes VRHP from tap 2 to tap 96 (design review DR5). The schematic has no wiring, so the comparison takes the sizing without its 50 fF wiring estimate. The figures below are from the settle run on the schematic of commit a26e94d (the decoder of its layout), made on that tree before it was committed, with the sizing's decoder delay of 0.493 ns.

| Case | Sizing | Settle bench | Difference |
|---|---|---|---|
| sizing without its wiring estimate | 3.26 ns | 2.95 ns | +10.4 % |
| sizing with its wiring estimate | 3.63 ns | 2.95 ns | +22.8 % |

The first run, on the schematic-level decoder, read 3.02 ns on the bench and +8.1 % and +20.2 %. The sizing errs slow in both, and at the schematic's own conditions it lies within the 20 % that the review asks. The settle deck now steps at 80 ps, which was held to the 20 ps runs on the extracted ladder only (50 ps read 1.5 % fast on the schematic, ladder note, Benches), so these figures stand from the 20 ps runs above.

## Sizing against the layout

`make compare-settle` runs the same case on the extracted ladder and holds the sizing to it with the wiring of the extraction (design review DR5). The settle runs below were made at ss_hot on the tree of commit b4b6faa with the changes of this note, and the first sizing's runs on the tree of commit e9b2b0a before it was committed.

| Case | Sizing | Settle bench | Difference |
|---|---|---|---|
| sizing with its 50 fF wiring estimate, first layout extraction | 3.63 ns | 5.43 ns | -33.2 % |
| sizing with the extracted wiring, `make extracted` | 5.47 ns | 5.47 ns | +0.0 % |
| sizing with the extracted wiring, the sign-off's own extraction | 5.47 ns | 5.64 ns | -3.1 % |
| eight-finger ladder, sizing with its own extracted wiring, `make extracted` | 3.80 ns | 3.93 ns | -3.2 % |

With its own estimate the first sizing lay 33 % fast, past the 20 % of the review. With the extracted figures, 214.6 fF a bus and 40.8 fF a tap, the model lies within 4 % of both extractions, so the network model holds and the estimate did not, and the miss has left signoff/pending. On the eight-finger ladder `make compare-settle` at commit ac4571d, with 214.6 fF a bus and 59.1 fF a tap, puts the model 3.2 % fast of the bench, within the 20 % of the review (design review DR5). `tclsh sizing/settle_wiring.tcl TAP_FF WIRING_FF ...` evaluates the sized unit and switch on the model with other wiring figures.
