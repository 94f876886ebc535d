# Primitives

COIRE builds its analog blocks from five SKY130 cells: a unit resistor, a tap switch, a guard ring, a matched pair and a dummy-ended row. Each cell is drawn by a Magic Tcl generator in layout/. The resistor and the switch place the kit's own device and add straps and wiring around it, the guard ring is drawn from plain layers, and the pair and the row place unit cells side by side. Every port is labelled on metal in the cell.

A generator takes a dict of parameters and merges it over its defaults. It stops with an error that names the parameter when a key is unknown, a value is out of range or off the 0.005 um grid, or the kit (`kit`, default sky130A) is not installed. The cell name carries the sizes, with `p` in place of the decimal point (unit_resistor_f4_l0p51).

`make layouts` builds the signed-off variants listed in design/primitives.tcl and writes one GDS for each under build/gds. The pictures below are made by `make images` (doc/render.py) from those layouts, built at commit be119dd. Unless a figure says otherwise, it comes from the primitives sign-off run (`signoff run signoff/primitives.toml`) at the same commit, on the extracted layouts. The eight-finger variants came at commit 0314900, and their figures are from that commit's `.ci/run` on a fresh clone and their pictures from `make images` on its layouts. The step attenuator's variants (the one-finger unit, its row and the 1 um switch) came at commit e692c8a, and their figures are from the `.ci/run` of commit 3bb4906 on a fresh clone and their pictures from `make images` on its layouts.

## Unit resistor

`coire::unit_resistor` places res_high_po_5p73 fingers (w 5.73 um) in parallel and straps their heads in met1. The unit is the resistance between the two straps.

| Port | Layer | Location |
|---|---|---|
| A | met1 | strap over the top heads |
| B | met1 | strap over the bottom heads |
| SUB | met1 | bottom side of the device's p+ ring |

| Parameter | Range | Default |
|---|---|---|
| fingers | 1 to 16 | 4 |
| length | 0.51 um to 20 um | 0.51 um |

The kit generator accepts a length of 0.5 um, but Magic's full rules flag it, because the body between the 0.08 um terminal overlaps is then under 0.35 um (P+ poly.1a). The unit therefore starts at 0.51 um.

The signed-off variant is unit_resistor_f4_l0p51. It has an area of 161.16 um², and the unit measures 21.77 Ohm at ff_cold, 25.41 Ohm at tt and 29.43 Ohm at ss_hot.

The tt figure agrees with a hand calculation from the kit's res_high_po model within 0.1 %. Each finger is a head of 345.8 Ohm/(w + 0.156 um) = 58.8 Ohm in series with a body of 325 Ohm x (l + 0.247 um)/w = 42.9 Ohm, so 101.7 Ohm, and four fingers in parallel give 25.4 Ohm. The heads carry more than half of the unit.

![unit_resistor_f4_l0p51](images/unit_resistor_f4_l0p51.png)

The ladder's unit since the settling study (sizing note, Choice with the extracted wiring) is a second signed-off variant, unit_resistor_f8_l0p51: eight fingers, 50.86 um by 6.33 um, 315.67 um². It measures 10.89 Ohm at ff_cold, 12.71 Ohm at tt and 14.71 Ohm at ss_hot, which is the four-finger hand calculation's 101.7 Ohm a finger over eight fingers, 12.7 Ohm at tt. Its row, unit_resistance_f8, allows 10 Ohm to 16.5 Ohm. The sizing's network model with the extracted wiring settles every legal step within its 4 ns target up to 17.7 Ohm at ss_hot, and the ceiling sits below the 16.8 Ohm that the unit reads there with one finger off its strap. The floor sits above the 9.7 Ohm of a ninth finger at ff_cold.

![unit_resistor_f8_l0p51](images/unit_resistor_f8_l0p51.png)

The step attenuator's unit (sizing note, Step attenuator) is unit_resistor_f1_l0p51: one finger, 7.39 um by 6.33 um, 45.28 um². It measures 87.09 Ohm at ff_cold, 101.64 Ohm at tt and 117.71 Ohm at ss_hot, which is the hand calculation's 101.7 Ohm a finger at tt. Its row, unit_resistance_f1, allows 60 Ohm to 135 Ohm.

