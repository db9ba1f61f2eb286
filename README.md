# errand-lux: light-to-frequency converter channel

errand-lux is the analog channel of a wrist-worn optical heart-rate (PPG) front end on IHP SG13G2. It turns the difference between a signal photodiode current and a shielded ambient photodiode current (1 nA to 1 uA) into a rail-to-rail pulse train of about 1 MHz per uA, with no ADC and no amplifier in the signal path, and a gated counter turns the pulses into a 16-bit count word over a pin-selected window. The supply is 1.08 to 1.32 V on sg13_lv devices, from 0 to 70 C.

```
 pd_sig ──► pMOS mirror ───────────────────┐
                                           ├──► ramp ──► comparator ──► one-shot ──┬──► pulse ──► counter ──► count[15:0], valid, overflow
 pd_amb ──► pMOS mirror ──► nMOS mirror ───┘      ▲    (inn = vth)                 │                 ▲
                                     Cint (cap_cmim) + NMOS reset switch to vrst ◄─ rst  clk, rst_n, win_sel[1:0]
 ibias ──► bias ──► comparator, one-shot (nbias)
```

Each photodiode's cathode sits on a long-channel pMOS diode that holds its reverse bias and copies its current. The ambient copy is reversed by an nMOS mirror, so the ramp node receives the signal minus the ambient current. A replica of the reversing output, held off, carries the same off current as that output and returns it to the ramp through a long pMOS mirror, so the dark floor of the subtraction cancels. The ramp integrates on four 18 um MIM units (1.96 pF) from vrst (0.20 V) to vth (0.70 V). A two-stage comparator with hysteresis trips there and snaps through a Schmitt trigger at its output, and a current-starved one-shot holds the NMOS reset switch on while the comparator is high and for about 26 ns after it falls. Each crossing gives exactly one pulse, and a ramp that starts above vth is held in reset until the comparator falls, so the loop can't lock up.

The datasheet (doc/datasheet.rst) gives the pins, the operating conditions, every row with its figure at each corner, the error budget, the transfer curves and the counter's timing.

## Results

The drawn core is extracted (capacitance only) and the comparator, one-shot, bias and top level are schematics with estimated wire loads. Every figure below comes from one `bash .ci/run` on a clean clone with an empty HOME (2026-12-21, ngspice 45, Icarus 13, `signoff run` on both configurations). It took 795 s of wall time on 8 cores and ended in SIGNOFF PASS for signoff/lfc.toml and for signoff/lfc_core.toml, with all four planted faults caught.

| row | limit | tt | slow | fast | slow_cold | view |
| --- | --- | --- | --- | --- | --- | --- |
| function_typical (200 nA signal, 100 nA ambient) | 75 to 125 kHz | 96.85 | | | | extracted core |
| function | 75 to 125 kHz | 96.85 | 88.15 | 107.47 | 87.71 | extracted core |
| count_word (word minus pulses counted, first window) | 1 count at most | 0 (23, 23) | 0 (21, 21) | 0 (26, 26) | 0 (21, 21) | extracted core, counter RTL in Icarus through d_cosim |
| startup | 300 us at most | 61.3 | 79.3 | 55.2 | 54.0 | extracted core |
| nonlinearity | 3% of the 1 uA reading at most | 0.76 | 0.71 | 0.83 | 0.72 | extracted core |
| gain at 100 nA | 0.75 to 1.25 MHz/uA | 0.973 | 0.887 | 1.078 | 0.887 | extracted core |
| ambient_residual | sigma 15 nA at most | 4.64 (40 samples) | | | | extracted core |
| core_ambient_residual (signoff/lfc_core.toml) | sigma 15 nA at most | 4.64 (40 samples) | | | | extracted core alone |
| jitter at 10 nA (estimate) | 0.6% at most | 0.126 | 0.125 | 0.135 | 0.114 | schematic (the deck holds its own core copy) |
| zero_input at 70 C | 0.2 nA at most | 0.068 | 0.064 | 0.101 | 0.064 | extracted core |
| supply | 2% at most | 0.092 | 0.064 | 0.110 | 0.168 | extracted core |
| power | 16 uW at most | 4.57 | | | | extracted core |
| nonlinearity_reading (stretch, tt at 0 and 40 C) | 5% of each reading | 3.36, 3.36 | | | | extracted core, gates nothing |
| model_agreement | 2% at most | 0.82 | 0.55 | 1.34 | 0.48 | model against the transistor channel, extracted core |
| counter_bench | 0 failures | 0 (25 words, 10 cases) | | | | RTL in Icarus |
| counter_reset | 0 outputs unknown | 0 (3000 cycles) | | | | RTL in Icarus |
| counter_route | 0 violations | 0 | | | | stock OpenROAD flow |
| counter_setup | slack 0 ns at least | 18.58 | | | | worst of the flow's slow and fast corners, 5% derate |
| counter_hold | slack 0 ns at least | 0.115 | | | | worst of the flow's slow and fast corners, 5% derate |

