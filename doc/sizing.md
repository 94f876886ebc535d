# Sizing

We size both blocks with code that reads the device table (doc/device_table.csv, `make characterise`), so that every switch and unit enters with its measured figure at its own width, voltage and corner. The ladder follows equations (1) to (3) of the resistive-DAC paper ("An 8-b 400-MS/s 2-b-Per-Cycle SAR ADC With Resistive DAC", Section II-A), recomputed with sky130A figures. Each script writes the sizes file that the generators and schematics read, with a first line naming the command and commit that made it.

## Reference ladder

`make size-ladder` (sizing/ladder.tcl) ran at commit 7a8cfed on the device table made at commit 80d89ed, and wrote design/ladder.tcl. Every figure in this section is from that run.

### Model

- The Thevenin resistance of tap k is k(128 - k)/128 units at the corner's unit resistance.
- The switch resistance is read from the table at the drawn width and interpolated at the tap's voltage. Below 0.25 V the 0.25 V figure is taken, which reads high.
- A bus carries cref (100 fF), 50 fF of wiring and the drains of 85 switches off. Each tap carries 14 fF (the resistor ends and two to four switch sources). The wiring and tap figures are estimates until the layout is extracted.
- The decoder delay was budgeted at 0.5 ns, four gates at ss_hot, before the decoder was drawn. It is now 0.493 ns, the extracted decoder's worst at ss_hot in its fourth sizing attempt (reference ladder note, Decoder layout), and the decoder as drawn reads 0.473 ns. `make size-ladder` run again with it chose the same unit and switch, wrote the same sizes and still gives 3.63 ns for the worst legal step, so design/ladder.tcl keeps its first stamp.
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

`make compare-settle` runs the same case on the extracted ladder and holds the sizing with its wiring estimate to it. The settle run was made on the tree of commit e9b2b0a before it was committed, with the buses on met4.

| Case | Sizing | Settle bench, extracted | Difference |
|---|---|---|---|
| sizing with its 50 fF wiring estimate | 3.63 ns | 5.43 ns | -33.2 % |
| sizing without it | 3.26 ns | 5.43 ns | -39.9 % |
| sizing with the extracted wiring, 183 fF a bus and 44 fF a tap | 5.35 ns | 5.43 ns | -1.5 % |

The extracted buses carry 183 fF and 215 fF of wiring, four times the estimate, and each tap 26 fF to 29 fF next to the 14 fF that the estimate gave the tap with its devices (ladder note, Extraction). With its own estimate the sizing lies 33 % fast, past the 20 % of the review, and stands in signoff/pending as a listed miss. With the extracted figures the model lies within 2 %, so the network model holds and the estimate did not. With those figures no unit and switch of the table settles every legal step within the sizing's 4 ns target, and at the row's 5 ns it picks a five-finger unit with the same 4 um switch. That unit reads 17.4 Ohm at ff_cold, below the 20 Ohm floor of the unit_resistance row, so the sizes file keeps the four-finger unit and was not regenerated (ladder note, Settling on the extracted ladder). `tclsh sizing/settle_wiring.tcl TAP_FF WIRING_FF ...` evaluates the sized unit and switch on the network model with other wiring figures: with 44 fF a tap it reads 5.58 ns at 211 fF a bus and 5.04 ns at 131 fF.
