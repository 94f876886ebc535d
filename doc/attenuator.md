# Step attenuator

The attenuator is one tapped string of 112 unit resistors between INP and INN. The output pair is taken k units in from each end through nfet_01v8 tap switches, so the differential gain of a state is 1 - k/56, the output keeps the input common mode and the string carries no current while both inputs sit at it. A 3-bit state A2 to A0 selects one of eight gains from 0 dB to -21 dB in 3 dB steps. The steps come from the ratio 7/5 for the square root of 2 on a half string of 56 units (sizing note, Step attenuator). This note covers the schematic and its sign-off. The layout and the rows on its extracted netlist come next.

## Schematic

`make attenuator-schematic` (xschem/attenuator_schematic.tcl) writes xschem/attenuator.sch, xschem/state_decoder.sch and their symbols from the sizes file design/attenuator.tcl. It holds:

- 112 units of one res_high_po_5p73 finger, l = 0.51 um, bodies on VSSA. The node u units from INP is the net Tu (T1 to T111), which a testbench can probe as `v(xdut.t28)`.
- 16 tap switches, nfet_01v8 of 1 um in two fingers with l = 0.15 um, their shared drains on the output and bodies on VSSA. In state s, switch MP<s> joins node k to OUTP and MN<s> joins node 112 - k to OUTN.
- The state decoder, from the tap decoder's gate cells.

| State | A2 A1 A0 | k (units from each end) | OUTP node | OUTN node | Gain of the string |
|---|---|---|---|---|---|
| 0 | 000 | 0 | INP | INN | 0.000 dB |
| 1 | 001 | 16 | T16 | T96 | -2.923 dB |
| 2 | 010 | 28 | T28 | T84 | -6.021 dB |
| 3 | 011 | 36 | T36 | T76 | -8.943 dB |
| 4 | 100 | 42 | T42 | T70 | -12.041 dB |
| 5 | 101 | 46 | T46 | T66 | -14.964 dB |
| 6 | 110 | 49 | T49 | T63 | -18.062 dB |
| 7 | 111 | 51 | T51 | T61 | -20.984 dB |

Even states halve the string exactly, and odd states take 5/7 of the state before, so the steps alternate between 2.923 dB and 3.098 dB and the largest step error is 0.098 dB.

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | differential input, common mode 0.25 V |
| OUTP, OUTN | output | attenuated output |
| A2, A1, A0 | input | state, 0 for 0 dB and 7 for -21 dB |
| VDDD, VSSD | supply | decoder |
| VDDA | supply | deep n-well bias, not connected in the schematic |
| VSSA | ground | bodies of the units and the tap switches |

## State decoder

The decoder turns A2 to A0 into the one-hot drives S0 to S7. The complement of each input comes from the tap decoder's input inverter (dec_inv_in), and each output is a three-input NAND (dec_nand3) and the output driver (dec_inv_out), so the cell holds 19 gates and 70 transistors. Exactly one output is high in every state, so the outputs never float and two taps are never shorted through an output. The state is set between conversions, so the decoder has no timing row.

## Primitives

The unit and the switch are signed-off variants of their own, unit_resistor_f1_l0p51 and tap_switch_w1_l0p15, with the one-finger dummy-ended row row_res_f1_l0p51_n8_d1 for the unit's mismatch. Their rows take the ceilings from the sizing's bandwidth model (primitives note, Unit resistor and Tap switch).

## Benches

`make attenuator-benches` (bench/attenuator_benches.tcl) writes the testbenches. Each input is driven through rsource by half of the differential signal about vcm, and each output carries catt. The state is set by alterparam and reset, so one run holds one mismatch sample over all eight states. The figures come from bench/figures.tcl.

| Bench | Figures | What is run |
|---|---|---|
| attenuator_gain | step_error_db | every state at 1 MHz, 1 V ac differential at the sources. step_error_db is the largest \|gain(k) - gain(k+1) - 3 dB\| over the seven steps |
| attenuator_bandwidth | bandwidth_mhz | an AC sweep of every state from 1 MHz to 10 GHz at 40 points a decade. A state's -3 dB frequency is taken against its own gain at 1 MHz and interpolated in dB against log frequency. bandwidth_mhz is the least over the states |
| attenuator_large_signal | large_signal_error_db, large_signal_error_100mhz_db | every state at 1 MHz and 100 MHz with 0.5 V peak differential (full scale) and with 0.05 V peak, two periods from the operating point at 400 points a period. The fundamental of output and source is taken over the second period, and the figure is the largest \|gain at full scale - gain at 0.05 V\| over the states |
| state_logic | state_decode_errors | the eight states held 2 ns each, inputs ramping in 100 ps, each output loaded by two 1 um switch gates with their channels at vcm and 2 fF. An error is the state's own output not above 0.9 VDDD or another output not below 0.1 VDDD |

