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

Each photodiode's cathode sits on the gate and drain of a long pMOS diode (3 um / 10 um units in weak inversion), which holds the photodiode's reverse bias and copies its current. The ambient copy is reversed by a composite nMOS mirror of 5 um / 20 um units under 40 um / 4 um cascodes, which stays saturated with the ramp at vrst up to 1 uA of ambient, so the ramp node receives the signal minus the ambient current. A replica of the reversing output held off carries that output's off current, and a 1.5 um / 60 um pMOS mirror returns it to the ramp, which cancels the dark floor of the subtraction. The ramp integrates on four 17.65 um MIM units from vrst (0.20 V) to vth (0.70 V). A two-stage comparator with hysteresis on its falling trip snaps through a Schmitt trigger, and a current-starved one-shot holds the reset switch on while the comparator is high and for about 10 ns after it falls. Each crossing gives exactly one pulse, and a ramp that starts above vth is held in reset until the comparator falls. A pin en puts the channel to sleep (Power-down, below).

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
     - bias current into the pin from vdd, off while en is low
     - 1.0 uA
   * - vth
     - input
     - comparator threshold, from a reference through up to 10 kohm
     - 0.70 V
   * - vrst
     - input
     - reset level, from a buffered reference through up to 500 ohm, no large decoupling
     - 0.20 V
   * - en
     - input
     - enable, active high, a logic level on vdd; low puts the channel to sleep, and the bias source on ibias must then be off too
     - vdd
   * - pulse
     - output
     - one pulse per ramp, rail to rail; 15.6 ns wide at 1 uA and tt (One reset, below)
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
     - 3.63 uA (4.36 uW, power row), photocurrent excluded
   * - supply current in sleep at 70 C, 1 uA on both photodiodes
     - 2.6 to 30.1 nA above the photocurrents, with the ibias source off

Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 70 C), fast (ff, 1.32 V, 0 C) and slow_cold (ss, 1.08 V, 0 C), with resistors and capacitors at wcs beside ss and at bcs beside ff.

Results
-------

Every figure comes from one clean-clone run of .ci/run (2026-12-24, `signoff run` on signoff/lfc.toml, signoff/lfc_channel.toml and signoff/lfc_core.toml, SIGNOFF PASS on all three, 673 s on 8 cores), with the core's substrate tie across its reversing array. Every row runs on the extracted macro (capacitance only): the four drawn blocks and the tracks between them, in one flat netlist. The residual row holds the core alone, and the jitter deck the core, comparator and bias, each as extracted. No row is open. The slow and slow_cold cells of the rows at 70 C are one run, ss at 1.08 V and 70 C.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
     - slow_cold
     - netlist
   * - function_typical, 200 nA signal and 100 nA ambient
     - 75 to 125 kHz
     - 98.37
     -
     -
     -
     - extracted macro
   * - function
     - 75 to 125 kHz
     - 98.37
     - 89.93
     - 108.68
     - 89.16
     - extracted macro
   * - count_word, word minus pulses in the first window
     - 1 count at most
     - 0
     - 0
     - 0
     - 0
     - extracted macro, counter RTL through d_cosim
   * - startup, from 90% of the supply to 2% settling at 100 nA
     - 300 us at most
     - 92.1
     - 78.8
     - 83.0
     - 64.7
     - extracted macro
   * - nonlinearity, 1 nA to 1 uA, best-fit line
     - 3% of the 1 uA reading at most
     - 0.44
     - 0.45
     - 0.45
     - 0.49
     - extracted macro
   * - gain at 100 nA
     - 0.75 to 1.25 MHz/uA
     - 0.984
     - 0.897
     - 1.088
     - 0.897
     - extracted macro
   * - ambient_residual, 500 nA on both inputs, 40 samples
     - sigma 15 nA at most
     - 4.64
     -
     -
     -
     - extracted core
   * - jitter at 10 nA (estimate from .noise)
     - 0.6% at most
     - 0.116
     - 0.122
     - 0.123
     - 0.107
     - extracted core, comparator and bias
   * - zero_input at 70 C
     - 0.2 nA at most
     - 0.117
     - 0.126
     - 0.112
     - 0.126
     - extracted macro
   * - supply, 1.08 to 1.32 V at 100 nA
     - 2% at most
     - 0.20
     - 0.24
     - 0.17
     - 0.36
     - extracted macro
   * - power at 100 nA, photocurrent excluded
     - 16 uW at most
     - 4.36
     -
     -
     -
     - extracted macro
   * - nonlinearity_reading (stretch), tt at 0 and 40 C
     - 5% of each reading
     - 1.93, 1.91
     -
     -
     -
     - extracted macro
   * - sleep_current at 70 C, 1 uA on both photodiodes, photocurrents excluded
     - 50 nA at most
     - 7.6
     - 2.6
     - 30.1
     - 2.6
     - extracted macro
   * - wakeup, first period after en rises against the settled period, 100 nA
     - 1% at most
     - 0.32
     - 0.29
     - 0.37
     - 0.33
     - extracted macro
   * - model_agreement, 1 to 1000 nA
     - 2% at most
     - 0.38
     - 0.37
     - 0.99
     - 0.48
     - model against the extracted macro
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

