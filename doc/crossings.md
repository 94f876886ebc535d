# Crossings

The three sign-off corners pair slow transistors with high resistors and capacitors, a low supply and 125 C, and fast ones with the reverse. The crossings below are the combinations that those corners leave out. Each is a [[corner]] of signoff/ladder_crossings.toml, which includes signoff/ladder.toml, and `make crossings-ladder` runs them on the extracted ladder with `signoff sim`, outside CI. The kit's resistor and capacitor corners move together (res and cap both low or both high), and signoff sets them apart from the transistor corner, so every crossing is a plain corner of its own. Where only the passives are crossed, the crossing keeps the supply and temperature of the sign-off corner of its transistors.

| Crossing | Transistors | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot | ff | 1.62 V | 125 C | low |
| ss_rc_low | ss | 1.62 V | 125 C | low |
| ff_rc_high | ff | 1.98 V | -40 C | high |

## Reference ladder

The shortest benches of the ladder (linearity, output resistance, wake-up and decoder timing, each about a minute a run on the extracted netlist) and the settle bench ran at each crossing; the tap plan, supply and decoder logic benches did not. The figures below are of the eight-finger ladder, from `make crossings-ladder` on the layout and benches of commit 0314900 (build/crossings/ladder/spec/values.csv). The worst of the sign-off corners is from `signoff run signoff/ladder.toml` on the same tree, and the first layout's figures follow in the next section. In both sections the settle figures are taken with ideal 100 ps ramps that switch together at the pins, and the current is the current drawn from VREFP alone. The decoders' draw from VDDD comes on top of it and is not in the figures (ladder note, Decoder and Figures).

| Row | ss_cold | ff_hot | ss_rc_low | ff_rc_high | Worst at the sign-off corners | Limit |
|---|---|---|---|---|---|---|
| inl (LSB) | 0.0040 | **0.0060** | 0.0057 | 0.0040 | 0.0055 at ss_hot | 0.5 |
| dnl (LSB) | 0.0040 | 0.0051 | 0.0051 | 0.0040 | 0.0051 at ff_cold | 0.5 |
| current from VREFP (mA) | 0.254 | 0.313 | 0.314 | 0.253 | 0.323 at ff_cold | 1.5 |
| settle (ns) | 3.76 | 2.90 | 3.40 | 3.16 | 3.93 at ss_hot | 5 |
| rout_064 (Ohm) | 882.5 | 840.5 | 940.0 | 765.5 | 1050.5 at ss_hot | 1387 |
| rout_096 (Ohm) | 834.0 | 794.0 | 930.5 | 648.5 | 1014.0 at ss_hot | 1367 |
| rout_128 (Ohm) | 651.5 | 595.5 | 811.5 | 292.0 | 811.5 at ss_hot | 1105 |
| wake, printed only (ns) | 7.52 | 5.70 | 6.29 | 6.79 | 8.08 at ss_hot | 5, for reference |
| decoder_delay_ns (ns) | **0.515** | 0.371 | 0.473 | 0.280 | 0.473 at ss_hot | 0.5 |

Two crossings give the worst figure of a row (in bold), and the ladder's configuration now holds each of those rows there, so that CI runs them (signoff/ladder.benches.toml, Crossings that are the worst of a row). A crossing that moves only the supply and temperature of a sign-off corner is that corner's models at the crossing's conditions, so each row takes the corner of its transistors and signoff's `at`:

| Row of the configuration | Figure | Corner and conditions | Crossing | Figure there |
|---|---|---|---|---|
| inl_ff_hot | linearity.inl_lsb | ff_cold at 125 C and 1.62 V | ff_hot | 0.0060 LSB, met |
| decoder_delay_ss_cold | decoder_timing.decoder_delay_ns | ss_hot at -40 C | ss_cold | 0.5154 ns, missed by 15 ps, listed in signoff/pending |

A trial configuration with the second row alone read 0.5154 ns, the figure of the crossing's own corner to the digit.