We take the ceiling from the sizing's bandwidth model, with everything but the unit as sized. The model's figures here and under Tap switch are from the report of `tclsh sizing/attenuator.tcl` on the working tree of that change, which gives the figures of the sizing note, Step attenuator, unchanged, and the searches call the sizing's own procedures from a scratch script. The least bandwidth at ss_hot is 134.2 MHz at tap 28, a time constant of 1.186 ns. Of that, (1660.3 Ohm + 2893.5 Ohm) x 232.85 fF = 1.060 ns is the tap's Thevenin resistance and the switch into the output load, and 0.126 ns is the string's own capacitance. The 125 MHz target (the 100 MHz limit with its 25 % margin) needs 1.273 ns, 0.087 ns more. The Thevenin resistance grows by 14.0 Ohm for each Ohm of unit and the string's part in proportion to the unit, so the time constant grows by 14.0 x 232.85 fF + 0.126 ns/117.7 Ohm = 4.33 ps an Ohm. The target is reached 20.2 Ohm up, at 137.9 Ohm, which is also what a search on the model gives. The unit sits 13 % under the 135 Ohm ceiling at ss_hot.

- A unit drawn 1 um long reads 151.2 Ohm at ss_hot and fails the ceiling. A finger off its strap leaves the unit open.
- A unit of two fingers reads 43.54 Ohm at ff_cold and 58.85 Ohm at ss_hot, below the 60 Ohm floor at every corner. The floor is there for that error, because a lower unit leaves every step as it is and widens the bandwidth, so the attenuator's own rows would pass it. The unit sits 45 % above the floor at ff_cold.

The two-finger and the 1 um long units were built and run once with `signoff sim` from a scratch configuration on the working tree of that change, and the configuration was not kept.

![unit_resistor_f1_l0p51](images/unit_resistor_f1_l0p51.png)

## Tap switch

`coire::tap_switch` is an nfet_01v8 in two fingers around one shared drain. A met1 loop around the left source joins the two gate contacts, and the two sources meet in met2 across the middle of the device.

| Port | Layer | Location |
|---|---|---|
| D | met1 | shared drain |
| G | met1 | loop joining the two gate contacts |
| S | met2 | strap across both sources |
| B | met1 | bottom side of the device's p+ ring |

| Parameter | Range | Default |
|---|---|---|
| width | 0.84 um to 40 um | 4 um |
| length | 0.15 um to 0.25 um | 0.15 um |
| strips | metal1 or li | metal1 |

The width is the total of both fingers, so each finger is width/2. With `strips li` the drain and source strips are drawn in li alone, the drain reaches met1 only at the two ends of its strip and the D port is the lower landing, and the cell name ends in _li. That takes the coupling between drain and sources in the cell from 0.66 fF to 0.29 fF and the drain's wiring from 0.78 fF to 0.47 fF at 4 um (doc/cell_parasitics.csv), and it needs at least 2.4 um of width. It is a candidate of the settling study (sizing note, Candidates) and not yet signed off: it was clean in DRC and matched in LVS with `signoff run --only drc` and `--only lvs` on a scratch configuration at 2.4, 4 and 8 um. Below 0.26 um of length the kit generator contacts the left gate at the bottom and the right gate at the top. The gate loop depends on that placement, which is why the length stops at 0.25 um.

The signed-off variant is tap_switch_w4_l0p15, with an area of 10.055 um². The body is contacted on the bottom side of the ring only, so that switches can abut with a gate loop over the shared side.

![tap_switch_w4_l0p15](images/tap_switch_w4_l0p15.png)

The step attenuator's switch is tap_switch_w1_l0p15, two fingers of 0.5 um, 2.63 um by 2.60 um, 6.27 um². It reads 1197.6 Ohm at 0.25 V and 1717.4 Ohm at 0.5 V at tt, and 2211.5 Ohm and 3958.0 Ohm at ss_hot. Against the device table it is 5 % low at 0.25 V and 1.5 % high at 0.5 V at ss_hot, so the 0.5 V row has the smaller margin. The off drain reads 0.999 fF at ss_hot, only 0.29 fF above the device's 0.706 fF, because the source bar crosses a shorter drain (0.19 fF of coupling between drain and sources in the cell, against 0.66 fF at 4 um). The sizing allows 0.9 fF of wiring a drain at every width, so it errs high on this switch.

Its rows allow 2600 Ohm at 0.25 V, 4300 Ohm at 0.5 V and 3.4 fF. Both come from the sizing's bandwidth model at ss_hot, with one figure moved and everything else as sized.

