Crossings
=========

The corners in signoff/lfc.toml pair each process with one supply and temperature. These runs take the pairings that the specification's ranges also allow, on the schematic blocks with the drawn core extracted, and are not part of CI. `make crossing-BENCH` (crossings/crossings.toml) runs `signoff sim crossings/crossings.toml BENCH --corner CORNER [--at temp=70 --at vdd=1.08]` for each crossing and keeps the output in build/crossings/BENCH.log. Each figure comes from the command listed under Commands. slow_bcs is ss devices at 1.08 V and 70 C with resistors, capacitors and HBTs at bcs; fast_wcs is ff devices at 1.32 V and 0 C with them at wcs. The zero bench always runs at 70 C.

Results
-------

.. list-table::
   :header-rows: 1

   * - bench
     - ss, 1.08 V, 0 C (slow_cold)
     - ff, 1.08 V, 70 C
     - slow_bcs
     - fast_wcs
   * - comparator_block: edge_ns, t_rise_ns, t_fall_ns, hyst_mv
     - 0.56, 16.0, 6.5, 11.2
     - 0.27, 14.2, 5.5, 10.7
     - 0.54, 16.1, 6.2, 12.5
     - 0.16, 15.5, 6.9, 9.6
   * - comparator_block: edges on the slow ramp up, on the fast ramp, falls on the slow ramp down
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
   * - oneshot_block: tp_ns
     - 27.5
     - 23.2
     - 25.2
     - 27.2
   * - oneshot_block: rst pulses for the 5 ns, 30 ns, 1 us and 10 us trig pulses; in the burst of 10
     - 1, 1, 1, 1; 10
     - 1, 1, 1, 1; 10
     - 1, 1, 1, 1; 10
     - 1, 1, 1, 1; 10
   * - residual: sigma over 40 samples (nA)
     - 4.94
     - 4.26
     - 4.20
     - 4.98
   * - gain: mhz_per_ua (retries)
     - 0.887 (0)
     - 1.076 (0)
     - 1.073 (0)
     - 0.891 (0)
   * - zero: net_na at 70 C
     - +0.064
     - +0.066
     - +0.064
     - +0.101
   * - lowpoint: read_1na_na, trig_edge_1na_ns, pulses per crossing at 1 nA (retries)
     - 1.003, 0.59, 1 (0)
     - 0.945, 0.27, 1 (0)
     - 1.011, 0.55, 1 (0)
     - 1.012, 0.16, 1 (0)

.. list-table:: Runs at tt
   :header-rows: 1

   * - bench
     - figures
   * - zero over 40 mismatch samples, 70 C
     - net_na mean +0.067, sigma 0.012, from +0.034 to +0.086 (nominal +0.068). ieq_na is the same in every sample, because every sample's ramp rises. No retries.
   * - startup_slow_ramp (20 us supply ramp)
     - settle_us 60.3, retries 3: the power-up's first attempt, and two segments after their first try at trtol 70 (the CI run's 2 us ramp: 61.3)

Every figure meets its row or target: the gain within 0.75 to 1.25 MHz/uA, the residual sigma under 10 nA, net_na within ±0.2 nA in every sample, the 1 nA reading within 0.25 nA of 1 nA, trig's edge within 5 ns, one pulse per crossing. The lowest 1 nA reading is 0.945 nA at ff, 1.08 V and 70 C, 0.055 nA low. The gain at fast_wcs (0.891 MHz/uA) is the lowest of the fast process, against 1.078 at the fast corner, and slow_bcs (1.073) the highest of the slow process, against 0.887 at the slow corner: the passives' corner moves the gain more than the transistors' here.

Both block benches were mended: they ran at ngspice's default charge tolerance (10 fC), where the channel decks then ran at 1 fC and the linearity deck at 0.1 fC, all at reltol 1e-4. At slow_bcs the comparator bench's step stayed at its 20 ns cap while drive slewed into the Schmitt trigger's threshold, and at fast_wcs the one-shot bench's step stayed at its 1 ns cap while hold slewed into the sense inverter's threshold, so each stopped at the snap that followed. The comparator bench now runs at 0.1 fC and the one-shot bench at 1 fC, and both ran at all four crossings in one attempt (doc/design_notes.rst). The circuits are unchanged. The comparator's edge at slow_cold reads 0.56 ns, where the earlier run at 10 fC gave 1.9 ns with a step too long to resolve the snap. The other comparator and one-shot figures moved by at most 0.2 ns and 0.1 mV.

The 20 us supply ramp did not stall: the power-up runs in trap (tools/startup.py), which passed 0.19 V of supply. Its first attempt stopped at 15.47 us, with the supply at 0.93 V, where the bench's hold source passes vth and the comparator snaps. The second attempt, at 0.7 of the step, ran through (doc/design_notes.rst).

Commands
--------

.. list-table::
   :header-rows: 1

   * - figures
     - command
   * - comparator_block and oneshot_block, all four crossings
     - `make crossing-comparator_block`, `make crossing-oneshot_block` (build/crossings/comparator_block.log, oneshot_block.log). The make log shortens the one-shot's line, so its pulse counts at slow_cold, ff and slow_bcs come from a second run of the same deck with `--out build/crossings/oneshot_full_CORNER`, which gave the same tp_ns.
   * - residual and zero, all four crossings
     - `make -j5 crossing-BENCH`, before the block benches were mended
   * - gain and lowpoint, all four crossings
     - `make -j2 crossing-gain crossing-lowpoint`, with the transient decks at reltol 1e-3 and chgtol 0.01 fC and the gain deck started at vrst (doc/design_notes.rst, "Looser truncation error, attempt 3"). The runs before that change, at reltol 1e-4, gave the same figures within 0.0011 MHz/uA and 0.001 nA, with 1 and 2 retries in the gain bench at slow_cold and slow_bcs.
   * - zero over 40 samples
     - `signoff sim crossings/crossings.toml zero --corner tt --at temp=70 --samples 40 -j 2`, the command of `make crossing-zero-mismatch` on two cores, without the four zero runs that target repeats first. The mean and sigma are over the 40 samples' net_na and ieq_na in `build/signoff/crossings.sim.zero/spec/zero/*/command.log`.
   * - startup_slow_ramp
     - `signoff sim crossings/crossings.toml startup_slow_ramp --corner tt`, with the decks of attempt 3; the run before, at reltol 1e-4, gave 60.3 us with 1 retry

Not run
-------

- The lowpoint bench covers 1 nA and 100 nA only, so pulses per crossing at 1 uA at the crossings is not run.
- Start-up with the 20 us ramp at corners other than tt, and the zero mismatch run at corners other than tt.
- The core alone gave a DC offset spread of 13 pA sigma at tt and 24 pA at ff, 1.08 V and 1.32 V, 70 C (40 samples, ramp held at 0.2 V), from a deck that is not committed (doc/design_notes.rst, floor replica). The whole channel's spread above (12 pA at tt) is the committed figure.

Earlier figures at ff, 1.08 V and 70 C on the schematic core with the first-cut comparator, from the floor's design work: net_na +0.059 nA and a 1 nA reading of 0.942 nA.
