# Reference ladder

The ladder is a Kelvin string of 128 unit resistors between VREFP and VREFN, with four buses that each take one tap through an nfet_01v8 tap switch. The middle comparator of the ADC interpolates between VRH and VRL, so 128 taps give 8 bits ("An 8-b 400-MS/s 2-b-Per-Cycle SAR ADC With Resistive DAC", Section III-B). This note covers the schematic, the layout and the sign-off of every row of the specification on the extracted ladder.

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
| VDDD | supply | decoder |
| VSSD | ground | decoder, and the gate level of every off tap switch |
| VDDA | supply | deep n-well bias, not connected in the schematic |
| VSSA | ground | bodies of the units and the tap switches |

## Decoder

The decoder is our own, drawn from nfet_01v8 and pfet_01v8 in gate cells (xschem/dec_*.sch), and written by `make decoder-schematic` (xschem/decoder_schematic.tcl), which writes the gate schematics from the sizes file design/decoder.tcl too. With no phase high it selects the cycle-1 output, so idle and cycle 1 are one state and the buses never float (design review DR4). It holds 212 gates and 780 transistors.

- A bit's true literal is the input itself and its complement comes from one inverter (dec_inv_in).
- Each predecoded line (B54_0 to B54_3, B32_0 to B32_3, P3_B76_0 to P3_B76_3, P4_B76_0 to P4_B76_3) is a NAND of its literals and phase (dec_nand2_line, dec_nand3_line) and the large inverter dec_inv_line, because every line runs the length of the decoder. The phase comes in next to the rail, because B7 and B6 settle a cycle before the phase rises.
- The idle output S1 and the cycle-2 outputs are decoded next to the line drivers and take the large inverter too, because they run to two columns far apart. P2 comes to the cycle-2 NANDs through two inverters, because B7 and B6 change together with it, and a faster phase would pulse the output of the old code high. This holds for inputs that switch together at the pins.
- Every cycle-3 and cycle-4 output is a NAND of its lines and the output driver dec_inv_out. The bits of the cycle that is starting come in next to the output, because they settle together with the phase.

The bits, P3 and P4 carry the gates of their line drivers as well as their inverter, while P2 reaches only the first of its two inverters. From the extracted decoder cell, B7 and B6 carry about 190 fF, P3 and P4 about 140 fF and B5 to B2 about 90 fF, wiring and gates together, and P2 far less. These are one cell's loads. Each pin of the ladder drives both decoders, the negative side's bits through the ladder's own inverters, so P2 carries far less than P3 and P4 at the pins too.

The SAR logic must drive every input with a sky130_fd_sc_hd__buf_8 or a stronger buffer, all launched together. With a sky130_fd_sc_hd__buf_4 on each pin the settle row was seen to fail at ss_hot, in runs outside the project's benches, because the unequal loads skew the edges at the decoders and a wrong output turns on between them. Every bench of the project drives the pins with ideal 100 ps ramps that switch together, so none of them sees this skew.

The supply_step row covers VDDD. VSSD is the gate level of every off tap switch, so a step on VSSD against VSSA couples into the string through all of them, and no row bounds it. VSSD must therefore be held quiet against VSSA.

| Cell | nfet | pfet | Use |
|---|---|---|---|
| dec_inv_in | 6 um in 2 fingers | 12 um in 4 fingers | bit and phase complements |
| dec_nand2_line | 6 um in 2 fingers | 6 um in 2 fingers | B54 and B32 line drivers |
| dec_nand3_line | 6 um in 2 fingers | 6 um in 2 fingers | P3_B76 and P4_B76 line drivers, S1, S2 |
| dec_inv_line | 14 um in 5 fingers | 28 um in 8 fingers | every line, S1 and S2 |
| dec_nand2 | 3 um | 3 um | cycle-3 outputs |
| dec_nand3 | 3.2 um | 3 um | cycle-4 outputs |
| dec_inv_out | 3 um | 6 um in 2 fingers | cycle-3 and cycle-4 outputs |

dec_nor2 and dec_nor2_line, the NORs of the first decoder, stay in the library with their generators and schematics, and the decoder no longer uses them (see Decoder layout, attempts).

tests/decoder_test.tcl checks on the schematic at tt that exactly the planned output is high in each of the 85 states and in idle, and measures the delay at ss_hot.

## Floorplan

The floorplan was fixed before any of the ladder was drawn, so that the decoder could be laid out first at the pitch that the string gives it, and the layout follows it except for the buses, which moved to met4 (see Settling on the extracted ladder). Distances are in um along the string (x) and across it (y).

```
 y
 ^   VSSD ring  | positive decoder, outputs facing down   |
 |   block ring | positive tap switches                    |
 |              | VRHP, VRLP (met4)                        |   deep n-well,
 |              | string: dummy, units 1 to 128, dummy     |   p-well on VSSA
 |              | VRHN, VRLN (met4)                        |
 |   block ring | negative tap switches                    |
 |   VSSD ring  | negative decoder, outputs facing up      |
 +--> x   VREFN end                                 VREFP end
```

- **String.** The 128 units lie in one straight row along x, with one dummy unit at each end. Each unit is turned by 90 degrees, so its fingers run across the row and its 5.80 um ring pitch runs along it. The row is 754 um long, 26 um high with the first layout's unit_resistor_f4_l0p51 and 51 um with the eight-finger unit_resistor_f8_l0p51 that the settling study chose (Ladder layout). Tap k is the junction of units k and k + 1, at x = 5.80 k from the VREFN end.
- **Folds.** The string has no fold. Every junction, including those at the two dummies and at VREFP and VREFN, is the same met2 bridge over the shared ring, so no segment carries wiring that another lacks (architecture, Layout). A folded string would not shorten the buses, which must pass every tap either way, and it would put one fold's switches out of reach of their decoder column.
- **Switches.** The switches of a tap sit beside it, the positive side above the string and the negative side below. Each side has one switch on every tap for cycle 4, and a second switch on the even taps that cycles 1 to 3 select (42 of them), 170 in all. Two switches of 2.63 um fit side by side in the 5.80 um pitch.
- **Buses.** VRLP and VRHP run along the positive switch band on met4, 1 um wide at 4 um spacing, between the switches and the string, VRLP next to the string. VRHN and VRLN mirror them below, VRHN next to the string. Each switch drain (the shared middle strip) drops to its bus, and each tap reaches its switch sources on met2, passing under the two buses of its side. The plan and the first layout had the buses on met3, 2 um wide at 2 um spacing.
- **Decoders.** Each side has one tap_decoder on the substrate outside the deep n-well, in its own p+ ring tied to VSSD, the positive one mirrored in y so that its outputs face the switches below it. The decoder's column j lies over tap pair j (taps 2j + 1 and 2j + 2) at a pitch of 11.6 um, which is two unit pitches. The negative decoder's output S4_c also serves taps 2c + 1 and 2c + 2, because its bits are inverted and its buses swapped (design review DR3), so both decoders have the same columns.
- **Deep n-well and rings.** One deep n-well holds the string, the switches and the buses. Its n-well ring is tied to VDDA and the block's p+ ring (guard_ring with deep_nwell 1, sized to the block) runs around the whole deep n-well, as the guard ring rule needs. The isolated p-well is tied to VSSA by the unit and switch body contacts. VSSD taps only the substrate, inside the decoder rings.
- **Decoder outputs.** Each output leaves the decoder's edge on met2, runs across the rings to a met3 track above the switches and drops on met2 to the gates that it serves. No decoder output crosses a bus. The outputs of cycles 1 to 3 run along the decoder in its own channel to the two columns they serve (S3_c to columns 4c and 4c + 2, S2_c to 16c + 3 and 16c + 11, S1 to 15 and 47) and leave it there.

| Layer | Carries |
|---|---|
| li, met1 | devices, gate cells, supply rails, rings |
| met2 | vertical: decoder pins to their channel tracks, decoder outputs, tap lines to the switch sources, switch drains |
| met3 | horizontal: decoder channel tracks, gate tracks above the switches, decoder inputs |
| met4 | the four buses (horizontal), the input and supply lines at the VREFN end (vertical) |

### Wiring estimates

Capacitance per um comes from Magic's extraction of test wires on sky130A (the extraction that signoff runs), which agreed with a hand calculation from the technology file's area, fringe and coupling terms. A met3 bus 2 um wide has 0.107 fF/um to ground, a lone met2 line 0.26 um wide 0.080 fF/um, and a 0.4 um met3 track between two quiet neighbours at 1.2 um pitch about 0.14 fF/um. Via1 is 4.5 Ohm a cut and met2 0.125 Ohm a square.

| Wire | Length | Capacitance | Note |
|---|---|---|---|
| each bus (VRLP, VRHP, VRLN, VRHN) | 754 um | 81 fF, about 95 fF with 128 tap-line crossings and 85 drain stubs | the sizing took 50 fF |
| decoder output outside the decoder, cycle 4 | about 15 um of met2 | 1.2 fF | edge to first gate 9 um, spur to the second 6 um |
| decoder output outside the decoder, cycles 1 to 3 | two drops of about 11 um | 1.8 fF | |
| longest decoder output, S1 | 371 um of met3 track inside the decoder, plus 22 um outside | about 55 fF | columns 15 to 47, taps 32 and 96 |
| longest predecode line (B32_x, B54_x) | 742 um of met3 track | about 100 fF | drives 16 cycle-4 NAND3 inputs, about 80 fF of gates |
| bridge at every junction | 24 um of met2 over two via1 columns of about 40 cuts | 0.23 Ohm | the same at every junction, 0.9 % of a unit |

The decoder bench loads every output with the gates of its two switches and 2 fF of wiring, the larger estimate above rounded up. The wiring inside the decoder, the S1 track and the predecode lines among it, comes from the extracted cell itself. The buses at about 95 fF carry nearly twice the sizing's 50 fF, which lengthens the bus time constant by about 10 %. The settle row has 2 ns of margin at ss_hot on the schematic, so the next layout step is held to this estimate rather than to the sizing's. The extracted buses carry about twice this estimate again (see Extraction).

## Decoder layout