- On-resistance. We scale the switch's resistance at every voltage by one factor. At tap 16 the least bandwidth is 135.1 MHz (1.178 ns), of which 3261.8 Ohm x 232.85 fF = 0.760 ns is the switch, so 125 MHz is reached at a factor of 1 + 0.095 ns/0.760 ns = 1.125. At tap 28 the same sum gives 1.130, so tap 16 sets the factor, as a search on the model confirms (1.1248). On the device table's 2324.8 Ohm at 0.25 V and 3898.1 Ohm at 0.5 V that is 2615 Ohm and 4385 Ohm, and the rows sit below them. The cell meets them by 15 % and 8 % at ss_hot. A switch of half the width reads about twice the resistance and fails both.
- Drain capacitance. The model counts each drain once on the output and the two sources of each switch as twice the device's drain at its tap. One fF more on the device adds 8 x (1660.3 Ohm + 2893.5 Ohm) = 36.4 kOhm at tap 28, and 2 x 5.97 kOhm at the eight taps (the resistance each shares with tap 28), 48.4 kOhm in all. The 0.087 ns that is left gives 1.80 fF, so 2.51 fF on the device and 3.41 fF with the 0.9 fF of wiring (3.40 fF by search). Taking every rise as the device's errs low, and with the wiring alone rising the model would bear 4.0 fF. The 4 um switch in its place (3.67 fF at ss_hot) fails the ceiling. A switch turned round with its two sources on the bus reads 1.63 fF at ss_hot and passes, which the model bears.

The turned switch was run once with `signoff sim` from a scratch configuration on the working tree of that change, and the configuration was not kept. The bench's 1 uA drops at most 4 mV across the channel (3958 Ohm at ss_hot and 0.5 V), under 1 % of the level and of the overdrive, as in the device table, which uses the same current.

![tap_switch_w1_l0p15](images/tap_switch_w1_l0p15.png)

## Guard ring

`coire::guard_ring` draws a closed p+ tap ring, contacted up to met1, around an inner area. With deep n-well the inner area is an isolated p-well. It is closed by an n-well ring 1.43 um wide, which carries an n+ tap and overlaps the deep n-well edge by 1.03 um inside and 0.4 um outside. The p+ ring then sits on the substrate 0.5 um outside the n-well ring, so it encloses the whole deep n-well. Without deep n-well the p+ ring is placed directly around the inner area.

| Port | Layer | Location |
|---|---|---|
| RING | met1 | bottom side of the p+ ring |
| NWELL | met1 | bottom side of the n ring (deep n-well only) |

The RING label is the one the block-level guard ring rule looks for.

| Parameter | Range | Default |
|---|---|---|
| inner_width | 3 um to 1000 um | 20 um |
| inner_height | 3 um to 1000 um | 20 um |
| width | 0.41 um to 5 um | 0.6 um |
| deep_nwell | 0 or 1 | 1 |

Here `width` is the width of the p+ ring.

The signed-off variant is guard_ring_20x20_w0p6_dnw, with an area of 640.6 um².

![guard_ring_20x20_w0p6_dnw](images/guard_ring_20x20_w0p6_dnw.png)

## Dummy-ended row

`coire::dummy_row` abuts N unit cells at the shared side of their rings, with D dummies at each end. Every terminal of a dummy is tied to the body, and a met1 strip over the bottom side of the rings joins the body contacts of all units. The units are not wired to each other, so the block decides how they connect.

With `series 1` the row is a string of resistor units (up to 128, at most one dummy at each end) for the ladder. Each unit is turned by 90 degrees, so that its heads face its neighbours, and every junction, the two beside the dummies included, is the same met2 bridge with a via1 column on each head (ports J0 to JN). Each dummy is shorted onto the junction beside it, and li, mcon and met1 along the long sides of the rings carry the body (SUB). This variant is signed off inside the ladder, not alone.

| Parameter | Range | Default |
|---|---|---|
| unit | unit_resistor or tap_switch | unit_resistor |
| unit_parameters | a dict for the unit's generator | its defaults |
| count | 1 to 64 | 8 |
| dummies | 0 to 4 | 1 |

| Port | Layer | Location |
|---|---|---|
| A<k>, B<k> (resistors) | met1 | straps of unit k |
| D<k>, G<k> (switches) | met1 | drain strip and gate loop of unit k |
| S<k> (switches) | met2 | source bar of unit k |
| SUB (resistors) or B (switches) | met1 | strip over the bottom side of the rings |

The signed-off variant is row_res_f4_l0p51_n8_d1, eight unit resistors with one dummy at each end, with an area of 1588.1 um².

![row_res_f4_l0p51_n8_d1](images/row_res_f4_l0p51_n8_d1.png)