Rows of the project's own (signoff/lfc.toml), with the worst of the six race cases at each corner:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
     - slow_cold
     - netlist
   * - bright_ambient, net ramp current over 0.2 to 0.72 V with 1 uA on both photodiodes
     - 10 nA at most
     - 6.02
     - 8.98
     - 5.40
     - 7.92
     - extracted core, DC sweep
   * - dead_time, t_rise + t_fall + t_hold
     - 35 ns at most
     - 28.6
     - 31.9
     - 26.3
     - 33.5
     - block runs, extracted comparator, one-shot and core
   * - race, pulses for a crossing with en falling 5, 10 and 20 ns after the trip, 100 nA and 1 uA
     - exactly 1
     - 1
     - 1
     - 1
     - 1
     - extracted macro
   * - race, supply current 1 us after en falls above its sleep value
     - 1 uA at most
     - 0.0029
     - 0.0035
     - 0.0024
     - 0.0028
     - extracted macro


The drawn macro's rows (signoff/lfc_channel.toml): channel_gain, the locked row, reads 0.984, 0.897, 1.088 and 0.897 MHz/uA at tt, slow, fast and slow_cold (limit 0.75 to 1.25). The rows of the project's own there: the ramp's wiring outside the core 9.46 fF (20 fF at most), rst's 7.53 fF (15 fF at most), the macro's area 8806.4 um² (9000 um² at most), and the comparator's offset, a sigma of 4.45 mV over 40 mismatch samples at tt against a budget of 2 mV, printed as a stretch row because the sizes that meet it miss the dead time (doc/design_notes.rst, "Comparator offset against the dead time"). One sigma of offset moves the swing, and so the gain, by 0.9%.

Transfer
--------

.. image:: plots/transfer.png

.. image:: plots/nonlinearity.png

