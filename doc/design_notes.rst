Design notes
============

Each entry is a failure met while building the channel, with its cause and the fix. Figures are from the schematic at tt unless an entry says otherwise.

Reversing mirror ran 5 to 7% high
---------------------------------
- **Failed:** the first core, with a plain nMOS mirror of long units (4.5 um / 20 um), left a residual of +34 nA at 500 nA on both inputs. The nMOS copy read 0.99 at a ramp of 0.2 V, 1.07 at 0.45 V and 1.18 at 0.97 V against its diode at 0.23 V.
- **Cause:** the low-voltage nMOS in weak inversion has a large output conductance even at L = 20 um, and the copy's drain sits on the ramp while the diode's drain sits at its own gate voltage.
- **Fix:** each side of the reversing mirror is a composite of the long unit and a wide cascode (10 um / 1 um) on the same gate. The unit's drain then stays near 0.1 V whatever the ramp does. The copy now reads 1.01 to 1.02 from 10 nA to 1 uA over the ramp's swing.

nMOS off current sets a floor on the ambient path
-------------------------------------------------
- **Failed:** with the dark ambient photodiode, the reversing mirror took 0.67 nA out of the ramp at 27 C and 3.4 nA at 70 C (units of 4.5 um / 20 um). The zero-input run at 70 C then showed the ramp falling at the equivalent of −12.8 nA, so the first small-signal points would read low or give no output at hot corners.
- **Cause:** the diode's own gate can't go below its source, so the copy carries at least the unit's off current at zero gate voltage, which is large for this long, low-threshold nMOS and grows about fivefold from 27 C to 70 C. At 1 nA the diode also sits at only 40 mV of gate voltage, under 4 UT, so it is not saturated and the copy read 1.3.
- **Fix, partial:** narrower and longer units (2 um / 40 um) cut the off current by W/L to 0.16 nA at 27 C and 0.81 nA at 70 C, and raise the diode's gate voltage at low currents. The copy still saturates at 1 uA with the ramp at 0.2 V (0.96). The floor still pulls the ramp down with no input (the zero row reads 0 because the ramp falls, net −0.77 nA at tt and 70 C). A standing pedestal current through both paths, or a higher-threshold reversing device, is the next step, and the hot-corner small-signal points are listed as open.