row_res_f8_l0p51_n8_d1, the same row of eight-finger units, 503.83 um by 6.33 um (3133.1 um²), holds the mismatch row of the ladder's unit.

row_res_f1_l0p51_n8_d1, the row of one-finger units, 69.13 um by 6.33 um (429.3 um²), holds the mismatch row of the attenuator's unit.

![row_res_f1_l0p51_n8_d1](images/row_res_f1_l0p51_n8_d1.png)

## Matched pair

`coire::matched_pair` places 2 x count units in ABBA order (A B B A A B B A and so on) with one dummy at each end. Device 1 is the A units in parallel and device 2 the B units. For resistors, four met2 buses run over the straps, two over each end, and each unit has a via array to the bus of its own device. For switches, met3 buses above the row carry the drains and gates and two below it the sources, and each unit reaches them through met2 stubs. A pair of switches needs a unit width of at least 2.36 um, so that the drain via at the top of the strip clears the source bar.

| Parameter | Range | Default |
|---|---|---|
| unit | unit_resistor or tap_switch | unit_resistor |
| unit_parameters | a dict for the unit's generator | its defaults |
| count | 1 to 8 units a device | 2 |

| Port | Layer | Location |
|---|---|---|
| A1, B1, A2, B2 (resistors) | met2 | buses over the two ends of devices 1 and 2 |
| D1, G1, D2, G2 (switches) | met3 | buses above the row |
| S1, S2 (switches) | met3 | buses below the row |
| SUB (resistors) or B (switches) | met1 | strip over the bottom side of the rings |

The signed-off variant is pair_res_f4_l0p51_c2, with an area of 953.9 um².

![pair_res_f4_l0p51_c2](images/pair_res_f4_l0p51_c2.png)

The switch arrays are not signed off in this release. A pair of 4 um and 2.36 um switches and a row of four 4 um switches were run once through DRC and LVS with the sign-off command from a scratch configuration, and passed.

## Characterisation

Our own rows in the primitives configuration measure the signed-off cells at every locked corner. The limits are the ones the sizings of the ladder and of the step attenuator need.

| Row | tt | ss_hot | ff_cold | Limit | Unit |
|---|---|---|---|---|---|
| unit_resistance | 25.41 | 29.43 | 21.77 | 20 to 40 | Ohm |
| switch_ron_025 (drain and source at 0.25 V) | 239.4 | 419.8 | 150.0 | at most 600 | Ohm |
| switch_ron_050 (drain and source at 0.5 V) | 338.2 | 707.8 | 187.5 | at most 1000 | Ohm |
| switch_drain_capacitance (off, 0.25 V) | 3.374 | 3.675 | 3.114 | at most 4.0 | fF |
| unit_mismatch (sigma of units 4 and 5 of the row) | 1.062 | | | at most 1.55 | % |
| pair_mismatch (sigma of RA/RB - 1) | 0.885 | | | at most 1.1 | % |
| unit_resistance_f8 (eight-finger unit) | 12.71 | 14.71 | 10.89 | 10 to 16.5 | Ohm |
| unit_mismatch_f8 (sigma of units 4 and 5 of the eight-finger row) | 0.826 | | | at most 1.55 | % |
| unit_resistance_f1 (one-finger unit) | 101.64 | 117.71 | 87.09 | 60 to 135 | Ohm |
| switch_ron_025_w1 (1 um switch at 0.25 V) | 1197.6 | 2211.5 | 752.4 | at most 2600 | Ohm |
| switch_ron_050_w1 (1 um switch at 0.5 V) | 1717.4 | 3958.0 | 945.2 | at most 4300 | Ohm |
| switch_drain_capacitance_w1 (1 um switch, off, 0.25 V) | 0.927 | 0.999 | 0.860 | at most 3.4 | fF |
| unit_mismatch_f1 (sigma of units 4 and 5 of the one-finger row) | 2.266 | | | at most 5.2 | % |

