errand-lux light-to-frequency channel
=====================================

The channel turns the difference between a signal photodiode current and a shielded ambient photodiode current into a rail-to-rail pulse train of about 1 MHz per uA, and a gated counter turns the pulses into a 16-bit count word. It is built for the optical heart-rate (PPG) front end of a wrist-worn chip on IHP SG13G2, with sg13_lv devices on a 1.08 to 1.32 V supply from 0 to 70 C, and it needs no ADC and no amplifier in the signal path.

::

   pd_sig ──► pMOS mirror ───────────────────┐
                                             ├──► ramp ──► comparator ──► one-shot ──┬──► pulse ──► lfc_counter ──► count[15:0], valid, overflow
   pd_amb ──► pMOS mirror ──► nMOS mirror ───┘      ▲    (inn = vth)                 │      (clk, rst_n, win_sel[1:0])
                     off replica ──► pMOS return ───┤
                                       Cint (4 × cap_cmim) + NMOS reset switch to vrst ◄─ rst
   ibias ──► bias ──► comparator, one-shot (nbias)

Each photodiode's cathode sits on the gate and drain of a long pMOS diode (3 um / 10 um units in weak inversion), which holds the photodiode's reverse bias and copies its current. The ambient copy is reversed by a composite nMOS mirror of 2 um / 40 um units under 10 um / 1 um cascodes, so the ramp node receives the signal minus the ambient current. A replica of the reversing output held off carries that output's off current, and a 1.5 um / 60 um pMOS mirror returns it to the ramp, which cancels the dark floor of the subtraction. The ramp integrates on four 18 um MIM units from vrst (0.20 V) to vth (0.70 V). A two-stage comparator with hysteresis on its falling trip snaps through a Schmitt trigger, and a current-starved one-shot holds the reset switch on while the comparator is high and for about 26 ns after it falls. Each crossing gives exactly one pulse, and a ramp that starts above vth is held in reset until the comparator falls.

The period is

.. math::

   T = \frac{C_{ramp}\,(V_{trip} - V_{rst} - V_{step})}{G_{sig} I_{sig} - G_{amb} I_{amb} - I_{floor}} + t_{rise} + t_{fall} + t_{hold}

and the real-number model (rtl/lfc_channel_model.sv) is this equation with its parameters fitted at each corner.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
     - nominal
   * - vdd, vss
     - supply
     - analog supply and ground
     - 1.08 to 1.32 V
   * - pd_sig
     - input
     - signal photodiode cathode (anode on substrate)
     - 1 nA to 1 uA
   * - pd_amb
     - input
     - shielded ambient photodiode cathode
     - 0 to 1 uA
   * - ibias
     - input
     - bias current into the pin from vdd
     - 1.0 uA
   * - vth
     - input
     - comparator threshold, from a reference through up to 10 kohm
     - 0.70 V
   * - vrst
     - input
     - reset level, from a buffered reference through up to 500 ohm, no large decoupling
     - 0.20 V
   * - pulse
     - output
     - one pulse per ramp, rail to rail, about 60 ns wide
     - up to about 1 MHz at 1 uA
   * - clk, rst_n, win_sel[1:0]
     - input
     - counter clock, asynchronous reset (active low), window select
     - 4.194304 MHz
   * - count[15:0], valid, overflow
     - output
     - count word of the last whole window, valid for one clk cycle at each window's end, saturation flag
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply
     - 1.08 to 1.32 V
   * - temperature
     - 0 to 70 C
   * - signal minus ambient current
     - 1 nA to 1 uA (above 1 uA the output keeps rising, compressed by the dead time)
   * - ambient current
     - 0 to 1 uA on each input; ambient above signal gives no pulses
   * - photodiode
     - the benches use the kit's ddnwpsub diode of 200 um × 200 um (about 2.2 pF) with its own dark current
   * - supply current at 100 nA, tt
     - 3.8 uA (4.57 uW), photocurrent excluded

Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 70 C), fast (ff, 1.32 V, 0 C) and slow_cold (ss, 1.08 V, 0 C), with resistors and capacitors at wcs beside ss and at bcs beside ff.

Results
-------

