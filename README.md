# errand-lux: light-to-frequency converter channel

errand-lux is the analog channel of a wrist-worn optical heart-rate (PPG) front end on IHP SG13G2. It turns the difference between a signal photodiode current and a shielded ambient photodiode current (1 nA to 1 uA) into a rail-to-rail pulse train of about 1 MHz per uA, with no ADC and no amplifier in the signal path, and a gated counter turns the pulses into a 16-bit count word over a pin-selected window. The supply is 1.08 to 1.32 V on sg13_lv devices, from 0 to 70 C.

```
 pd_sig ──► pMOS mirror ───────────────────┐
                                           ├──► ramp ──► comparator ──► one-shot ──┬──► pulse ──► counter ──► count[15:0], valid, overflow
 pd_amb ──► pMOS mirror ──► nMOS mirror ───┘      ▲    (inn = vth)                 │                 ▲
                                     Cint (cap_cmim) + NMOS reset switch to vrst ◄─ rst  clk, rst_n, win_sel[1:0]
 ibias ──► bias ──► comparator, one-shot (nbias)
```

Each photodiode's cathode sits on a long-channel pMOS diode that holds its reverse bias and copies its current. The ambient copy is reversed by a composite nMOS mirror, so the ramp node receives the signal minus the ambient current. A replica of the reversing output, held off, carries the same off current as that output and returns it to the ramp through a long pMOS mirror, so the dark floor of the subtraction cancels; a shield holds the replica's drain near the ramp's low end at any supply. The ramp integrates on four 17.65 um MIM units (1.88 pF) from vrst (0.20 V) to vth (0.70 V). A two-stage comparator with hysteresis trips there and snaps through a Schmitt trigger at its output, and a current-starved one-shot holds the NMOS reset switch on while the comparator is high and for about 10 ns after it falls. Each crossing gives exactly one pulse, and a ramp that starts above vth is held in reset until the comparator falls, so the loop can't lock up. The dead time of each pulse (t_rise + t_fall + t_hold) is 26 to 34 ns on the drawn leaves.

A pin en puts the channel to sleep when low: the bias pin is isolated and nbias pulled low, the comparator's state is cleared and its tail footed off, the one-shot holds the ramp in reset with pulse low, and the core's copies are switched off while their diodes keep the photodiodes biased. The channel then takes 2.6 to 30 nA above the photocurrents at 70 C, and its first period after en rises is within 0.37% of the settled one at 100 nA.

The whole channel is drawn as one macro of 8806.4 um² from the kit's Magic device generators (Layout, below), and every row runs on its extracted netlist.

The datasheet (doc/datasheet.rst) gives the pins, the operating conditions, every row with its figure at each corner, the error budget, the transfer curves, the power-down mode and the counter's timing.

## Results

Every row runs on the extracted macro (capacitance only): the core, comparator, one-shot and bias as drawn and the tracks between them, in one flat netlist; the model's block runs and the block benches run on the extracted leaves. Every figure below comes from one `bash .ci/run` on a clean clone with an empty HOME (2026-12-24, ngspice 45, Icarus 13, `signoff run` on the three configurations side by side), of the commit that added the substrate tie across the core's reversing array. It took 673 s of wall time on 8 cores and ended in SIGNOFF PASS for signoff/lfc.toml, signoff/lfc_channel.toml and signoff/lfc_core.toml, with all five planted faults caught. Against the run before the tie (2026-12-21, 1055 s), the function row moved by up to 0.03 kHz, startup by up to 0.1 us, the stretch row by 0.01 points, the residual's sigma from 4.87 to 4.64 nA, the wake-up row by up to 0.03 points, the model row by up to 0.04 points (1.03 to 0.99% at fast), and the wiring outside the core by 0.08 fF; the other rows are the same to the digits shown. The "netlist" column names what the run simulated.