- The on-resistance is read from 1 uA forced through the channel, with the gate at the corner's supply and the body at 0 V. At 0.5 V (tap 128) the switch alone drives the bus, and the 1 kOhm ceiling keeps the worst legal step of the first sizing pass (3.4 ns at about 0.8 kOhm) inside 5 ns. A quartered switch reads about 3.7 kOhm there.
- The drain capacitance is 0.92 fF/um at ss_hot, above the 0.6 fF/um to 0.8 fF/um of the first sizing pass. About 0.78 fF of it is extracted wiring, most of that the source bar crossing the drain in met2. The sizing must read the measured figure.
- The mismatch rows are the sigma of 30 samples with fixed seeds at tt. The kit's mismatch terms give 1.60 % a finger (head 2.63 %, body 1.21 %), 0.80 % a four-finger unit, 1.13 % for the difference of two units and 0.80 % for the pair ratio. The unit ceiling of 1.1 % (1.55 % for a difference) holds the mid-string INL sigma, 11.3 times the unit sigma in LSB, to a quarter of 0.5 LSB.
- The eight-finger unit has half the four-finger unit's variance by the same terms: 0.57 % a unit and 0.80 % for the difference of two units, against 0.826 % over the 30 samples. Its ceiling is the four-finger unit's, because the INL sigma is 11.3 times the unit sigma whatever the unit.
- The one-finger unit has 1.60 % by the kit's terms and 2.27 % for the difference of two units, against 2.266 % over the 30 samples. Its ceiling comes from the attenuator's step error over 30 samples. With the sizing's draws (200 sets of 30 samples, seed 1) the 95 % point of the worst step error reaches the 0.25 dB limit at a unit sigma of 3.74 %, against 0.159 dB at the 1.60 % sized. The difference of two units has sqrt(2) times that, 5.29 %, and the row allows 5.2 %.
- By hand, at 3.74 % the sizing's step sigmas grow by 3.74/1.604 = 2.33, to 0.0476 dB for step 5 to 6 and 0.0550 dB for step 6 to 7. Their nominal errors of +0.098 dB and -0.077 dB leave 3.19 and 3.14 sigma to 0.25 dB, one-sided tails of 0.070 % and 0.084 %, and the other steps add little. One of 30 samples then crosses with odds of 4.6 %, near the 5 % that the 95 % point allows.

The device table doc/device_table.csv is written by `make characterise` (sizing/characterise.tcl), and its first line names the commit that made it. It holds the on-resistance of the switch device at total widths of 1, 2, 4 and 8 um and at 0.25, 0.4 and 0.5 V, its drain capacitance off, the unit resistor at 1 to 6, 8, 10 and 12 fingers and 0.51 um to 2 um, and fingers of res_high_po_2p85 for the settling study, at the three corners and the ss_cold crossing (ss, 1.62 V, -40 C, high resistors and capacitors). It is simulated from the kit's device models with the drawn geometry of a two-finger device, not from the layouts, so its on-resistance of the 4 um switch reads about 15 % above the extracted cell (276 Ohm against 239 Ohm at tt and 0.25 V). The on-resistance per micron of width is not constant: at tt and 0.25 V it is 1384, 1168, 1104 and 1065 Ohm um for 1, 2, 4 and 8 um, because the widths fall in different model bins.

Each kind of figure in the table is compared with a hand calculation in tests/characterisation_test.tcl, which `make test` runs:

| Figure | Hand calculation | Agreement |
|---|---|---|
| resistance | head and body terms of the kit's res_high_po model at the corner | within 0.001 % |
| on-resistance | square law with the bin's mobility and threshold, series and diffusion resistance | +4.1 % to +9.2 % |
| drain capacitance | junction area and sidewalls of the shared drain, and the gate overlap | -0.8 % to +3.5 % |

## Sign-off

| Cell | DRC | LVS | Extraction |
|---|---|---|---|
| unit_resistor_f4_l0p51 | clean | pass | pass |
| tap_switch_w4_l0p15 | clean | pass | pass |
| guard_ring_20x20_w0p6_dnw | clean | open | pass |
| pair_res_f4_l0p51_c2 | clean | pass | pass |
| row_res_f4_l0p51_n8_d1 | clean | pass | pass |
| unit_resistor_f8_l0p51 | clean | pass | pass |
| row_res_f8_l0p51_n8_d1 | clean | pass | pass |
| unit_resistor_f1_l0p51 | clean | pass | pass |
| tap_switch_w1_l0p15 | clean | pass | pass |
| row_res_f1_l0p51_n8_d1 | clean | pass | pass |

The verdict of the run is SIGNOFF OPEN, for the one open item below.

The guard ring holds no device, and the sign-off command refuses to compare a schematic without one. Its LVS item is therefore left open with a `tool:` reason. In its place, rules/ring_cell.py checks that the rings are closed, that the labels sit on the right nets and that the p+ ring encloses the whole deep n-well. The checks that a block's ring needs too (reading the GDS, the RING label, the closed p+ tap, its contacts and the deep n-well inside its hole) come from the block guard ring deck, rules/guard_ring.py, so the two cannot disagree.