The count_word cells give the error and, in brackets, the word and the pulses the bench counted on the transistor output. The planted faults: ramp_wire_typo (the ramp's wire load typed as 2 pF) fails the gain row (0.45 to 0.55 MHz/uA), cint_unit_size (Cint's units at 15 um in the schematic and the layout) fails the gain row, sync_stage_bypassed fails counter_bench, and copy_drain_on_diode fails the core's LVS.

The floor of the subtraction is cancelled: with no photocurrent the ramp rises slightly, at +0.064 to +0.101 nA (net_na) at 70 C on every corner. The linearity bench's figures for the low point and the comparator's edge:

| linearity figure | tt | slow | fast | slow_cold |
| --- | --- | --- | --- | --- |
| read_1na_na | 1.002 | 1.010 | 1.013 | 1.003 |
| trig_edge_1na_ns | 0.27 | 0.56 | 0.16 | 0.59 |
| trig_edge_1000na_ns | 0.16 | 0.24 | 0.11 | 0.22 |
| pulses_per_crossing at 1 nA and 1 uA | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| retries | 0 | 0 | 0 | 0 |

No channel, gain, linearity, supply, power, zero or model run needed a retry. The start-up record repeated segments at the deck's own tolerance after their first try at trtol 70, as designed (tools/startup.py): none at tt, four at slow, four at fast and one at slow_cold. The charge left by each reset (reset_residual_mv) is −0.21 to −0.39 mV of the 0.5 V swing.

The drawn core (signoff/lfc_core.toml) is SIGNOFF PASS: Magic and KLayout DRC clean, LVS match, 6199.5 um², its residual row met on the extracted core and its layout fault caught by LVS. The crossings are in doc/crossings.rst.

## Layout

![lfc_core layout](doc/lfc_core_layout.png)

The plot is made from the drawn layout (build/layout/lfc_core.gds) by `make layout-plot` (layout/plot.py). The pMOS column on the left holds the two photodiode mirrors as one common-centroid row with dummies (sd ad so ao ao so ad sd between dummies) and the return mirror standing beside it. The nMOS array below holds the reversing units, their cascodes and the replica in rows x r d o o d r x inside a substrate ring. Cint is the 2 × 2 array of 18 um units on the right, with the reset switch at its ramp corner.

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

The clean-clone run above took 795 s (13.3 minutes) on 8 cores: 709 s for the rows of signoff/lfc.toml, then 70 s for its three faults, with signoff/lfc_core.toml (about 40 s) beside them, and about 15 s for the unit tests and the layout before. That is within the 20 minutes set for CI. The clean-clone run just before it, on the same benches before the gain, supply and power decks became one (which changed no figure), took 1106 s on this shared machine. signoff starts the benches in the order of the rows in the locked limits file, so the stretch row's linearity runs and the counter's flow start last, and the flow (202 s) ends the rows' part alone. Each bench's time at each corner, from the first to the last file of its run folder in the 795 s run (the benches share the 8 cores, so each time includes waiting):

| bench | tt | slow | fast | slow_cold | other |
| --- | --- | --- | --- | --- | --- |
| linearity | 272 | 261 | 244 | 249 | 243 and 246 at tt, 0 and 40 C (stretch row) |
| channel (250 us with the counter) | 275 | 262 | 298 | 249 | |
| startup | 156 | 279 | 305 | 165 | |
| model | 192 | 183 | 181 | 174 | |
| supply | 105 | 84 | 84 | 96 | |
| gain | 37 | 34 | 29 | 31 | |
| power | 30 | | | | |
| counter_flow | 202 | | | | |
| zero, counter_bench, jitter | under 15 | | | | |

