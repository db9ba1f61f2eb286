Crossings
=========

The corners in signoff/lfc.toml pair each process with one supply and temperature. These runs take the pairings that the specification's ranges also allow, on the extracted macro and leaves, and are not part of CI. `make crossing-BENCH` (crossings/crossings.toml) runs `signoff sim crossings/crossings.toml BENCH --corner CORNER [--at temp=70 --at vdd=1.08]` for each crossing and keeps the output in build/crossings/BENCH.log; `make -j5 crossings` ran them all once, on the commit of the README's clean-clone run (the drawn macro). slow_bcs is ss devices at 1.08 V and 70 C with resistors, capacitors and HBTs at bcs; fast_wcs is ff devices at 1.32 V and 0 C with them at wcs. The zero and sleep benches always run at 70 C.

Results
-------

.. list-table::
   :header-rows: 1

   * - bench
     - ss, 1.08 V, 0 C (slow_cold)
     - ff, 1.08 V, 70 C
     - slow_bcs
     - fast_wcs
   * - comparator_block: rising and falling trip (V), edge on the slow ramp (ns)
     - 0.7014, 0.6959, 0.74
     - 0.6972, 0.6877, 0.45
     - 0.7005, 0.6936, 0.65
     - 0.6990, 0.6909, 0.43
   * - comparator_block: idle current (uA), sleep current (nA)
     - 2.14, 0.08
     - 2.56, 4.94
     - 2.25, 0.15
     - 2.56, 0.51
   * - oneshot_block: tp_ns, sleep current (nA)
     - 12.7, 0.08
     - 8.1, 9.41
     - 10.3, 0.19
     - 10.3, 2.32
   * - residual: sigma over 40 samples (nA)
     - 4.92
     - 4.22
     - 4.13
     - 5.05
   * - gain: mhz_per_ua (retries)
     - 0.897 (0)
     - 1.089 (0)
     - 1.077 (0)
     - 0.906 (0)
   * - zero: net_na at 70 C
     - +0.126
     - +0.124
     - +0.125
     - +0.113
   * - lowpoint: read_1na_na, trig_edge_1na_ns (retries)
     - 1.002, 0.77 (2)
     - 0.940, 0.31 (0)
     - 1.029, 1.13 (0)
     - 0.981, 0.18 (0)
   * - bright: worst_na, 1 uA on both photodiodes
     - 7.92
     - missed: 12.45 (at 0.2 V)
     - 8.98
     - 5.40
   * - sleep: supply_na at 70 C
     - 2.59
     - 25.34
     - 2.59
     - 30.09
   * - wakeup: first_period_error_pct, release_us
     - 0.33, 0.52
     - 0.37, 0.21
     - 0.32, 0.38
     - 0.33, 0.35
   * - race_100na and race_1ua: pulses for each raced crossing, worst excess (nA)
     - 1, 2.8
     - 1, 3.0
     - 1, 3.5
     - 1, 2.4

.. list-table:: Runs at tt and at ff, 1.32 V, 70 C
   :header-rows: 1

   * - bench
     - figures
   * - zero over 40 mismatch samples, tt, 70 C
     - missed: net_na mean +0.101, sigma 0.053, from −0.014 to +0.228 (nominal +0.117); 2 samples over 0.2 nA and 3 whose ramp falls (their ieq_na is 0). No retries.
   * - bright at ff, 1.32 V, 70 C (`make crossing-bright-hot`)
     - missed: worst_na 12.65 at 0.2 V, −0.83 nA at 0.72 V

Two figures miss their targets, and both stand in signoff/pending:

- The bright-ambient sweep at ff and 70 C reads 12.45 nA at 1.08 V and 12.65 nA at 1.32 V, against 10 nA, at the bottom of the swing. The replica returns its whole dark current (8.8 nA) there, which in bright light no output current cancels, and the signal copy runs about 4 nA high with its drain at 0.2 V (doc/design_notes.rst, "Bright ambient at ff, 70 C", three attempts). The four corners meet the row.
- The zero bench over 40 mismatch samples at tt and 70 C reaches +0.228 nA, against the zero row's 0.2 nA, in two samples. The replica's units (5.06 um) are now sized for the floor's average over the swing at ff, 1.08 V, 70 C, so the ramp rises at +0.11 to +0.13 nA near vrst at every corner, where it rose at +0.05 to +0.12 nA before, and the spread is as before (doc/design_notes.rst, "Zero over mismatch after the shield").

The 1 nA point at ff, 1.08 V, 70 C, which gave three pulses where the post needs four (under 0.73 nA) before the replica's shield, now reads 0.940 nA (doc/design_notes.rst, "Floor's slope at ff, 1.08 V, 70 C"). Every other figure meets its row or target: the gain within 0.75 to 1.25 MHz/uA, the residual sigma under 10 nA, net_na within ±0.2 nA, the sleep current under 50 nA, the first period after wake-up within 1%, one pulse for each raced crossing, and the comparator's edge within 5 ns. The lowpoint bench at slow_cold repeated two attempts after stops at a trip, and no other crossing run repeated one.

The make log shortens the block benches' lines, so the figures above are the ones it prints in full; the run folders keep only the last crossing of each bench.

Commands
--------

.. list-table::
   :header-rows: 1

   * - figures
     - command
   * - every bench at the four crossings
     - `make -j5 crossings` (build/crossings/BENCH.log)
   * - zero over 40 samples
     - `make crossing-zero-mismatch`: `signoff sim crossings/crossings.toml zero --corner tt --at temp=70 --samples 40`; the mean and sigma are over the samples' net_na in `build/signoff/crossings.sim.zero/spec/zero/*/command.log`
   * - bright at ff, 1.32 V, 70 C
     - `make crossing-bright-hot`: `signoff sim crossings/crossings.toml bright --corner fast --at temp=70`

Not run
-------

- The lowpoint bench covers 1 nA and 100 nA only, so pulses per crossing at 1 uA at the crossings is not run.
- Start-up with a 20 us supply ramp (startup_slow_ramp) was not rerun on the macro; the first release settled in 60.3 us at tt.
- The zero mismatch run at corners other than tt.