`coire::tap_decoder` (layout/tap_decoder.tcl) draws the decoder from the gate cells of layout/gates.tcl. Each gate cell is one column per input, the nfet below and the pfet above, between a VSSD rail at the bottom and a VDDD rail at the top, with its own n-well and substrate taps. All cells are 10.1 um high, and each input and Y has one via1 landing point on met1.

![tap_decoder](images/tap_decoder.png)

- **Columns.** Column j spans 11.6 um over tap pair j, the pitch that `coire::tap_pair_pitch` takes from the ladder's unit in design/ladder.tcl. The 64 columns make the decoder 742.4 um long inside its straps and ring.
- **Rows.** Row 1 holds a cycle-4 slice (NAND3 and output driver) at the start of every column, and a cycle-3 slice beside it in columns 4c + 1. Row 0 holds the input inverters, the line drivers and the S1 and S2 drivers, packed from the left end, where the inputs come in.
- **Channels.** Each row is reached from the channel above it. Every gate pin climbs on met2 to a met3 track, and each net has one track in a channel, packed by the left edge. The lower channel tracks are at 1.2 um pitch and the upper ones, which carry the predecoded lines the whole length, at 2.0 um, to cut their coupling. A net with pins in both rows, or an output that must reach the top edge in another column, passes on met2 through free slots beside the row-1 slices. The generator stops with an error when two met2 lines of different nets would come closer than 0.46 um.
- **Ports.** The outputs leave the top edge on met2, each in the first column that it serves, the cycle-1 to cycle-3 outputs with a second drop in their other column. The inputs leave the left edge on met3. VDDD and VSSD are met2 straps at both ends, joined to every rail.
- **Ring.** A p+ ring tied to VSSD runs around the cell, and VSSD taps nothing but the substrate.

| Port | Direction | Metal and place | Description |
|---|---|---|---|
| P2, P3, P4 | input | met3, left edge | cycle phases |
| B7 to B2 | input | met3, left edge | resolved bits |
| S1, S2_0 to S2_3, S3_0 to S3_15, S4_0 to S4_63 | output | met2, top edge, in the first column served | switch gates |
| VDDD, VSSD | supply | met2 straps at both ends | |

The supply rails are met1, 0.48 um wide, and run the 742 um of each row, so the middle of a row sits about 50 Ohm from the straps. Sign-off extracts capacitance only, so this drop is not in the figures below. The line drivers sit at the left end, near the straps, and the largest currents flow there.

### Figures

The decoder is 755.3 um by 89.3 um with its straps, ring and input labels, and signoff gives 67524 um² (tap_decoder.area_um2). Magic's extraction gives it 3818 fF of wiring capacitance (tap_decoder.wiring_fF), the same at every corner, because signoff extracts the cell once and the corners change only the models. The figures below are from `signoff run signoff/ladder.toml` in `.ci/run` on a fresh clone at commit c3e0c99 (extracted), and from `signoff sim signoff/ladder.toml decoder_timing --schematic --corner C` for each corner on the same tree (schematic). Each output carries the gates of its two switches and the floorplan's 2 fF.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| decode_errors, extracted | 0 | 0 | 0 | 0 |
| decoder_delay_ns, extracted | 0.359 | 0.473 | 0.280 | 0.5 |
| turn-on, extracted (ns) | 0.321 | 0.450 | 0.239 | |
| turn-off, extracted (ns) | 0.359 | 0.473 | 0.280 | |
| decoder_delay_ns, schematic | 0.248 | 0.318 | 0.198 | 0.5 |

The wiring adds about 45 % to the schematic's delay at every corner. The worst step at ss_hot is S4_20 or S4_61 turning off as cycle 4 returns to idle, where P4 falls through its line driver to 16 slices.

| Net | Extracted wiring | Floorplan estimate |
|---|---|---|
| B32_x lines | 141 fF to 145 fF | about 100 fF |
| B54_x lines (also to the cycle-3 slices) | 166 fF to 173 fF | about 100 fF |
| P4_B76_x lines | 69 fF to 145 fF, with the distance from the line drivers | |
| S1 | 59 fF | about 55 fF |
| S2_x | 45 fF to 57 fF | |
| cycle-4 output inside the cell | 6 fF to 8 fF | |
| NAND output of a cycle-4 slice | 6 fF | |

The predecoded lines read about half again the floorplan's estimate, because the met2 climbs from each load, the risers and the crossings with every vertical come on top of the track itself. Their drivers were sized on the extracted cell, so the estimate no longer bears on the delay.

### Sizing on the extracted cell

The first layout carried the decoder of the schematic level, and missed the 0.5 ns budget by almost a factor of two, because its predecoded lines now run 742 um. Each attempt below was built, checked in DRC and LVS and extracted, and run on the timing bench at ss_hot (`signoff sim` on the extracted cell).

| Attempt | Change | Worst delay at ss_hot |
|---|---|---|
| first layout | the schematic-level decoder: input buffers, NOR line drivers, 0.436 ns on its own schematic run | 0.976 ns, S4 turning on behind a B32 line |
| 1 | line drivers rebuilt as a NAND and a large inverter, true literals taken from the inputs, predecode packed at the left end | 0.800 ns |
| 2 | line inverter 24 um and 12 um, NAND2 and NAND3 3 um, cycle-3 slices moved into row 1 so that every line has one track, upper channel at 2.0 um pitch | 0.789 ns, now turning off (on 0.581 ns) |
| 3 | NAND line drivers of their own (dec_nand2_line, dec_nand3_line), output driver 3 um and 6 um, NAND3 pfet 3 um. The bench's wiring was set to the floorplan's 2 fF here, in place of a 5 fF placeholder | 0.525 ns |
| 4 | input inverter 6 um and 12 um, NAND3 nfet 3.2 um, line inverter 28 um and 14 um | 0.493 ns |
| 5 | P2 into the cycle-2 NANDs through two inverters, and each slice's NAND output joined to its driver on a met2 jog in the row, which took that node from 18 fF to 6 fF | 0.473 ns |

Attempt 5 answers the ladder's settle run on the schematic. With attempt 4 it read 5.45 ns at ss_hot in the step from idle into cycle 2 at code 1. P2 reached the cycle-2 NANDs in one stage while the negative decoder's bits came through the ladder's own inverters and the decoder's, so the output of the old B7B6 pulsed high for about 0.3 ns and the string took 2 ns to recover from the charge. The ladder's bit inverters were also made the decoder's dec_inv_in, because the 2 um and 1 um pair of the schematic level could not drive the new inputs. With both changes the settle row reads 2.96 ns at ss_hot on the schematic (`signoff sim signoff/ladder.toml settle --corner ss_hot --schematic` on the tree of commit a26e94d before it was committed). The cycle-3 and cycle-4 slices keep a pulse of one stage on the old code, because a slower phase would cost the turn-on budget. The timing bench sees pulses under 0.05 V on any other output.

`make size-ladder` was run again with the extracted delay (0.493 ns, attempt 4). It chose the same unit and switch and wrote the same sizes, and the worst legal step stays at 3.63 ns.

### Delay against a second simulation

The delay figure was held once against the last stage alone, on the extracted cell of attempt 4. A one-stage ngspice run of dec_inv_out at ss_hot, driven by the NAND output's own edge (77 ps falling, 114 ps rising, 10 % to 90 %) and loaded as in the bench, gives 39.9 ps rising and 42.1 ps falling. The timing bench's wave gives 38.9 ps and 44.4 ps for the same stage (S4_61_n to S4_61), so each edge agrees within 6 %. A plain 0.69 RC from the stage's on-resistances (1.64 kOhm pfet, 1.37 kOhm nfet) and its 13 fF reads 15.2 ps and 12.7 ps, a third of the wave, because it leaves out the input edge. With a 5 ps input step the stage takes 20.2 ps and 22.1 ps. The one-stage runs were made for this comparison and are not in the project.

## Ladder layout

`coire::ladder` (layout/ladder.tcl) draws the cell `ladder` from the sizes file design/ladder.tcl, following the floorplan above. Since the settling study (sizing note, Choice with the extracted wiring) its unit is unit_resistor_f8_l0p51, eight fingers of res_high_po_5p73 at l = 0.51 um, in place of the four-finger unit_resistor_f4_l0p51 of the first layout. The fingers run across the string, so only the string's band grows, from 26 um to 51 um, and the buses, switches, gate routes and decoders keep their places and lengths.

| Layout | Unit | Cell (um) | Area (um²) | String (um) |
|---|---|---|---|---|
| first layout | unit_resistor_f4_l0p51 | 809.2 by 253.5 | 205,148.9 | 754 by 26 |
| present layout | unit_resistor_f8_l0p51 | 809.2 by 278.4 | 225,248.7 | 754 by 51 |

The area is ladder.area_um2 of signoff, from `.ci/run` on a fresh clone of commit 0314900 (the present layout) and the closing run of the first layout. It is 6.7 times the stretch row's 33,600 um², which scales the paper's DAC from 65 nm: the two decoders take 135,048 um² and are as long as the string. The settling study's estimate for the eight-finger unit was 225,249 um² (sizing note, Candidates). The picture is made by `make images` from the layout of commit 0314900.

![ladder](images/ladder.png)

- **String.** The row generator with `series 1` (`coire::dummy_row`) turns each unit by 90 degrees and abuts them at the shared side of their rings, one dummy at each end shorted onto VREFN or VREFP. Every junction, the two beside the dummies included, is one met2 bridge with a via1 column on each head. Li, mcon and met1 strips along the two long sides of the rings carry the units' body to VSSA.
- **Switches.** Each tap has two slots a side, 1.45 um left and right of it. The cycle-4 switch takes the left slot and the second switch of an even tap the right one. The switches of the negative side are mirrored in y. Each drain drops on met2 from the end of its strip to a via2 on its bus, and each tap climbs on a met2 line from its bridge, under both buses, to a bar through the sources of its switches.
- **Gates.** Each gate is reached from the nearest point where its output leaves the decoder. Where that point is not straight above the gate, the route takes a met3 track above the switches, one for each net over its span, packed by the left edge as in the decoder's channels. Both sides need 2 tracks. The generator stops with an error when two met2 lines of different nets come closer than 0.46 um.
- **Decoders.** Column j of each decoder lies over taps 2j + 1 and 2j + 2, half a unit pitch right of the string's tap 0. The positive decoder is mirrored in y, and both sit 4 um outside the block ring.
- **Inputs.** Every input, the negative side's inverted bits and both supplies run on met4 lines at the VREFN end, past both decoders, and each decoder input is reached on met3 from its line. The six bit inverters (dec_inv_in) sit in a row beside the lines, on the substrate.
- **Deep n-well and ring.** The guard ring generator, sized to the block, draws the deep n-well, its n-well ring on VDDA and the block's p+ ring around it with its label RING. The p+ ring taps the substrate, which VSSD holds through the decoders' rings. VSSA reaches the isolated p-well through the unit and switch rings alone, so VSSA and VSSD stay apart in extraction.

