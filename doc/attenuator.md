# Step attenuator

The attenuator is one tapped string of 112 unit resistors between INP and INN. The output pair is taken k units in from each end through nfet_01v8 tap switches, so the differential gain of a state is 1 - k/56, the output keeps the input common mode and the string carries no current while both inputs sit at it. A 3-bit state A2 to A0 selects one of eight gains from 0 dB to -21 dB in 3 dB steps. The steps come from the ratio 7/5 for the square root of 2 on a half string of 56 units (sizing note, Step attenuator). This note covers the schematic and its sign-off. The layout and the rows on its extracted netlist come next.

## Schematic

`make attenuator-schematic` (xschem/attenuator_schematic.tcl) writes xschem/attenuator.sch, xschem/state_decoder.sch and their symbols from the sizes file design/attenuator.tcl. It holds:

- 112 units of one res_high_po_5p73 finger, l = 0.51 um, bodies on VSSA. The node u units from INP is the net Tu (T1 to T111), which a testbench can probe as `v(xdut.t28)`.
- 16 tap switches, nfet_01v8 of 1 um in two fingers with l = 0.15 um, their shared drains on the output and bodies on VSSA. State s closes MPs from node k to OUTP and MNs from node 112 - k to OUTN.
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

From `signoff run signoff/attenuator.toml` at commit COMMIT. Every row's schematic item passes. The rows themselves stay open in signoff/pending, because they hold the extracted netlist and the layout is not drawn yet.

| Row | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| step_error (dB) | 0.0981 | 0.0981 | 0.0981 | 0.25 |
| step_error_mismatch (dB), worst of 30 | 0.1486, sample 1 | | | 0.25 |
| bandwidth (MHz) | 282.1, state 2 | 197.5, state 2 | 371.5, state 2 | at least 100 |
| state_decode_errors | 0 | 0 | 0 | 0 |
| large_signal_error (dB), printed | 0.00000 | 0.00001 | 0.00000 | 0.25 ref. |
| large_signal_error_100mhz (dB), printed | 0.0192, state 0 | 0.0905, state 0 | 0.0044, state 0 | 0.25 ref. |

The 30 mismatch samples give a worst step error of 0.113 dB on average and 0.149 dB at most, against 0.142 dB and 0.159 dB (95 % point) that the sizing drew for sets of 30 samples.

| State | Gain at tt | ss_hot | ff_cold | Bandwidth at tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| 0 | -0.0760 dB | -0.0657 dB | -0.0886 dB | 625.7 MHz | 357.0 MHz | 955.8 MHz |
| 1 | -2.9986 dB | -2.9883 dB | -3.0112 dB | 313.7 MHz | 215.3 MHz | 418.1 MHz |
| 2 | -6.0966 dB | -6.0864 dB | -6.1092 dB | 282.1 MHz | 197.5 MHz | 371.5 MHz |
| 3 | -9.0192 dB | -9.0089 dB | -9.0318 dB | 296.3 MHz | 205.5 MHz | 392.7 MHz |
| 4 | -12.117 dB | -12.107 dB | -12.130 dB | 329.4 MHz | 223.6 MHz | 443.1 MHz |
| 5 | -15.040 dB | -15.029 dB | -15.052 dB | 368.7 MHz | 244.0 MHz | 504.9 MHz |
| 6 | -18.138 dB | -18.128 dB | -18.150 dB | 413.1 MHz | 266.0 MHz | 577.3 MHz |
| 7 | -21.060 dB | -21.050 dB | -21.073 dB | 453.6 MHz | 284.9 MHz | 646.1 MHz |

The narrowest state is the -6 dB tap, where the Thevenin resistance of the string is largest, 28 x 28 / 56 = 14 units in the differential half circuit, whose middle is at ground. At the -21 dB taps it is 51 x 5 / 56 = 4.6 units, and at state 0 the switch alone sets the pole.

The full-scale input moves the gain by less than 0.0001 dB at 1 MHz, where catt's 800 kOhm dwarfs the switch. At 100 MHz the switch's on-resistance is part of the output pole, and the state-0 switch, which passes INP itself from 0 V to 0.5 V, moves the gain by 0.09 dB at ss_hot.

### Against hand calculations

- Gain of state 2. The string gives (56 - 28)/56 = 0.5, or -6.0206 dB. The rsource of each input with the string's 112 x 101.64 Ohm at tt (the one-finger unit's row) divides by 11384/11484, -0.0760 dB, so -6.0966 dB, which is the bench's figure to the last digit. State 0 reads the divider alone, -0.0760 dB.
- Bandwidth of state 0 from a single pole. OUTP is taken at INP through the switch, and INP sees rsource against 56 units to the string's middle, 49.6 Ohm. With the switch's 1197.6 Ohm at 0.25 V and tt and eight drains of 0.927 fF (the 1 um switch's rows) on catt's 200 fF, the pole is 1/(2 pi x 1247 Ohm x 207.4 fF) = 615 MHz, against 625.7 MHz on the bench. The rows' drain capacitance holds the extracted wiring, which the schematic does not carry.

### Sizing against the schematic

`make compare-bandwidth-schematic` (sizing/compare_bandwidth.tcl) runs the bandwidth bench on the schematic at ss_hot and holds the sizing's model to it. The bench holds the switches at the common mode, so the model is read there, and without its wiring allowances, which the schematic does not carry.

| State | Bench | Sizing without wiring | Sizing with wiring | Difference |
|---|---|---|---|---|
| 0 | 357.0 MHz | 324.1 MHz | 286.0 MHz | -9.2 % |
| 1 | 215.3 MHz | 189.8 MHz | 165.7 MHz | -11.8 % |
| 2 | 197.5 MHz | 173.8 MHz | 151.0 MHz | -12.0 % |
| 3 | 205.5 MHz | 181.0 MHz | 156.8 MHz | -11.9 % |
| 4 | 223.6 MHz | 197.4 MHz | 171.0 MHz | -11.7 % |
| 5 | 244.0 MHz | 216.5 MHz | 187.6 MHz | -11.3 % |
| 6 | 266.0 MHz | 237.6 MHz | 206.3 MHz | -10.7 % |
| 7 | 284.9 MHz | 256.4 MHz | 223.3 MHz | -10.0 % |

The least bandwidth lies 12.0 % under the bench, within the 20 % asked. The model's first-moment time constant is an upper bound on the delay of an RC tree, so it errs low at every state. The sizing's own figure, 134.2 MHz, reads the switch at the top of the swing with the wiring allowances.

## CACE datasheet

CACE_SECTION

## Not done yet

- The layout of the attenuator and of its state decoder, and every row on the extracted netlist, with the block's guard ring and its fault.
- The crossings that the sign-off corners leave out.
- CACE on the extracted attenuator.