| row | limit | tt | slow | fast | slow_cold | netlist |
| --- | --- | --- | --- | --- | --- | --- |
| function_typical (200 nA signal, 100 nA ambient) | 75 to 125 kHz | 98.37 | | | | extracted macro |
| function | 75 to 125 kHz | 98.37 | 89.93 | 108.68 | 89.16 | extracted macro |
| count_word (word minus pulses counted, first window) | 1 count at most | 0 (24, 24) | 0 (22, 22) | 0 (26, 26) | 0 (21, 21) | extracted macro, counter RTL in Icarus through d_cosim |
| startup | 300 us at most | 92.1 | 78.8 | 83.0 | 64.7 | extracted macro |
| nonlinearity | 3% of the 1 uA reading at most | 0.44 | 0.45 | 0.45 | 0.49 | extracted macro |
| gain at 100 nA | 0.75 to 1.25 MHz/uA | 0.984 | 0.897 | 1.088 | 0.897 | extracted macro |
| ambient_residual | sigma 15 nA at most | 4.64 (40 samples) | | | | extracted core |
| core_ambient_residual (signoff/lfc_core.toml) | sigma 15 nA at most | 4.64 (40 samples) | | | | extracted core alone |
| jitter at 10 nA (estimate) | 0.6% at most | 0.116 | 0.122 | 0.123 | 0.107 | extracted core, comparator and bias, as the deck holds them |
| zero_input at 70 C | 0.2 nA at most | 0.117 | 0.126 | 0.112 | 0.126 | extracted macro |
| supply | 2% at most | 0.20 | 0.24 | 0.17 | 0.36 | extracted macro |
| power | 16 uW at most | 4.36 | | | | extracted macro |
| nonlinearity_reading (stretch, tt at 0 and 40 C) | 5% of each reading | 1.93, 1.91 | | | | extracted macro, gates nothing |
| sleep_current at 70 C | 50 nA at most | 7.6 | 2.6 | 30.1 | 2.6 | extracted macro |
| wakeup (first period after en rises, 100 nA) | 1% at most | 0.32 | 0.29 | 0.37 | 0.33 | extracted macro |
| model_agreement | 2% at most | 0.38 | 0.37 | 0.99 | 0.48 | model against the transistor channel, extracted macro and leaves |
| counter_bench | 0 failures | 0 (25 words, 10 cases) | | | | RTL in Icarus |
| counter_reset | 0 outputs unknown | 0 (3000 cycles) | | | | RTL in Icarus |
| counter_route | 0 violations | 0 | | | | stock OpenROAD flow |
| counter_setup | slack 0 ns at least | 18.58 | | | | worst of the flow's slow and fast corners, 5% derate |
| counter_hold | slack 0 ns at least | 0.115 | | | | worst of the flow's slow and fast corners, 5% derate |
| channel_gain (signoff/lfc_channel.toml) | 0.75 to 1.25 MHz/uA | 0.984 | 0.897 | 1.088 | 0.897 | extracted macro |

The count_word cells give the error and, in brackets, the word and the pulses the bench counted on the transistor output. The slow and slow_cold cells of the rows taken at 70 C are one run, ss at 1.08 V and 70 C. The residual rows sample the core alone (benches/residual.sp holds the ramp), and the jitter deck holds its own core, comparator and bias as extracted. The planted faults: cint_unit_size (Cint's units at 15 um in the schematic and the layout) fails the gain row, bias_pin_switch_strapped (a strap across the bias block's pin switch, in its script and netlist) fails the sleep row, sync_stage_bypassed fails counter_bench, copy_drain_on_diode fails the core's LVS, and pair_unit_gate_on_inn (one unit of the comparator's input pair with its gate on inn, in the comparator's script) fails the comparator's and the macro's LVS.

Rows of the project's own, in signoff/lfc.toml and signoff/lfc_channel.toml:

| row | limit | tt | slow | fast | slow_cold | netlist |
| --- | --- | --- | --- | --- | --- | --- |
| bright_ambient (net ramp current over 0.2 to 0.72 V, 1 uA on both photodiodes) | 10 nA at most | 6.02 | 8.98 | 5.40 | 7.92 | extracted core, DC sweep |
| dead_time (t_rise + t_fall + t_hold) | 35 ns at most | 28.6 | 31.9 | 26.3 | 33.5 | block runs of the model bench on the extracted comparator, one-shot and core |
| race_100na_pulses_min, _max (en falling 5, 10 and 20 ns after a trip) | exactly 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | extracted macro |
| race_1ua_pulses_min, _max | exactly 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | extracted macro |
| race_100na_current (supply 1 us after en falls, above its sleep value) | 1 uA at most | 0.0013 | 0.0013 | 0.0012 | 0.0012 | extracted macro |
| race_1ua_current | 1 uA at most | 0.0029 | 0.0035 | 0.0024 | 0.0028 | extracted macro |
| ramp_wiring (outside the core) | 20 fF at most | 9.46 | | | | extraction of the macro and the core |
| rst_wiring (outside the core) | 15 fF at most | 7.53 | | | | extraction of the macro and the core |
| macro_area | 9000 um² at most | 8806.4 | | | | lfc_channel's GDS |
| comparator_offset (stretch, sigma of the rising trip) | 2 mV at most | 4.45 (40 samples), missed | | | | extracted comparator and bias |