`signoff` is a tool that the project needs (it is installed on the design machines, not in this repository). Its last line is the verdict, and only SIGNOFF PASS is signed off. What is not met or not built yet is listed in [signoff/pending](signoff/pending), which CI prints.

## Blocks

| block | file | ports | function |
| --- | --- | --- | --- |
| lfc_core | ip/lfc_core.spice, layout/lfc_core.tcl | vdd vss pd_sig pd_amb vrst rst ramp | two pMOS mirrors, the composite nMOS reversing mirror, its off-current replica and return mirror, Cint (four units) and the reset switch; drawn |
| lfc_comparator | ip/lfc_comparator.spice | vdd vss inp inn nbias out | nMOS-input two-stage comparator, hysteresis on the falling trip only, Schmitt trigger before the output inverter |
| lfc_oneshot | ip/lfc_oneshot.spice | vdd vss trig nbias rst pulse | rst high with trig and for tp after it falls, separate rst and pulse drivers |
| lfc_bias | ip/lfc_bias.spice | vdd vss ibias nbias | nMOS diode for ibias (1 uA), filtered nbias line for the unit copies |
| lfc_channel | ip/lfc_channel.spice | vdd vss pd_sig pd_amb ibias vth vrst pulse | top level with estimated wire loads (not a signoff cell) |
| lfc_counter | rtl/lfc_counter.sv, flow/ | clk rst_n pulse win_sel[1:0] count[15:0] valid overflow | gated pulse counter with a pin-selected window (Counter, below) |

No block adds a bias line: the comparator and the one-shot take nbias alone.

## Pins seen by the benches

| pin | bench source | nominal |
| --- | --- | --- |
| vdd | supply through 1 ohm, 100 pF | 1.08, 1.20, 1.32 V |
| pd_sig, pd_amb | the kit's ddnwpsub of 200 um × 200 um with the photocurrent in parallel, 1 pF on the pin (benches/photodiode.sp) | 1 nA to 1 uA each |
| ibias | 1 uA from vdd with 10 Mohm and 1 pF in parallel, 1 pF on the pin | 1.0 uA |
| vth | 0.70 V through 10 kohm, 1 pF on the pin | 0.70 V |
| vrst | 0.20 V through 500 ohm, 1 pF on the pin | 0.20 V |
| pulse | 50 fF and the CLK pin of the kit's sg13g2_dfrbp_1, on a supply of its own | rail to rail |
| clk | in the channel bench alone: 1 ns edges through 50 ohm into the kit's sg13g2_buf_1 on the load's supply, run apart and replayed (Benches, below) | 4.194304 MHz |
| rst_n, win_sel | in the channel bench alone: rst_n released at 1 us, win_sel = 0 | |

## Benches

