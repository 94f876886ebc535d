# Reference ladder

The ladder is a Kelvin string of 128 unit resistors between VREFP and VREFN, with four buses that each take one tap through an nfet_01v8 tap switch. The middle comparator of the ADC interpolates between VRH and VRL, so 128 taps give 8 bits ("An 8-b 400-MS/s 2-b-Per-Cycle SAR ADC With Resistive DAC", Section III-B). This note covers the schematic level, which is drawn and signed off against every row of the specification. The layout is not drawn yet.

## Schematic

`make ladder-schematic` (xschem/ladder_schematic.tcl) writes xschem/ladder.sch from the sizes file design/ladder.tcl, so both views take every size from one place. It holds:

- 128 units of four res_high_po_5p73 fingers, l = 0.51 um, each finger an instance of its own. Tap k is the node k units above VREFN, and the inner taps are the nets T1 to T127, which a testbench can probe as `v(xdut.t64)`.
- 170 tap switches a side, nfet_01v8 of 4 um in two fingers with l = 0.15 um, sources on their taps and bodies on VSSA.
- Two decoders, xschem/tap_decoder.sch, the negative one driven through six inverters with the inverted bits.

Each decoder output closes two switches, one in the VRL position and one in the VRH position. The positive side connects them to VRLP and VRHP. The negative side connects them the other way round, VRL position to VRHN and VRH position to VRLN, which puts its cycle-4 pair for code c on taps 128 - 2c (VRLN) and 127 - 2c (VRHN), as the architecture's tap plan needs (design review DR3).

| Cycle | Code c | VRLP | VRHP | VRLN | VRHN | Switches a bus |
|---|---|---|---|---|---|---|
| 1 and idle | none | 32 | 96 | 96 | 32 | 1 |
| 2 | B7 B6 | 32c + 8 | 32c + 24 | 120 - 32c | 104 - 32c | 4 |
| 3 | B7 to B4 | 8c + 2 | 8c + 6 | 126 - 8c | 122 - 8c | 16 |
| 4 | B7 to B2 | 2c + 1 | 2c + 2 | 128 - 2c | 127 - 2c | 64 |

| Port | Direction | Description |
|---|---|---|
| VREFP, VREFN | inout | ladder ends |
| VRHP, VRLP, VRHN, VRLN | output | selected references |
| P2, P3, P4 | input | cycle phases, all low for cycle 1 and idle |
| B7 to B2 | input | resolved bits |
| VDDD, VSSD | supply | decoder |
| VDDA | supply | deep n-well bias, not connected in the schematic |
| VSSA | ground | bodies of the units and the tap switches |

## Decoder

The decoder is our own, drawn from nfet_01v8 and pfet_01v8 in seven gate cells (xschem/dec_*.sch), and written by `make decoder-schematic` (xschem/decoder_schematic.tcl). With no phase high it selects the cycle-1 output, so idle and cycle 1 are one state and the buses never float (design review DR4). Each bit gets a complement and a buffered copy. The phase is folded into the B7 B6 predecode, so P4 drives four gates rather than 64. Every one of the 85 outputs is a NAND and an output driver, and it closes two switches. The cell holds 760 transistors.

tests/decoder_test.tcl checks at tt that exactly the planned output is high in each of the 85 states and in idle, and measures the delay at ss_hot with 21 fF on every output. The worst is 0.436 ns (S4_61 turning on, cycle 3 into cycle 4), inside the 0.5 ns that the sizing budgets. The decoder's own wiring is not in that figure, and 40 fF on each predecode line takes it to about 0.54 ns, so the decoder must be checked again on its extracted layout.

## Benches

Each bench is an xschem testbench (bench/ladder_*.sch) whose netlist is a plain ngspice deck. It takes vdd, vrefp and cref from the corner, loads each bus with cref, writes its data in the run folder, and bench/figures.tcl turns the data into the figures.