| Port | Metal and place |
|---|---|
| VREFP, VREFN | met2, on the bridges of taps 128 and 0 |
| VRHP, VRLP, VRHN, VRLN | met3, on the buses at the VREFP end |
| P2 to P4, B7 to B2, VDDD, VSSD | met4, on their lines at the VREFN end |
| VDDA | met1, on the n-well ring |
| VSSA | met1, on the body strip of the positive switches |

The inner taps are labelled T1 to T127 on their bridges and are not ports. The same generator draws a switch narrower than 2.4 um, which the quartered-switch faults need, by taking its drain out past the end of the diffusion on met1 to a via beside it. The quartered layout was checked clean in DRC with `signoff run --only drc` on a scratch configuration, and is not part of CI.

### Guard ring rule

rules/guard_ring.py is our own KLayout deck for a guarded block, run on the ladder by `make own-checks` in CI. It finds the block's ring by its RING label and passes only when all of these hold:

- exactly one RING label lies on met1 over a p+ tap polygon, and that polygon is one closed ring
- licon joins the ring to li and mcon joins that li to the label's met1
- the ring lies on the substrate, clear of every n-well and deep n-well
- the whole deep n-well lies inside the ring's hole
- every device that touches the deep n-well (gates, poly and diffusion resistors, diodes, MIM capacitors) lies wholly inside the hole, and at least one does

Only the tap under the label must be closed. Its li and met1 may join supply straps in a block, so they are checked for their contacts and not for a ring of their own. A ring around one device fails, because it cannot enclose the deep n-well, and a block of devices that each keep their own generator ring, with no block ring, fails for want of the label (design review DR2). The kit's Magic generators at their defaults build that case (tests/cases/kit_device_block.tcl), and the other cases are drawn by tests/cases/guard_ring_cases.py.

| Case | Gives |
|---|---|
| good block, the ring in a subcell, kit devices with a block ring | pass |
| label on the met1 drawing or pin layer, on the ring's edge | pass |
| deep n-well 0.01 um inside the hole, gate 0.01 um inside, ring 0.01 um clear of the n-well | pass |
| li or met1 of the ring cut open, a gate outside the ring clear of the deep n-well | pass |
| kit devices with no block ring (DR2), no label, label on li only | fail, 0 RING labels |
| two RING labels | fail, 2 RING labels |
| label on a met1 strap, on the n-well ring, 0.01 um past the tap | fail, not over p+ tap |
| label 1 nm off met1 | fail, not on met1 |
| label on a ring around one device | fail, ring overlaps the deep n-well, deep n-well and devices outside the hole |
| gap of one contact or one grid step in the tap or its implant | fail, not one closed ring |
| no licon or no mcon on the ring | fail, no licon or mcon joins |
| ring 0.01 um over the n-well, ring inside the deep n-well | fail, overlaps the well |
| a corner of the deep n-well outside, deep n-well 0.01 um past the hole | fail, deep n-well not inside the hole |
| gate, resistor, diode or MIM capacitor in the deep n-well outside the hole, gate 0.01 um past | fail, device not inside the hole |
| no device in the deep n-well | fail |
| missing, garbled or truncated file, missing cell, missing layer | fail, with the file, cell or layer named |

Every case gives what it states (`tests/ring_deck_test.py guard_ring` in `make test`, 50 cases and the built ladder). The deck reads the ladder in about a second. The fault deleted_guard_ring of signoff/ladder.toml makes the ladder generator draw the deep n-well and its n-well ring without the p+ ring, and the deck must then print "0 RING labels".

## Extraction

The sign-off simulates the ladder on our own extraction, `make extracted` (extract/analog_rc.tcl), named by `extracted` in signoff/ladder.toml. Magic extracts the flattened ladder with the settings of the sign-off's own resistance extraction, but gives wire resistance only to the 133 analog nets: the taps T1 to T127, VREFP, VREFN and the four buses. Every other net, the supplies, the body and the decoder's logic among them, is extracted as capacitance only, as the decoder itself is signed off. `make extracted-full` gives every net its wire resistance and reduces the netlist for the simulator (see Reduction below). It runs outside CI, for the comparison with the sign-off's own extraction.

Before it flattens the ladder, the script erases the labels of every subcell, so that the flat cell carries only the ladder's own labels, as the sign-off's flattened layout does. The first version kept them (4,150 labels, the D, G and S of every switch among them), and Magic then took each met4 bus for one node, with every drain on a branch of its own of 44 Ohm. The sign-off's extraction gives 57 Ohm to 92 Ohm from a bus's port to its drains along its length, 74 Ohm on average, and with the labels erased ours gives the same to 0.1 Ohm on every bus. The netlist now holds 4,406 resistors in place of 10,064. tests/extraction_test.tcl holds a met2 bus labelled in three subcells to the 50 Ohm of its 400 squares (57.1 Ohm with its via and head, 2.8 Ohm with the subcell labels kept).

Magic spreads the whole capacitance of a labelled net with resistance over its pieces as capacitance to the substrate, and writes the net's coupling to its neighbours as well, so the coupling counted twice (28,056 fF in all with resistance on the 133 analog nets). The script scales the substrate share of each such net back to its total less the coupling. An unlabelled net, which Magic names by a position and a # (`a_*`), fares worse once it has resistance. ext2spice then writes none of its coupling and none of its own capacitance to the substrate, and spreads only the coupling over its pieces as capacitance to the substrate. With the decoder's nets and gate routes given resistance, 2,372 fF of coupling among them, 1,651 fF to VDDD and 199 fF to the taps and buses became capacitance to VSSD, and the nets lost their own 2,402 fF. The script reads that coupling from Magic's own extraction file, puts it on the piece nearest the position that names the net (as Magic puts a labelled net's coupling on its label), and scales the substrate share to the net's own capacitance. The netlist then holds 23,684 fF, against 23,685 fF without resistance on those nets, and every class of net pair (taps, buses, gate routes, each supply) holds its capacitance to within 2 fF. tests/extraction_test.tcl holds a string of four units and a unit with an unlabelled head to a plain extraction in the same way (the head held 0.70 fF in place of 2.33 fF before).

| Net | Extracted wiring | Floorplan estimate | First sizing |
|---|---|---|---|
| VRHP, VRLN (far bus) | 183.1 fF | about 95 fF | 50 fF |
| VRLP, VRHN (near bus) | 214.6 fF | about 95 fF | 50 fF |
| inner tap | 25.6 fF to 29.1 fF, 26.8 fF on average | | 14 fF with the devices |

About 81 fF to 104 fF of each bus couples to the taps, most of it between the drains and sources of its 85 switches inside the tap switch's own cell (0.66 fF a switch, doc/cell_parasitics.csv), which the floorplan left out. Another 58 fF to 67 fF runs to the p-well below and 20 fF to the other bus. `make ladder-wiring` (sizing/wiring.tcl) writes these figures into doc/ladder_wiring.csv, which the sizing reads.

### Reduction

`make extracted-full` runs extract/analog_rc.tcl on every net, 395,720 resistors in all, and extract/reduce.tcl then takes the netlist down to 26,595 resistors in about 20 s. The taps, ends and buses keep every resistor that Magic wrote. On every other net:

- a resistor below 0.1 Ohm joins its two nodes,
- the inner nodes of VDDD, VSSD, VDDA and VSSA join within each 2 um square that holds no device pin and no node of the taps or buses, which takes in the p+ tap bands of the guard rings and the plates under the string, where no device draws current,
- every other inner node is eliminated exactly, fewest neighbours first, while its fill-in adds no resistor, and its capacitance is shared among its neighbours in proportion to their conductance to it.

Elimination keeps the resistance between the nodes that stay exactly (tests/reduce_test.tcl holds a bridge to its 23.944 Ohm by nodal analysis). The joins are the approximation. A chain of small resistors joins whole, so the join size must stay far below the rails' resistance. Joins below 5 Ohm or 20 Ohm, tried on the way, lost the supply meshes' effect on the supply step altogether (0.2755 LSB and 0.2739 LSB, as with no resistance on VDDD and VSSD), while joins below 0.1 Ohm kept it (0.2483 LSB with or without the 2 um squares). Those trials ran on netlists with resistance on VDDD, VSSD and the decoder's nets, reduced by a prototype of the script outside the repository, before the unlabelled nets' coupling was mended, so they only rank the choices.

### Against the sign-off's own extraction

**The eight-finger ladder.** The settle and supply benches ran at ss_hot on the sign-off's own resistance extraction of the eight-finger ladder (`signoff sim signoff/ladder_rc.toml settle supply --corner ss_hot -j 2`, one run each, on the layout of commit 0314900), and on our netlists of the same layout, at most two runs at a time beside other runs. Each netlist below gives resistance to the 133 analog nets and to the nets named. The trials were made by extract/analog_rc.tcl with other net lists and run by scratch configurations outside the repository; `make extracted` is from `.ci/run` on commit 0314900, and `make extracted-full` from `signoff sim signoff/ladder_full.toml settle supply --corner ss_hot -j 2`.