- The decoder is unchanged, and it is still slowest at ss_cold, 0.515 ns against 0.473 ns at ss_hot, 15 ps past its own 0.5 ns row. At 1.62 V and -40 C the slow transistors' threshold rises further than their mobility gains. The row is the decoder's share of the settle row's 5 ns, and the settle bench, which holds the decoder's delay, reads 3.76 ns there. The decoder was not resized in this work, so the row stays listed in signoff/pending with its figure.
- The INL is worst at ff_hot, 0.0060 LSB against 0.0055 LSB at ss_hot: at 125 C the switches leak most, and with fast transistors more. Both are a hundredth of the limit. The current from VREFP doubled with the eight-finger unit, and the INL at tt with it, from 0.0024 to 0.0047 LSB, because the same bridges and tap wiring now carry twice the current.
- The settle row holds at every crossing, and ss_hot stays its worst: the string is at its highest resistance there.
- The output resistance at tap 128 is set by the switch alone, so ss_rc_low gives the ss_hot figure to the digit. The DNL at ff_hot and ss_rc_low equals that at ff_cold to the digit. Neither is a new worst.

### The first layout (four-finger units)

These figures are of the first layout, before the settling study. The shortest benches of the ladder (linearity, output resistance, wake-up and decoder timing, each about a minute a run on the extracted netlist) and the settle bench ran at each crossing. The tap plan, supply and decoder logic benches were not run there. The figures are from `make crossings-ladder` on the tree of commit 80de96f (build/crossings/ladder/spec/values.csv). The worst of the sign-off corners is from `.ci/run` on a fresh clone of commit fdc00b9, the same layout and benches.

| Row | ss_cold | ff_hot | ss_rc_low | ff_rc_high | Worst at the sign-off corners | Limit |
|---|---|---|---|---|---|---|
| inl (LSB) | 0.0005 | 0.0053 | 0.0047 | 0.0005 | 0.0059 at ss_hot | 0.5 |
| dnl (LSB) | 0.0005 | 0.0005 | 0.0005 | 0.0005 | 0.0005 at ff_cold | 0.5 |
| current from VREFP (mA) | 0.131 | 0.162 | 0.163 | 0.130 | 0.168 at ff_cold | 1.5 |
| settle (ns) | 5.33 | 4.15 | 4.65 | 4.77 | 5.52 at ss_hot | 5 |
| rout_064 (Ohm) | 1310.5 | 1176.5 | 1275.0 | 1195.5 | 1496.5 at ss_hot | 2093 |
| rout_096 (Ohm) | 1155.0 | 1046.5 | 1182.0 | 971.0 | 1348.0 at ss_hot | 1897 |
| rout_128 (Ohm) | 633.5 | 577.5 | 793.5 | 274.0 | 793.5 at ss_hot | 1105 |
| wake, printed only (ns) | 11.07 | 8.38 | 9.23 | 10.06 | 11.79 at ss_hot | 5, for reference |
| decoder_delay_ns (ns) | 0.515 | 0.371 | 0.473 | 0.280 | 0.473 at ss_hot | 0.5 |

- The decoder is slowest at ss_cold, 0.515 ns against 0.473 ns at ss_hot, and misses its own row there by 15 ps. At 1.62 V and -40 C the slow transistors' threshold rises further than their mobility gains. The row is the decoder's share of the settle row's 5 ns, and the settle bench, which holds the decoder's delay in its own figure, reads 5.33 ns at ss_cold, less than at ss_hot. This miss was listed in signoff/pending as a miss of this study, until the ladder's configuration held the row at the crossing (decoder_delay_ss_cold, above).
- The settle row misses at ss_cold as it does at ss_hot, by less. The CACE run on the schematic found its worst settling at ss and -40 C, but on the extracted ladder the buses' wiring sets the time constant, and ss_hot, with the string at its highest resistance, stays the worst.
- The INL rises at 125 C at either transistor corner (0.005 LSB), from the switches' leakage, and is lowest at -40 C. No crossing beats ss_hot.
- The output resistance at tap 128 is set by the switch alone, so ss_rc_low gives the ss_hot figure to the digit. The other taps read less than at ss_hot, because the string's resistance is lower or the switch is faster.