Every figure comes from one clean-clone run of .ci/run (2026-12-21, `signoff run` on signoff/lfc.toml and signoff/lfc_core.toml, SIGNOFF PASS on both, 795 s on 8 cores). The drawn core is simulated as extracted (capacitance only), and the comparator, one-shot, bias and top level as schematics with estimated wire loads. No row is open.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
     - slow_cold
     - view
   * - function_typical, 200 nA signal and 100 nA ambient
     - 75 to 125 kHz
     - 96.85
     -
     -
     -
     - extracted core
   * - function
     - 75 to 125 kHz
     - 96.85
     - 88.15
     - 107.47
     - 87.71
     - extracted core
   * - count_word, word minus pulses in the first window
     - 1 count at most
     - 0
     - 0
     - 0
     - 0
     - extracted core, counter RTL through d_cosim
   * - startup, from 90% of the supply to 2% settling at 100 nA
     - 300 us at most
     - 61.3
     - 79.3
     - 55.2
     - 54.0
     - extracted core
   * - nonlinearity, 1 nA to 1 uA, best-fit line
     - 3% of the 1 uA reading at most
     - 0.76
     - 0.71
     - 0.83
     - 0.72
     - extracted core
   * - gain at 100 nA
     - 0.75 to 1.25 MHz/uA
     - 0.973
     - 0.887
     - 1.078
     - 0.887
     - extracted core
   * - ambient_residual, 500 nA on both inputs, 40 samples
     - sigma 15 nA at most
     - 4.64
     -
     -
     -
     - extracted core
   * - jitter at 10 nA (estimate from .noise)
     - 0.6% at most
     - 0.126
     - 0.125
     - 0.135
     - 0.114
     - schematic core copy
   * - zero_input at 70 C
     - 0.2 nA at most
     - 0.068
     - 0.064
     - 0.101
     - 0.064
     - extracted core
   * - supply, 1.08 to 1.32 V at 100 nA
     - 2% at most
     - 0.092
     - 0.064
     - 0.110
     - 0.168
     - extracted core
   * - power at 100 nA, photocurrent excluded
     - 16 uW at most
     - 4.57
     -
     -
     -
     - extracted core
   * - nonlinearity_reading (stretch), tt at 0 and 40 C
     - 5% of each reading
     - 3.36, 3.36
     -
     -
     -
     - extracted core
   * - model_agreement, 1 to 1000 nA
     - 2% at most
     - 0.82
     - 0.55
     - 1.34
     - 0.48
     - model against extracted core
   * - counter_bench failures
     - 0
     - 0
     -
     -
     -
     - RTL in Icarus
   * - counter_reset, unknown outputs after reset
     - 0
     - 0
     -
     -
     -
     - RTL in Icarus
   * - counter_route violations
     - 0
     - 0
     -
     -
     -
     - stock OpenROAD flow
   * - counter_setup slack
     - 0 ns at least
     - 18.58
     -
     -
     -
     - flow, slow and fast Liberty, 5% derate
   * - counter_hold slack
     - 0 ns at least
     - 0.115
     -
     -
     -
     - flow, slow and fast Liberty, 5% derate


Transfer
--------

.. image:: plots/transfer.png

.. image:: plots/nonlinearity.png