| Netlist | Resistors | settle (ns) | supply_step (LSB) | settle run |
|---|---|---|---|---|
| sign-off's "rc" | 118,871 | 4.2265 | 0.0865 | 1042 s |
| `make extracted`, the 133 analog nets | 6,478 | 3.9338, -6.9 % | 0.2084, +141 % | 412 s for three corners in CI |
| and the decoder's nets, gate routes and inputs (a_*, B2 to B7, P2 to P4), a trial | 31,714 | 4.0090, -5.1 % | 0.2063, +139 % | 256 s |
| and VSSA, the p-well under the string and switches, a trial | 201,380 | 3.9545, -6.4 % | | 524 s |
| and VDDD and VSSD, unreduced, a trial | 206,584 | 4.2041, -0.5 % | 0.0983, +13.6 % | 562 s |
| `make extracted-full`, every net, reduced | 32,785 | 4.1957, -0.7 % | 0.1398, +61.6 % | 376 s |

- `make extracted` holds neither figure within 1 %: settling reads 0.29 ns fast (-6.9 %, -1.7 % to -2.0 % on the first layout) and the supply step 2.4 times the sign-off's. Both err the same way as on the first layout, by more.
- The resistance of the decoder's supply meshes, VDDD and VSSD, carries almost all of it: with them alone added, settling agrees within 0.5 % and the supply step falls from 0.208 to 0.098 LSB. The decoder's own nets and the gate routes bring 0.075 ns, and VSSA 0.021 ns. Why these meshes weigh more here than on the first layout, where every net's resistance moved settling by 2 %, was not looked into.
- `make extracted-full` holds settling within 1 % (-0.7 %) but reads the supply step 62 % high. Its reduction joins the meshes' nodes within 2 um squares, and the unreduced trial with VDDD and VSSD reads 0.098 LSB, so the joins are the likely cause; that was not tested further. The 1 % on the supply step is not met by any of our netlists.
- A netlist with VDDD and VSSD in CI would cost about four times the 133 nets' run on the settle and supply benches (562 s and 487 s a run against about 140 s), and the ladder stage already takes 27.7 minutes on two cores (CI time), so CI keeps the 133 nets. The settle row holds on the sign-off's own extraction with 0.77 ns to spare, and the supply row with 0.41 LSB. The comparison stays listed in signoff/pending (miss:extraction_against_signoff_rc).

**The first layout.** The figures below are of the four-finger ladder.


The sign-off's own resistance extraction (`parasitics = "rc"`) gives the ladder 395,722 resistors, which the sign-off reduces to about 125,000 for the simulator, 109,000 of them in the meshes of VSSD, VSSA and VDDD that the kit's device rings, the gate cells' taps and the decoder rails make. The rows take 48 runs at the three corners and the 30 samples, the tap plan's with 85 operating points each, so that netlist cannot be simulated within CI's hour on two cores. signoff/ladder_rc.toml runs the settle and supply benches on it, and `make compare-extraction` holds `make extracted` to it at ss_hot (extract/compare.tcl, within 1 % or, for settling, 20 ps).

The sign-off's own extraction does not give the same figures twice. Four runs of signoff/ladder_rc.toml on the present layout read settle 5.6944, 5.7046, 5.7121 and 5.7069 ns and the supply step 0.2468, 0.2447, 0.2427 and 0.2432 LSB, and the reduced netlist held 125,025 resistors in one run and 125,004 in another. The spread of the supply step, 1.7 %, is wider than the 1 % asked. The first three runs were made on the tree of commit b4b6faa with the changes of the settling study, the fourth on commit 7ec5459, all with `signoff sim signoff/ladder_rc.toml settle supply --corner ss_hot -j 2` beside other runs. Nor does our own: Magic's resistance network changes slightly from one run to the next, and four builds of `make extracted-full` from the same code read settle 5.6935 ns to 5.7459 ns and the supply step 0.2514 LSB to 0.2529 LSB. Below, each figure is given against the fourth run of the sign-off's and, in brackets, the range of its differences from all four.

| Netlist | Resistors | settle (ns) | supply_step (LSB) | settle run |
|---|---|---|---|---|
| sign-off's "rc", fourth run | 125,004 | 5.7069 | 0.2432 | 14.6 min |
| `make extracted`, resistance on the 133 analog nets | 4,406 | 5.5968, -1.9 % (-2.0 % to -1.7 %) | 0.2980, +22.5 % (+20.7 % to +22.8 %) | 119 s |
| every net reduced, the unlabelled nets' coupling lost (commit 7ec5459) | 26,595 | 5.7063, -0.0 % (-0.1 % to +0.2 %) | 0.2468, +1.5 % (+0.0 % to +1.7 %) | 212 s |
| `make extracted-full`, every net reduced, first build (the code of commit 8fa2aed before it was committed) | 26,595 | 5.7270, +0.4 % (+0.3 % to +0.6 %) | 0.2529, +4.0 % (+2.5 % to +4.2 %) | |
| second build (commit 8fa2aed) | 26,595 | 5.6935, -0.2 % (-0.3 % to -0.0 %) | 0.2524, +3.8 % (+2.3 % to +4.0 %) | 341 s |
| third build (commit 0e2f960) | 26,595 | 5.7459, +0.7 % (+0.6 % to +0.9 %) | 0.2514, +3.4 % (+1.9 % to +3.6 %) | |
| fourth build (commit aca651f, where it stood for `make extracted`) | 26,595 | 5.6955, -0.2 % (-0.3 % to +0.0 %) | 0.2514, +3.4 % (+1.9 % to +3.6 %) | 397 s |
| coupling spread over four pieces of each net, tried and not kept | 26,595 | 5.6511, -1.0 % (-1.1 % to -0.8 %) | 0.2540, +4.4 % (+2.9 % to +4.6 %) | 590 s |

The settle runs of the 133 nets and of the fourth build are those of whole sign-off runs of the ladder under `taskset -c 0,1`, two runs at a time: the closing run of `.ci/run` on commit 732a39b and `signoff run signoff/ladder.toml` on a clone of commit aca651f under `taskset -c 0,1`. The other run times are those of the settle run, two runs at a time on two cores of this machine beside two runs on the sign-off's extraction. Alone on one core, the 133 nets' settle run at ss_hot took 162 s, and the netlist of every net reduced without its coupling 237 s.

