Crossings
=========

The corners in signoff/lfc.toml pair each process with one supply and temperature. These runs take the pairings that the specification's ranges also allow, on the schematic blocks with the drawn core extracted, and are not part of CI. Each ran once through `make -j5 crossing-BENCH` (crossings/crossings.toml), which runs `signoff sim crossings/crossings.toml BENCH --corner CORNER [--at temp=70 --at vdd=1.08]` for each crossing and keeps the output in build/crossings/BENCH.log. slow_bcs is ss devices at 1.08 V and 70 C with resistors, capacitors and HBTs at bcs; fast_wcs is ff devices at 1.32 V and 0 C with them at wcs. The zero bench always runs at 70 C.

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
     - 1.9, 15.8, 6.5, 11.2
     - 0.29, 14.0, 5.5, 10.6
     - stopped: 'timestep too small' at node ib, 84 us
     - 0.17, 15.4, 6.9, 9.6
   * - oneshot_block: tp_ns
     - 27.4
     - 23.1
     - 25.2
     - stopped: 'timestep too small' at vdd, 20 us
   * - residual: sigma over 40 samples (nA)
     - 4.94
     - 4.26
     - 4.20
     - 4.98
   * - gain: mhz_per_ua (retries)
     - 0.887 (1)
     - 1.076 (0)
     - 1.074 (2)
     - not run
   * - zero: net_na at 70 C
     - +0.064
     - +0.066
     - +0.064
     - +0.101
   * - lowpoint: read_1na_na, trig_edge_1na_ns, pulses per crossing
     - 1.003, 0.58, 1
     - not run
     - not run
     - not run

Every figure that ran meets its row or target: the gain within 0.75 to 1.25 MHz/uA, the residual sigma under 10 nA, net_na within ±0.2 nA, the 1 nA reading within 0.25 nA of 1 nA, trig's edge within 5 ns.

The two block benches that stopped are listed, not mended: each is a plain deck with no retry, and ngspice stopped at a comparator or one-shot edge, as the channel benches do without their finer charge tolerance (doc/design_notes.rst). The blocks themselves worked at the other three crossings.

Not run
-------

- gain at fast_wcs and the lowpoint bench at three crossings: the runs were stopped to free the machine for the CI run, and there was no time to start them again.
- The zero bench over 40 mismatch samples at tt and 70 C (`make crossing-zero-mismatch`). The core alone gave a DC offset spread of 13 pA sigma at tt and 24 pA at ff, 1.08 V and 1.32 V, 70 C (40 samples, ramp held at 0.2 V), from a deck that is not committed (doc/design_notes.rst, floor replica).
- Start-up with a 20 us supply ramp (`signoff sim crossings/crossings.toml startup_slow_ramp --corner tt`).

Earlier figures at ff, 1.08 V and 70 C on the schematic core with the first-cut comparator, from the floor's design work: net_na +0.059 nA and a 1 nA reading of 0.942 nA.