The floor of the subtraction is cancelled: with no photocurrent the ramp rises slightly, at +0.112 to +0.126 nA (net_na) at 70 C on every corner, and the replica's drain, now held near the ramp's low end by a shield, no longer moves with the supply. The crossings (doc/crossings.rst) were rerun on the extracted macro, and two figures miss and stand in signoff/pending: at ff and 70 C the bright-ambient sweep reads 12.45 nA at 1.08 V and 12.65 nA at 1.32 V against 10 nA, because the replica returns its whole dark current in bright light (doc/design_notes.rst, "Bright ambient at ff, 70 C"), and over 40 mismatch samples at tt and 70 C the zero bench's net_na reaches +0.228 nA in two samples against 0.2 nA, since the replica now sets the ramp's rise near vrst at +0.12 nA ("Zero over mismatch after the shield"). The 1 nA point at ff, 1.08 V, 70 C, which read under 0.73 nA, now reads 0.940 nA. The linearity bench's figures for the low point and the comparator's edge:

| linearity figure | tt | slow | fast | slow_cold |
| --- | --- | --- | --- | --- |
| read_1na_na | 1.000 | 1.028 | 0.982 | 1.002 |
| trig_edge_1na_ns | 0.32 | 0.69 | 0.26 | 0.77 |
| trig_edge_1000na_ns | 0.18 | 0.28 | 0.12 | 0.26 |
| pulses_per_crossing at 1 nA and 1 uA | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| retries | 1 | 0 | 2 | 2 |

Repeated attempts in this run, each after ngspice stopped at a trip and each printed in the bench's retries figure: the channel bench once at fast, linearity once at tt, twice at fast, twice at slow_cold and once at tt and 0 C (the stretch row), and the model bench twice at fast and twice at slow_cold; none in gain, power, zero, supply, sleep, wake-up or race. An earlier clean-clone run on the extracted macro (the same circuits, with the core placed 1.6 um right and 1.1 um up in the macro) stopped six times in the channel bench at tt and took 1239 s (doc/design_notes.rst, "Stops at the trip on the extracted macro"). The start-up record repeated segments at the deck's own tolerance after their first try at trtol 70, as designed (tools/startup.py): four at tt, one at slow, three at fast and two at slow_cold. The charge left by each reset (reset_residual_mv) is −0.17 to −0.37 mV of the 0.5 V swing.

