# Crossings

The three sign-off corners pair slow transistors with high resistors and capacitors, a low supply and 125 C, and fast ones with the reverse. The crossings below are the combinations that those corners leave out. Each is a [[corner]] of signoff/ladder_crossings.toml, which includes signoff/ladder.toml, and `make crossings-ladder` runs them on the extracted ladder with `signoff sim`, outside CI. The kit's resistor and capacitor corners move together (res and cap both low or both high), and signoff sets them apart from the transistor corner, so every crossing is a plain corner of its own. Where only the passives are crossed, the crossing keeps the supply and temperature of the sign-off corner of its transistors.

| Crossing | Transistors | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot | ff | 1.62 V | 125 C | low |
| ss_rc_low | ss | 1.62 V | 125 C | low |
| ff_rc_high | ff | 1.98 V | -40 C | high |

## Reference ladder

The shortest benches of the ladder (linearity, output resistance, wake-up and decoder timing, each about a minute a run on the extracted netlist) and the settle bench ran at each crossing. The tap plan, supply and decoder logic benches were not run there. The figures are from `make crossings-ladder` on the tree of commit 80de96f (build/crossings/ladder/spec/values.csv). The worst of the sign-off corners is from `.ci/run` on a fresh clone of commit fdc00b9, the same layout and benches.

| Row | ss_cold | ff_hot | ss_rc_low | ff_rc_high | Worst at the sign-off corners | Limit |
|---|---|---|---|---|---|---|
| inl (LSB) | 0.0005 | 0.0053 | 0.0047 | 0.0005 | 0.0059 at ss_hot | 0.5 |
| dnl (LSB) | 0.0005 | 0.0005 | 0.0005 | 0.0005 | 0.0005 at ff_cold | 0.5 |
| current (mA) | 0.131 | 0.162 | 0.163 | 0.130 | 0.168 at ff_cold | 1.5 |
| settle (ns) | 5.33 | 4.15 | 4.65 | 4.77 | 5.52 at ss_hot | 5 |
| rout_064 (Ohm) | 1310.5 | 1176.5 | 1275.0 | 1195.5 | 1496.5 at ss_hot | 2093 |
| rout_096 (Ohm) | 1155.0 | 1046.5 | 1182.0 | 971.0 | 1348.0 at ss_hot | 1897 |
| rout_128 (Ohm) | 633.5 | 577.5 | 793.5 | 274.0 | 793.5 at ss_hot | 1105 |
| wake, printed only (ns) | 11.07 | 8.38 | 9.23 | 10.06 | 11.79 at ss_hot | 5, for reference |
| decoder_delay_ns (ns) | 0.515 | 0.371 | 0.473 | 0.280 | 0.473 at ss_hot | 0.5 |

- The decoder is slowest at ss_cold, 0.515 ns against 0.473 ns at ss_hot, and misses its own row there by 15 ps. At 1.62 V and -40 C the slow transistors' threshold rises further than their mobility gains. The row is the decoder's share of the settle row's 5 ns, and the settle bench, which holds the decoder's delay in its own figure, reads 5.33 ns at ss_cold, less than at ss_hot. This miss is listed in signoff/pending with its figure, as miss:crossings_ladder_decoder_delay, a miss of this study: the ladder's configuration has no crossings check for signoff to key it on.
- The settle row misses at ss_cold as it does at ss_hot, by less. The CACE run on the schematic found its worst settling at ss and -40 C, but on the extracted ladder the buses' wiring sets the time constant, and ss_hot, with the string at its highest resistance, stays the worst.
- The INL rises at 125 C at either transistor corner (0.005 LSB), from the switches' leakage, and is lowest at -40 C. No crossing beats ss_hot.
- The output resistance at tap 128 is set by the switch alone, so ss_rc_low gives the ss_hot figure to the digit. The other taps read less than at ss_hot, because the string's resistance is lower or the switch is faster.
