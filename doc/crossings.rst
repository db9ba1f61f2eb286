Crossings
=========

The corners in signoff/lfc.toml pair each process with one supply and temperature. These runs take the pairings that the specification's ranges also allow, on the schematic blocks with the drawn core extracted, and are not part of CI. `make crossing-BENCH` (crossings/crossings.toml) runs `signoff sim crossings/crossings.toml BENCH --corner CORNER [--at temp=70 --at vdd=1.08]` for each crossing and keeps the output in build/crossings/BENCH.log; `make -j3 crossings` ran them all, with the present circuits (the faster comparator and one-shot, the power-down devices and the core with its wider reversing units). slow_bcs is ss devices at 1.08 V and 70 C with resistors, capacitors and HBTs at bcs; fast_wcs is ff devices at 1.32 V and 0 C with them at wcs. The zero and sleep benches always run at 70 C.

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
     - 0.7012, 0.6922, 1.27
     - 0.6973, 0.6887, 0.32
     - 0.7002, 0.6902, 0.39
     - 0.6991, 0.6916, 1.55
   * - comparator_block: idle current (uA), sleep current (nA)
     - 2.20, 0.09
     - 2.50, 4.95
     - 2.29, 0.16
     - 2.50, 0.54
   * - oneshot_block: tp_ns, sleep current (nA)
     - 11.9, 0.08
     - 7.6, 9.46
     - 9.3, 0.19
     - 10.0, 2.37
   * - residual: sigma over 40 samples (nA)
     - 5.96
     - 5.11
     - 4.99
     - 6.12
   * - gain: mhz_per_ua (retries)
     - 0.887 (0)
     - 1.070 (1)
     - 1.065 (0)
     - 0.895 (0)
   * - zero: net_na at 70 C
     - +0.115
     - −0.077
     - +0.115
     - +0.052
   * - lowpoint: read_1na_na, trig_edge_1na_ns (retries)
     - 0.999, 1.24 (0)
     - missed: three pulses at 1 nA where the post needs four
     - 0.961, 0.64 (0)
     - 1.042, 0.18 (0)
   * - bright: worst_na, 1 uA on both photodiodes
     - 7.46
     - missed: 12.66 (at 0.2 V)
     - 9.62
     - 5.24
   * - sleep: supply_na at 70 C
     - 2.53
     - 25.19
     - 2.53
     - 30.12
   * - wakeup: first_period_error_pct, release_us
     - 0.31, 0.53
     - 0.34, 0.21
     - 0.25, 0.38
     - 0.25, 0.36
   * - race_100na and race_1ua: pulses for each raced crossing, worst excess (nA)
     - 1, 2.9
     - 1, 3.6
     - 1, 3.8
     - 1, 2.6

.. list-table:: Runs at tt and at ff, 1.32 V, 70 C
   :header-rows: 1

   * - bench
     - figures
   * - zero over 40 mismatch samples, tt, 70 C
     - net_na mean +0.085, sigma 0.043, from −0.005 to +0.182 (nominal +0.070). One sample's ramp falls, so its ieq_na is 0. No retries.
   * - bright at ff, 1.32 V, 70 C (`make crossing-bright-hot`)
     - missed: worst_na 12.82 at 0.2 V, −0.93 nA at 0.72 V

Two figures miss their targets, both at ff and 70 C, and both stand in signoff/pending:

- The bright-ambient sweep reads 12.66 nA at 1.08 V and 12.82 nA at 1.32 V, against 10 nA, at the bottom of the swing. The replica's return adds its whole dark current there (its units leak about five times as much as the first release's), and the signal copy runs about 4 nA high with its drain at 0.2 V (doc/design_notes.rst, "Bright ambient headroom, attempt 1"). The four corners meet the row.
- The 1 nA point at ff, 1.08 V, 70 C gives three pulses where the linearity deck's post needs four, so its reading is under 0.73 nA, against 0.945 nA in the first release and the 0.25 nA target. The ramp rises at −0.077 nA near vrst there (zero bench), but the floor grows with the ramp's voltage: the model's fit at tt reads I_floor at +91 pA at 70 C averaged over the swing, while the zero bench reads the ramp gaining 70 pA near vrst (doc/design_notes.rst, "Floor at 0 C, attempt 2").

Every other figure meets its row or target: the gain within 0.75 to 1.25 MHz/uA, the residual sigma under 10 nA, net_na within ±0.2 nA, the sleep current under 50 nA, the first period after wake-up within 1%, one pulse for each raced crossing, and the comparator's edge within 5 ns. The gain bench at ff, 1.08 V, 70 C repeated one attempt after a stop at a trip, and no other crossing run repeated one.

The comparator's block bench at slow_bcs first found the comparator high at its noise point, which sat inside the hysteresis band; the point now sits under the falling trip (doc/design_notes.rst). The make log shortens the block benches' lines, so the figures above are the ones it prints in full; the run folders keep only the last crossing of each bench.

Commands
--------

.. list-table::
   :header-rows: 1

   * - figures
     - command
   * - every bench at the four crossings
     - `make -j3 crossings` (build/crossings/BENCH.log)
   * - zero over 40 samples
     - `make crossing-zero-mismatch`: `signoff sim crossings/crossings.toml zero --corner tt --at temp=70 --samples 40`; the mean and sigma are over the samples' net_na in `build/signoff/crossings.sim.zero/spec/zero/*/command.log`
   * - bright at ff, 1.32 V, 70 C
     - `make crossing-bright-hot`: `signoff sim crossings/crossings.toml bright --corner fast --at temp=70`
   * - comparator_block at slow_bcs, after the noise point moved
     - `signoff sim crossings/crossings.toml comparator_block --corner slow_bcs --out build/int/cb_slow_bcs`, the same figures as the make run

Not run
-------

- The lowpoint bench covers 1 nA and 100 nA only, so pulses per crossing at 1 uA at the crossings is not run.
- Start-up with a 20 us supply ramp (startup_slow_ramp) was not rerun with the present circuits; the first release settled in 60.3 us at tt.
- The zero mismatch run at corners other than tt.