The lines come from the model fitted at each corner (61 points from 1 nA to 1 uA, `make model-curves`), and the circles from the transistor channel with the drawn core extracted (the model bench's five points at each corner). The error is taken against each corner's least-squares line over the model's points and given in percent of the 1 uA reading. Its shape is the dead time: the reading at 1 uA is compressed by about 5%, which the line spreads over the range.

Model
-----

The model bench (`signoff sim signoff/lfc.toml model`) fits the parameters from three block runs at the corner, runs the transistor channel at 1, 10, 100, 300 and 1000 nA, runs the model in Icarus at the same currents, and prints the largest difference. The runs are benches/model/ramp.sp (the core with its ramp held by a source: each path's DC transfer at 100 nA and 0.45 V, the floor at zero signal averaged over 0.20 to 0.68 V, and the ramp capacitance from an AC run), benches/model/timing.sp (the comparator into the one-shot on ramps at 1 nA's and 1 uA's slope, and a 2 ns fall as the reset gives) and benches/model/reset.sp (the one-shot fired once into the core).

.. list-table:: Fitted parameters and agreement (model bench, extracted core)
   :header-rows: 1

   * - parameter
     - tt
     - slow
     - fast
     - slow_cold
   * - G_sig
     - 1.0063
     - 1.0037
     - 1.0092
     - 1.0037
   * - G_amb
     - 1.0116
     - 1.0101
     - 1.0131
     - 1.0144
   * - I_floor (pA, current lost by the ramp)
     - −2.0
     - −8.0
     - −18.3
     - −0.4
   * - C_ramp (pF)
     - 2.043
     - 2.240
     - 1.845
     - 2.240
   * - V_trip − vth (mV)
     - −0.65
     - −0.97
     - −0.48
     - −0.57
   * - V_step, ramp start − vrst (mV)
     - −2.90
     - −2.23
     - −3.78
     - −2.20
   * - t_rise, t_fall, t_hold (ns)
     - 17.7, 6.4, 26.7
     - 19.4, 6.3, 25.9
     - 16.5, 6.6, 27.9
     - 18.0, 6.4, 28.1
   * - model.error_pct (limit 2%)
     - 0.82
     - 0.55
     - 1.34
     - 0.48

The worst point is 1 nA at every corner, because the gains are taken at 100 nA and the signal mirror's gain is 0.3 to 0.9% lower at 1 nA. The parameters above come from `make model-curves` (2026-12-21), which fits the model at the four corners, and are the same as the clean-clone run's model bench; model.error_pct is from the clean-clone run.

Error budget
------------

Gain at 100 nA. Each term is in percent of the nominal 1 MHz/uA, computed from the fitted parameters above. Their sum gives the gain bench's figure within 0.3%.

.. list-table::
   :header-rows: 1

   * - term
     - tt
     - slow
     - fast
     - slow_cold
     - source
   * - Cint and the ramp's parasitics (2.0 pF nominal)
     - −2.1
     - −10.7
     - +8.4
     - −10.7
     - C_ramp, AC run; the MIM at wcs beside ss and at bcs beside ff
   * - signal mirror gain
     - +0.6
     - +0.4
     - +0.9
     - +0.4
     - G_sig, DC run
   * - swing: comparator offset and the switch's charge
     - −0.7
     - −0.6
     - −0.9
     - −0.6
     - V_trip − vth and V_step, block runs
   * - dead time (f·t_dead)
     - −0.5
     - −0.5
     - −0.6
     - −0.5
     - t_rise + t_fall + t_hold, block runs
   * - sum
     - −2.7
     - −11.5
     - +7.9
     - −11.4
     -
   * - gain bench
     - −2.7
     - −11.3
     - +7.8
     - −11.3
     - gain row
   * - signal mirror mismatch (1 sigma, estimate)
     - ±0.7
     -
     -
     -
     - residual bench's 0.93% of 500 nA over two paths

The function point (200 nA signal, 100 nA ambient) sees the mirrors as 2·G_sig − G_amb, which is 1.001 at tt and 0.993 to 1.005 at the other corners, so it follows the gain.

Offset. With no photocurrent the ramp rises at +0.064 to +0.101 nA at 70 C on every corner (zero bench, net_na), +0.066 nA at ff, 1.08 V, 70 C, and +0.067 nA with a sigma of 0.012 nA over 40 mismatch samples at tt and 70 C (doc/crossings.rst). At 27 C the model's floor is −2 pA. The floor's replica over-cancels slightly, so the offset is positive and the lowest input always gives pulses. The 1 nA point reads 1.00 to 1.013 nA through zero on the 100 nA gain at the four corners, and 0.945 nA at ff, 1.08 V, 70 C.

Nonlinearity against a best-fit line over the seven points 1, 3, 10, 30, 100, 300 and 1000 nA.

.. list-table::
   :header-rows: 1

   * - term
     - tt
     - slow
     - fast
     - slow_cold
     - source
   * - dead time
     - 0.79
     - 0.73
     - 0.87
     - 0.74
     - the model's equation with the fitted parameters; 0 with t_dead = 0
   * - floor
     - under 0.01
     - under 0.01
     - under 0.01
     - under 0.01
     - the same with I_floor = 0
   * - linearity bench (nl_fs_pct, limit 3%)
     - 0.76
     - 0.71
     - 0.83
     - 0.72
     - nonlinearity row, extracted core

The mirror gain's drift over the range (1.000 at 1 nA, 1.006 at 100 nA, 1.003 at 1 uA at tt) is not in the model and accounts for the remaining 0.03 to 0.04%. The charge left by each reset (reset_residual_mv, −0.2 to −0.4 mV of the 0.5 V swing) is constant and moves the gain, not the linearity.

Supply and temperature
----------------------

.. image:: plots/supply_temperature.png

The model was fitted at seven supplies and eight temperatures at tt (`make model-curves`). Over 1.08 to 1.32 V the frequency moves by 0.14% at 10 nA, 0.06% at 100 nA and 0.32% at 1 uA, where the dead time grows with the supply (t_rise + t_fall + t_hold is 48.7 ns at 1.08 V and 53.2 ns at 1.32 V). From 0 to 70 C it moves by under 0.05%. The supply row on transistors gives 0.06 to 0.17% at 100 nA at the four corners (limit 2%).

One reset
---------

.. image:: plots/reset.png

At 1 uA and tt the comparator trips 17.7 ns before rst rises, the switch pulls the ramp to vrst within about 10 ns, trig falls and rst follows 26 ns later. rst and pulse are 31.4 ns wide (reset_waveform record). From the transistor channel with the extracted core.

Jitter
------

The relative period jitter at 10 nA is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The jitter bench integrates the ramp's current noise (the mirrors and the photocurrent's shot noise) over one period and adds the comparator's input noise over the ramp's slope and kTC on the ramp. It gives 0.114 to 0.135% at the four corners (limit 0.6%).

Bias pin open
-------------

With the ibias source open, the bench's 10 Mohm from vdd still feeds the bias diode, so nothing flags the fault. At 100 nA the channel then reads 0.948 MHz/uA against 0.973 MHz/uA with 1 uA of bias at tt (2.6% low), and 0.860 against 0.887 MHz/uA at slow_cold (3.0% low), with one pulse per crossing (ibias_open record beside the gain bench, `make datasheet-records` and the same at `--corner slow_cold`). The plan expected 6 to 9%. The dead time grows because the comparator and the one-shot run on a fraction of their current. The application must not rely on the output to detect an open bias pin.

Counter
-------

rtl/lfc_counter.sv counts the pulses in a window of clk cycles selected by win_sel. pulse clocks a 6-bit Gray counter, clk samples it through two flops every cycle, and the increment since the last sample goes into a 16-bit accumulator that saturates at 65535 and sets overflow. The count is exact below 64 pulses in one clk cycle, which at 4.194304 MHz is far above the channel's rate (about 1 MHz at 1 uA, and 1/t_dead, about 20 MHz, at any input).

.. list-table::
   :header-rows: 1

   * - win_sel
     - window (clk cycles)
     - at 4.194304 MHz
     - count at 1 uA (tt)
   * - 0
     - 1024
     - 244 us
     - about 228
   * - 1
     - 4096
     - 977 us
     - about 911
   * - 2
     - 16384
     - 3.91 ms
     - about 3,640
   * - 3
     - 65536
     - 15.6 ms
     - about 14,560

valid is high for one clk cycle as each word is loaded. rst_n is asserted asynchronously and released on clk through two flops, and the first word comes 1028 clk edges after the release at win_sel = 0 (the window plus four edges for the synchronizers). A change of win_sel starts a new window, and no word is flagged until a whole window has passed. A pulse edge that falls in the first flop's aperture is counted in one of the two neighbouring windows, which the count_word row's one count covers.

.. list-table:: Counter timing (the kit's stock OpenROAD flow, tools/counter_flow.py)
   :header-rows: 1

   * - figure
     - value
     - limit
   * - clocks
     - clk 10 MHz, pulse 50 MHz, asynchronous to each other
     - above the nominal clk and the fastest pulse rate
   * - timing corners
     - the kit's slow (1.08 V, 125 C) and fast (1.32 V, −40 C) Liberty, 5% derate
     -
   * - route violations
     - 0
     - 0
   * - worst setup slack
     - 18.58 ns
     - 0 or more
   * - worst hold slack
     - 0.115 ns
     - 0 or more
   * - size
     - 438 cells, 85 flip-flops, 7629 um² of cells on a 37,821 um² die set by the power ring
     -

Crossings
---------

The corners pair each process with one supply and temperature. The crossings that the ranges also allow were run once outside CI (doc/crossings.rst, with each command): ss at 1.08 V and 0 C, ff at 1.08 V and 70 C, and each process with the passives at the other end (slow_bcs, fast_wcs). Every figure met its row or target there: the gain 0.887 to 1.076 MHz/uA, the residual sigma 4.2 to 5.0 nA, net_na +0.064 to +0.101 nA, the 1 nA reading 0.945 to 1.012 nA, trig's edge 0.16 to 0.59 ns, and one pulse per crossing. Start-up with a 20 us supply ramp settled in 60.3 us at tt.

Layout
------

.. image:: lfc_core_layout.png

lfc_core is drawn by layout/lfc_core.tcl from the kit's Magic device generators (6199.5 um²). The eight pMOS units of the two photodiode mirrors share one common-centroid row with dummies, the reversing units, their cascodes and the replica form a common-centroid array with dummies inside a substrate-tap ring, and Cint is a 2 × 2 array of 18 um MIM units with the reset switch at its ramp corner. It passes Magic DRC, the kit's KLayout deck and netgen LVS, and every channel row simulates its extracted netlist (capacitance only). The comparator, the one-shot, the bias and the top level are not drawn.