| Bench | Figures | What is run |
|---|---|---|
| linearity | inl_lsb, dnl_lsb, ladder_ma | operating point in idle, every tap probed |
| settle | settle_ns | three conversions (codes 0, 63 and 31), 8 ns a cycle, all four buses switching. They hold the largest swing on each bus in each direction (cycle 4 into the next cycle 1) and the step into tap 64 |
| supply | shift_lsb | a 100 mV step on VDDD, up and down, landing 0 to 4 ns after the code edge into tap 64, VRHP sampled 5 ns after the edge, against the run without the step |
| plan | plan_errors | an operating point for every code of every cycle, the four outputs against the tap plan and the three differential thresholds against their ideal values |
| rout | rout_064_ohm, rout_096_ohm, rout_128_ohm | -1 uA and 1 uA into VRHP with tap 64, 96 and 128 selected |
| wake | wake_ns | buses at 0 V with VDDD off, VDDD rising at 1 ns, until the idle selection has settled every bus |

The figure library (tests/figures_test.tcl holds its cases):

- INL uses an endpoint fit through levels 1 and 255 and DNL the average step of that fit, both in LSB of VREFP/256. Level 2k is tap k and level 2k - 1 the midpoint of taps k - 1 and k.
- Settling is measured from the 50 % point of the code edge to the last entry into 0.5 LSB of the final value. The final value is the bus at the end of its window, which ends 0.2 ns before the next edge, because the next edge's ramp starts 50 ps before its 50 % point and a gate can switch below half the supply. A window must hold 1 ns inside the band after the last entry, or the run fails rather than print a figure.
- A bus counts against the tap plan when it lies more than 0.5 LSB from its tap, and a threshold when it lies more than 0.5 LSB from its ideal value.

The settle deck steps at most 20 ps. At 50 ps the step into cycle 1 read up to 5 % slow against 10 ps, where 20 ps agreed within 0.5 %. The tap plan takes an operating point a state, because a DC sweep of one state source took several times as long a point. The ladder's configuration sets KLU as the solver, which ran a third faster than SPARSE on these decks.

## Figures on the schematic

From `signoff run signoff/ladder.toml` in `.ci/run` on a fresh clone at commit dac50c4. Every row is met on the schematic at every corner, and each stays open in signoff/pending until the layout exists.

| Row | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| inl (LSB) | 0.0003 | 0.0004 | 0.0003 | 0.5 |
| inl_mismatch, worst of 30 (LSB) | 0.242 | | | 0.5 |
| dnl (LSB) | 0.0002 | 0.0002 | 0.0002 | 0.5 |
| dnl_mismatch, worst of 30 (LSB) | 0.034 | | | 0.5 |
| settle (ns) | 2.29 | 3.02 | 2.48 | 5 |
| current (mA) | 0.154 | 0.133 | 0.179 | 1.5 |
| supply_step (LSB) | 0.377 | 0.399 | 0.339 | 0.5 |
| tap_plan (errors) | 0 | 0 | 0 | 0 |
| rout_064 (Ohm) | 1052.5 | 1359.0 | 847.0 | 2093 |
| rout_096 (Ohm) | 887.0 | 1221.0 | 689.0 | 1897 |
| rout_128 (Ohm) | 338.0 | 699.5 | 188.0 | 1105 |
| wake, printed only (ns) | 4.26 | 5.46 | 3.34 | 5, for reference |

- The worst settling step at ss_hot is cycle 4 at code 63 into cycle 1 on VRLN. The sizing's network model gave 3.63 ns for the worst legal step with its wiring and decoder estimates.
- The supply row has the least margin, 0.40 LSB of 0.5 at ss_hot, for a step landing 4 ns after the edge, 1 ns before the sample. The decoder's output follows VDDD onto the switch gates, and the channel charge and on-resistance move with it. The extracted decoder and its supply wiring will decide this row.
- The INL over 30 mismatch samples reaches 0.24 LSB, in line with the unit's 0.8 % and the 11.3 times that the middle of the string sees.
- The wake-up from buses at 0 V takes 5.46 ns at ss_hot, longer than any legal step, because all four buses pull from the string the same way. Idle selects the cycle-1 taps, so it happens once at power-up.