**Where the capacitance sits.** Both netlists hold the same capacitance: every class of net pair (taps, buses, the decoder's nets, inputs, each supply) holds the same total in the sign-off's netlist of the fourth run and in ours to 2 fF, read from both netlists. They place it differently. Magic puts the coupling of a labelled net with resistance on its label and the net's whole own capacitance to the substrate there too, and spreads the coupling again over the pieces as capacitance to the substrate. extract/analog_rc.tcl scales every substrate share of the net alike, so VDDD's label, which is its port, keeps 472 fF of its 1,159 fF to the substrate and all 1,651 fF of its coupling to the decoder's nets, where the bench's source holds the supply (read from the third build's netlist). Magic's extraction file gives each pair's coupling as one total, so where along the meshes it lies is not known. The sign-off's netlist splits the capacitance of each net, to the substrate and to each neighbour, into four equal parts on four of its nodes (VDDD's 1,159 fF as four of 289.75 fF). The trials below move that capacitance and nothing else, on the netlist of the third build, by scripts outside the repository, each netlist reduced by extract/reduce.tcl and run with `signoff sim` at ss_hot two runs at a time:

| Third build, with | settle (ns) | supply_step (LSB) |
|---|---|---|
| nothing moved | 5.7459, +0.7 % (+0.6 % to +0.9 %) | 0.2514, +3.4 % (+1.9 % to +3.6 %) |
| the coupling of VDDD, VDDA and VSSA moved from the label to the piece nearest the other net's end | 5.7267, +0.3 % (+0.3 % to +0.6 %) | 0.2483, +2.1 % (+0.6 % to +2.3 %) |
| the coupling of every labelled net so moved, the inputs, taps and buses as well | 5.7307, +0.4 % (+0.3 % to +0.6 %) | 0.2519, +3.6 % (+2.1 % to +3.8 %) |
| the supplies' coupling moved, and the substrate capacitance on each supply's label shared over its pieces | 5.7266, +0.3 % (+0.3 % to +0.6 %) | 0.2493, +2.5 % (+1.0 % to +2.7 %) |
| the same with every labelled net's substrate capacitance shared | 5.7212, +0.3 % (+0.2 % to +0.5 %) | 0.2493, +2.5 % (+1.0 % to +2.7 %) |
| every net's capacitance in four equal parts on four of its nodes spread along it, as the sign-off's netlist holds it | 5.7606, +0.9 % (+0.8 % to +1.2 %) | 0.2524, +3.8 % (+2.3 % to +4.0 %) |

- Every net reduced holds settling within 1 % of every run of the sign-off's own extraction on each of its four builds and in every trial but the four-part split. The 133 nets read 1.7 % to 2.0 % fast.
- The supply step moves by -1.2 % to +0.4 % with the placement of the capacitance, more than between our own builds (0.6 %), and no placement tried brings it within 1 % of every run of the sign-off's. The four-part split, taken on our netlist at four nodes spread along each net, reads within 0.4 % of Magic's placement, so the four nodes that the sign-off picks, which are not known, matter as much as the split itself. The closest trial, the supplies' coupling moved, is not kept: moving the same coupling of every labelled net gives 0.2519 LSB, so its agreement comes from the choice of nets, not from a rule.
- The 1 % asked of the supply step is therefore finer than the sign-off's own extraction repeats (1.7 %) and than the placement of the capacitance, which neither extraction locates. The step reads 0.25 LSB against its 0.5 LSB limit, so 2 % to 4 % is a hundredth of an LSB.

**The cost in CI.** At commit aca651f `make extracted` gave every net its resistance in this way, and a whole sign-off run of the ladder (`signoff run signoff/ladder.toml` on a clone of commit aca651f under `taskset -c 0,1`) took 3834 s for the spec rows and 4284 s for the whole ladder stage, faults included, against 1489 s and 1652 s on the 133 nets in the closing run of `.ci/run` on commit 732a39b. With the other stages, CI would take about 80 minutes on two cores. The runs, summed over corners and samples from the times of each run's files, took 2807 s for the tap plan (983 s on the 133 nets), 1410 s for supply (447 s), 1308 s for settle (387 s), 1031 s for linearity (533 s), 340 s for wake-up (113 s) and 225 s for the output resistance (91 s), and the build of the netlist 169 s in place of about 20 s. The rows that move are these, both from the same two runs:

| Row | tt | ss_hot | ff_cold |
|---|---|---|---|
| settle (ns), 133 nets / every net | 4.5812 / 4.6574 | 5.5968 / 5.6955 | 3.8669 / 3.8799 |
| supply_step (LSB), 133 nets / every net | 0.2985 / 0.2381 | 0.2980 / 0.2514 | 0.2970 / 0.2171 |
| wake (ns), printed only, 133 nets / every net | 9.6346 / 9.8732 | 11.8632 / 12.0843 | 7.7466 / 7.9862 |
| rout_128 (Ohm), 133 nets / every net | 442.0 / 442.0 | 811.0 / 811.5 | 291.0 / 291.0 |

INL, DNL, their worst over the 30 samples, the current, the tap plan, the output resistance at taps 64 and 96 and the decoder's rows read the same to the printed digit, but for the INL at ss_hot (0.006879 LSB against 0.006878 LSB). ngspice's own counts (`rusage all` after the settle run at ss_hot, alone on one core) show where the time goes:

| settle at ss_hot, one core | 133 nets | every net reduced |
|---|---|---|
| run | 133 s | 403 s |
| Newton iterations | 5,017 | 4,858 |
| equations | 21,860 | 35,838 |
| matrix non-zeroes, of them fill-in | 198,102, 60,110 | 800,500, 554,508 |
| loading the matrix | 78.2 s | 139.7 s |
| factoring it | 20.1 s | 193.7 s |

The steps and iterations are the same, and the factoring takes ten times as long, because the reduced meshes and the coupling among the decoder's nets leave nine times the fill-in. As diagnostics only, each coupling capacitor turned into two capacitors to the substrate halved the fill-in (274,012) and took factoring to 52 s, and joining the pins of a net within 2 um squares before the elimination left 502,819. With ngspice's own sparse solver in place of KLU, the same run was still in its transient after 22 minutes and was stopped. A netlist of every net that CI can run needs a reduction that keeps fewer nodes on the meshes with their resistance between them, or faster benches. With the benches of commit 222f017 the ladder's whole sign-off on it still took 3555 s on two cores, more than twice the ladder's share of CI (CI time).

`make extracted` therefore keeps the 133 nets in CI, and `make extracted-full` runs outside it. The 133 nets read settling 1.7 % to 2.0 % fast and the supply step about 22 % high. The supply row errs safe, and the settle row must keep 2 % of margin for the extraction, which the settling study's target of 4 ns leaves (sizing note, Candidates). The comparison stays in signoff/pending as miss:extraction_against_signoff_rc, and release:ladder_rc_extraction keeps its 'tool:' reason. The first layout's comparison on the linearity bench at tt gave every tap within 10 uV on both netlists.

The first comparison gave more nets resistance in turn, each netlist unreduced. Those with resistance on the decoder's nets lost their coupling, so these figures rank the nets but do not measure them:

| Netlist | Resistors | settle (ns) | supply_step (LSB) |
|---|---|---|---|
| the 133 analog nets, subcell labels kept | 10,064 | 5.5201 | 0.2964 |
| with the decoder's nets and the gate routes | 29,636 | 5.6269 | 0.2739 |
| and VDDD | 81,154 | 5.6587 | 0.2908 |
| and VSSD | 177,127 | 5.6627 | 0.2068 |
| and VDDD and VSSD | 228,655 | 5.7259 | 0.2493 |
| every net, unreduced | 395,712 | 5.7310 | 0.2452 |

## Settling on the extracted ladder

The first layout missed the settle row at ss_hot on the extracted ladder, and the eight-finger ladder meets it at every corner (attempt 4). The schematic settled in 2.96 ns there, and the layout adds about 200 fF of wiring to each bus, whose load was 100 fF of cref and the drains of 85 switches, so the time constant of a bus more than doubles. The worst step is still cycle 4 into cycle 1, the largest swing, on each of the four buses. Each attempt below was built, checked in DRC and LVS (the first and the second) or built on a scratch copy (the third), extracted with `make extracted` and run on the settle bench at ss_hot, whose inputs are ideal 100 ps ramps that switch together at the pins (Decoder).

| Attempt | Change | settle at ss_hot |
|---|---|---|
| first layout | buses on met3, 2 um wide at 2 um spacing, 247 fF and 270 fF of wiring | 5.93 ns |
| 1 | buses on met4, 1 um wide at 4 um spacing, 183 fF and 215 fF | 5.52 ns |
| 2 | attempt 1 with a five-finger unit in a scratch copy of the sizes file | 4.89 ns |
| 3 | attempt 1 with an 8 um switch, on the sizing's model only | 6.50 ns |
| 4 | the settling study's choice, built whole: attempt 1 with the eight-finger unit (unit_resistor_f8_l0p51), sizes file, schematic, layout, DRC, LVS and every row | 3.93 ns (4.23 ns on the sign-off's own extraction) |

The sizing's network model agrees with the bench once it takes the extracted wiring. For the step into tap 96 at ss_hot it gives 5.47 ns against 5.47 ns on the settle bench of `make extracted` (sizing note, Sizing against the layout). A wider switch loses, because its drains add more to every bus than its channel takes off one step.

This section once took the 20 Ohm floor of the primitives' unit_resistance row as a bound on the string, and the five-finger unit, 17.4 Ohm at ff_cold, was set aside for it. That row characterises the cell unit_resistor_f4_l0p51 alone. A ladder built of another unit is held by that unit's own rows, signed off as a variant of its own, and by the ladder's rows, and the current drawn from VREFP, the only current that the current row holds, used about a tenth of that row (0.168 mA at ff_cold against 1.5 mA). The row is therefore not out of reach. The settling study (sizing note, Candidates) compares lower-resistance units, a switch cell with less coupling between its drain and sources, a folded string and a two-level selection on the sizing's model with the extracted wiring, and chooses a unit of eight fingers with the present switch, which settles every legal step in 3.81 ns at ss_hot and 3.38 ns at ss_cold on the model. Attempt 4 builds that ladder. Its settle row reads 3.07, 3.93 and 2.55 ns at tt, ss_hot and ff_cold on `make extracted` (`.ci/run` on a fresh clone of commit 0314900), and 3.76 ns at the ss_cold crossing (Crossings note). The sign-off's own resistance extraction reads 4.23 ns at ss_hot, 0.29 ns slower than `make extracted` (Extraction). The model with the eight-finger ladder's own wiring gives 3.80 ns for the worst legal step at ss_hot, and the step into tap 96 lies 3.2 % fast of the bench (sizing note, Sizing against the layout). The row has left signoff/pending.

## Benches

Each bench is an xschem testbench (bench/ladder_*.sch, and bench/decoder_*.sch written by `make decoder-benches`) whose netlist is a plain ngspice deck. It takes vdd, vrefp and cref from the corner, loads each bus with cref, writes its data in the run folder, and bench/figures.tcl turns the data into the figures.

| Bench | Figures | What is run |
|---|---|---|
| linearity | inl_lsb, dnl_lsb, ladder_ma | operating point in idle, every tap probed, the current drawn from VREFP |
| settle | settle_ns | three conversions (codes 0, 63 and 31), 8 ns a cycle, all four buses switching. They hold the largest swing on each bus in each direction (cycle 4 into the next cycle 1) and the step into tap 64 |
| supply | shift_lsb | a 100 mV step on VDDD, up and down, landing 0 to 4 ns after the code edge into tap 64, VRHP sampled 5 ns after the edge, against the run without the step |
| plan | plan_errors | every code of every cycle at DC, a DC sweep of the two lowest bits that a cycle resolves for each setting of the bits above them, the four outputs against the tap plan and the three differential thresholds against their ideal values |
| rout | rout_064_ohm, rout_096_ohm, rout_128_ohm | -1 uA and 1 uA into VRHP with tap 64, 96 and 128 selected, a DC sweep of the probe current for each selection |
| decoder_logic | decode_errors | the decoder alone, every output of cycles 2 to 4 once and idle at every B7B6, held 2 ns a state, each output loaded by two switch gates and 2 fF |
| decoder_timing | decoder_delay_ns, decoder_on_ns, decoder_off_ns | the decoder alone through three conversions, 100 ps input ramps, 1.5 ns a state, the same loads |
| wake | wake_ns | buses at 0 V with VDDD off, VDDD rising at 1 ns, until the idle selection has settled every bus |

The figure library (tests/figures_test.tcl holds its cases):

- INL uses an endpoint fit through levels 1 and 255 and DNL the average step of that fit, both in LSB of VREFP/256. Level 2k is tap k and level 2k - 1 the midpoint of taps k - 1 and k.
- Settling is measured from the 50 % point of the code edge to the last entry into 0.5 LSB of the final value. The final value is the bus at the end of its window, which ends 0.2 ns before the next edge, because the next edge's ramp starts 50 ps before its 50 % point and a gate can switch below half the supply. A window must hold 1 ns inside the band after the last entry, or the run fails rather than print a figure.
- A bus counts against the tap plan when it lies more than 0.5 LSB from its tap, and a threshold when it lies more than 0.5 LSB from its ideal value.

The benches were shortened for the extracted ladder, whose runs take two to three times as long as the schematic's, so that CI stays within its hour on two cores. None of the corners, samples or rows changed.

- The settle deck steps at most 80 ps, in place of 20 ps. On the extracted ladder 80 ps agreed with 20 ps within 0.3 % at every corner: 4.5082 ns against 4.4969 ns at tt and 3.8218 ns against 3.8274 ns at ff_cold on the present layout, and 5.9320 ns against 5.9254 ns at ss_hot on the first layout (5.9248 ns at 40 ps). A run at 20 ps took about 13 minutes on a shared machine, and one at 80 ps about 5. On the schematic, where the buses settle faster, 50 ps read 1.5 % fast against 20 ps, so the schematic's runs (`make compare-settle-schematic`) are held to 1 % only at 40 ps and below (2.9553 ns at 20 ps, 2.9480 ns at 40 ps).
- The supply deck steps at most 100 ps, in place of 50 ps. On the extracted first layout at ss_hot it read 0.2949 LSB against 0.2954 LSB, within 0.2 %.
- The linearity deck writes each tap on a line of its own in place of a loop, which took 14 s of a 37 s run on the extracted ladder.
- The ladder's configuration sets noopiter next to KLU. Every operating point of the extracted ladder failed its plain Newton iterations and ended in gmin stepping, and noopiter goes there at once. It gave the same taps to the last digit in 66 iterations in place of 167 (3.8 s in place of 9.1 s an operating point).

KLU ran a third faster than SPARSE on these decks.

The tap plan needs 85 states at DC at each corner, and on the extracted ladder the first ways of setting them did not fit CI's hour. Each state was an operating point, its sources set first by alter, then by alterparam and reset. An operating point after alter took 13.6 s at tt against 2.5 s for the first, and a profile put 85 % of the second one's time in a single loop of ngspice that walks the circuit's list of 25,000 nodes to remove the devices' inner nodes before the circuit is set up again. Reset loads the circuit again in about 5 s, and the operating point then takes 2.5 s at tt but 15 s at ff_cold, where gmin stepping needed 405 iterations. In a run of `.ci/run` on a fresh clone of commit d0a52fd under `taskset -c 0,1` the plan took 1567 s at tt and 1550 s at ss_hot, and in the project's CI run of that commit it passed signoff's 30-minute limit at ff_cold. Three other ways were tried on the extracted ladder. A transient that holds each state 10 ns took 8.5 s to 9.6 s a state, and its outputs lay up to 187 uV (0.1 LSB) from the operating points at ss_hot. A DC sweep of one state source driving the bits through behavioural sources failed gmin stepping at tt and source stepping at ff_cold at its first point, and was stopped. Source stepping in three or ten fixed steps took 64 to 126 iterations but failed at some states, which then fell to a transient operating point.

The bench now sweeps the two lowest bits that a cycle resolves in one DC sweep, 0 V and VDDD each, and sets the bits above them by alter (by alterparam and reset until commit 6922652), so four states share an analysis: one sweep in cycle 2, four in cycle 3 and sixteen in cycle 4. A sweep point does not converge from the one before, even for half a step of one bit, so each is solved from the start by gmin stepping. The configuration gives a gmin step at most 15 iterations (itl2=15) in place of 50, with which an operating point took 207 iterations in place of 405 at ff_cold and the same 60 to 67 at tt and ss_hot. On one core of this machine beside two other runs the 85 states took 405 s at tt, 390 s at ss_hot and 782 s at ff_cold, every point by gmin stepping, and the outputs equal those of an operating point a state from that run of commit d0a52fd to the printed digit at all 85 states at tt and ss_hot and the 65 that finished at ff_cold. Source stepping that sets its own steps (srcsteps=1, gmin stepping off) took about 120 iterations a point at every corner and 632 s, 765 s and 597 s, and agreed within 2 uV.

The output resistance bench was changed in the same way: each selection is set by alterparam and reset and takes one DC sweep of the probe current, whose second point converges from the first, in place of two operating points after alter. On the extracted ladder it gave the same figures to the printed digit at tt and ff_cold (1187.5, 1010.0 and 424.5 Ohm at tt) in 60 s at tt and 109 s at ff_cold on one core beside other runs, where the run of commit d0a52fd under `taskset -c 0,1` took 117 s and 171 s.

## Figures

Every row of the eight-finger ladder beside the first layout's, on the extracted ladder (`make extracted`). The present figures are from `.ci/run` on a fresh clone of commit 0314900 under `taskset -c 0,1` (build/signoff/ladder/spec/values.csv of that run), and the first layout's, in parentheses, from the closing `.ci/run` of the first layout, on a fresh clone of commit 963ee9f. Every row holds at every corner and over the 30 samples.

| Row | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| inl (LSB) | 0.0047 (0.0024) | 0.0055 (0.0069) | 0.0051 (0.0029) | 0.5 |
| inl_ff_hot, at ff_cold, 125 C and 1.62 V (LSB) | | | 0.0060 (not a row) | 0.5 |
| inl_mismatch, worst of 30 (LSB) | 0.187, sample 24 (0.243, sample 6) | | | 0.5 |
| dnl (LSB) | 0.0043 (0.0023) | 0.0038 (0.0020) | 0.0051 (0.0025) | 0.5 |
| dnl_mismatch, worst of 30 (LSB) | 0.018, sample 1 (0.026, sample 26) | | | 0.5 |
| settle (ns) | 3.07 (4.58) | 3.93 (5.60) | 2.55 (3.87) | 5 |
| current from VREFP (mA) | 0.281 (0.144) | 0.245 (0.126) | 0.323 (0.167) | 1.5 |
| supply_step (LSB) | 0.199 (0.298) | 0.208 (0.298) | 0.189 (0.297) | 0.5 |
| tap_plan (errors) | 0 (0) | 0 (0) | 0 (0) | 0 |
| rout_064 (Ohm) | 806.0 (1227.0) | 1050.5 (1535.5) | 658.5 (1020.5) | 1387 (2093) |
| rout_096 (Ohm) | 724.5 (1039.5) | 1014.0 (1377.0) | 568.5 (840.0) | 1367 (1897) |
| rout_128 (Ohm) | 442.5 (442.0) | 811.5 (811.0) | 292.0 (291.0) | 1105 |
| decode_errors | 0 (0) | 0 (0) | 0 (0) | 0 |
| decoder_delay_ns (ns) | 0.359 (0.359) | 0.473 (0.473) | 0.280 (0.280) | 0.5 |
| decoder_delay_ss_cold, at ss_hot and -40 C (ns) | | 0.515 (not a row) | | 0.5, missed, listed |
| wake, printed only (ns) | 6.43 (9.63) | 8.08 (11.86) | 5.16 (7.75) | 5, for reference |
| area, printed only (um²) | 225,248.7 (205,148.9) | | | 33,600 |

- The settle row is met with 1.07 ns to spare at ss_hot on `make extracted`, with ideal 100 ps ramps that switch together at the pins (Decoder gives the drive that the row needs), and 0.77 ns on the sign-off's own resistance extraction (4.23 ns, Extraction). The worst step at every corner is still cycle 4 into cycle 1. The eight-finger unit halves the string's Thevenin resistance, which was more than half of each bus's time constant after extraction (sizing note, Candidates).
- The current from VREFP doubles, to 0.323 mA at ff_cold, a fifth of the 1.5 mA row. The decoders draw from VDDD on top of it, leakage that grows at 125 C and with fast transistors and switching current that grows with the conversion rate, and that draw is not in the figures.
- The output resistance rows tighten with the sizes file (1.5 times the sizing's largest value over the corners, design/ladder.tcl), to 1387 Ohm and 1367 Ohm at taps 64 and 96, and tap 128 keeps 1105 Ohm, where the switch alone sets it. The quartered switch's fault reads 4283 Ohm at tap 128 at ss_hot, and the sizing's model puts the quartered switch at 7.75 ns on the settle row too (design review DR1).
- The supply step falls by a third, because the same charge from the switch gates now meets a string of half the resistance.
- The INL and DNL at tt and ff_cold double with the current through the same bridges and tap lines. The mismatch falls, the worst INL sample from 0.243 LSB to 0.187 LSB, because a unit of eight fingers has half the variance of one of four.
- The decoder is the same cell, and its figures are unchanged. Its delay at the ss_cold crossing is now a row (Crossings note) and misses its own 0.5 ns by 15 ps, listed in signoff/pending.
- The wake-up from buses at 0 V takes 8.1 ns at ss_hot. It happens once at power-up, and the row is printed only.

## CACE datasheet

cace/ladder.yaml runs the linearity and settle benches on the extracted ladder, the netlist that `signoff extract signoff/ladder.toml ladder` writes, over VDD 1.62, 1.8 and 1.98 V, -40, 27 and 125 C and the tt, ss and ff corners (ss with high and ff with low resistors and capacitors, as in sign-off), and the linearity over 30 mismatch samples at each corner. The figures below are of the eight-finger ladder, from `make cace-ladder CACE_JOBS=3` on the layout and benches of commit 0314900 (build/cace/runs/RUN_2026-12-22_19-25-13), which ran all 144 conditions, three at a time, in 30 minutes, beside other runs. The first layout's figures, from its run of commit 80de96f, stand in parentheses.

| Figure | Conditions | Worst | Where | Limit | Status |
|---|---|---|---|---|---|
| INL (LSB) | 27 | 0.0060 (0.0059) | ff, 125 C, at every VDD (ss, 1.62 V, 125 C) | 0.5 | pass |
| DNL (LSB) | 27 | 0.0051 (0.0005) | ff, at every VDD and temperature (ff, 1.62 V, -40 C) | 0.5 | pass |
| Ladder current from VREFP (mA) | 27 | 0.323 (0.168) | ff, -40 C, at every VDD | 1.5 | pass |
| INL with mismatch (LSB) | 90 | 0.188 (0.243) | seed 24 at ss (seed 6) | 0.5 | pass |
| DNL with mismatch (LSB) | 90 | 0.018 (0.027) | seed 1 at ss (seed 26) | 0.5 | pass |
| Settling time (ns) | 27 | 3.93 (5.52) | ss, 1.62 V, 125 C | 5 | pass (fail at 8 conditions) |

![INL against code over the mismatch samples](images/ladder_inl_mismatch.png)

![Settling time against temperature](images/ladder_settle_temperature.png)

- Every figure passes at every condition. The first layout's settle figure failed at 8 of its 27 conditions, every ss condition but 1.98 V and -40 C. The eight-finger ladder reads at most 3.93 ns, at ss, 1.62 V and 125 C, the sign-off corner ss_hot, and 3.76 ns at ss, 1.62 V and -40 C, the ss_cold crossing. tt reads at most 3.40 ns and ff 2.90 ns. The settling times are taken with ideal 100 ps ramps that switch together at the pins.
- The ladder current is the current from VREFP alone. The decoders' draw from VDDD comes on top of it and is not in the datasheet (Figures).
- The INL is worst at ff and 125 C (0.0060 LSB, the ff_hot crossing's figure to the digit, Crossings note), where the switches leak most. The first layout's worst was at ss_hot, 0.0059 LSB.
- The seeds give the same mismatch draw at every corner, so the INL with mismatch moves by less than 0.002 LSB between corners. The worst sample, seed 24, is sample 24 of the sign-off's inl_mismatch row (0.187 LSB at tt).
- CACE builds its corner models itself (cace/models.tcl), and the figures agree with signoff's runs at the same conditions: settle 3.0686 ns at tt, 3.934 ns at ss, 1.62 V, 125 C (3.9338 ns in sign-off), 2.545 ns at ff, 1.98 V, -40 C, and the current 0.3232 mA at ff_cold, each to the printed digit of both.
- The plots are drawn from the run by `make cace-ladder-plots` (cace/plots.py), which computes each level's INL as bench/figures.tcl does and stops when its largest |INL| differs from the run's figure.
- cace/templates/ladder_linearity.sch and ladder_settle.sch, which cace/templates.tcl writes from the benches, had not been written again after the benches began to save only the vectors that they read. This run wrote them again, and they are committed with it.

## CI time

### The eight-finger ladder

`.ci/run` on a fresh clone of commit 0314900 under `taskset -c 0,1`, with an empty HOME and a bare environment, passed in 1794 s (29.9 min), while the CACE run, the crossings' last runs and the extraction trials ran on the other six cores:

| stage | budget on 2 cores | commit 0314900, other runs beside it | commit f37229e, nothing beside it | first layout, commit ea143b2 |
|---|---|---|---|---|
| install and own tests | 3 min | 78 s (install 5 s, tests 73 s) | 68 s (install 3 s, tests 65 s) | 72 s |
| build layouts and netlists | 5 min | 32 s (build 31 s, own checks 1 s) | 30 s (build 29 s, own checks 1 s) | 24 s |
| signoff primitives | 5 min | 24 s | 20 s | 11 s |
| signoff ladder, with faults | 25 min | 1659 s (27.7 min) | 1610 s (26.8 min) | 1377 s (23.0 min) |
| signoff attenuator, with faults | 12 min, reserved | 1 s | 1 s | 1 s |
| whole run | 60 min | 1794 s (29.9 min) | 1729 s (28.8 min) | 1485 s (24.8 min) |

Commit f37229e differs from commit 0314900 in its documents and a blank line of the benches file, and its run gave every row's figure at every corner the same to the printed digit.

In the ladder stage the spec rows took 1489 s and the three faults 170 s, with DRC (113 s), extraction (51 s) and LVS (51 s) beside the first runs. The runs, summed over corners and samples from the times of each run's files, against the first layout's in the run of commit ea143b2: tap plan 1013 s (801 s), linearity 556 s in 34 runs (531 s in 33), supply 430 s (393 s), settle 412 s (347 s), decoder logic 134 s (132 s), wake-up 119 s (94 s), output resistance 106 s (89 s) and decoder timing 91 s in 4 runs (55 s in 3). The two rows at the crossings take one run each. The other benches take 10 % to 26 % longer: the eight-finger netlist holds twice the resistor fingers, and the machine's other six cores were busy, which the first layout's run did not have. The processes of the run held at most 5.8 GB together (the resident memory of every process working in the clone, summed every 5 s), in the ladder stage.

Run again with nothing else on the machine (`.ci/run` on a fresh clone of commit f37229e under `taskset -c 0,1`), the ladder stage took 1610 s: spec rows 1440 s, faults 170 s, DRC 132 s, with tap plan 985 s, linearity 527 s, supply 420 s, settle 395 s, decoder logic 148 s, wake-up 111 s, output resistance 92 s and decoder timing 74 s. Its processes again held at most 5.8 GB together, and the whole machine 6.1 GB. The whole run stays within CI's hour. The ladder stage is 1.8 minutes over the ladder's 25-minute share, which the 12 minutes reserved for the attenuator and the 31 minutes left in the hour can take.

### The first layout

This and the sections below it, to Earlier runs, are of the four-finger ladder. The architecture gives each stage of `.ci/run` a share of CI's hour on two cores (Continuous integration). Beside each share stands the stage's time in the closing run of the ladder's CI-time work: `.ci/run` on a fresh clone of commit ea143b2 under `taskset -c 0,1`, with an empty HOME and a bare environment (`env -i PATH=... HOME=`), and nothing else running on the machine.

| stage | budget on 2 cores | measured under taskset -c 0,1, commit ea143b2 |
|---|---|---|
| install and own tests | 3 min | 72 s (install 3 s, tests 69 s) |
| build layouts and netlists | 5 min | 24 s (build 23 s, own checks 1 s) |
| signoff primitives | 5 min | 11 s |
| signoff ladder, with faults | 25 min | 1377 s (23.0 min) |
| signoff attenuator, with faults | 12 min, reserved | 1 s; the attenuator has no benches or layout yet |
| whole run | 60 min | 1485 s (24.8 min), within the 40 minutes asked of the ladder's CI-time work |

In the ladder stage the spec rows took 1238 s and the three faults 139 s; DRC (87 s), extraction (36 s) and LVS (41 s) ran beside the first runs of the spec rows. The runs of the spec rows, summed over corners and samples: tap plan 801 s, linearity 531 s (33 runs), supply 393 s, settle 347 s, decoder logic 132 s, wake-up 94 s, output resistance 89 s and decoder timing 55 s. The memory in use on the machine peaked at 6.0 GB (`free` every 5 s).

On all eight cores of this machine the same commit, run the same way without `taskset`, took 1064 s, the ladder stage 977 s (spec rows 819 s, faults 157 s). `.ci/run` lets signoff run at most four simulations at once (`signoff run -j`), because a run of the extracted ladder holds up to 2.8 GB; with signoff's own default of one run a core, eight at once, the memory in use reached 21.6 GB of the machine's 23 GB in the run of commit a9a8410. In that run's ladder stage it peaked at 11,163 MiB (10.9 GiB, `free -m` every 5 s, the whole machine), against the 16 GB allowed.

Two runs of one commit differ by up to half on these machines. A run of commit a9a8410 under `taskset -c 0,1` on this machine, before this work, took 2782 s for the ladder stage. A run of commit 6922652, which holds the tap plan's alter and the saves of the plan and linearity benches, took 1364 s for it: the spec rows 1226 s and the three faults 137 s, with DRC (103 s), extraction (40 s) and LVS (41 s) beside the first runs (install 8 s, tests 61 s, build 23 s, own checks 1 s, primitives 11 s, attenuator 1 s; other simulations ran on cores 2 to 7 during it, and its test stage failed on timing cases that .gitignore had kept out of the commit, mended in the next).

### Where the time goes

Each bench at each corner on one core, from ngspice's own counters (`rusage all` after the control block starts, after each analysis and at its end). The table was written by `tclsh bench/timing.tcl signoff/ladder.benches.toml RUNS OUT 7` at commit 3c81146 on the run folders of the eight-core `.ci/run` of that commit (its decks and its build of the extracted netlist), on core 7 of this machine with nothing else running. The mismatch samples are left out; they are linearity runs at tt. Read is the time until the control block starts (parsing, expanding the subcircuits and setting up a model instance for each device), first solution the first analysis up to its operating point, analysis every analysis summed, which holds the setting up of the circuit again before each analysis after the first, and other the rest: the reloads of reset and the control block's own commands. Iterations are Newton iterations summed over the analyses, gmin steps included.

| bench | corner | read s | first solution s | analysis s | other s | total s | analyses | resets | iterations | peak MB |
|---|---|---|---|---|---|---|---|---|---|---|
| decoder_logic | ff_cold | 3.1 | 0.7 | 58.1 | 0.4 | 61.5 | 1 | 0 | 12667 | 1228 |
| decoder_logic | ss_hot | 3.1 | 0.2 | 36.6 | 0.3 | 40.0 | 1 | 0 | 9836 | 1219 |
| decoder_logic | tt | 2.9 | 0.2 | 46.5 | 0.3 | 49.7 | 1 | 0 | 10677 | 1222 |
| decoder_timing | ff_cold | 3.0 | 0.8 | 16.6 | 0.2 | 19.8 | 1 | 0 | 4122 | 1184 |
| decoder_timing | ss_hot | 2.8 | 0.3 | 13.4 | 0.2 | 16.4 | 1 | 0 | 3746 | 1184 |
| decoder_timing | tt | 2.8 | 0.3 | 14.4 | 0.3 | 17.5 | 1 | 0 | 3800 | 1184 |
| linearity | ff_cold | 9.0 | 2.4 | 2.4 | 0.0 | 11.4 | 1 | 0 | 206 | 2558 |
| linearity | ss_hot | 8.9 | 0.9 | 0.9 | 0.0 | 9.8 | 1 | 0 | 60 | 2558 |
| linearity | tt | 8.8 | 0.9 | 0.9 | 0.0 | 9.7 | 1 | 0 | 68 | 2558 |
| plan | ff_cold | 8.6 | 2.1 | 410.2 | 0.0 | 418.9 | 22 | 0 | 18352 | 2562 |
| plan | ss_hot | 9.3 | 1.5 | 206.9 | 0.0 | 216.2 | 22 | 0 | 5157 | 2562 |
| plan | tt | 10.2 | 1.1 | 232.9 | 0.0 | 243.2 | 22 | 0 | 6259 | 2562 |
| rout | ff_cold | 9.8 | 7.0 | 18.7 | 11.8 | 40.3 | 3 | 3 | 1292 | 2537 |
| rout | ss_hot | 11.6 | 1.9 | 5.6 | 11.8 | 29.0 | 3 | 3 | 364 | 2537 |
| rout | tt | 10.7 | 1.9 | 6.5 | 10.7 | 27.9 | 3 | 3 | 456 | 2537 |
| settle | ff_cold | 9.2 | 4.7 | 118.5 | 0.0 | 127.7 | 1 | 0 | 5721 | 2558 |
| settle | ss_hot | 9.7 | 1.3 | 107.8 | 0.0 | 117.5 | 1 | 0 | 5077 | 2558 |
| settle | tt | 9.6 | 1.6 | 107.8 | 0.0 | 117.4 | 1 | 0 | 5273 | 2558 |
| supply | ff_cold | 9.9 | 2.8 | 118.8 | 48.0 | 176.7 | 11 | 11 | 7284 | 2537 |
| supply | ss_hot | 9.9 | 1.0 | 77.4 | 50.1 | 137.4 | 11 | 11 | 4356 | 2537 |
| supply | tt | 11.7 | 1.1 | 76.6 | 44.5 | 132.8 | 11 | 11 | 4813 | 2537 |
| wake | ff_cold | 9.7 | 1.0 | 26.8 | 0.0 | 36.5 | 1 | 0 | 1304 | 2558 |
| wake | ss_hot | 10.2 | 0.9 | 24.0 | 0.0 | 34.2 | 1 | 0 | 1092 | 2558 |
| wake | tt | 9.5 | 0.9 | 24.7 | 0.0 | 34.2 | 1 | 0 | 1225 | 2558 |

A first table, made beside the full netlist's sign-off below, found two faults of the script, both mended with a case each in tests/timing_test.tcl: a note of ngspice on stderr split a counter's line of the tap plan's log (since commit cd23d0d stderr goes to a file of its own), and a rising counter after a reset was taken for a continuation, which gave rout and supply too little analysis time and too much other (since commit ea143b2 the analysis after each reset counts whole).

What the table shows:

- **Reading** the extracted ladder takes 9 s to 12 s and 2.5 GB, because each of its 3,198 transistor fingers and 520 resistor fingers gets its own instance of the kit's model. The decoder alone reads in 3 s. Each of the 33 linearity runs, 30 of them samples, is mostly its read.
- **Every analysis after the first** costs about 6.5 s before it starts. ngspice takes the circuit down and sets it up again for each analysis, and the kit's transistor cards set rbodymod = 1, so each transistor has three inner body nodes; taking down about 9,600 inner nodes walks the list of every node for each of them (a profile put 85 % of the second operating point's time in that loop). In a test deck the time grew with the square of the transistors: 1.1 s for 2,000 and 6.2 s for 4,000. A reset with its reload costs about as much, so setting the tap plan's states with alter in place of reset gained it only 4 % (below). The tap plan has 22 analyses at each corner, the supply bench 11 and the output resistance bench 3.
- **Every operating point** of the extracted ladder fails plain Newton iterations and ends in gmin stepping, and a point of a DC sweep does not converge from the point before it (below), so each of the tap plan's 85 states is solved from the start: 60 to 70 iterations at tt and ss_hot and about 210 at ff_cold.
- **The transients** (settle, supply, wake and the decoder's two benches) spend their time in the analysis itself.

### Changes, each held against the bench before it

| Change | Benches | Summed run time, before and after | Held against the bench before it |
|---|---|---|---|
| the tap plan sets the bits above its DC sweep by alter in place of alterparam and reset | plan | 856 s, 819 s | plan.txt the same byte for byte at each corner: the four outputs at every state 0 V apart |
| only the vectors that a bench reads are saved (`save`), which also takes the 40 ms that each let and echo took with all 21,860 nodes saved | plan, linearity, settle, wake | linearity 509 s, 454 s; settle 333 s, 317 s; wake 102 s, 97 s | taps.txt and wave.txt the same byte for byte; a settle run at tt held 2.61 GB in place of 2.80 GB |
| at most four simulations at once in `.ci/run` | all | | the memory, above |
| time-outs ten times the longest run on two cores in the runs of commits 6922652 and ea143b2 | all | | guards against a hang only |

Both sides were run at the same time on one netlist, so that the build does not enter: `signoff sim signoff/ladder.toml linearity settle supply plan rout wake decoder_logic decoder_timing -j 3` at commit a9a8410 (`taskset -c 3-5`) and at commit 6938a07 (`taskset -c 0-2`), the former with the layouts and the extracted netlist of the latter's build copied into its own. All 96 figures are equal, and so are all 63 data files that the decks wrote (plan.txt, taps.txt, wave.txt, supply.txt, rout.txt and levels.txt). The runs summed 2530 s before and 2421 s after: decoder logic 179 s and 185 s, decoder timing 74 s and 73 s, output resistance 89 s and 83 s, supply 388 s and 393 s.

The figures of two builds differ even where nothing changed. The builds of the runs of commits 6922652 and ea143b2, which change no file of layout/, design/, xschem/ or extract/, gave extracted netlists of 24,392 lines each whose `diff` runs to 41,602 lines, in which the devices' terminals lie on differently named pieces of the nets; their GDS files differ too, and whether the geometry moves or only the order in which Magic writes it was not looked into. Settle at tt read 4.5791 ns (the run of commit 6922652), 4.5798 ns (the build of commit 6938a07), 4.5803 ns (the closing run, commit ea143b2) and 4.5810 ns (a build of commit a9a8410 before this work), and the same 5.5968 ns at ss_hot and 3.8669 ns at ff_cold. Against the new benches on the build of commit 6938a07, the closing run gives every row's figure at every corner to the printed digit but settle at tt (4.5803 ns against 4.5798 ns), INL at ss_hot (0.006878 LSB against 0.006879 LSB) and rout_064 at tt (1227.0 Ohm against 1226.5 Ohm). Of the mismatch samples, 22 of the 30 INL figures and 4 of the 30 DNL figures differ, by at most 0.3 % (sample 17, 0.18476 LSB against 0.18527 LSB), and the worst of each, which the rows judge, is the same: 0.242836 LSB (sample 6) and 0.026331 LSB (sample 26). On one netlist the benches before and after give every figure to the last digit (above), so the spread is the build's. It is listed as miss:extraction_repeatability.

Tried on the tap plan at ff_cold, on four DC sweeps (16 states) after the first operating point, and not taken:

| Trial | Iterations, operating point and four sweeps |
|---|---|
| the configuration (noopiter, itl2=15, gmin factor 10) | 206 and 863 |
| gminfactor=30 / 100 / 1000 | 336 and 1,367 / 343 and 1,312 / 309 and 1,236 |
| itl2=8 / itl2=30 with gminfactor=100 | 347 and 1,407 / 394 and 1,570 |
| Newton from the last point first (noopiter off) / and itl2=100 | 206 and 1,267 / 206 and 2,027 |
| every wire resistor below 1 Ohm raised to 1 Ohm, noopiter off (a diagnostic) | 307 and 1,267 |
| rshunt=1e12 on every node, noopiter off | 306 and 1,263 |

Setting all 64 states of cycle 4 in one DC sweep, the bits driven from one swept source through behavioural sources, would save 20 of the 22 set-ups at each corner; but with any source that depends on a node, even a linear one of gain 1 (E) or a behavioural one of 0 times the node (B), the first operating point failed both dynamic and true gmin stepping, and the trial was stopped. Benches were not merged to share one read: the locked figures name their benches, and folding the output resistance rows into the supply bench would take the quartered switch fault, which runs rout_128 alone, from the 30 s bench to the 130 s one. The netlist was not made smaller, because any change to it moves the figures by more than the printed digit (the builds above) and the mismatch samples' draws.

### The full netlist

`signoff run -j 2 signoff/ladder_full.toml` on `make extracted-full` (every net with its wire resistance, reduced to 26,595 resistors and 44,461 capacitors), with every bench and row of the ladder's sign-off and none of its faults, on a fresh clone of commit 222f017 under `taskset -c 0,1`, with the runs of the first timing table on core 7: it ended in 3555 s, of which the spec rows took 3554 s, with DRC (104 s), extraction (41 s) and LVS (42 s) beside their first runs, against 1238 s for the spec rows and 1377 s for the whole ladder stage with its faults on the 133 nets in the closing run above. At commit aca651f on another machine the same netlist took 3834 s for the spec rows and 4284 s for the stage with its faults. The spec rows alone take more than twice CI's 25 minutes for the ladder, so CI cannot sign the ladder off on every net's resistance with these benches; `make extracted` keeps the 133 nets (Extraction). The figures on this netlist: settle 4.6578, 5.6869 and 3.9139 ns, the supply step 0.239104, 0.252416 and 0.2176 LSB, wake-up 9.8732, 12.0843 and 7.9862 ns at tt, ss_hot and ff_cold; INL and DNL at every corner, the current, the tap plan, the decoder and the worst mismatch samples as in the closing run on the 133 nets, the output resistance within 0.5 Ohm, and the 22 of the 30 INL samples and 2 of the 30 DNL samples that differ within 0.13 %. The runs summed over corners and samples, beside those of the closing run on the 133 nets:

| Bench | runs | every net, reduced (s) | 133 nets (s) |
|---|---|---|---|
| plan | 3 | 2997 | 801 |
| supply | 3 | 1108 | 393 |
| settle | 3 | 1088 | 347 |
| linearity | 33 | 731 | 531 |
| wake | 3 | 319 | 94 |
| rout | 3 | 205 | 89 |
| decoder_logic | 3 | 187 | 132 |
| decoder_timing | 3 | 72 | 55 |

### Earlier runs

A run of commit 13b03a8 under `taskset -c 0,1`, with the CACE run of the ladder on other cores, took 56 minutes, the ladder 3162 s: DRC 130 s, extraction and LVS 180 s each beside the benches, the spec rows 2877 s and the three faults 217 s. The own tests run two suites at a time (tests/run.tcl), which took the test stage from 174 s in the closing run of commit fdc00b9 to 132 s. The deleted guard ring fault builds the layouts in 17 s and runs the deck in about a second, beside the quartered switch's fault.

A run on commit 927a8ab, with other simulations on the machine's other six cores, took 67 minutes; the output resistance bench then moved to one DC sweep a selection and the configuration to itl2=15. A run on commit e9b2b0a, with the tap plan setting each state by alter and an operating point, was stopped in the plan at 17 s an operating point, and a run of commit d0a52fd, with each state by alterparam and reset, took 1567 s for the plan at tt and 1550 s at ss_hot, and in the project's CI the plan at ff_cold passed signoff's 30-minute run limit.