The gain is taken against the sources. The rsource of each input divides every state alike against the string's 11.4 kOhm, so the steps do not see it.

## Figures on the schematic

From the attenuator stage of `.ci/run` on a fresh clone of commit 3bb4906 (`signoff run signoff/attenuator.toml`, 8 cores). Every row's schematic item passes. The rows themselves stay open in signoff/pending, because they hold the extracted netlist and the layout is not drawn yet.

| Row | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| step_error (dB) | 0.0981 | 0.0981 | 0.0981 | 0.25 |
| step_error_mismatch (dB), worst of 30 | 0.1486, sample 1 | | | 0.25 |
| bandwidth (MHz) | 262.7, state 2 | 187.0, state 2 | 340.0, state 2 | at least 100 |
| state_decode_errors | 0 | 0 | 0 | 0 |
| large_signal_error (dB), printed | 0.00000 | 0.00001 | 0.00000 | 0.25 ref. |
| large_signal_error_100mhz (dB), printed | 0.0209, state 0 | 0.0931, state 0 | 0.0052, state 0 | 0.25 ref. |

The schematic is simulated on the netlist of `make netlists`, xschem's simulation form, which gives every transistor its diffusion areas and resistances. The LVS form, which `make netlists` wrote before, leaves them out. On it the switches carried almost no junction capacitance and the bandwidth read 5 % to 9 % high (282.1 MHz at tt, 197.5 MHz at ss_hot and 371.5 MHz at ff_cold, from `signoff sim` on the working tree of this change), and CACE, which netlists the schematic itself, read lower than the sign-off. Netgen's sky130A setup drops those properties, so LVS is the same on either form.

The 30 mismatch samples give a worst step error of 0.113 dB on average and 0.149 dB at most, against 0.142 dB and 0.159 dB (95 % point) that the sizing drew for sets of 30 samples.

| State | Gain at tt | ss_hot | ff_cold | Bandwidth at tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| 0 | -0.0760 dB | -0.0657 dB | -0.0886 dB | 540.4 MHz | 326.0 MHz | 774.0 MHz |
| 1 | -2.9986 dB | -2.9883 dB | -3.0112 dB | 290.1 MHz | 203.1 MHz | 378.8 MHz |
| 2 | -6.0966 dB | -6.0864 dB | -6.1092 dB | 262.7 MHz | 187.0 MHz | 340.0 MHz |
| 3 | -9.0192 dB | -9.0089 dB | -9.0318 dB | 275.0 MHz | 194.2 MHz | 357.8 MHz |
| 4 | -12.117 dB | -12.107 dB | -12.130 dB | 303.5 MHz | 210.4 MHz | 399.2 MHz |
| 5 | -15.040 dB | -15.029 dB | -15.052 dB | 336.9 MHz | 228.6 MHz | 448.9 MHz |
| 6 | -18.138 dB | -18.128 dB | -18.150 dB | 373.9 MHz | 247.9 MHz | 505.7 MHz |
| 7 | -21.060 dB | -21.050 dB | -21.073 dB | 406.9 MHz | 264.5 MHz | 558.1 MHz |

The narrowest state is the -6 dB tap, where the Thevenin resistance of the string is largest, 28 x 28 / 56 = 14 units in the differential half circuit, whose middle is at ground. At the -21 dB taps it is 51 x 5 / 56 = 4.6 units, and at state 0 the switch alone sets the pole.

The full-scale input moves the gain by less than 0.0001 dB at 1 MHz, where catt's 800 kOhm dwarfs the switch. At 100 MHz the switch's on-resistance is part of the output pole, and the state-0 switch, which passes INP itself from 0 V to 0.5 V, moves the gain by 0.09 dB at ss_hot.

### Against hand calculations