The lines come from the model fitted at each corner (61 points from 1 nA to 1 uA, `make model-curves`), and the circles from the transistor channel on the extracted macro (the model bench's five points at each corner). In the second plot the error is taken as the nonlinearity row takes it: against each corner's least-squares line through the seven currents of the linearity bench (1, 3, 10, 30, 100, 300 and 1000 nA), here the model's frequencies at those currents, which are marked by squares, in percent of the 1 uA reading. The line over the model's curve and the circles of the transistor channel are taken against the same line. Its shape is the dead time: the reading at 1 uA is compressed by about 2.8%, which the line spreads over the range.

Model
-----

The model bench (`signoff sim signoff/lfc.toml model`) fits the parameters from three block runs at the corner, runs the transistor channel at 1, 10, 100, 300 and 1000 nA, runs the model in Icarus at the same currents, and prints the largest difference. The runs are benches/model/ramp.sp (the core with its ramp held by a source: each path's DC transfer at 100 nA and 0.45 V, the floor at zero signal averaged over 0.20 to 0.68 V, and the ramp capacitance from an AC run), benches/model/timing.sp (the comparator into the one-shot on ramps at 1 nA's and 1 uA's slope, and a 2 ns fall as the reset gives) and benches/model/reset.sp (the one-shot fired once into the core).

.. list-table:: Fitted parameters and agreement (model bench, extracted macro and leaves)
   :header-rows: 1

   * - parameter
     - tt
     - slow
     - fast
     - slow_cold
   * - G_sig
     - 1.0056
     - 1.0031
     - 1.0087
     - 1.0024
   * - G_amb
     - 1.0054
     - 0.9998
     - 1.0090
     - 1.0052
   * - I_floor (pA, current lost by the ramp)
     - −3.6
     - −27.8
     - +8.1
     - −0.6
   * - C_ramp (pF)
     - 2.036
     - 2.227
     - 1.846
     - 2.226
   * - V_trip − vth (mV)
     - −0.48
     - +0.45
     - −0.95
     - +1.34
   * - V_step, ramp start − vrst (mV)
     - −2.57
     - −1.84
     - −3.45
     - −1.92
   * - t_rise, t_fall, t_hold (ns)
     - 11.4, 7.0, 10.2
     - 12.9, 7.2, 11.8
     - 10.5, 6.6, 9.2
     - 12.3, 8.4, 12.8
   * - model.error_pct (limit 2%)
     - 0.38
     - 0.37
     - 0.99
     - 0.48

The worst point is 1 nA at fast (0.99%, the model 1.0% high there); at the other corners every point agrees within 0.5%, the worst at 1 uA at tt, 10 nA at slow and 100 nA at slow_cold. The parameters and model.error_pct come from the clean-clone run's model bench; `make model-curves` fits the same at the four corners.

Error budget
------------

Gain at 100 nA. Each term is in percent of the nominal 1 MHz/uA, computed from the fitted parameters above. Their sum gives the gain bench's figure within 0.5%.

.. list-table::
   :header-rows: 1

   * - term
     - tt
     - slow
     - fast
     - slow_cold
     - source
   * - Cint and the ramp's parasitics (2.0 pF nominal)
     - −1.8
     - −10.2
     - +8.4
     - −10.1
     - C_ramp, AC run; the MIM at wcs beside ss and at bcs beside ff
   * - signal mirror gain
     - +0.6
     - +0.3
     - +0.9
     - +0.2
     - G_sig, DC run
   * - swing: comparator offset and the switch's charge
     - −0.4
     - −0.5
     - −0.5
     - −0.6
     - V_trip − vth and V_step, block runs
   * - dead time (f·t_dead)
     - −0.3
     - −0.3
     - −0.3
     - −0.3
     - t_rise + t_fall + t_hold, block runs
   * - sum
     - −1.9
     - −10.7
     - +8.5
     - −10.8
     -
   * - gain bench
     - −1.6
     - −10.3
     - +8.8
     - −10.3
     - gain row
   * - signal mirror mismatch (1 sigma, estimate)
     - ±0.7
     -
     -
     -
     - residual bench's 0.93% of 500 nA over two paths

The function point (200 nA signal, 100 nA ambient) sees the mirrors as 2·G_sig − G_amb, which is 1.006 at tt and 1.000 to 1.008 at the other corners, so it follows the gain.

Offset. With no photocurrent the ramp rises at +0.112 to +0.126 nA at 70 C on every corner (zero bench, net_na), and at ff, 1.08 V, 70 C, where the floor's slope over the swing is steepest, the 1 nA point reads 0.940 nA (doc/crossings.rst). The replica's shield holds its drain near the ramp's low end at any supply, so the floor no longer moves with the supply. The model's floor is −3.6 pA at tt, 27 C and +8.1 pA (lost by the ramp) at fast, 0 C. The 1 nA point reads 0.98 to 1.03 nA through zero on the 100 nA gain at the four corners.

Nonlinearity against a best-fit line over the seven points 1, 3, 10, 30, 100, 300 and 1000 nA.

.. list-table::
   :header-rows: 1

   * - term
     - tt
     - slow
     - fast
     - slow_cold
     - source
   * - dead time (model)
     - 0.45
     - 0.46
     - 0.46
     - 0.48
     - the model's curve with the fitted parameters, at the bench's seven currents (make model-curves); the dead time's share, since it reads 0 with t_dead = 0
   * - floor
     - under 0.01
     - under 0.01
     - under 0.01
     - under 0.01
     - the same with I_floor = 0, from the release before the macro; not rerun
   * - linearity bench (nl_fs_pct, limit 3%)
     - 0.44
     - 0.45
     - 0.45
     - 0.49
     - nonlinearity row, extracted macro

The dead time is now 26.3 to 33.5 ns on the drawn leaves against 50.8 to 52.5 ns in the first release, and the nonlinearity fell with it from 0.71 to 0.83% to 0.44 to 0.49% (README, Dead time). The charge left by each reset (reset_residual_mv, −0.17 to −0.37 mV of the 0.5 V swing) is constant and moves the gain, not the linearity.

Power-down
----------

en low puts the channel to sleep. The bias generator that drives ibias must be off while en is low: the channel isolates its bias diode and rppd line from the pin, and a source left on would lift the pin towards the supply (in the benches its 10 Mohm does) and dump that charge into nbias at wake-up.

.. list-table::
   :header-rows: 1

   * - block
     - in sleep
   * - lfc_bias
     - a pin switch isolates the diode and the rppd line, and nbias is pulled to vss, so every nbias copy is off
   * - lfc_comparator
     - stage is pulled to vdd and drive to vss, so out falls through its own Schmitt trigger and inverter; a footer opens under the tail, the keep-alive sinks and the hysteresis source
   * - lfc_oneshot
     - hold is charged as a high trig would, so rst holds the ramp at vrst and pulse is low; an arm latch, cleared in sleep, lets pulse rise again only once hold has fallen (or trig has risen) with en high
   * - lfc_core
     - the signal copy, the ambient copy and the return mirror's output are switched off; the pMOS diodes keep both photodiodes biased, so their nodes need no settling at wake-up

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
     - slow_cold
     - bench
   * - supply current in sleep at 70 C, 1 uA on both photodiodes, above the photocurrents (nA)
     - 7.6
     - 2.6
     - 30.1
     - 2.6
     - sleep
   * - of which into the ibias pin (nA)
     - 0.37
     - 0.24
     - 0.83
     - 0.24
     - sleep
   * - en rising to rst's release (us)
     - 0.38
     - 0.39
     - 0.34
     - 0.52
     - wakeup
   * - first period after en rises against the settled period at 100 nA (%)
     - +0.32
     - +0.29
     - +0.37
     - +0.33
     - wakeup
   * - pulses for a crossing with en falling 5, 10 or 20 ns after the trip, 100 nA and 1 uA
     - 1
     - 1
     - 1
     - 1
     - race_100na, race_1ua
   * - supply current 1 us after en falls, above its sleep value (nA)
     - 2.9
     - 3.5
     - 2.4
     - 2.8
     - race_100na, race_1ua

At wake-up the ibias pin charges from 0 V (the wake-up and race benches hold it at vss while en is low, as the chip's bias generator would), nbias rises, and the one-shot's hold node discharges once nbias is up, so rst falls 0.34 to 0.52 us after en rises, with the comparator settled low. The first ramp starts at vrst. As en rises, the copies' drains fall from vdd to the ramp, which pulls about 13 fC from each diode's node; a compensation unit at each end of the pMOS row, with its source and drain on en, gives that charge back (doc/design_notes.rst, "First ramp after wake-up ran fast"). In the sleep bench the comparator and the one-shot take about 19 nA at ff, 1.32 V, 70 C, and the replica's branch, which has no switch, about 9 nA. The model has en as well: pulse falls with en, and the first ramp starts at vrst a time T_WAKE after en rises (1 us by default).

Supply and temperature
----------------------

.. image:: plots/supply_temperature.png

The model was fitted at seven supplies and eight temperatures at tt (`make model-curves`, on the extracted macro's leaves). Over 1.08 to 1.32 V the frequency moves by 0.20% at 10 nA, 0.17% at 100 nA and 0.08% at 1 uA. The floor hardly moves with the supply now that the replica's shield holds its drain (I_floor from −2.4 pA at 1.08 V to −5.1 pA at 1.32 V, negative where the ramp gains), the mirrors' gain by about 0.3%, and the dead time goes from 28.2 to 29.2 ns. From 0 to 70 C it moves by 0.60% at 10 nA, 0.26% at 100 nA and 0.29% at 1 uA: the floor over the ramp's swing goes from +0.9 pA at 0 C to −38.5 pA at 70 C, and the dead time from 28.9 to 28.1 ns. The supply row on transistors gives 0.17 to 0.36% at 100 nA at the four corners (limit 2%).

One reset
---------

.. image:: plots/reset.png

At 1 uA and tt the ramp passes vth 10.4 ns before rst rises (trig rises 0.5 ns before rst), the switch pulls the ramp to within 10 mV of vrst in 6.6 ns, trig falls and rst follows 10.2 ns later. rst and pulse are 15.6 ns wide (reset_waveform record, `make datasheet-records`). From the transistor channel on the extracted macro.

The width is trig's high time and the one-shot's hold after trig falls; the hold is set by an nbias copy discharging the delay MIM, so it follows nbias and the process. No run of the project measures pulse's width at another current or corner. In the model bench's block runs on the extracted leaves, on a 1 uA ramp, rst is high for t_fall + t_hold (Model, above): 15.8 ns at fast, 17.2 ns at tt, 19.0 ns at slow and 21.2 ns at slow_cold. pulse is driven from the same node as rst but was not measured in those runs. These runs give no minimum width for a receiver on pulse.

Jitter
------

The relative period jitter at 10 nA is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The jitter bench integrates the ramp's current noise (the mirrors and the photocurrent's shot noise) over one period and adds the comparator's input noise over the ramp's slope and kTC on the ramp. It gives 0.107 to 0.123% at the four corners (limit 0.6%), with the core, the comparator and the bias as extracted.

Bias pin open
-------------

With the ibias source open, the bench's 10 Mohm from vdd still feeds the bias diode, so nothing flags the fault. At 100 nA and tt the channel then reads 0.969 MHz/uA against 0.984 MHz/uA with 1 uA of bias (1.6% low), with one pulse per crossing (ibias_open record beside the gain bench on the extracted macro, `make datasheet-records`; the ibias_open run repeated three attempts after stops at a trip). The first release read 2.6% low there; the slow_cold case was not rerun. The dead time grows because the comparator and the one-shot run on a fraction of their current. The application must not rely on the output to detect an open bias pin.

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

The corners pair each process with one supply and temperature. The crossings that the ranges also allow were run once outside CI on the extracted macro (doc/crossings.rst, with each command): ss at 1.08 V and 0 C, ff at 1.08 V and 70 C, and each process with the passives at the other end (slow_bcs, fast_wcs). The gain reads 0.897 to 1.089 MHz/uA, the residual sigma 4.1 to 5.1 nA, net_na +0.113 to +0.126 nA, the 1 nA point 0.940 to 1.029 nA, the sleep current 2.6 to 30.1 nA, the first period after wake-up 0.32 to 0.37% long, and every raced crossing gives one pulse. Two figures miss and stand in signoff/pending: the bright-ambient sweep at ff and 70 C (12.45 nA at 1.08 V, 12.65 nA at 1.32 V, against 10 nA), and the zero bench over 40 mismatch samples at tt and 70 C, whose net_na reaches +0.228 nA in two samples against 0.2 nA.

Layout
------

.. image:: lfc_channel_layout.png

The channel is one drawn macro, lfc_channel, 67.43 um × 130.6 um (8806.4 um²), made by layout/lfc_channel.tcl from the four leaves' GDS (`make layout`; the plot by `make layout-plot` from build/layout/lfc_channel.gds). The core fills most of it: the photodiode mirrors' pMOS column on the left, the reversing and replica array below, Cint on the right. The comparator (14 × 15 um, 210 um²), the bias (8 × 13.2 um, 105.6 um²) and the one-shot (17.83 × 13.9 um, 247.8 um²) stand above Cint, the comparator at the reset switch's corner and the one-shot at the far end, where pulse leaves. Five Metal4 tracks above the core carry en, ramp, rst, nbias and trig; the ports are at the top edge.

.. image:: lfc_core_layout.png

lfc_core (8588.6 um²): the eight pMOS units of the two photodiode mirrors share one common-centroid row, with the two wake-up compensation units at its ends where the dummies were, and the sleep switches sit in a row under it. The reversing units, their cascodes and the replica form a common-centroid array with dummies inside a substrate-tap ring and a tie across its middle, so that every part of N+Activ is within 20 um of a tie (LU.b); the replica's shield and the en inverter's nMOS stand on top, and Cint is a 2 × 2 array of 17.65 um MIM units with the reset switch at its ramp corner. The comparator's input pair is one common-centroid row of 2 um / 1 um units (dummy, A, B, B, A, dummy) with its tail units beside it and its load mirror units side by side; the bias's rppd carries its EXTBlock layer. Every cell passes Magic DRC, the kit's KLayout deck, LU.b judged on each part of N+Activ (tools/latchup.py) and netgen LVS (signoff/lfc_channel.toml, which also matches the flattened macro against its flattened schematic), and every row simulates the extracted macro (capacitance only).