signoff/lfc_channel.toml is SIGNOFF PASS: DRC clean (Magic and the kit's KLayout deck) and LVS match for all five cells, its rows met and its layout fault caught by LVS. The drawn core alone (signoff/lfc_core.toml) is SIGNOFF PASS as before, its residual row met and its layout fault caught. The crossings are in doc/crossings.rst.

## Dead time

The comparator's rising delay was the largest part of the dead time, and the one-shot's reset ran longer than the eight time constants that the reset needs at ss, 1.08 V, 0 C. Figures from the model bench's block runs (t_rise, the ramp at the trip to rst high on a ramp at 1 uA's slope; t_fall, the ramp's drop to the comparator low; t_hold, the comparator low to rst low), and the rows they move:

| figure | tt | slow | fast | slow_cold |
| --- | --- | --- | --- | --- |
| t_rise + t_fall + t_hold before (ns) | 17.7 + 6.4 + 26.7 = 50.8 | 19.4 + 6.3 + 25.9 = 51.6 | 16.5 + 6.6 + 27.9 = 51.0 | 18.0 + 6.4 + 28.1 = 52.5 |
| t_rise + t_fall + t_hold, schematic leaves with estimated wire loads (ns) | 11.1 + 6.7 + 9.7 = 27.5 | 12.7 + 6.9 + 11.2 = 30.8 | 10.3 + 6.3 + 8.8 = 25.4 | 12.1 + 8.0 + 12.2 = 32.3 |
| t_rise + t_fall + t_hold, extracted leaves, now (ns) | 11.4 + 7.0 + 10.2 = 28.6 | 12.9 + 7.2 + 11.8 = 31.9 | 10.5 + 6.6 + 9.2 = 26.3 | 12.3 + 8.4 + 12.8 = 33.5 |
| rst high, t_fall + t_hold now (ns) | 17.2 | 19.0 | 15.8 | 21.2 |
| nonlinearity before, now (% of the 1 uA reading) | 0.76, 0.44 | 0.71, 0.45 | 0.83, 0.45 | 0.72, 0.49 |
| power at 100 nA before, now (uW) | 4.57, 4.36 | | | |

The input pair went from 2 um / 2 um to 4 um / 1 um (the same gate area, four times the W/L), the stage node's load from two 0.5 um / 0.5 um pull-ups to one 0.3 um / 0.13 um, and the gain stage's sink from 1.5 uA to about 0.6 uA, which took the rising delay from 17.7 to 11.1 ns at tt. The hysteresis current is no longer dumped from vdd while out is low, which saves 0.16 uA. The one-shot's delay cap became a 3.05 um MIM (14 fF), sized for 20 ns of reset at slow_cold. The stretch row went from 3.36% to 1.93% of each reading. The drawn leaves add 1.1 to 1.2 ns, after the comparator was redrawn compactly: its first drawing, 14 um × 27 um with long wires on its fast nets, gave 49.7 ns at slow_cold. The attempts are in doc/design_notes.rst, from "Dead time, attempt 1", and "Comparator slowed by its wiring".

## Power-down

en is a logic level on vdd, driven in the benches through 1 kohm with 1 ns edges, and the channel sleeps while it is low. The bias generator that feeds ibias must be off in sleep as well, and the benches' ibias source follows en (R20).

| block | in sleep |
| --- | --- |
| lfc_bias | an nMOS pin switch isolates the diode and the rppd line from the ibias pin, and nbias is pulled to vss, so every nbias copy is off |
| lfc_comparator | stage is pulled to vdd and drive to vss, so out falls through its own Schmitt trigger and inverter, and a footer opens under the tail, the keep-alive sinks and the hysteresis source |
| lfc_oneshot | hold is charged as a high trig would, so rst holds the ramp at vrst; a footer opens the discharge paths, and pulse is gated by an arm latch, cleared in sleep and set again only once hold has fallen (or trig has risen) with en high, so a crossing raced by en is not sent again at wake-up |
| lfc_core | pMOS switches open the signal copy, the ambient copy and the return mirror's output; the diodes keep both photodiodes biased. Two compensation units at the ends of the pMOS row, gates on the diodes' nodes and source and drain on en, give back the charge that the copies pull from those nodes as en rises |

At wake-up the ibias pin charges from 0 V and nbias rises, the one-shot's hold node discharges once nbias is up, and rst falls 0.34 to 0.52 us after en rises, with the comparator settled low. The first ramp then starts at vrst and the first period is a whole one, 0.29 to 0.37% longer than the settled period at 100 nA. The sleep current at 70 C is 2.6 nA at ss, 7.6 nA at tt and 30.1 nA at ff, 1.32 V. Of that the ibias pin takes 0.24 to 0.83 nA, the comparator and one-shot about 19 nA at ff, and the replica's branch, which has no switch, about 9 nA at ff. With en falling 5, 10 or 20 ns after a trip, at 100 nA and at 1 uA, the crossing gives exactly one pulse, and 1 us after en falls the supply current is within 4 nA of its sleep value. The model (rtl/lfc_channel_model.sv) has en too: pulse falls with en, and the first ramp starts from vrst a time T_WAKE after en rises (benches/model/sleep_tb.sv, run by tests/test_model.py).

## Layout

![lfc_channel layout](doc/lfc_channel_layout.png)

The channel is one drawn macro, lfc_channel, 67.43 um × 130.6 um (8806.4 um²). layout/lfc_channel.tcl reads the four leaves' GDS, places them with getcell and draws the straight Metal3 and Metal4 tracks between them; it is a placement script, no router. The core keeps its own coordinates; the three leaves stand in the space above Cint, their tops on the core's vdd bar: the comparator at the reset switch's corner, 1.4 um from the core's vrst line, the bias beside it, and the one-shot at the far end, where pulse leaves the macro. Five Metal4 tracks above the core join en, ramp, rst, nbias and trig; the ports are labelled on Metal3 at the top edge (vdd and vss on Metal4), and ramp, rst, trig and nbias are labelled inside, so the benches probe them by name on the extracted macro. Each leaf's vss bar reaches Cint's bottom plates (vss) through a Metal5 strap. The plots are made from the GDS by `make layout-plot` (layout/plot.py).

| cell | script | size (um) | area (um²) | drawn |
| --- | --- | --- | --- | --- |
| lfc_core | layout/lfc_core.tcl | 67.43 × 127.37 | 8588.6 | the photodiode mirrors' common-centroid pMOS row with the wake-up units at its ends, the reversing and replica array (x r d o o d r x) with dummies in a substrate ring and a substrate tie across it between the two output rows, the replica's shield and the en inverter's nMOS above it, the sleep switches, Cint (2 × 2 units of 17.65 um) with the reset switch at its ramp corner |
| lfc_comparator | layout/lfc_comparator.tcl | 14.0 × 15.0 | 210.0 | the input pair as two 2 um / 1 um units a side in one common-centroid row, A B B A, with a dummy at each end, the tail units beside it, the load mirror units side by side in their well, the gain stage, Schmitt trigger and output inverter close to the stage node, a substrate ring |
| lfc_oneshot | layout/lfc_oneshot.tcl | 17.83 × 13.9 | 247.8 | four rows of minimum devices on shared rails, the delay MIM (3.05 um) beside the starved source, the rst driver at one end and the pulse driver at the other |
| lfc_bias | layout/lfc_bias.tcl | 8.0 × 13.2 | 105.6 | the rppd line standing with its EXTBlock (a mask hint on the cell, since Magic writes none), the diode, the pin switch, the pull-down and inverter, and the line's decoupling nMOS at its nbias end |
| lfc_channel | layout/lfc_channel.tcl | 67.43 × 130.6 | 8806.4 | the four leaves and the tracks between them |

Each script reads back every generated device's size and stops on a difference, and stops on a Magic DRC error; all five source the same three helpers (sizes on the grid, a painted rectangle, a labelled terminal's place) from layout/draw.tcl. The kit's KLayout deck judges LU.b (N+Activ outside NWell within 20 um of a substrate tie) shape by shape, so a long device with one end in reach passes there; tools/latchup.py judges each part of N+Activ in all five cells in `make test`, and every part is within 14 um of a tie. signoff/lfc_channel.toml checks all five cells (the kit's KLayout DRC, netgen LVS of each cell and of the flattened macro against its flattened schematic) and judges the macro's gain at every corner; signoff/lfc_core.toml still judges the core alone.