One plain ngspice deck per row under benches/, with the sources in benches/sources.sp; the gain, supply and power benches share one, benches/settled.sp (the channel at 100 nA and one supply), and each reads its own columns of its record. The figures are taken from the records each deck writes, by tools/lfcpost.py (tested in tests/). Every transient bench runs each point in a fresh ngspice through tools/points.py, which retries a point that ngspice stops on and prints the number of repeated attempts as retries, and the start-up bench runs in two parts through tools/startup.py (doc/design_notes.rst says why). The transient decks run at reltol 1e-3 with ngspice's charge tolerance (chgtol) at 0.01 fC. ngspice takes reltol times the larger of a charge and chgtol, so the floor on the comparator's few-fF nodes stays at 1e-20 C, which makes the step follow the Schmitt trigger into each snap, while the larger charges get a tenfold looser tolerance than at reltol 1e-4. The block benches keep reltol 1e-4 with 0.1 fC for the comparator's slow ramp and 1 fC for the one-shot. The start-up bench's power-up part runs at the default. The linearity, gain, supply and power decks start with the ramp at vrst and stop ngspice at the fourth pulse, the last their post reads. The start-up record runs as ten segments, each from the node voltages that the one before ends with, first at a tenfold truncation error tolerance (trtol 70), and a segment that ngspice stops on is run again at the deck's own; each such repeat counts in retries. benches/blocks/ holds the comparator's and the one-shot's own benches (comparator_block and oneshot_block in signoff/lfc.toml), which no row uses and `signoff run` skips. `make bench BENCH=oneshot_block CORNER=slow_cold` runs one.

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
| counter_bench | failures of the self-checking Icarus bench (benches/counter_tb.sv) around the channel model, and unknown_outputs, the clk cycles after reset with an output at x or z (benches/counter_reset_tb.sv); tools/counter_bench.py |
| counter_flow | route_violations, setup_slack_ns and hold_slack_ns from the stock OpenROAD flow's own reports, worst over its slow and fast corners; tools/counter_flow.py |
| model | error_pct, the largest |f_model / f_transistor − 1| over 1, 10, 100, 300 and 1000 nA, each frequency of both, and the parameters fitted from benches/model (ramp.sp, timing.sp, reset.sp); tools/model.py runs the fit, the transistor channel (the linearity bench's deck, stopped at the third pulse) and the model in Icarus (benches/model/model_tb.sv) |

The channel bench runs the clk source, its 50 ohm and the kit's sg13g2_buf_1 alone first (benches/clk_buffer.sp, through tools/cosim.py, which also compiles the counter's .vvp into the run folder), and hands each of the buffer's crossings of vdd/2 to the logic as a digital edge (an XSPICE d_source), 1 ns late as the bridges make pulse, because the buffer inside the channel deck made the record take over 30 minutes and its edges replayed as analog ramps still took a small step each (doc/design_notes.rst). The counter bench's cases: windows at every win_sel, no input, 104,167 pulses in a window of 65536 cycles (R4, read as 65535 with overflow), a change of win_sel in mid-count, a reset in mid-window released on a pulse edge, pulse at 50 MHz against clk at 10 MHz, and a burst of pulses across a window's end. Its expected count is the bench's own count of pulse edges sampled at the same clk edges; in RTL the sampling is exact, so no count of ambiguity is allowed there. In silicon a pulse edge inside the first flop's aperture falls in either of two neighbouring windows, which the count_word row's 1 count covers.

The jitter figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. Its period is the ramp's capacitance (from an AC run) times the 0.5 V swing over the ramp current.

## Use

| command | what it does |
| --- | --- |
| `make` | runs the channel bench at typical and prints its figures; exits 0 unless a row outside signoff/pending is missed |
| `make test` | the CI checks: the measurement tests, the drawn core, then `signoff run` on every configuration in signoff/ side by side, then the open items |
| `make bench BENCH=gain CORNER=slow` | one bench at one corner |
| `make counter` | the counter's Icarus benches and its flow, printing their figures |
| `make layout` | draws lfc_core in Magic and writes build/layout/lfc_core.gds |
| `make layout-plot` | writes doc/lfc_core_layout.png from that GDS (KLayout) |
| `make -j6 crossings` | the crossing runs outside CI, one log a bench under build/crossings (doc/crossings.rst) |
| `make model-curves` | the model bench at the four corners and the model's fit at seven supplies and eight temperatures, with the long records in Icarus, under build/model |
| `make datasheet-records` | one reset's waveforms at 1 uA and the gain with the ibias source open, at tt, under build/datasheet |
| `make plots` | doc/plots/*.png from those records (matplotlib, installed into build/venv) |

`make test` installs pytest into build/venv. .ci/run installs make, python3-venv and iverilog from the distribution where they are missing, checks that signoff, ngspice, Magic, netgen, KLayout, Icarus Verilog, Yosys and OpenROAD are on the machine, and then calls `make test`. The counter's benches were run with Icarus Verilog 13 (/usr/local/bin here). The channel model and the counter bench (tools/counter_bench.py) also run in Icarus 12 (/usr/bin here); the channel bench's d_cosim was not tried with it.

## Documents

- doc/datasheet.rst: the datasheet, with its plots in doc/plots (doc/plots.py).
- doc/design_review.rst: the plan's two reviews, R1 to R15, and what covers each row now.
- doc/crossings.rst: the crossing runs outside CI, each with the command that made it.
- doc/design_notes.rst: the failures met while building, with cause and fix.

The reference documents are the thesis "Integrated Smart Image Sensors in Digital CMOS Technology" (M. T. Grigoleit, Simon Fraser University, 1991), sections 3.2 and 4.2 on subthreshold current mirrors and current-mode subtraction, and "Image Sensor with General Spatial Processing in a 3D Integrated Circuit Technology" (V. Gruev et al., ISCAS 2006) on receptive fields from mirrored photocurrents.