Floor replica, attempt 1: units cut threefold
---------------------------------------------
- **Tried:** the reversing units cut from 2 um / 40 um to 1 um / 60 um (W/L a third, 120 um2 a side), and a replica of the reversing output held off (two units and two cascodes of the output's sizes, gates at vss) whose current a pMOS mirror of 0.5 um / 20 um returns to the ramp. Cint became four 18 um x 18 um units.
- **Figures:** the zero bench's net_na at 70 C was +0.057 nA at tt, +0.045 at slow and slow_cold, +0.128 at fast and +0.079 at ff, 1.08 V. The 1 nA reading over the 100 nA gain was 1.003 nA at tt, 1.007 at slow, 1.023 at fast, 1.004 at slow_cold and 0.966 at ff, 1.08 V, 70 C. namb was 0.616 V at ss, 1.08 V, 0 C with 1 uA of ambient (the pMOS copy at 0.46 V of Vsd against 0.19 V of Vdsat). Gain 0.977 MHz/uA at tt.
- **Failed:** a DC sweep of the ramp with 1 uA on both inputs showed the reversing output losing saturation at the bottom of the swing. The ramp current read +284 nA at 0.2 V and +58 nA averaged over 0.2 to 0.7 V at slow, against +79 nA and +9 nA with the 2 um / 40 um units. At 500 nA the average was +10 nA against 0. No row runs the ambient above 100 nA with the ramp moving, so no bench caught it.
- **Cause:** a third of the W/L triples the units' current density at 1 uA, so the diode unit's drain sits at 0.40 to 0.45 V. The output unit needs about as much, and its drain can't rise above the ramp, which starts at 0.2 V.
- **What it showed:** the replica alone cancels the floor. With the 2 um / 40 um units and the same replica the DC offset at 0.2 V was within 0.01 nA of the cut units' at every 70 C corner, and the zero bench at fast, 70 C read +0.128 nA with either. The cut still halved the mismatch spread of the offset (sigma 21 pA against 46 pA at ff, 1.32 V, 70 C, 40 samples of the core alone with the ramp held at 0.2 V), and with the 2 um / 40 um units most of that spread came from the small return mirror.

Zero bench stopped at the first reset at tt, 70 C
-------------------------------------------------
- **Failed:** with the 2 um / 40 um units and a 1 um / 40 um return mirror, the zero bench's dark run at tt and 70 C stopped with 'timestep too small' at 26.39 ns in all eight attempts.
- **Cause, as far as it was followed:** at that instant the one-shot's hold node falls through the sense inverter's threshold and xmsnap regenerates. No node of the core moves then (nrep and nrc are settled, namb recovers slowly from the ramp's fall). The attempts change only the largest step, abstol and the method, and none of them changes the steps taken around an event 26 ns into the run, so all eight repeat it. The same deck ran through with a return mirror of 0.5 um / 20 um, 0.8 um / 32 um, 1.5 um / 60 um or 2 um / 80 um, without the replica, or with one 36 um Cint.
- **Fix:** none for the cause. The return mirror became 1.5 um / 60 um, which of the sizes that ran has the smaller offset spread (next entry), and every zero run of that core passed on its first attempt. The stop can come back with any change of the core or the one-shot. A one-shot that snaps its sense node harder would remove the near-balanced crossing.

Floor replica, attempt 2: units kept at 2 um / 40 um
----------------------------------------------------
- **Tried:** the reversing units stay at 2 um / 40 um, so the output keeps the first cut's headroom, and the same replica cancels their off current through a return mirror of 1.5 um / 60 um (W/L 1/40, 90 um2 a device). Cint stays as four 18 um units.
- **Figures:** the zero bench's net_na at 70 C is +0.058 nA at tt, +0.053 at slow and slow_cold, +0.105 at fast and +0.059 at ff, 1.08 V. The 1 nA reading over the 100 nA gain is 1.002 nA at tt, 1.010 at slow, 1.018 at fast, 1.004 at slow_cold and 0.942 at ff, 1.08 V, 70 C. With 1 uA on both inputs the ramp current averaged over 0.2 to 0.7 V is +1.6 to +9.0 nA at tt, slow, slow_cold and fast, against +27 to +58 nA in attempt 1. namb is 0.451 V at ss, 1.08 V, 0 C with 1 uA of ambient. The offset spread of the core alone (40 samples, ramp at 0.2 V, 70 C) is 13 pA of sigma at tt and 24 pA at ff, 1.08 V and at ff, 1.32 V. At ff, 1.32 V a 1 um / 40 um return mirror gave 29 pA and 0.5 um / 20 um gave 46 pA. The ambient residual sigma is 4.13 nA.
- **Still open:** the replica returns its current in bright ambient too, where the mirror's excess has faded, so it adds at most its own current, about 1.7 nA at ff and 70 C (0.2% of 1 uA).
- **Cint:** the four 18 um units add 5.8 fF of edge capacitance to the kit's 1.950 pF (1.956 pF), and the ramp's capacitance from the jitter bench's AC run went from 2.020 to 2.026 pF. The gain at tt went from 0.978 to 0.976 MHz/uA with the four units alone and is 0.977 with the replica.

1 nA runs stopped on the comparator's edge
------------------------------------------
- **Failed:** once the floor was cancelled, the linearity bench's 1 nA point stopped with 'timestep too small' up to six times a corner before an attempt ran through (in attempt 2, three times at tt, once at slow, twice at slow_cold and six times at ff, 1.08 V, 70 C).
- **Cause:** the stops examined (slow_cold, and ff at 1.08 V and 70 C) fall where the ramp sits at the trip (0.698 V) and trig crosses mid-rail slowly, the comparator's slow edge at small overdrive noted under the 3 nA entry. With the floor gone the 1 nA point crosses more often in its nine periods at the hot corners (about 1.7 times as often at slow), and every crossing at 1 nA is near-balanced.
- **Fix:** none in the core. The retries got every point through, and the comparator's edge is its own item.

Benches ran at a 2 ns step
--------------------------
- **Failed:** the channel bench took 70 s for 75 us of simulation, 38,000 points.
- **Cause:** ngspice takes the tran print step as its largest internal step, and the decks gave 2 ns.
- **Fix:** 10 ns in the 100 kHz benches. A 20 ns step gave 'timestep too small' at the photodiode junction in the supply bench.

Several runs in one deck stopped with 'timestep too small'
----------------------------------------------------------
- **Failed:** the linearity deck, which ran seven currents in one ngspice with alterparam and reset, stopped at 1 nA or 3 nA with 'timestep too small' at the photodiode junction or at vdd. gear or trap, reltol 1e-3 or 1e-4, itl4, rshunt, cshunt and a 100 ns step cap each moved the failure without curing it.
- **Cause:** two. The default abstol of 1 pA is coarse for a circuit whose currents reach down to picoampere dark currents, and second-order gear failed on the first reset after long steps (the failures fell on comparator edges). A failure also moved with any small change of step or circuit, so a single passing run proved little.
- **Fix:** abstol = 1 fA and first-order gear in the transient benches (the two orders agree within 0.01% on the frequency at 100 nA). Each point runs in a fresh ngspice (tools/points.py). A point that still stops is run again with its largest step scaled by 0.7 and then 0.5, then with abstol at 10 fA and 100 fA, then in trap, and last with a fifth of the step, and each attempt keeps its log. A point that fails every attempt fails the bench.

Power-up stalled at 0.19 V of supply
------------------------------------
- **Failed:** the start-up bench made no progress past 3.09 us, with the supply at 0.185 V, for more than ten minutes. The time step sat at about 1 ps, rejected and retried around the one-shot's sense node and the load flip-flop, with every block deep in subthreshold. Gear stalled there with 20 us, 2 us and 100 ns supply ramps, with and without the hold switch. Trap went through, but at reltol = 1e-3 it scattered single periods by 2 to 4% (gear gives them equal to 0.01%), which spoils a 2% settling test, and at reltol = 1e-4 it stopped at the photodiode junction after about 120 us, and ran for more than ten minutes.
- **Cause:** not found beyond that. The bench's ibias source also drove its full 1 uA while the supply was at 0 V, which pulled the ibias pin above the supply.
- **Fix:** the bench's ibias source rises with the supply. The start-up bench runs in two parts (tools/startup.py): the power-up to 5 us in trap at reltol = 1e-3 (benches/startup.sp, 2 us supply ramp, hold released at 3 us), then the rest in first-order gear (benches/startup_run.sp), which starts from every node voltage at 5 us through .ic. The record is the two joined. A 20 us ramp is not run.

Linearity's 1 nA point ran short
--------------------------------
- **Failed:** the 1 nA point gave three pulses where the post needs four, at 27 C and 40 C.
- **Cause:** the reversing mirror's dark floor (above) takes 0.16 nA at 27 C, so 1 nA reads about 0.84 kHz and 4.3 nominal periods held only three.
- **Fix:** each point runs about nine nominal periods. At slow, where the floor is 0.8 nA, six periods still held only three pulses. With the floor cancelled (Floor replica, above) the bench was cut back to four pulses (Linearity took twenty minutes, below).

3 nA at slow_cold stops on every reset
--------------------------------------
- **Failed:** the linearity bench's 3 nA point at ss, 1.08 V and 0 C stopped with 'timestep too small' at the signal photodiode's junction on the first to fifth reset, in every attempt (gear and trap, steps of 100 ns down to 50 ns, abstol from 1 fA to 100 fA, cshunt, rshunt and a lower gmin).
- **Cause, as far as it was followed:** the node values just before the stop show the comparator's output crossing mid-rail at only 0.7 mV/ns, so the one-shot's input inverter and its hold and sense latch cross their thresholds slowly and regenerate from near balance. The ramp rises only 1.5 mV/us there, and the comparator's hysteresis feedback is too weak at this corner to snap its output. The photodiode is where ngspice reports the failure, not its cause.
- **Fix:** for the bench, a last attempt with a 20 ns step, which gets this point through in about 4 minutes (0.74% at slow_cold). For the circuit, the comparator now snaps through a Schmitt trigger (Comparator, below), and the linearity bench's step follows the comparator's nodes into each trip.

Jitter bench read a false operating point
-----------------------------------------
- **Failed:** the first jitter deck held a copy of the core and a copy of the comparator beside a running channel, and read 0.99 nA of ramp current for a 10 nA input, with the comparator copy high despite its nodeset.
- **Cause:** the relaxation oscillator has no stable operating point, so ngspice's op failed and fell back to a pseudo-transient one without saying so, which left the photodiode node uncharged and the comparator in either state.
- **Fix:** the jitter deck holds no running channel. It takes the period from the ramp's capacitance (an AC run on the held core) over the 0.5 V swing, and its post fails when the comparator copy is not low.

Residual printed with its sign reversed
---------------------------------------
- **Failed:** the residual bench printed the ambient copy minus the signal copy.
- **Cause:** the sense source's current was negated, though it already flows out of the ramp into the hold source when the signal copy is the larger.
- **Fix:** the sign is taken as it comes. The row is a sigma, so its figure did not change.

Comparator
----------
- **Diode loads in the first stage:** the trip sat 11 mV off and the rising delay was 63 ns, because the output stage's gain was only 15 to 25. Fixed with a current-mirror first stage and a common-source second stage.
- **Hysteresis on both sides:** steering the hysteresis current to either side moved the rising trip 6 mV up, 12 ns on a 0.5 mV/ns ramp, and the rising delay was 30 ns. Fixed by applying the offset current only while the output is high, so only the falling trip moves.
- **Bias copies do not scale with W in subthreshold:** a 4 um / 2 um copy of the 2 um / 2 um diode gave 2.74 uA, not 2 uA. Fixed by separate unit copies.

- **Slow edge at small overdrive:** at ss, 1.08 V and 0 C the block bench's out took 2.05 us from 10 to 90% on the 0.5 mV/us ramp, and the linearity bench's 1 nA point stopped at 2.28 ms with 'timestep too small' while trig was at 0.52 V. The hysteresis current was steered by out against its inverse, so that loop's gain passed one only once out reached the inverter's threshold, about half the supply. Below that, out followed the input through the two stages' gain of about 500, and the one-shot's input sat near its own threshold for microseconds. Attempts 1 to 7 below came before the present circuit.
- **Attempt 1, out buffered behind the loop:** the second stage's output became an inner node (drive), the hysteresis loop stayed on drive and its inverter, and out was that inverter's output inverted once more. The edge was 2.4 ns at slow_cold and 3.2 ns at fast, and the 1 nA point at slow_cold ran in one attempt. It failed the jitter bench, which holds the comparator 4 mV under vth with a nodeset on out alone. The operating point came out high at tt, because inside the hysteresis band the state is held by a loop that no longer passed through out. The channel bench at tt also needed a second attempt.
- **Attempt 2, a small regeneration current beside the hysteresis current:** an inner loop of 0.05 uA steered by drive and its inverter, with the 0.19 uA hysteresis current steered by out again. The edge was 7.3 ns at slow_cold. As out rose, the gate of the 0.5 um hysteresis switch kicked the stage node up by about 3 mV, more than 0.05 uA could take back, and out stalled between 0.3 and 0.5 V for 4 ns. With about 25 nA and a minimum-width switch the edge was 1.9 to 3.9 ns, but the inner loop's own hysteresis (about 2.6 mV) reached the block bench's noise point 3 mV under the trip at fast, and the operating point there came out high.
- **Attempt 3, capacitive regeneration:** a minimum MIM (about 2 fF) from drive's inverter to the stage node, which adds no static hysteresis. The edge was 0.2 to 0.9 ns, the jitter bench found the comparator low at every corner, and the 1 nA and 3 nA points at slow_cold each ran in one attempt. It failed on the solver at 100 and 200 nA: the channel bench needed three attempts at tt and two at slow_cold, and the gain bench two at tt and two at slow_cold, where the first cut needs one, two, one and one.
- **Attempt 4, a latch at drive:** half of the second stage's sink was switched off by drive's inverter and dumped by out. The edge was 0.5 to 1.0 ns, but the 1 nA point at slow_cold stopped in six attempts in a row, each time at a crossing. The same latch steered by drive against its inverter also stopped there.
- **Attempt 5, the latch steered by drive against its inverter, with 5 fF on drive:** the 1 nA point at slow_cold and the channel and gain benches at tt and slow_cold ran in one attempt each, but the 3 nA point at slow_cold stopped three times, each time just as the latch started to switch, and the falling delay rose to 8.7 ns.
- **Attempt 6, the latch referred to the mirror node:** the half unit of the sink is steered between drive and vdd by a matched pair whose other gate is the first stage's mirror node, the level where drive starts to rise. No inverter is in this loop, so its gain rises smoothly through one, and it adds under 1 mV of hysteresis (0 to 0.8 mV with the hysteresis current removed), so the nodeset on out still picks the state. The edge was 0.25 to 1.96 ns, the rising delay 9.9 to 11.6 ns and the falling delay 6.1 to 6.5 ns, and the channel, gain and power benches ran in one attempt. The 3 nA point at slow_cold stopped in all eight attempts, so the linearity row would have failed there, and the 1 nA and 3 nA points at tt each needed a second attempt. With the same circuit written in another device order, the 3 nA point at slow_cold had run in one attempt and the 1 nA point had needed two.
- **Attempt 7, slowing the start of the latch:** a 3 nA slow_cold deck run at six step scales (1 to 0.55) to 1.9 ms stopped in four of five runs with attempt 6. With 5 fF on drive one of six stopped, and with 10 fF or 20 fF none did, but 10 fF gave a falling delay of 10.4 to 11.1 ns and a 28 ns edge at tt, where the latch's own loop gain is close to one. Filtering the latch's gate instead (300 kohm and 100 fF) gave edges of 10 to 29 ns and falling delays of 17 to 35 ns. 10 fF on the pair's common node left four of six runs stopping. Referring the pair to the stage node, or a second stage of 1 um / 1 um devices, raised the rising delay past 20 ns.
- **Where the stops come from:** they name the signal photodiode's junction, and it takes part. The kit's ddnwpsub model has an area diode with a series resistance and no capacitance on its inner node, run here at abstol = 1 fA. With a copy of the model without that series resistance, the six-scale 3 nA deck of attempt 6 stopped in two of six runs instead of four of five, and with the junction replaced by a linear 10 pF the one stopped crossing tried went through (diagnostic runs only, the bench is unchanged). At 1 to 3 nA the step is at its 100 ns limit when the comparator reaches its trip, so the step that meets the start of the regeneration fails to converge, and the retries at smaller steps then fail at the photodiode. The comparator can make the start of its regeneration slower, which helps, but not remove it.
- **Attempt 6 in the channel:** the linearity bench's trig edge at 1 nA at tt was 36 ns, against 0.25 to 1.96 ns on the block bench. In the channel drive crept through the output inverter's threshold (about 0.58 V) while the latch waits for the mirror node's level (0.69 V), so out rose at the creep's pace before the latch engaged.
- **Attempt 8, a Schmitt trigger at the output (the present circuit):** drive feeds a six-transistor Schmitt trigger of minimum devices, whose own feedback pair snaps its output once drive reaches its threshold, and an inverter drives out. The hysteresis current is steered by out and by the Schmitt's output, so the falling trip still moves and the rising trip stays at inn. trig's edge at 1 nA is 0.16 to 0.58 ns in the channel at the four corners (linearity bench, clean-clone run) and 1.9 ns on the block bench at slow_cold, with one pulse per crossing at 1 nA and 1 uA. The Schmitt's hysteresis at drive is divided by the two stages' gain, under 1 mV at the input.
- **Stops that remained with attempt 8:** with the steps of the linearity bench (a 500th of the period, capped at 100 ns), the 1 to 10 nA points still stopped at slow_cold and fast, each at a trip. Just before a stop the step was still at its 100 ns cap while drive slewed 60 mV a step into the Schmitt's threshold: the charges on the comparator's nodes of a few fF stay under ngspice's charge tolerance (chgtol, 10 fC), so the truncation error never shortened the step before the snap. With chgtol = 0.1 fC and no cap, the 1 nA and 3 nA points at slow_cold ran in one attempt each (95 s and 90 s), and their frequencies agree with the retried runs within 0.01%. The linearity bench runs so. Abstol at 0.1 pA instead did not help.

One-shot
--------
- **A run cut short passed:** the one-shot bench counted 9 of 10 pulses at fast because the transient stopped early with 'timestep too small', and the windowed measures still passed. The bench now checks that the run reached its end, and fails otherwise.
- **Kick on nbias:** when the discharge switch closes, its tail steps from 0 to about 0.65 V and couples about 8 mV into nbias for 1 ns. It comes after the comparator has fallen. The block bench prints it as nbias_kick_mv.

Drawn core
----------
- **Composite rows split their inner nodes:** the first layout joined each cascode to the unit beside it and to nothing else, so LVS counted 13 nMOS against 7 and found nad, nao and nrc each in two pieces. The schematic ties both units of a side and both cascodes to one node. Fixed by one Metal4 line for each side that joins the links of its two rows.
- **vss label off its bar:** the vss port label sat 1 um beyond the end of the vss bar. KLayout flagged Pin.f_M4, and LVS put the substrate ring and every nMOS body on a net of its own (untied_substrate). Fixed by placing the label on the bar.
- **Minimum metal area:** the generator's source and drain strips of a narrow device are under Metal1's 0.09 um² or Metal2's 0.144 um² (the 0.5 um return mirror, and 0.7 um reversing units in a trial of smaller sizes), and so were the single vias on the reset switch's gate pad and on the well taps. Fixed by an outward pad on each strip of every unit that is not turned, and larger pads in the via stacks.
- **TopMetal1 notch:** the first strap from the ramp's TopVia1 to Cint's lower left plate left a 1.3 um notch against the plate (TM1.b, 1.64 um). Fixed by starting the strap's leg along the plate at the plate's lower edge.
- **Return mirror at 60 um stretched the core:** at 1.5 um / 60 um, the return pair lying along the top of the pMOS column widened the n-well to its 61 um length and pushed the reset switch and Cint beyond the reversing units' source track, so the script stopped with "reversing units too short to feed the bottom plates". Fixed by standing the pair on end beside the column, both units turned alike and side by side, drains down to the ramp bar and sources up to the vdd bar, so its length sets only the well's height. Its turned strips of 1.5 um are over the minimum metal area and get no pads. Magic DRC, the KLayout deck and LVS pass at lengths of 10, 20, 30, 40, 46, 48, 50, 60, 70 and 80 um. The core is 5098 um² up to 40 um, 6200 um² at 60 um and 7473 um² at 80 um (5673 um² with the 0.5 um / 20 um pair along the top), and at 60 um its wiring is 220 fF against 190 fF before, mostly between nrep and vdd along the two gate strips.

Linearity took twenty minutes
-----------------------------
- **Failed:** the whole CI run took 1458 s, 1215 s of it in the linearity bench at slow_cold: nine nominal periods a point at a step of at most 100 ns, and retries.
- **Cause:** the nine periods were there for the dark floor, and the retries came from the comparator's slow edge.
- **Fix:** each point now starts at vrst, so the first pulse ends a whole period and three settled periods need four pulses (5.5 nominal periods and 2 us of record). The largest step is a 500th of the nominal period, with no 100 ns cap. The bench prints trig's 10 to 90% edge and pulses_per_crossing at 1 nA and 1 uA, the 1 nA reading through zero on the 100 nA gain (read_1na_na), and retries, the number of ngspice attempts that had to be repeated.

Channel benches stopped on the Schmitt trigger's snap
-----------------------------------------------------
- **Failed:** with the Schmitt trigger in the comparator, the first whole run on the extracted core needed a second attempt for the channel bench at tt, and the start-up record stopped in all eight attempts at tt, slow and fast. The first cut's comparator ran the same decks in one attempt each (channel 73 s, start-up 322 s at tt).
- **Cause:** as in the linearity bench (Comparator, attempt 8), a step that was still long when the Schmitt trigger snapped failed to converge, and the shorter steps after it failed at the photodiode's junction. Each stop fell on a snap. A copy of the photodiode model without its series resistance stopped too, as did 0.1 fF on every node (cshunt), a gmin of 1 fA/V, rshunt, trap, second-order gear and 100 Newton iterations a step (diagnostic runs only).
- **Fix:** chgtol at 1 fC in the channel, gain, supply and power decks (the channel at tt ran in 67 s with a 50 ns step, and its frequency moved 0.004% against the 10 ns step), and 0.1 fC in the start-up record, which stopped at about 40 us with 1 fC (817 s at tt with 0.1 fC). These decks now run at a largest step of 50 ns, a 200th of the period at 100 nA.

Circuit fault no longer reached the rows
----------------------------------------
- **Failed:** with the drawn core extracted for every channel row, the planted fault that left one reversing output unit out of ip/lfc_core.spice moved nothing, and the faults check failed.
- **Cause:** the channel rows simulate the extracted layout, not the core's schematic. A matching change to the layout script (an output row drawn as a dummy or as a replica unit) left a Metal4 stub under its minimum area, so the layout build refused it.
- **Fix:** the circuit fault is now a slip in the top level, which stays a schematic: the ramp's estimated wire load typed as 2 pF instead of 20 fF. The layout's own fault (a copy unit's drain on the diode net) is caught by LVS in signoff/lfc_core.toml.
- **Also found:** with the typo the channel read about 49 kHz, and its 90 us record held only four pulses where the post needs six, so the row gave no value instead of a failing one. The channel bench now records 160 us, which reads down to about 40 kHz (49.5 kHz with the typo at tt, 96.85 kHz without).

Jitter bench found the comparator high
--------------------------------------
- **Failed:** with the Schmitt trigger in the comparator, the jitter bench's comparator copy came out high at three of four corners, and the post refused the run.
- **Cause:** the nodeset on out no longer picks the state, because the Schmitt trigger holds its own inside the hysteresis band.
- **Fix:** a nodeset on the Schmitt trigger's nodes was not enough at tt and fast. The comparator copy is now held 15 mV under vth, below its falling trip (10.8 mV of hysteresis at tt), where only the low state exists, and its noise is referred to the input by the gain measured there.


Model read 0.8 to 1.4% high
---------------------------
- **Failed:** the first fit (each path's gain at 100 nA, the floor averaged over 0.2 to 0.68 V, the ramp capacitance from an AC run at 0.45 V, the comparator's trip and delays, tp) put the model 1.41% above the transistor channel at 1 nA and 0.78 to 0.92% above it from 100 nA to 1 uA, at tt.
- **Cause:** the difference in period grew as 1/I, so it was charge: about 9 fC a period. When the reset switch opens, its channel charge and gate overlap pull the ramp 2.9 mV under vrst (tt), which lengthens the swing by 0.58%. The rest is the signal mirror's gain, which is 1.0000 at 1 nA, 1.0034 at 10 nA and 1.0062 at 100 nA. The ramp capacitance moves by under 0.7% over the swing.
- **Fix:** a third block run (benches/model/reset.sp) fires the one-shot once into the core and takes the ramp's level 0.5 us after the switch opens, and the model starts each ramp there (V_STEP). The model then agrees within 0.55% (slow), 1.33% (fast) and 0.48% (slow_cold); the gains stay single points at 100 nA, so the 1 nA point carries the mirror's 0.3 to 0.9% and is the worst at every corner.

Model stopped advancing time
----------------------------
- **Failed:** the model's testbench hung at its third current when the parameters came from a fit, and ran with round numbers.
- **Cause:** a real delay rounds to the 1 ps time precision. The wait for the trip woke a fraction of a picosecond early, the loop found the ramp just short of the trip and asked for a delay that rounded to zero, and so on forever.
- **Fix:** the trip is taken from the timer that ended the wait, not from comparing times. A second fault was in the same place: a change of input in mid-ramp integrated the past interval at the new current. The ramp now keeps the current that held since its last update.

Comparator block bench stopped at slow_bcs
------------------------------------------
- **Failed:** the comparator's block bench at slow_bcs (ss, 1.08 V, 70 C, passives at bcs) stopped with 'timestep too small' at node ib at 84.05 us, on the slow ramp up.
- **Cause:** the bench ran at ngspice's default charge tolerance (10 fC). Just before the stop the step was still at its 20 ns cap while drive slewed 4 mV a step into the Schmitt trigger's threshold, and the step that met the snap failed to converge, as in the linearity deck before its finer tolerance (Comparator, attempt 8). ib is where ngspice reports it, not the cause: nothing moved there (0.305 V over the last microsecond).
- **Fix:** chgtol at 0.1 fC in benches/blocks/comparator.sp, the linearity deck's value for the same 0.5 mV/us ramp. It ran at all four crossings in one attempt. The edge at slow_cold now reads 0.56 ns against 1.9 ns before, which the 20 ns step could not resolve; the other figures moved by at most 0.2 ns.

One-shot block bench stopped at fast_wcs
----------------------------------------
- **Failed:** the one-shot's block bench at fast_wcs (ff, 1.32 V, 0 C, passives at wcs) stopped with 'timestep too small' at vdd at 20.0275 us, 25 ns after trig fell at the end of the 10 us hold.
- **Cause:** the same as the comparator's. hold fell at 25 mV/ns through 1 ns steps, the bench's cap, into the sense inverter's threshold, where xmsnap regenerates, and the step collapsed at that snap. The charges on hold and sense stay under the default 10 fC, so the truncation error never shortened the step before it. vdd sits behind 1 ohm and 100 pF and carries the sense inverter's crowbar current (11 uA there), so ngspice names it.
- **Fix:** chgtol at 1 fC in benches/blocks/oneshot.sp, as in the channel decks. It ran at all four crossings in one attempt, with tp within 0.1 ns of the earlier runs and one rst pulse for each trig pulse.

Start-up with a 20 us supply ramp stopped once
----------------------------------------------
- **Failed:** the first attempt of the power-up part (benches/startup.sp, trap at reltol = 1e-3) stopped with 'timestep too small' at the signal photodiode's junction at 15.47 us, with the supply at 0.93 V. The second attempt, at 0.7 of the step, ran through, and the record settled in 60.3 us from the supply at 90% (tt). The stall at 0.19 V of supply met in gear did not come back, so tools/startup.py is unchanged.
- **Cause:** the bench's hold source rises with the supply to 0.9 V, so during a 20 us ramp it passes vth at about 15.5 us. In a diagnostic copy of the first attempt with chgtol at 1 fC (below) the comparator tripped there four times in 0.2 us: each trip closes the reset switch, which pulls the held ramp about 20 mV down through the hold's 100 ohm and under the falling trip, and the ramp comes back when rst falls. From 15.66 us the pulled ramp stays above the falling trip, and rst stays on until the hold is released, as designed. The power-up deck has no chgtol, so its 10 ns steps meet each Schmitt snap, as in the block benches above. Trap also rings point to point after each snap (about ±10 mV on trig and rst). With the 2 us ramp the same window lasts a tenth as long.
- **Fix:** none in the committed benches. A diagnostic copy of the first attempt with chgtol at 1 fC ran through at the full step. benches/startup.sp is a row bench and is unchanged here; chgtol at 1 fC there is the proposed fix.

Counter bench saw valid unknown before its first reset
------------------------------------------------------
- **Failed:** the first run of the counter's self-checking bench counted one failure, valid unknown at the first clk edge (119 ns), while every case passed.
- **Cause:** the bench declared rst_n with an initial value of 0. Icarus sets such a value before any process waits on it, so the counter saw no falling edge of rst_n and its flops stayed unknown until the first case's reset.
- **Fix:** rst_n starts high and falls 1 ns into the run. The reset run (benches/counter_reset_tb.sv) still starts with rst_n unknown, since that run is about the unknown state.

Channel bench with the counter ran past 30 minutes
--------------------------------------------------
- **Failed:** with the counter's logic joined through d_cosim and clk from its source through 50 ohm into the kit's sg13g2_buf_1 in the channel deck, the 250 us record at tt did not end. The first try, with trtol cut to 1 (below), was stopped after 18 minutes, and the second, with trtol at 7, reached signoff's 30-minute limit on the shared machine. A 20 us piece of the same deck took 80 s, against about 8 s without the counter.
- **Cause:** two. ngspice cuts trtol from 7 to 1 for any circuit with XSPICE devices ('Reducing trtol to 1 for xspice 'A' devices'), which tightens the step control of the whole channel. And each clk edge through the buffer took about 150 time points a few ps apart, each a solve of the whole channel: the buffer's own edge under the deck's first-order gear, reltol 1e-4 and chgtol 1 fC, which the comparator's Schmitt trigger needs. Over 6 us the deck took 53 s with the buffer, 7.7 s with the 1 ns source straight into the bridge and 7.0 s with no counter. The buffer alone over 6 us took 7250 points with these options, 3064 with the default chgtol and 2454 with second-order gear. Bridge delays of 1 ps or 1 ns changed nothing. A replayed clk with 60 ps edges took 12 to 16 s.
- **Fix:** `set xtrtol=7` in the deck keeps the other benches' step control. The buffer runs alone at the same corner (benches/clk_buffer.sp, 255 us in about 15 s at tt), and tools/cosim.py writes each of its edges into the channel deck as a 1 ns ramp through the buffer's own crossing of vdd/2, which is the bridge's one switching level. The logic therefore sees clk cross where the buffer's output crosses. The buffer shares no supply or node with the channel, so running it apart leaves out nothing but its edge shape between 10 and 90%.
- **Later:** the replayed ramps still put a breakpoint and a few small steps at each of about 2100 clk edges, and the record took 531 s at tt. The crossings now reach the logic as digital edges from an XSPICE d_source, each 1 ns late, as the adc_bridge makes pulse, and the post reads clk from the buffer's own record. The channel bench took 280 s at tt with the same figures (96.852 kHz, count 23 against 23 pulses).

Channel bench at slow needed two retries with the counter
---------------------------------------------------------
- **Failed:** with the counter joined, the channel bench at slow stopped with 'timestep too small' at the signal photodiode's junction at 68.003 us in its first attempt and at 181.437 us in its second, and ran through in the third (a 25 ns largest step). Without the counter it ran at slow in one attempt. tt, fast and slow_cold ran in one attempt each.
- **Cause, as far as it was followed:** both stops fall at a comparator trip (the pulses come every 11.34 us; in a run that went through, trig crossed mid-rail 1 ns and pulse 8.6 ns after 68.003 us), the snap described under Comparator, attempt 8. The same 70 us deck with pulse's bridge input tied to ground went through, and with it stopped at 68.003 us again. The bridge adds an event at each pulse edge, which changes the steps taken before the next trip; no node was found floating or slow.
- **Fix:** none in the deck. The retries get the point through (12.0 minutes at slow, on the shared machine).

Transient records spent nine tenths of their steps on logic edges
-----------------------------------------------------------------
- **Failed:** the clean-clone CI run took 1758 s against an aim of 20 minutes. Alone at fast, with other runs on the machine, the start-up record took 1157 s and the linearity bench 1218 s.
- **Cause:** with chgtol at 0.1 fC and reltol at 1e-4, the truncation error follows every logic edge of the comparator's output, the one-shot and the load flip-flop at 0.1 to 1 ps a step. A period at 100 nA took 3,600 to 3,900 time points, 85 to 90% of them under 10 ps, against about 200 along the ramp at the largest step, and ngspice rejected about 45% of the steps it tried (a 22 us run at 100 nA at fast: 7,927 points accepted, 6,741 rejected, 40,509 iterations). No node is slow or floating: each trip costs the same. The linearity bench also ran up to six pulses where its post reads four, and the gain, supply and power benches up to nine where theirs read six.
- **Fix:** the entries below. The edges themselves are resolved as before wherever a stop would cost a whole run.

Looser truncation error, attempt 1: trtol 70 in every transient deck
--------------------------------------------------------------------
- **Tried:** trtol raised from 7 to 70, chgtol kept at 0.1 fC. The 22 us run at 100 nA took 3,081 points and 14,615 iterations, and its period moved by 0.003%. reltol 1e-3, which loosens the truncation error by the same factor, gave the same count.
- **Failed:** the linearity bench's 1 nA point at fast stopped at its first trip in the first three attempts, and the start-up record at fast stopped at 277 us, about its 29th trip.
- **Cause:** the second stage drives drive almost linearly into the Schmitt trigger's threshold, so the truncation error sees no curvature until the regeneration has begun. The step at which outb starts to fall was 155 ns at 1 nA with trtol 70 (85 ns with 7) and 3 ns at 100 nA (0.65 ns with 7). No smaller step converged after that ('timestep too small', named at the photodiode's junction as before). chgtol at 1 fC (the gain, supply and power decks) halves the iterations at 100 nA and fails the same way, less often: the clean-clone run repeated 7 gain and supply attempts in about 150 trips, against none in about 300 trips of the linearity and start-up records at 0.1 fC.
- **Fix:** the looser tolerance only where a stop costs little (next entry). The gain, supply and power decks moved to chgtol at 0.1 fC, so they need no retries.

Start-up record in segments
---------------------------
- **Tried:** tools/startup.py runs the 395 us after the power-up as ten segments of 39.5 us, each from every node voltage at the end of the one before (.ic, as the power-up already hands over). A segment runs first at trtol 70 and, if ngspice stops, again from the same state at the deck's own tolerance and then the usual ladder. Each such repeat counts in retries.
- **Figures:** at fast the record took 317, 427 and 339 s in three runs, each with one segment repeated, against 741 s for the single run just after the last of them, and settle_us is 55.228 against 55.229. The pulse times agree with the single run within 11 ns over the 390 us, and single periods within 0.004%. At tt, slow and slow_cold it took 256, 241 and 253 s with 1, 1 and 0 segments repeated, and settle_us is 61.315, 79.301 and 53.996 against 61.3, 79.3 and 54.0.
- **Not done:** the record was not shortened. The period still falls by about 0.01% a period at 395 us, because the dark ambient photodiode's node charges through its pMOS diode at a current that falls as 1/t (pd_amb is 1.006 V at 5 us, 1.160 V at 228 us and 1.251 V at the operating point, at fast). The figure is taken against the record's last period, so a record cut to 120 to 250 us reads 45.7 us at fast instead of 55.2 us. Against the period that the 1/t tail tends to (9.275 us at fast, 0.32% under the record's last), the settling time at fast would be 64.7 us.

Records cut at the pulses the post reads
----------------------------------------
- **Tried:** the linearity deck stops ngspice where pulse passes 90% of the supply for the fourth time, and the gain, supply and power decks for the sixth time after the first reset (stop when and resume in the control section). A first version counted pulse's own rises and falls, so ngspice paused inside edges, and its linearity run at slow_cold needed one retry. The decks now count the ramp's rises through 0.5 V with pulse low, pausing only there and where the ramp passes 0.3 V, away from every edge, and stop at the next rise of pulse. A pause changes the steps that follow at round-off level, so the pulse times up to the stop agree with the uncut runs within 5 ppm of a period (3 ns at 1 nA), not exactly.
- **Figures:** the readings now average three periods where they averaged up to five. At fast the linearity points moved by at most 0.012% (10 nA and 30 nA, whose periods still lengthen by about 0.01% a period from the start at vrst), nl_fs_pct from 0.8336 to 0.8342 and read_1na_na stayed at 1.0128. The records at fast hold 95,448 points against 160,677, and the bench took 553 s against 846 s for the former deck run beside it.

Gain, supply and power at 0.1 fC
--------------------------------
- **Tried:** the three decks moved from chgtol at 1 fC to 0.1 fC, with the record cut at the sixth pulse (above).
- **Figures:** no retry at any corner, where the clean-clone run needed 3 in the gain bench and 4 in the supply bench. mhz_per_ua is 0.97381, 0.88771, 1.0785 and 0.88692 at tt, slow, fast and slow_cold against 0.9738, 0.88770, 1.0785 and 0.88694 from the former decks, shift_pct 0.0922, 0.0639, 0.1125 and 0.1677 against 0.092, 0.063, 0.1112 and 0.167, and uw at tt 4.5676 against 4.5676.
- **Still slower:** a trip at 0.1 fC takes about twice the steps of one at 1 fC, and the cut record saves only a third. Run side by side with the former decks, the gain bench at tt took 118 s against 88 s, the power bench 154 s against 115 s and the supply bench at fast 367 s against 322 s, where the former deck needed a retry. The gain bench at slow, where the former deck needs two, took 130 s against 146 s.

Looser truncation error, attempt 2: gain, supply and power at trtol 70 first
----------------------------------------------------------------------------
- **Tried:** tools/points.py ran the three decks at trtol 70 first and at their own tolerance when ngspice stopped, as the start-up segments do.
- **Failed:** the first attempt stopped in the gain bench at tt, slow and slow_cold, in the power bench, and in one or two of the three supply points at tt, slow and slow_cold, always in the one at the corner's own supply, which is the same circuit as the gain run (at tt the gain, power and 1.20 V supply runs all stopped at 61.6 us). The runs that went through read 0.003% higher than at the deck's tolerance, so a supply figure with both kinds of point moved from 0.0639 to 0.0677 at slow, where two runs at the deck's tolerance gave 0.063859 and 0.063869.
- **Cause:** not followed further. These runs start with the ramp held at 0.9 V, and the start-up segments stopped at about one trip in fifty.
- **Fix:** none. The three decks run at their own tolerance, and only the start-up segments run at trtol 70 first.

Model and counter bench refused by Icarus 12
--------------------------------------------
- **Failed:** the machine has Icarus 12 in /usr/bin beside Icarus 13 in /usr/local/bin. Icarus 12 refused the channel model ('sorry: break statements not supported') and the counter's testbench ('Cannot "return" from tasks').
- **Cause:** both are SystemVerilog that Icarus 13 takes and 12 does not.
- **Fix:** the model's ramp loop is a while loop, and the testbench's word check nests its cases in if and else. Both run in either version with the same results (the counter bench's 10 cases pass, 0 unknown outputs). The channel bench's d_cosim was run with Icarus 13 only.

Looser truncation error, attempt 3: reltol 1e-3 with the charge floor kept
--------------------------------------------------------------------------
- **Tried:** ngspice takes a capacitor's charge tolerance as reltol times the larger of its charge and chgtol, so attempts 1 and 2 (trtol 70, or reltol 1e-3 alone) loosened the floor on the comparator's few-fF nodes tenfold, and that floor is what shortens the step before each snap. reltol 1e-3 with chgtol cut tenfold (0.01 fC) keeps that floor at 1e-20 C and loosens only the tolerance on larger charges (Cint's 1 pC, the supply, the one-shot's delay cap) and Newton's node tolerance. The linearity, gain, supply, power, start-up and channel decks run so (the channel deck at 0.01 fC too, where it had 1 fC at reltol 1e-4).
- **Figures:** the 100 nA linearity point at tt took 7,750 points against 13,366, and read 97.3200 kHz against 97.3192. Diagnostic runs of the linearity deck at 1 nA to 1 uA at the four corners (20 points) each ran in one attempt, and their frequencies agree with the former deck's within 0.007%. The same runs at reltol 1e-3 and chgtol 1 fC stopped at 3 of 8 points at 1 and 10 nA, each at a trip. The benches at tt, run side by side: linearity (with its 0 and 40 C runs) 252 s against 544 s, supply 129 s against 392 s, model 198 s against 340 s, start-up 150 s against 360 s, gain and power 53 s each.
- **Channel at 0.1 fC:** with chgtol at 0.1 fC, the product that reltol 1e-4 and 1 fC gave before, the channel deck stopped once at tt (82.6 us, at a trip) and ran through in the second attempt. At 0.01 fC it ran in one attempt at all four corners.
- **Start-up segments:** a segment's first try at trtol 70 now loosens the larger charges a hundredfold. At tt every segment went through so (150 s); at fast 4 of 10 stopped and were run again at the deck's own tolerance (474 s, with eleven other runs on the machine). With the first try dropped, each segment took about a minute at the deck's tolerance at tt and fast, about ten minutes a corner, so the first try at trtol 70 stays.

Gain, supply and power start at vrst
------------------------------------
- **Tried:** the three decks started with the ramp held at 0.9 V, so the run began with a reset from above vth, and dropped two pulses before three settled periods: seven trips a run. They now start at vrst as the linearity deck does, and stop at the fourth pulse, four trips a run; the posts read every period from the first pulse, and the gain bench every reset.
- **Figures:** mhz_per_ua is 0.97319, 0.88685, 1.0779 and 0.88686 at tt, slow, fast and slow_cold, against 0.97381, 0.88771, 1.0785 and 0.88692 from the 0.9 V start; it now equals the linearity bench's 100 nA point (97.32 kHz at tt) and the model bench's (97.319 kHz). reset_residual_mv is -0.29 at tt. shift_pct is 0.0918 at tt and 0.0643 at slow, and uw at tt 4.5677.
- **Gain fault:** ramp_wire_typo is aimed at the gain row now, not at function_typical, because a fault reruns its row at every corner of the row and the channel bench is the longest one; the gain bench at the four corners took 48 s. The gain deck's record runs to 120 us, so it holds four pulses down to 0.37 of nominal and the typo is read as a figure, not as a short record.

Linearity's largest step at a 200th of the period
-------------------------------------------------
- **Tried:** after attempt 3 the ramp's steps at a 500th of the period are about a quarter of a linearity point's time points. At a 200th, diagnostic runs of the seven currents at the four corners took 6,400 to 6,740 points against 7,450 to 8,270, and read within 0.002% of the committed deck.
- **Failed:** the 3 nA point at slow_cold stopped at a trip (373.6 us, one of 28 runs).
- **Cause:** at 1 to 3 nA the longer largest step still reaches the comparator's trip in part, so the step that meets the start of the snap is longer, as in the entries on the 1 nA runs above.
- **Fix:** none; the deck keeps a 500th of the period.

Counter flow at four threads
----------------------------
- **Tried:** in the clean-clone run at 1106 s the counter's flow starts last (signoff follows the locked rows' order) and runs its last 150 s alone. With NUM_CORES at 4 instead of 2 the flow alone took 249 s, its detailed route 138 s against 145 s at two threads beside the benches (134% of a core), with the same figures (0 violations, 18.58 ns and 0.115 ns).
- **Failed:** the detailed route of so small a block hardly runs in parallel, so the tail stays.
- **Fix:** none; NUM_CORES stays 2.

Gain, supply and power in one deck
----------------------------------
- **Found:** once the three decks started at vrst with the same tolerances and stop, benches/gain.sp, supply.sp and power.sp differed only in their title and the vectors they saved.
- **Fix:** one deck, benches/settled.sp, saves the columns of all three, and each post reads its own by name. At tt the gain, supply and power figures and the gain record's 6,617 time points are the same as from the three decks.

CI time, from 1458 s to 795 s
-----------------------------
- **Failed:** the clean-clone CI run took 1458 s with the first cut (1215 s of it in the linearity bench at slow_cold), 1758 s once the model, the counter and the drawn core were in, and 1563 s after the first cuts below, against 20 minutes set for CI.
- **Cause:** the transient records spent most of their steps on logic edges, the linearity bench ran nine periods a point with retries, and the faults reran long benches (the entries above, from "Linearity took twenty minutes").
- **Fix, in order:** each linearity point starts at vrst and runs four pulses; the clk of the channel bench reaches the counter as digital edges, which halved that bench's time; the transient benches stop at the last pulse their post reads, and the start-up record runs in ten segments, each tried first at a tenfold truncation error tolerance (1563 s); the transient decks run at reltol 1e-3 with chgtol cut tenfold, which keeps ngspice's charge floor on the comparator's few-fF nodes and takes about 40% fewer time points a trip; the gain, supply and power decks start at vrst and stop at the fourth pulse; and ramp_wire_typo is aimed at the gain bench instead of the channel bench (1106 s). One deck for gain, supply and power followed (795 s, the same figures). The README keeps the figures of the latest run only.

Bright ambient headroom, attempt 1: sizes of the composite
----------------------------------------------------------
- **Tried:** the core alone with its ramp held and 1 uA on both diodes, worst net current over 0.2 to 0.72 V at tt, slow, fast, slow_cold and ff, 1.32 V, 70 C, for each unit and cascode size (W/L in um): units 2/40 with cascodes 10/4, 85.9 nA; 2/40 with 2.5/1, 74.3 nA; 8/40 with 12/1, 54.9 nA (+10.9 nA at 0.2 V but −54.9 nA at 0.72 V, ss, 0 C); 8/40 with 40/8, 17.3 nA; 8/40 with 80/8, 16.9 nA; 4/20 with 20/4, 15.0 nA; 4/20 with 40/4, 14.6 nA; 5/20 with 40/4, 13.2 nA.
- **Failed:** no size reached 10 nA at all five points.
- **Cause:** the composite saturates near the Vdsat of one device of its W/L, so the units must be wide for their length. A lower cascode ratio, or wider units under a short cascode, leave the unit deeper in triode, and the cascode then shields it less, so the slope at 0.72 V grows. Only a cascode that is both wide and long holds both ends.
- **Fix:** units of 5 um / 20 um under cascodes of 40 um / 4 um. With the sleep switches the extracted core reads 5.80, 9.58, 5.09 and 7.45 nA at tt, slow, fast and slow_cold. At ff, 1.32 V, 70 C, a crossing that no corner covers, it reads 12.83 nA at 0.2 V, of which the replica's return gives 8.8 nA and the signal copy +4.4 nA (doc/crossings.rst).

Floor after the wider units
---------------------------
- **Failed:** the zero bench at 70 C read +0.419 nA at fast (+0.192 nA at tt, +0.159 nA at slow).
- **Cause:** the replica returns about 5% more than the output sinks, because its drain sits near 1 V and the output's at the ramp. That was 0.1 nA before and grew with the fivefold off current of the wider units.
- **Fix:** replica units of 4.85 um. The extracted core reads +0.018, +0.076, +0.061 and +0.076 nA at tt, slow, fast and slow_cold.

Gain lost to the wide cascodes
------------------------------
- **Failed:** the gain at tt fell from 0.973 to 0.938 MHz/uA on the extracted core.
- **Cause:** the two 40 um output cascodes add about 70 fF to the ramp (1988 fF to 2056 fF, the core alone in an AC run).
- **Fix:** Cint's units at 17.65 um (1981 fF), gain 0.9727 MHz/uA. Cascodes of 20/2 or 20/4 would add half as much, but read 15 to 17 nA on the bright sweep.

Core's sleep current, first cut
-------------------------------
- **Failed:** 10.2 nA above the photocurrents at ff, 1.32 V, 70 C with three switches and an en inverter with a 0.15 um / 2 um nMOS.
- **Cause:** the replica's diode kept drawing its 6.6 nA, and the inverter's nMOS leaked 3.0 nA with enb high.
- **Fix:** a fourth switch between the replica and its diode, and a 0.5 um / 20 um inverter nMOS: 1.7 nA.

Copy fault stopped the layout build
-----------------------------------
- **Failed:** with copy_drain_on_diode applied, Magic refused the layout (M3.d), because the signal switch's track kept a single via.
- **Fix:** a track with one reach is drawn at least 0.6 um long, so the fault reaches LVS.

First ramp after wake-up ran fast
---------------------------------
- **Failed:** the wake-up bench read the first period 0.6 to 0.94% short at the four corners, against 1%. With the core alone, its ramp held at 0.3 V and 100 nA, the ramp current after en rose was 105.7 nA over the first microsecond, 103.5 nA over the next and 101.9 nA from 2 to 4 us, against 100.7 nA settled, about 28 fC in all.
- **Cause:** in sleep each copy's drain sits at vdd behind its open switch, with its channel in linear operation. As en rises the drain falls to the ramp and the channel charge at the drain end goes, which pulls pd_sig down by 3.2 mV. The diode node then recovers with its own time constant (about 1.3 us at 100 nA), while the copy runs high.
- **Fix:** a pMOS unit of the copies' size with its gate on each diode node and its source and drain on en, at the ends of the pMOS row where the dummies were. Its channel forms as en rises and gives the charge back. The same run reads 99.6, 100.0 and 100.3 nA over those windows at tt (99.2 to 100.0 nA over the first microsecond at the other corners). A unit of 2 um would cancel the step more closely, and one of the copies' size keeps the row's units alike.

Sleep bench read the bias pin's charge
--------------------------------------
- **Failed:** the first sleep deck averaged 10 to 20 us after en fell. It read 29.9 nA with 42.5 nA through the bench's 10 Mohm, and the window's two halves differed by −5.3 nA (tt, 70 C).
- **Cause:** with the pin switch open, the 10 Mohm charges the pin's 2 pF towards vdd with a 20 us time constant, and that charge is drawn from the supply.
- **Fix:** 120 us of sleep, averaged over the last 10 us. The pin's current is then 0.24 to 0.83 nA and the drift under 0.08 nA at the four corners.

Bias switches at 1 um length leaked 12 nA
-----------------------------------------
- **Failed:** with a 1 um / 1 um pin switch and a 0.3 um / 1 um pull-down and inverter, the bias block alone drew 12.0 nA in sleep at ff, 1.32 V, 70 C.
- **Cause:** these low-voltage nMOS leak least at minimum length. At 0.3 um wide and 1.32 V: 0.30 nA at 0.13 um long, 1.6 nA at 0.25 um, 3.4 nA at 1 um and 1.7 nA at 4 um.
- **Fix:** all four devices at 0.13 um; the block draws 0.86 nA.

Wake-up deck ran past its stop
------------------------------
- **Failed:** the record ran to its 69 us limit (11,924 points, 88 s at tt) instead of stopping at its pulse.
- **Cause:** ngspice has no `stop at TIME` ("Syntax error parsing breakpoint specification"), and v(xdut.ramp) was not saved, so every `stop when` on it failed with "no such node".
- **Fix:** `stop when time > T`, the ramp saved, and two settled periods; 47 s at tt.

Wake-up with the pin left at vdd
--------------------------------
- **Tried:** the wake-up deck with the sources of benches/sources.sp alone.
- **Figures:** the 10 Mohm held the ibias pin at vdd through the sleep, so at wake-up nbias overshot to 0.38 V (0.287 V settled), rst was released 10.5 ns after en rose, and the first period read −1.63% at tt (with the comparator and one-shot then in the working tree).
- **Failed:** the deck did not exercise the pin's charge from 0 V, which the chip's bias generator gives.
- **Fix:** in the wake-up and race decks a bench switch holds the pin at vss while en is low. rst is then released 0.41 us after en, and the first period read −0.81% at tt with the same blocks (before the wake-up compensation above).

Dead time, attempt 1: where the rising delay goes
-------------------------------------------------
- **Found:** t_rise + t_fall + t_hold was 50.8 ns at tt (17.7 + 6.4 + 26.7 ns) and up to 52.5 ns at slow_cold, about 5% of the 1 uA reading. On a 0.5 mV/ns ramp at tt the comparator's 16.8 ns of rising delay was about 10 ns of lag at the stage node and 6 ns at drive. The first stage has a gain of 23 with about 13 fF on stage, and the Schmitt trigger adds 0.5 ns. The one-shot's own delay from trig to rst was 0.5 ns.
- **Tried:** the stage node's load cut to one 0.5 um / 0.25 um pull-up, with the Schmitt trigger's input stack at 0.15 um: 12.8 ns, trip +0.7 mV.

Dead time, attempt 2: sizes that did not help
---------------------------------------------
- **Tried:** one 2 um / 2 um or 1 um / 1 um sink in the gain stage instead of 1.5 uA of units (12.9 ns either way), a Schmitt nMOS feedback of 0.15 um / 0.5 um (0.15 ns less), an 8 um / 0.5 um input pair (0.5 ns more at slow_cold), a 0.15 um pull-up (0.2 ns less, trip +3.1 mV at slow_cold).
- **Failed:** none moved the rising delay by more than half a nanosecond.

Dead time, attempt 3: Schmitt input stack at 0.15 um
----------------------------------------------------
- **Failed:** the comparator block bench at tt stopped with 'timestep too small' (named at node ib) at the slow ramp's trip, 85.03 us.
- **Fix:** the stack is back at 0.3 um, which ran through.

Dead time, attempt 4: input pair 4 um / 1 um and one minimum pull-up (the present circuit)
-----------------------------------------------------------------------------------------
- **Tried:** the input pair at 4 um / 1 um (the same 4 um² of gate, four times the W/L), one 0.3 um / 0.13 um pull-up on stage in place of the two 0.5 um / 0.5 um units, and one 1 um / 1 um sink (about 0.6 uA) under drive.
- **Figures:** with a 1.5 uA sink the rising delay was 9.5 ns at tt and 9.6 ns at slow_cold, but the trip moved to +1.2 and +4.0 mV; the 0.6 uA sink brought it to −0.47 and +1.41 mV. With the one-shot's shorter tp (below) the model's block runs give 27.5, 30.8, 25.4 and 32.3 ns at tt, slow, fast and slow_cold (11.1 + 6.7 + 9.7 ns at tt).

Dead time, attempt 5: a minimum inverter before the Schmitt trigger
-------------------------------------------------------------------
- **Tried:** the Schmitt trigger's rising threshold is 0.70 V at slow_cold, 0.77 V at tt and 0.85 V at fast (DC, the Schmitt trigger alone), so drive climbs far before it snaps. A minimum inverter (threshold about 0.6 V) before it gave 10.2 ns at slow_cold and a falling delay of 5.2 ns, 31.6 ns of dead time at slow_cold.
- **Failed:** the linearity bench's 1 nA point at tt stopped at a trip at three of four step scales (1.0, 0.9 and 0.8; 0.7 ran). Without the inverter all four ran, as did the first release's comparator at 1.0.
- **Fix:** the inverter was taken out.

Comparator idle current
-----------------------
- **Found:** the hysteresis current (0.19 uA) was dumped from vdd whenever out was low.
- **Fix:** the dump device is gone. While out is low the offset source rests in triode at 0 V, and the idle current fell by 0.16 uA (power at 100 nA, tt, 4.57 to 4.37 uW). Put back alone, it did not cure attempt 5's stop.

One-shot reset time
-------------------
- **Tried:** the 2 um / 2 um MOS delay cap cut to 2 um / 1.1 um, 0.8 um and 0.9 um of length, then replaced by a MIM (next entry). It is sized so that rst stays high for about 20 ns at slow_cold (t_fall + t_hold 20.2 ns), the eight time constants of the reset there. reset_residual_mv at slow_cold reads −0.27 mV.

One-shot sleep current
----------------------
- **Failed:** 20.4 nA at ff, 1.32 V, 70 C with the MOS delay cap.
- **Cause:** gate tunnelling of the 1.8 um² cap held at vdd in sleep, 7.6 nA.
- **Fix:** a MIM of 3.05 um a side (14 fF): 12.8 nA.

Comparator block bench's noise point
------------------------------------
- **Failed:** with the faster comparator the block bench's noise operating point came out high at tt.
- **Cause:** the point sits inside the hysteresis band, and a nodeset on out alone does not pick the state.
- **Fix:** nodesets on outb, drive and stage.

Stops at trips came back with the faster blocks
-----------------------------------------------
- **Failed:** the first whole run with the faster comparator, the one-shot's arm latch and the power-down devices repeated one attempt of the channel bench at tt (a stop at 133.4 us), one linearity point in each of the three runs at tt (3 nA at 27 C, 1 nA at 0 C, 100 nA at 40 C), and 8 of the 10 start-up segments' first tries at fast (4 in the first release). The first release ran the channel and linearity benches with no repeated attempt. Each stop fell on a trip and was named at the signal photodiode's junction.
- **Cause, as far as it was followed:** the 100 nA deck at 40 C stopped at its third trip (30.79 us) with the new comparator and one-shot, and ran through with either block put back to its first-release netlist, and with chgtol at 0.1 fC or 0.001 fC (5,523 and 9,458 time points against 7,944). The same deck without its stop-and-resume pauses ran through too. None of the new nodes floats: steer rests on the footer through the offset source, aset on the supply through its enabled pMOS, gmid on the arm device, arm on its set path, and foot on the footer. As in the entries above, the stop follows the step sequence into a snap, and any change of circuit or step moves it.
- **Fix:** none in the circuit. The retry ladder gets every point through, and each bench prints its repeated attempts as retries (README). The clean-clone CI run of the final core (replica without its switch) repeated no channel or linearity attempt, and five start-up segments at fast after their first try.

Floor at 0 C after the wider units
----------------------------------
- **Found:** the model's fit reads I_floor at −205 pA at fast (ff, 1.32 V, 0 C), so the ramp gains about 0.2 nA with no input and the 1 nA point reads 1.19 nA there (0.99 to 1.00 nA at tt and slow_cold, 0.92 nA at slow). The first release read −18 pA. With the core alone, dark, its ramp held at 0.45 V (schematic, ff, 1.32 V, 0 C) the ramp gains 249 pA: the return mirror gives 906 pA where the output sinks 654 pA.
- **Cause:** gate tunnelling, which hardly changes with temperature. The replica diode's sleep switch, gate at 0 V and channel near 1.05 V, draws 171 pA through its gate from the replica's branch, and each of the replica's 40 um cascodes 74 pA from its drain at 1.05 V into its gate at vss, where the output cascodes' drains sit at the ramp and draw 5 pA. The return mirror copies all of it to the ramp.
- **Tried:** the schematic core with the replica diode's switch taken out: +83 pA at ff, 1.32 V, 0 C, but −279 pA at 70 C against −88 pA with it, so the replica would need resizing again at 70 C.
- **Fix:** none in this release. The zero row at 70 C reads +0.018 to +0.076 nA, and the 1 nA point stays within the 0.25 nA target at every corner. A smaller replica diode switch, or none with the replica resized, is for the next redraw of the core.
- **Also found:** the en inverter's nMOS (0.5 um / 20 um, gate at vdd while awake) draws 12.8 nA through its gate at ff, 1.32 V, 0 C. It costs power in normal operation only.

Comparator block bench's noise point at slow_bcs
------------------------------------------------
- **Failed:** the crossing run of the comparator's block bench at slow_bcs (ss, 1.08 V, 70 C, passives at bcs) found the comparator high at its noise point, 3 mV under the rising trip, and failed its check.
- **Cause:** that point lies inside the hysteresis band (8.6 to 9 mV), where the Schmitt trigger holds either state, and the nodesets did not pick the low one there.
- **Fix:** the noise point sits 2 mV under the falling trip, where only the low state exists, as in the jitter bench.

Floor at 0 C, attempt 2: no switch in the replica's branch
----------------------------------------------------------
- **Tried:** the replica diode's sleep switch taken out, so its gate current no longer reaches the return mirror, and the replica units sized again.
- **Figures:** the zero bench's net_na at 70 C, extracted core: with the replica at the output's 5 um, +0.171, +0.165 and +0.248 nA at tt, slow and fast (the last over the row's 0.2 nA) and +0.120 nA at ff, 1.08 V, 70 C. At 4.92 um, +0.070, +0.115 and +0.050 nA, and −0.077 nA at ff, 1.08 V, 70 C, against −0.188 nA there with 4.85 um and the switch. The core alone at ff, 1.32 V, 0 C, ramp held at 0.45 V, gains 111 pA instead of 249 pA, and the 1 nA point there reads 1.04 nA instead of 1.19 nA. The sleep current at ff, 1.32 V, 70 C rises by about 9 nA, to 30 nA.
- **Fix:** replica units of 4.92 um and no switch in the replica's branch (the present core).
- **Still open:** at ff, 1.08 V, 70 C the linearity deck's 1 nA point gives three pulses where the post needs four, so it reads under 0.73 nA, although the ramp rises at −0.077 nA near vrst (doc/crossings.rst). The core alone there, dark, schematic, with its ramp held: the net current is −135 pA at 0.2 V and −484 pA at 0.68 V. The replica returns 8.64 nA at both, while the output's units sink 8.92 nA at 0.2 V and 9.04 nA at 0.68 V (their gates sit on namb's dark level, not at vss, and their drain current grows with the ramp). The signal and return switches, gates at 0 V, draw 45 pA each through their gates at 0.68 V and 2 pA at 0.2 V, and the output cascodes 34 pA each from the ramp into namb at 0.68 V. Shorter switches would take about 80 pA off that slope; the rest needs a replica whose drain follows the ramp, for the next redraw of the core.

Floor's slope at ff, 1.08 V, 70 C, attempt 1: smaller switches
--------------------------------------------------------------
- **Failed:** the linearity deck's 1 nA point at ff, 1.08 V, 70 C (a crossing) read under 0.73 nA. The core alone there, dark, schematic, ramp held: −135, −265 and −484 pA at 0.2, 0.44 and 0.68 V, −303 pA averaged over 0.2 to 0.72 V.
- **Cause:** device by device (the same run, 0.2 V against 0.68 V): the output's units sink 53 pA more through the cascodes' drain dependence; the output cascodes draw 61 pA more from the ramp into namb through their gates, and namb's mirror copies that current to the ramp again (122 pA in all); the reset switch's off current to vrst grows by 45 pA; the signal and return switches' gates draw 90 pA more; the return mirror and the signal copy lose 41 pA to their shorter drain-source voltage. The replica's current stays where it is, its drain on the return mirror's diode.
- **Tried:** the signal and return switches at 0.5 um / 0.5 um instead of 1.5 um / 1 um (the ambient switch stays, since namb's low gate drive needs its width).
- **Figures:** −139, −257 and −413 pA, −280 pA averaged: the gate current goes, the rest stays.

Floor's slope at ff, 1.08 V, 70 C, attempt 2: the replica's drain held by a shield
---------------------------------------------------------------------------------
- **Tried:** an nMOS shield between the replica's cascodes and the return mirror's diode, so that the replica's drain no longer sits on the diode (0.75 V at 1.08 V, 1 V at 1.32 V). With its gate on the ramp (20 um / 1 um) the drain followed the ramp and the supply dependence went: −343 pA averaged at 1.08 V and −317 pA at 1.32 V (ff, 70 C), where the replica without the shield returned 160 pA more at 1.32 V than at 1.08 V, so no replica width suited both supplies. That gate loads the ramp and bends the gain, so the gate went to vrst: the shield (W/L 20) then holds the drain at 0.19 to 0.26 V over the corners, near the ramp's low end, with no load on the ramp.
- **Figures:** with a 10 um / 0.5 um shield on vrst and the replica's units at 5.06 um, the core alone, dark, schematic, ramp held, averaged over 0.2 to 0.72 V: −49 pA at ff, 1.08 V, 70 C (+92 pA at 0.2 V, −182 pA at 0.68 V), −30 pA at ff, 1.32 V, 70 C, +30 pA at tt, 70 C, +25 pA at ss, 1.08 V, 70 C, −23 pA at ff, 1.32 V, 0 C, 0 pA at tt, 27 C. The zero bench at 70 C on the extracted core reads +0.117, +0.126, +0.116 and +0.126 nA at tt, slow, fast and slow_cold (limit 0.2 nA). The 1 nA point at ff, 1.08 V, 70 C reads 0.940 nA (the extracted core, the other blocks as schematics). The bright sweep reads 6.02, 8.98, 5.40 and 7.92 nA at the four corners, and the first period after wake-up 0.30 to 0.34%.
- **Fix:** the shield and the smaller switches (the present core). The slope over the swing stays, about −270 pA from 0.2 to 0.68 V at ff, 70 C, but its middle now sits near zero at both supplies. The core grew by 27.6 um² (8554.8 um²).

Bright ambient at ff, 70 C
--------------------------
- **Failed:** the bright sweep at ff, 70 C (a crossing) reads 12.66 nA at 1.08 V and 12.82 nA at 1.32 V against 10 nA, all of it at the ramp's low end.
- **Cause:** the replica returns its whole dark current (8.8 nA at ff, 70 C) at any ambient level. In the dark the output sinks the same current, but in bright light the output's units carry the copied ambient current and their off current is inside it, so the replica's return is all error. The signal copy adds about 4 nA at 0.2 V, its drain far from its diode's.
- **Attempt 1:** the composite's sizes (Bright ambient headroom, attempt 1): 5 um / 20 um units under 40 um / 4 um cascodes met the four corners but not this crossing, since wider units leak more.
- **Attempt 2:** the replica's shield (above): 12.45 nA at 1.08 V and 12.65 nA at 1.32 V.
- **Attempt 3:** the smaller switches (above) change nothing at 0.2 V, where the switch gates draw 2 pA.
- **Still open:** the crossing stays in signoff/pending. Meeting it needs a replica that turns off as the ambient rises (its branch cut when namb leaves its dark level), or reversing units with a fifth of the off current, which the headroom at 1 uA does not allow (attempt 1 of the headroom).

Macro lost the rppd's EXTBlock
------------------------------
- **Failed:** the macro's LVS found no rppd in the layout, with ndiode and nbias one net, although lfc_bias alone matched.
- **Cause:** lfc_bias writes the EXTBlock layer (111/0) over its rppd as a mask hint on its top cell. The macro's script read the bias GDS to edit it, and Magic drops that layer on reading, so the macro's GDS had the line's poly with no EXTBlock over it.
- **Fix:** the macro's script reads lfc_bias with `gds readonly true`, which keeps its layers as they are.

Comparator slowed by its wiring
-------------------------------
- **Failed:** on the first drawn comparator the model bench's block runs gave a dead time of 49.7 ns at slow_cold (t_rise 19.4, t_fall 17.1, t_hold 13.2 ns), against 27.3 ns on the schematics, where the row allows 35 ns.
- **Cause:** the cell was 14 um × 27 um, tall because of two 20 um long keep-alive sinks and a 10 um long hysteresis source, and its fast nets ran the length of it: drive 7.3 fF, stage 6.7 fF, mirror 5.5 fF, out and outb 4.3 fF each, against the 1 to 2 fF estimates the schematic carried. The one-shot's wiring (held 6.5 fF) added about 2 ns to t_hold.
- **Fix:** the keep-alive sinks at 0.15 um / 6 um and the hysteresis source at 0.3 um / 3 um, the same W/L (27.1 ns at slow_cold and 23.0 ns at tt on the schematics, against 27.3 and 23.4 ns), and the comparator redrawn compactly (below).

Estimated wire loads gave way to the extraction
-----------------------------------------------
- **Changed:** every row now simulates the extracted macro, so ip/lfc_channel.spice, ip/lfc_comparator.spice and ip/lfc_oneshot.spice lost their estimated wire loads, and the decks no longer include ip/lfc_channel.spice (signoff supplies the macro's netlist).
- **Faults:** ramp_wire_typo patched the ramp's wire load, which no longer exists, so it went. bias_pin_switch_left_out patched the bias netlist alone, which no row simulates any more; its successor, bias_pin_switch_strapped, leaves a strap across the pin switch in the bias script and in its netlist alike, and the copy's layout is rebuilt.

Comparator redrawn compactly
----------------------------
- **Fix, continued:** the comparator redrawn in 14 um × 15 um, with the gain stage, Schmitt trigger and output inverter beside the pair's stage drain. Extracted wiring: stage 3.0 fF, mirror 2.0 fF, drive 2.1 fF, outb 1.2 fF, out 2.3 fF. The dead time from the model bench's block runs on the extracted leaves: 33.5 ns at slow_cold (t_rise 12.3, t_fall 8.4, t_hold 12.8 ns) and 28.6 ns at tt, against 27.3 and 23.4 ns on the schematics; the one-shot's own wiring gives about 1.8 ns of it.

Comparator offset against the dead time
---------------------------------------
- **Failed:** the architecture's budget for the comparator's offset is a sigma of 2 mV. The drawn comparator reads 4.45 mV (benches/blocks/offset.sp, 40 mismatch samples at tt, the extracted comparator with the bias block).
- **Cause:** the sizes chosen for the dead time (Dead time, attempt 4): the load mirror's units are 0.5 um / 0.5 um and the pair's 4 um / 1 um. On the schematic with mismatch on one group at a time: the pair 2.66 mV, the load mirror 2.98 mV, the rest 0.68 mV.
- **Attempt 1:** the present sizes, 3.77 mV on the schematic, 27.3 ns of dead time at slow_cold on the schematic.
- **Attempt 2:** the pair at 8 um / 1 um and the loads at 1 um / 1 um: 2.30 mV, 30.8 ns at slow_cold on the schematic.
- **Attempt 3:** the pair at 8 um / 2 um and the loads at 1.2 um / 1.2 um: 1.74 mV, 34.1 ns at slow_cold on the schematic, where the drawn comparator adds about 6 ns, over the dead time row's 35 ns.
- **Still open:** no size meets both the offset budget and the dead time row; the row keeps the present sizes and the offset is printed as a stretch row (signoff/lfc_channel.toml). A sigma of 4.45 mV moves the trip by 0.9% of the 0.5 V swing, so the gain and function rows by 0.9% for one sigma, inside their 25% limits. A faster gain stage would let the pair and the loads grow.

Stops at the trip on the extracted macro
----------------------------------------
- **Failed:** in the first clean-clone run on the extracted macro, ngspice stopped with 'timestep too small' six times in the channel bench at tt before its seventh attempt ran through, once in the channel bench at fast, twice in linearity (tt at 0 and 40 C), once in supply at slow and four times in race_100na at tt. The channel bench at tt took 1109 s, and the whole run 1239 s.
- **Traced:** the attempt that stopped 10.02 us in was run alone with the comparator's nodes saved. It stops at the first trip, as drive rises through the Schmitt trigger's threshold at 11 mV/ns with stage falling at 0.9 mV/ns, before outb moves; no node drifts or floats, tail, mirror and namb are steady, and the supply has moved by 20 uV. ngspice names the signal photodiode's junction, the largest charge in the circuit, once the step has collapsed. Any change to the step control (maxord 2, chgtol 1e-18, gmin 1e-15, trtol 1), or the core's old switch sizes, carries the same attempt through, so the stop follows the step sequence into the snap and not a node of the circuit.
- **Fix:** none beyond the retries of tools/points.py, which every transient bench already has. Each stop and retry is printed in the bench's retries figure.

A missing label read as the last place
--------------------------------------
- **Found:** Magic's findlabel only prints a message when no label matches and leaves the box where it was, so the scripts' pin helpers would have returned the previous pin's place for a misspelt terminal, and the macro's catch around it never fired.
- **Fix:** each script's pin helper sets the box off the layout first and stops when findlabel leaves it there. All five GDS files came out identical to those before the change (KLayout's layout comparison).

Zero over mismatch after the shield
-----------------------------------
- **Failed:** the zero bench over 40 mismatch samples at tt, 70 C (a crossing) reads net_na from −0.011 to +0.261 nA, mean +0.121 nA and sigma 0.055 nA, so 2 samples pass the zero row's 0.2 nA. Before the shield it read −0.005 to +0.182 nA, mean +0.085 nA.
- **Cause:** the replica's units (5.06 um) are sized for the floor's average over the swing at ff, 1.08 V, 70 C, which puts the ramp's rise near vrst at +0.11 to +0.13 nA at every corner, against +0.05 to +0.12 nA before; the spread, mostly the return mirror's, is unchanged.
- **Still open:** listed in signoff/pending. A replica between 5.0 and 5.03 um would centre the zero bench's samples at the cost of part of the 1 nA point's margin at ff, 1.08 V, 70 C (0.940 nA now, 0.75 nA needed); not tried.
- **With the core's mid-array tie:** the rerun reads −0.014 to +0.228 nA, mean +0.101 nA and sigma 0.053 nA, still 2 samples over 0.2 nA; the nominal figure is unchanged at +0.117 nA.

Reset deck's operating point at tt, 0 C
---------------------------------------
- **Failed:** `make model-curves` stopped at tt, 0 C: benches/model/reset.sp found no operating point in any of its eight attempts (gmin and source stepping failed, every node nan), on the extracted leaves.
- **Cause:** the deck starts the ramp at vth (0.7 V), where the comparator that loads the ramp balances, so its Schmitt trigger has two states at the operating point and Newton found neither. The four corners converged by chance.
- **Fix:** a nodeset gives the comparator's state (out and drive low), as the ramp deck does. The reset's figure at tt, 0 C is −2.61 mV, and the model row at slow moved in its sixth digit.

Substrate ties beyond 20 um in the reversing array
--------------------------------------------------
- **Failed:** LU.b as the kit's rule text states it (each part of N+Activ outside NWell within 20 um of a pSD tie) was broken in six places in lfc_core, and so in lfc_channel: the middle of the three output-side rows of the reversing array, from x = 18.9 to 45.4 um and y = 20.7 to 34.5 um, was up to 25 um from the substrate ring. The kit's KLayout deck, which signoff runs, flags only an N+Activ shape that no tie's reach touches at all, so these long units passed there, and Magic has no such rule.
- **Cause:** the array is 67 um × 55 um inside one ring, with no tie within it.
- **Fix:** a substrate tie across the array between the two output rows (x r d o | o d r x), 0.5 um from the devices on each side, which keeps the array symmetric about its centre. The core grows 0.5 um in height (126.87 to 127.37 um, 8588.6 um²). The macro keeps its outline: its first Metal4 track, which stood 0.5 um above the core's top edge, now runs along it, and the leaves and Cint's top (cap_top in layout/lfc_channel.tcl) move up with the core. Every part of N+Activ in the five cells is now within 14 um of a tie. tools/latchup.py judges each part in `make test`, so CI fails on a part beyond 20 um.