Budgets of the drawn macro, from the extraction (rows of signoff/lfc_channel.toml, tools/wiring.py):

| quantity | budget | figure | run |
| --- | --- | --- | --- |
| ramp wiring outside the core | 20 fF at most | 9.46 fF | wiring bench: the Cw capacitors touching ramp in the extracted macro minus those in the extracted core |
| rst wiring outside the core | 15 fF at most | 7.53 fF | the same for rst |
| macro area | 9000 um² at most | 8806.4 um² | lfc_channel.area_um2 |
| comparator offset, sigma | 2 mV at most | 4.45 mV, missed | offset bench (benches/blocks/offset.sp) on the extracted comparator, 40 mismatch samples at tt; printed as a stretch row, gates nothing |

The offset budget is missed. Its cause is the sizes that the dead time set: the load mirror's 0.5 um / 0.5 um units and the 4 um² pair units. On the schematic the pair alone gives 2.7 mV of sigma and the load mirror 3.0 mV; a pair of 8 um / 1 um with 1 um / 1 um loads gives 2.3 mV and 30.8 ns of dead time at slow_cold, and 8 um / 2 um with 1.2 um / 1.2 um loads gives 1.74 mV and 34.1 ns before any wiring, where the drawn comparator adds about 6 ns (doc/design_notes.rst, "Comparator offset against the dead time"). The offset moves the trip and so the swing: 4.45 mV of sigma is 0.9% of the 0.5 V swing, which moves the gain and function rows by 0.9% for one sigma, inside their 25% limits.

## Counter

rtl/lfc_counter.sv, synthesisable SystemVerilog.

| port | direction | function |
| --- | --- | --- |
| clk | in | sampling clock, 4.194304 MHz nominal (a 32.768 kHz crystal times 128) |
| rst_n | in | reset, asserted asynchronously, released on clk through two flops |
| pulse | in | the channel's pulse output; clocks the counter's own Gray counter |
| win_sel[1:0] | in | window of 2^(10+2·win_sel) clk cycles (1024 to 65536); through two flops, and a change starts a new window |
| count[15:0] | out | pulses of the last whole window, 65535 at most |
| valid | out | high for one clk cycle as count is loaded |
| overflow | out | set with count at 65535 when the window held more |

- pulse clocks a 6-bit Gray counter whose state is the Gray code itself, so each pulse moves one bit. clk samples it through two flops every cycle, and the increment since the last sample (modulo 64) goes into a 16-bit accumulator that saturates at 65535 and sets overflow. The count is exact below 64 pulses in one clk cycle.
- A word covers the pulses sampled from the edge two cycles before its window's first edge to the edge two cycles before valid rises, so clk edge and pulse edge in the same instant count in the later window. The first window after the reset's release ends 1028 edges after the first edge that samples rst_n high at win_sel = 0 (n + 4 in general). A change of win_sel discards the sum, and no word is flagged until a whole window has passed.
- rst_n releases the Gray counter with no regard to pulse. From its reset value only bit 0 would change, so an edge at the release counts that pulse or not, and the clk side reads differences of samples taken after its own release only.

The flow (flow/config.mk, flow/constraint.sdc, run by tools/counter_flow.py under build/counter_flow) takes the kit's stock OpenROAD flow with CORNERS = slow fast, pulse at 50 MHz and clk at 10 MHz, a 5% derate and the two clocks asynchronous. It synthesises to 438 cells (85 flip-flops, 7629 um²) on a 37,821 um² die, whose size the power ring sets.

## CI time