- Gain of state 2. The string gives (56 - 28)/56 = 0.5, or -6.0206 dB. The rsource of each input with the string's 112 x 101.64 Ohm at tt (the one-finger unit's row) divides by 11384/11484, -0.0760 dB, so -6.0966 dB, which is the bench's figure to the last digit. State 0 reads the divider alone, -0.0760 dB.
- Bandwidth of state 0 from a single pole. OUTP is taken at INP through the switch, and INP sees rsource against 56 units to the string's middle, 49.6 Ohm. The switch's own benches on its schematic read 1384.3 Ohm at 0.25 V and 0.638 fF of drain at tt (`signoff sim signoff/primitives.toml switch_ron_w1 switch_cd_w1 --schematic --corner tt`). With eight drains on catt's 200 fF the pole is 1/(2 pi x 1433.9 Ohm x 205.1 fF) = 541.2 MHz, against 540.4 MHz on the bench. The extracted switch reads 1197.6 Ohm and 0.927 fF (primitives note, Tap switch), so the layout will move this state.

### Sizing against the schematic

`make compare-bandwidth-schematic` (sizing/compare_bandwidth.tcl) runs the bandwidth bench on the schematic at ss_hot and holds the sizing's model to it. The bench holds the switches at the common mode, so the model is read there, and without its wiring allowances, which the schematic does not carry.

| State | Bench | Sizing without wiring | Sizing with wiring | Difference |
|---|---|---|---|---|
| 0 | 326.0 MHz | 324.1 MHz | 286.0 MHz | -0.6 % |
| 1 | 203.1 MHz | 189.8 MHz | 165.7 MHz | -6.5 % |
| 2 | 187.0 MHz | 173.8 MHz | 151.0 MHz | -7.1 % |
| 3 | 194.2 MHz | 181.0 MHz | 156.8 MHz | -6.8 % |
| 4 | 210.4 MHz | 197.4 MHz | 171.0 MHz | -6.2 % |
| 5 | 228.6 MHz | 216.5 MHz | 187.6 MHz | -5.3 % |
| 6 | 247.9 MHz | 237.6 MHz | 206.3 MHz | -4.2 % |
| 7 | 264.5 MHz | 256.4 MHz | 223.3 MHz | -3.0 % |

The least bandwidth lies 7.1 % under the bench, within the 20 % asked. The model's first-moment time constant is an upper bound on the delay of an RC tree, so it errs low at every state. The sizing's own figure, 134.2 MHz, reads the switch at the top of the swing with the wiring allowances.

## CACE datasheet

`make cace-attenuator-schematic` drives the gain and bandwidth benches through CACE (cace/attenuator.yaml) over VDD 1.62, 1.8 and 1.98 V, -40, 27 and 125 C and the tt, ss and ff corners, where ss takes high resistors and capacitors and ff low ones as in the sign-off corners, and the gain over the 30 mismatch samples at each corner at 1.8 V and 27 C. cace/templates.tcl writes its templates from the benches, and the figures come from bench/figures.tcl. The table is from RUN_2026-12-22_22-55-39, `make cace-attenuator-schematic CACE_JOBS=3` at commit 3bb4906, 144 runs in 59 s, all of them passing.

| Figure | Conditions | Worst | Where | Limit | Status |
|---|---|---|---|---|---|
| step error | 27 | 0.098 dB | every condition | at most 0.25 dB | pass |
| step error with mismatch | 90 | 0.149 dB | seed 1 (0.1486 dB at tt, 0.1484 dB at ss, 0.1491 dB at ff) | at most 0.25 dB | pass |
| bandwidth | 27 | 187.0 MHz, state 2 | ss, 1.62 V, 125 C | at least 100 MHz | pass |

The bandwidth at the sign-off corners is the sign-off's to the last digit. The median of the least bandwidth over the conditions is 260.7 MHz. `make cace-attenuator-plots` draws the plots below from the same run (cace/plots.py).

![Gain against frequency for the eight states](images/attenuator_gain_frequency.png)

![Step errors of the 30 mismatch samples at each corner](images/attenuator_step_error_mismatch.png)

![Least bandwidth against temperature](images/attenuator_bandwidth_temperature.png)

## CI time

The attenuator's stage of `.ci/run` runs every row at the three corners and the gain bench over 30 samples. It took 38 s on 8 cores at commit 3bb4906 and 55 s on two cores (taskset -c 0,1, nothing else on the machine) at commit e829c09, against the 12 minutes that the plan gives it on two cores. The two-core run took 1951 s whole.

## Not done yet

- The layout of the attenuator and of its state decoder, and every row on the extracted netlist, with the block's guard ring and its fault.
- The crossings that the sign-off corners leave out.
- CACE on the extracted attenuator.
