Design review
=============

The first plan of the ladder was read against the requirements for faults in ordinary operation, at limits and mode changes, and against the budgets. Five findings came out of it, and each is covered by a test or a run of the project. The table gives the failing case, the fix and what covers it. Where the covering test is not built yet, it says so, and signoff/pending keeps a row for it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 30

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - A quartered tap switch does not miss the settling row. The first plan combined the Thevenin resistance of tap 64 with the switch at tap 128 and a full-scale step, which never happen together, so every legal step of a 1 um switch still settles inside 5 ns.
     - The sizing sweeps every tap and legal step with the switch resistance at the drawn width and the corner's resistors. The ladder gets its own output resistance rows at taps 64, 96 and 128, with limits of 1.5 times the sized value, and the quartered-switch fault points at them. A quartered switch in the layout alone is caught by LVS. The settling row is kept, and the switch is not shrunk to make the fault show.
     - Built: the sizing table of both widths (``make size-ladder``, doc/sizing.md), where the quartered switch settles in 4.97 ns against 3.63 ns and reads 3.9 kOhm at tap 128 against a limit of 1105 Ohm. The rows rout_064, rout_096 and rout_128 and their bench are built, and the extracted ladder meets them at every corner (793.5 Ohm at tap 128 at ss_hot against 1105 Ohm, 699.5 Ohm on the schematic). Also built: the two faults as [[fault]] entries of signoff/ladder.toml, run on every CI. quartered_tap_switch patches the sizes file to 1 um, so that both views carry it, and must fail rout_128. quartered_tap_switch_layout patches the ladder generator alone to draw a quarter width, and must fail LVS. The generator draws a switch under 2.4 um by taking its drain out past the diffusion, and the quartered layout was clean in DRC on a scratch configuration. With the extracted wiring the case no longer holds: a bus keeps about 215 fF of wiring whatever the switch width, so a quartered switch on the eight-finger ladder that the settling study chose reads 6.91 ns at ss_hot on the sizing's model (``make candidates``, unit_f8_quartered), and the settle row would catch it too. The fault keeps pointing at rout_128, which it misses by more than three times (3972 Ohm against 1105 Ohm on the model). The eight-finger ladder as built: its sizing with its own extracted wiring puts the quartered switch at 7.75 ns at ss_hot and 3898 Ohm at tap 128, the rows at taps 64 and 96 tightened with the sizes file to 1387 Ohm and 1367 Ohm, and the fault reads 4283 Ohm at tap 128 at ss_hot on the extracted ladder, caught in ``.ci/run`` of commit 0314900, where the ladder meets all three rows at every corner (811.5 Ohm at tap 128 at ss_hot).
   * - DR2
     - high
     - The guard ring rule is met by the rings around each device. The kit's generators close a p+ ring around every device, so with the block ring deleted every device still lies in a closed ring, and DRC and LVS pass too.
     - The rule requires the block's own ring, found by its RING label, closed, and enclosing the whole deep n-well with every device in it. A ring around one device never counts.
     - Built: the block guard ring deck rules/guard_ring.py, run on the ladder by ``make own-checks`` in CI, with its cases in ``make test``, among them a block of the kit's generator-default devices with no block ring, which fails with "0 RING labels". The ladder's deleted_guard_ring fault makes its generator skip the p+ ring and is caught by the deck in every CI run. The guard ring cell's own check, rules/ring_cell.py, takes its shared parts from the deck. Not built: the attenuator's fault, which comes with its layout (release:fault:deleted_guard_ring).
   * - DR3
     - medium
     - Reusing the positive decoder for the negative side puts VRLN and VRHN on the wrong taps. Both outer thresholds then fall on the middle one, and no bench that reads taps or compares outputs with their own final values notices.
     - The negative side uses the positive decoder with the bits inverted, and its VRL and VRH switches go to the opposite buses. The tap plan row steps every code of every cycle and passes only with zero errors.
     - Built: the decoder at schematic level with its own test of every state, the ladder schematic with the swap, and the tap plan bench behind the locked tap_plan row, which finds zero errors on the schematic at every corner. The decoder's and the ladder's layouts are built since, and the tap plan finds zero errors on the extracted eight-finger ladder at every corner (``.ci/run`` of commit 0314900).
   * - DR4
     - high
     - Floating buses make the first cycle after idle slow. With every switch open in idle the buses drift to 0 V, and in the next cycle 1 all four pull charge from the ladder the same way.
     - With no phase high the decoder selects the cycle-1 taps, so idle and cycle 1 are one state and the buses never float. The sizing budgets all four buses and the capacitance on each tap.
     - Built: the sizing's network model of the ladder with all four buses and 14 fF on each tap. The step from cycle 4 into cycle 1 settles in 3.63 ns at ss_hot, and the wake-up from buses at 0 V takes 7.85 ns. Also built: the settle bench with the steps from cycle 4 into cycle 1 and all four buses switching, and the wake-up bench. On the schematic at ss_hot the worst step settles in 3.02 ns and the wake-up takes 5.46 ns. On the extracted eight-finger ladder at ss_hot the worst step, cycle 4 into cycle 1, settles in 3.93 ns and the wake-up, a printed row, takes 8.08 ns (``.ci/run`` of commit 0314900); the settle row has left signoff/pending.
   * - DR5
     - medium
     - The first sizing scaled the switch as 1/W, took the resistors at their nominal value at ss_hot, left out the tap capacitance and claimed a margin that the legal worst case does not leave.
     - The sizing reads the switch from the device table at each width and voltage, the unit at the corner's value, and all capacitances, and one case of it is held against the ladder's own settle bench at ss_hot within 20 %.
     - Built: the device table (``make characterise``, doc/device_table.csv) with its hand-calculation tests, and the sizing that reads it. At tt and 0.25 V the switch measures 1384, 1168, 1104 and 1065 Ohm um at 1, 2, 4 and 8 um, so it does not scale as 1/W. Also built: the comparison of the step into tap 96 with the settle bench on the schematic (``make compare-settle-schematic``, doc/sizing.md), +8.1 % without the sizing's wiring estimate and +20.2 % with it, and on the extracted ladder (``make compare-settle``), -33.2 % with the estimate. The extracted buses carry 183 fF and 215 fF of wiring against the estimate's 50 fF. The sizing now reads its wiring from the extraction of the layout that it sizes (doc/ladder_wiring.csv), and for the step into tap 96 it gives 5.47 ns against 5.47 ns on the settle bench of ``make extracted`` and 5.64 ns on the sign-off's own resistance extraction (-3.1 %), so the miss has left signoff/pending. The settling study on that model chose a unit of eight fingers (doc/sizing.md, Candidates). On the eight-finger ladder as built, with its own extracted wiring (59.1 fF a tap), ``make compare-settle`` gives 3.80 ns against 3.93 ns on the bench (-3.2 %).