The clean-clone run above took 673 s (11.2 minutes) on 8 cores: about 15 s for the unit tests, the five layouts and the LU.b check, then 602 s for the rows of signoff/lfc.toml and 56 s for its three faults, with signoff/lfc_channel.toml (67 s: the five cells' DRC, LVS and extraction, its rows and its fault) and signoff/lfc_core.toml (25 s) beside them. That is within the 20 minutes set for CI. The run before the substrate tie took 1055 s on the same circuits, and earlier clean-clone runs took 1120 to 1296 s: the machine is shared, and the channel bench at tt once repeated six attempts after stops at the first trips and took 1109 s alone, so the wall time moves by minutes between runs. signoff starts the benches in the order of the rows, so the project's own rows (the bright sweep and the race) start last. Each bench's time at each corner, from the first to the last file of its run folder in the 673 s run (the benches share the 8 cores, so each time includes waiting):

| bench | tt | slow | fast | slow_cold | other |
| --- | --- | --- | --- | --- | --- |
| channel (250 us with the counter) | 208 | 199 | 401 | 206 | fast with one repeated attempt |
| linearity | 224 | 188 | 201 | 222 | 206 and 186 at tt, 0 and 40 C (stretch row) |
| startup | 203 | 144 | 188 | 171 | |
| model | 132 | 128 | 142 | 161 | |
| supply | 73 | 77 | 83 | 85 | |
| race_100na, race_1ua | 38, 43 | 44, 46 | 41, 48 | 50, 50 | |
| gain | 25 | 24 | 23 | 28 | |
| wakeup | 24 | 26 | 25 | 30 | |
| power | 29 | | | | |
| counter_flow | 115 | | | | |
| sleep, zero, counter_bench, jitter, bright | under 12 | | | | |

`signoff` is a tool that the project needs (it is installed on the design machines, not in this repository). Its last line is the verdict, and only SIGNOFF PASS is signed off. What is not met or not built yet is listed in [signoff/pending](signoff/pending), which CI prints.

## Blocks

| block | file | ports | function |
| --- | --- | --- | --- |
| lfc_core | ip/lfc_core.spice, layout/lfc_core.tcl | vdd vss pd_sig pd_amb vrst rst ramp en | two pMOS mirrors, the composite nMOS reversing mirror, its off-current replica with its shield and return mirror, Cint (four units), the reset switch, the sleep switches and the wake-up compensation units; drawn |
| lfc_comparator | ip/lfc_comparator.spice, layout/lfc_comparator.tcl | vdd vss inp inn nbias out en | nMOS-input two-stage comparator, hysteresis on the falling trip only, Schmitt trigger before the output inverter, state cleared and tail footed off in sleep; drawn |
| lfc_oneshot | ip/lfc_oneshot.spice, layout/lfc_oneshot.tcl | vdd vss trig nbias rst pulse en | rst high with trig and for tp after it falls, separate rst and pulse drivers, rst held and pulse gated in sleep; drawn |
| lfc_bias | ip/lfc_bias.spice, layout/lfc_bias.tcl | vdd vss ibias nbias en | nMOS diode for ibias (1 uA), filtered nbias line for the unit copies, pin switch and nbias pull-down for sleep; drawn |
| lfc_channel | ip/lfc_channel.spice, layout/lfc_channel.tcl | vdd vss pd_sig pd_amb ibias vth vrst en pulse | the four blocks; the drawn macro |
| lfc_counter | rtl/lfc_counter.sv, flow/ | clk rst_n pulse win_sel[1:0] count[15:0] valid overflow | gated pulse counter with a pin-selected window (Counter, below) |

No block adds a bias line: the comparator and the one-shot take nbias alone.

## Pins seen by the benches

| pin | bench source | nominal |
| --- | --- | --- |
| vdd | supply through 1 ohm, 100 pF | 1.08, 1.20, 1.32 V |
| pd_sig, pd_amb | the kit's ddnwpsub of 200 um × 200 um with the photocurrent in parallel, 1 pF on the pin (benches/photodiode.sp) | 1 nA to 1 uA each |
| ibias | 1 uA from vdd with 10 Mohm and 1 pF in parallel, 1 pF on the pin; the source follows en, and in the wake-up and race benches a 1 kohm switch holds the pin at vss while en is low, as the chip's bias generator would | 1.0 uA |
| en | the supply's level through 1 kohm with 1 ns edges, 1 pF on the pin; low in the sleep, wake-up and race benches only | vdd |
| vth | 0.70 V through 10 kohm, 1 pF on the pin | 0.70 V |
| vrst | 0.20 V through 500 ohm, 1 pF on the pin | 0.20 V |
| pulse | 50 fF and the CLK pin of the kit's sg13g2_dfrbp_1, on a supply of its own | rail to rail |
| clk | in the channel bench alone: 1 ns edges through 50 ohm into the kit's sg13g2_buf_1 on the load's supply, run apart and replayed (Benches, below) | 4.194304 MHz |
| rst_n, win_sel | in the channel bench alone: rst_n released at 1 us, win_sel = 0 | |

## Benches

One plain ngspice deck per row under benches/, with the sources in benches/sources.sp; the gain, supply and power benches share one, benches/settled.sp (the channel at 100 nA and one supply), and each reads its own columns of its record. The figures are taken from the records each deck writes, by tools/lfcpost.py (tested in tests/). Every transient bench runs each point in a fresh ngspice through tools/points.py, which retries a point that ngspice stops on and prints the number of repeated attempts as retries, and the start-up bench runs in two parts through tools/startup.py (doc/design_notes.rst says why). The transient decks run at reltol 1e-3 with ngspice's charge tolerance (chgtol) at 0.01 fC. ngspice takes reltol times the larger of a charge and chgtol, so the floor on the comparator's few-fF nodes stays at 1e-20 C, which makes the step follow the Schmitt trigger into each snap, while the larger charges get a tenfold looser tolerance than at reltol 1e-4. The block benches keep reltol 1e-4 with 0.1 fC for the comparator's slow ramp and 1 fC for the one-shot. The start-up bench's power-up part runs at the default. The linearity, gain, supply and power decks start with the ramp at vrst and stop ngspice at the fourth pulse, the last their post reads. The start-up record runs as ten segments, each from the node voltages that the one before ends with, first at a tenfold truncation error tolerance (trtol 70), and a segment that ngspice stops on is run again at the deck's own; each such repeat counts in retries. benches/blocks/ holds the comparator's and the one-shot's own benches (comparator_block and oneshot_block in signoff/lfc.toml), which no row uses and `signoff run` skips, and the comparator's offset bench (offset in signoff/lfc_channel.toml). The decks instantiate lfc_channel by name and signoff supplies its extracted netlist; none includes a schematic of its own. `make bench BENCH=oneshot_block CORNER=slow_cold` runs one.

| bench | what it prints |
| --- | --- |
| channel | f_net_khz at 200 nA signal and 100 nA ambient (pulses crossing 10% and 90% of vdd), pulses_per_crossing; with the counter's logic in Icarus through d_cosim, count_word of the first whole window (win_sel = 0), window_pulses, the pulse output's rising crossings of vdd/2 between the clk edges that sampled that window, and count_error, the difference's magnitude |
| gain | mhz_per_ua at 100 nA with the ambient dark, reset_residual_mv (ramp minus vrst as rst starts to fall) |
| linearity | the frequency at 1, 3, 10, 30, 100, 300 and 1000 nA (four pulses from a start at vrst), nl_fs_pct, nl_rd_pct, read_1na_na (the 1 nA reading through zero on the 100 nA gain), trig's 10 to 90% edge and pulses_per_crossing at 1 nA and 1 uA |
| residual | residual_na, the ramp current with 500 nA on both inputs and the ramp held at 0.45 V (40 mismatch samples) |
| jitter | rel_pct, an estimate from .noise: the ramp's current noise integrated over one period, the photocurrent's shot noise, the comparator's input noise over the ramp slope and kTC |
| zero | ieq_na and net_na, the ramp's rise over 200 us after a reset with no photocurrent, calibrated by a run with 1 nA |
| supply | shift_pct over 1.08, 1.20 and 1.32 V at 100 nA |
| power | uw, supply power at 100 nA over whole periods, photocurrent excluded, ibias included |
| startup | settle_us from the supply at 90%, ramp held above vth through power-up, ambient dark, 100 nA |
| bright | worst_na, the largest magnitude of the net ramp current over a DC sweep of the held ramp from 0.2 to 0.72 V with 1 uA on both photodiodes, and the signed current at each end |
| sleep | supply_na, the supply current minus the current into both photodiode pins, 1 uA on each, averaged over the last 10 us of a 120 us sleep at 70 C, with ibias_pin_na and drift_na |
| wakeup | first_period_error_pct, the first period after en rises (rst's release to the first pulse) against the settled periods measured alike, at 100 nA after 5 us of sleep, with release_us and the pulses before the release and in sleep |
| race_100na, race_1ua | pulses_min and pulses_max for the crossing over three cases (en falling 5, 10 and 20 ns after trig rises, 3 us of sleep, then the first ramp after wake-up), and excess_ua, the supply current 1 us after en falls above its value at the end of the sleep; tools/points.py finds each trip first |
| counter_bench | failures of the self-checking Icarus bench (benches/counter_tb.sv) around the channel model, and unknown_outputs, the clk cycles after reset with an output at x or z (benches/counter_reset_tb.sv); tools/counter_bench.py |
| counter_flow | route_violations, setup_slack_ns and hold_slack_ns from the stock OpenROAD flow's own reports, worst over its slow and fast corners; tools/counter_flow.py |
| offset | trip_mv, the extracted comparator's rising trip against vth (0.7 V through 10 kohm) with inp ramping at 0.5 mV/us, nbias from the extracted bias block; the row takes its sigma over 40 mismatch samples |
| wiring | ramp_ff and rst_ff, the wiring capacitance of each net in the extracted macro minus that of the same net in the extracted core (tools/wiring.py, tested in tests/) |
| model | error_pct, the largest |f_model / f_transistor − 1| over 1, 10, 100, 300 and 1000 nA, each frequency of both, and the parameters fitted from benches/model (ramp.sp, timing.sp, reset.sp), with dead_ns, their t_rise + t_fall + t_hold; tools/model.py runs the fit, the transistor channel (the linearity bench's deck, stopped at the third pulse) and the model in Icarus (benches/model/model_tb.sv) |

The channel bench runs the clk source, its 50 ohm and the kit's sg13g2_buf_1 alone first (benches/clk_buffer.sp, through tools/cosim.py, which also compiles the counter's .vvp into the run folder), and hands each of the buffer's crossings of vdd/2 to the logic as a digital edge (an XSPICE d_source), 1 ns late as the bridges make pulse, because the buffer inside the channel deck made the record take over 30 minutes and its edges replayed as analog ramps still took a small step each (doc/design_notes.rst). The counter bench's cases: windows at every win_sel, no input, 104,167 pulses in a window of 65536 cycles (R4, read as 65535 with overflow), a change of win_sel in mid-count, a reset in mid-window released on a pulse edge, pulse at 50 MHz against clk at 10 MHz, and a burst of pulses across a window's end. Its expected count is the bench's own count of pulse edges sampled at the same clk edges; in RTL the sampling is exact, so no count of ambiguity is allowed there. In silicon a pulse edge inside the first flop's aperture falls in either of two neighbouring windows, which the count_word row's 1 count covers.

The jitter figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. Its period is the ramp's capacitance (from an AC run) times the 0.5 V swing over the ramp current.

## Use

| command | what it does |
| --- | --- |
| `make` | draws the macro, runs the channel bench at typical on its extracted netlist and prints the figures; exits 0 unless a row outside signoff/pending is missed |
| `make test` | the CI checks: the measurement tests, the drawn cells, then `signoff run` on every configuration in signoff/ side by side, then the open items |
| `make bench BENCH=gain CORNER=slow` | one bench at one corner, after drawing the macro |
| `make counter` | the counter's Icarus benches and its flow, printing their figures |
| `make layout` | draws the core, the comparator, the one-shot, the bias and the macro in Magic and writes build/layout/CELL.gds for each |
| `make layout-plot` | writes doc/lfc_core_layout.png and doc/lfc_channel_layout.png from the GDS (KLayout) |
| `make -j6 crossings` | the crossing runs outside CI, one log a bench under build/crossings (doc/crossings.rst) |
| `make model-curves` | the model bench at the four corners and the model's fit at seven supplies and eight temperatures, with the long records in Icarus, under build/model |
| `make datasheet-records` | one reset's waveforms at 1 uA and the gain with the ibias source open, at tt, under build/datasheet |
| `make plots` | doc/plots/*.png from those records (matplotlib, installed into build/venv) |

`make test` installs pytest into build/venv. .ci/run installs make, python3-venv and iverilog from the distribution where they are missing, checks that signoff, ngspice, Magic, netgen, KLayout, Icarus Verilog, Yosys and OpenROAD are on the machine, and then calls `make test`. The counter's benches were run with Icarus Verilog 13 (/usr/local/bin here). The channel model and the counter bench (tools/counter_bench.py) also run in Icarus 12 (/usr/bin here); the channel bench's d_cosim was not tried with it.

## Documents

- doc/datasheet.rst: the datasheet, with its plots in doc/plots (doc/plots.py).
- doc/design_review.rst: the plan's three reviews, R1 to R20, and what covers each row now.
- doc/crossings.rst: the crossing runs outside CI, each with the command that made it.
- doc/design_notes.rst: the failures met while building, with cause and fix.

The reference documents are the thesis "Integrated Smart Image Sensors in Digital CMOS Technology" (M. T. Grigoleit, Simon Fraser University, 1991), sections 3.2 and 4.2 on subthreshold current mirrors and current-mode subtraction, and "Image Sensor with General Spatial Processing in a 3D Integrated Circuit Technology" (V. Gruev et al., ISCAS 2006) on receptive fields from mirrored photocurrents.
