Design review
=============

The channel's plan was reviewed before design work from the specification and the plan alone. Each row below is a fault that was shown with a failing case, and the plan was changed before any circuit was drawn. R9 to R15 come from a second review of the first cut, its netlists and its CI run, and were fixed in the circuits after it. R16 to R20 come from a third review, of the plan beyond the first release (power-down, the whole channel drawn and synchronous ambient sampling), which checked its key numbers with short single-thread runs of the built blocks. The last column says which bench or run covers each row now.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A one-shot that fires on the comparator's rising edge and fires again while its input stays high races the comparator's falling edge. At slow_cold and 1.08 V the comparator falls 7 to 15 ns after the reset starts, tp ends after about 12 ns, so each crossing gives two pulses and the function point reads about 200 kHz.
     - high
     - rst rises with the comparator, stays high while the comparator is high and falls tp after it falls. One pulse per crossing, and no lock-up with the ramp above vth.
     - channel bench prints pulses_per_crossing at every corner (1 at tt). The startup bench begins with the ramp held above vth. The linearity bench prints pulses_per_crossing at 1 nA and at 1 uA at every corner.
   * - R2
     - The reset time constant left out the vrst pin's 1 pF and the switch's source at about 0.37 V after charge sharing. With 1 kohm and tp = 15 ns tracking vdd, the charge left on Cint moves from 1.4% of the swing at 1.08 V to 0.1% at 1.32 V, a supply shift of 1.3 to 1.9% from this term alone.
     - medium
     - (Ron + 500 ohm)·Cint + 500 ohm·1 pF at most 2.5 ns with Ron sized at ss, 1.08 V, 0 C, and tp at least 8 time constants.
     - gain bench prints reset_residual_mv (ramp minus vrst as the reset ends) at every corner. supply row.
   * - R3
     - At power-up the dark ambient diode node and the nMOS mirror gates settle as n·UT·C/t. With 2.2 pF of photodiode and 2.5 pF of gates the excess is about 2 nA at 100 us, 2% of the signal.
     - medium
     - The bench photodiode is fixed (n-well on substrate, 200 um × 200 um), the start-up limit is 300 us with the ambient diode dark, and gate capacitance on the diode nodes stays under 3 pF.
     - startup row at every corner.
   * - R4
     - A count word taken as the difference of two samples of a 16-bit counter wraps silently when the input is over range (win_sel = 3, 10 uA, 104,000 pulses read as 38,631 with overflow low).
     - medium
     - A 6-bit Gray counter in the pulse domain, sampled every clk cycle, feeds a saturating accumulator.
     - counter_bench: 104,167 pulses in a win_sel = 3 window read 65535 with overflow set, and the next window reads in range with overflow clear. count_word row in the channel bench.
   * - R5
     - A signed zero-input figure fails a lone maximum when leakage pulls the ramp down, and a pulse count finds no pulse, so the run is void. Resolving 0.2 nA from pulses needs 5.5 ms of simulation.
     - medium
     - The figure is the ramp's rise over 200 us after a reset as an equivalent input current, 0 when the ramp falls. The signed value is printed beside it.
     - zero bench (ieq_na and net_na) at 70 C on every corner.
   * - R6
     - A clk in every bench puts about 46,000 clock edges in the zero-input run and takes CI to 45 to 60 minutes.
     - medium
     - clk and the counter appear in the channel bench alone.
     - clk and the counter's logic are in the channel bench alone. CI wall time is recorded in the README.
   * - R7
     - The function point (200 nA signal, 100 nA ambient) had no budget. The 2:1 subtraction triples a 3% mirror error, so fast with the MIM at its low end reads about 128 kHz.
     - medium
     - Each path's systematic mirror gain is held to 1% with long channels, Cint is sized net of the ramp's parasitics, and the function point has its own budget of 18%.
     - function_typical and function rows.
   * - R8
     - With ibias open the bench's 10 Mohm still feeds about 70 nA. The dead time grows about tenfold and 100 nA reads 6 to 9% low with nothing flagging it.
     - low
     - No detector in this release. The datasheet states the behaviour.
     - The ibias_open record (benches/datasheet/ibias_open.sp, `make datasheet-records`) with only the 10 Mohm feeding the pin: 0.969 MHz/uA at 100 nA against 0.984 with the source at tt (1.6% low) on the extracted macro; in the first release 0.948 against 0.973 at tt (2.6% low) and 0.860 against 0.887 at slow_cold (3.0% low). Stated in doc/datasheet.rst.
   * - R9
     - With the ambient photodiode dark, the reversing mirror's output sinks its units' off current while its diode sits near zero volts. The ramp fell with no input at −0.77 nA (tt, 70 C) and −1.86 nA (ff, 1.08 V, 70 C), where 1 nA gave no pulse and 3 nA read 1.41 kHz. The zero row read 0 because a falling ramp counts as no output, so no row caught it. A pedestal through both paths leaves −0.6 to −1.0 nA, because the mirror's excess falls only as I0·(Iin/I0)^(1−n).
     - high
     - Reversing units' W/L cut about threefold, and the rest cancelled by a replica of the reversing output held off, returned to the ramp by a narrow, long pMOS mirror. Target: net_na within ±0.2 nA at 70 C at every corner and at ff, 1.08 V, 70 C.
     - zero bench's net_na at 70 C on every corner, on the extracted macro (+0.112 to +0.126 nA, printed beside the row's figure); crossing runs of the zero and lowpoint benches at ff, 1.08 V, 70 C (doc/crossings.rst), where the 1 nA point reads 0.940 nA since the replica's drain is held by a shield.
   * - R10
     - At ss, 1.08 V, 0 C and 3 nA the comparator's output crossed mid-rail at 0.7 mV/ns, so the one-shot regenerated from near balance, and 7 of 24 linearity runs stopped in ngspice and were retried, with the retries reported on stderr only.
     - medium
     - Positive feedback in the comparator with a loop gain above one at every corner. trig's 10 to 90% edge within 5 ns at 1 nA.
     - linearity bench prints trig_edge_1na_ns, trig_edge_1000na_ns, pulses_per_crossing at 1 nA and 1 uA, and retries, at every corner; the comparator block bench prints the edge on a slow ramp.
   * - R11
     - CI took 1458 s, 1215 s of it in the linearity bench at slow_cold (nine periods of 1 ms at 1 nA, and retries). The drawn core, the model, the counter and its flow would take it past 30 minutes.
     - medium
     - Each linearity point starts at vrst and runs four pulses, with a largest step of a 500th of the nominal period, and the gain, supply and power decks start at vrst too. The transient decks run at reltol 1e-3 with ngspice's charge floor on the comparator's nodes kept (chgtol 0.01 fC). Faults aim at short benches, and the configurations run side by side.
     - CI wall time and each bench's time, in the README: 673 s on a clean clone with the model, the counter and its flow, every row on the extracted macro, the five cells' DRC and LVS, the power-down benches and five faults, within the 20 minutes set for CI (earlier runs took 1055 to 1296 s, one of them with six repeated channel attempts). The linearity bench prints its retries at every corner (1 at tt, 2 at fast and 2 at slow_cold in that run).
   * - R12
     - The kit's Magic generator clamps a cap_cmim to 30 um a side with only a warning, so a 36 um Cint comes out at 1.37 pF, and LVS fails on size or the gain reads about 1.37 MHz/uA.
     - medium
     - Cint is a 2 × 2 array of 18 um units (17.65 um since the reversing mirror's wide cascodes), four instances in the schematic. The layout script reads back each device's size and stops on a difference.
     - the core's LVS in signoff/lfc_core.toml and the macro's in signoff/lfc_channel.toml; gain row on the extracted macro.
   * - R13
     - A least-squares line over the seven log-spaced points has an intercept of about +2 kHz at 45 ns of dead time, so the 1 nA point can't be judged against it.
     - medium
     - 1 nA is judged by its reading divided by the 100 nA gain through zero, within 0.25 nA of 1 nA.
     - linearity bench prints read_1na_na at every corner; lowpoint crossing runs.
   * - R14
     - The model plan named 3 nA where the locked row names 1 nA, and a floor taken as a line's intercept misses 1 nA by about 11%.
     - medium
     - The model bench runs 1, 10, 100, 300 and 1000 nA, takes I_floor at zero signal over the ramp's swing and the gains from single points.
     - model bench (tools/model.py) and its model_agreement row at every corner. The fit also takes the comparator's falling delay and the ramp's start after the switch opens (V_STEP), which the first fit missed (doc/design_notes.rst).
   * - R15
     - A model fault aimed at the model row reruns the model bench at every corner, about 20 CPU-minutes.
     - low
     - The circuit fault that moves a model figure is aimed at the gain row.
     - fault cint_unit_size in signoff/lfc.toml: Cint's units at 15 um in the schematic and the layout script, rebuilt in the fault's copy. It moves the model's fitted ramp capacitance (model.c_ramp_pf) and so every model frequency, and the gain row fails (1.37 MHz/uA at tt).
   * - R16
     - In synchronous sampling a dark signal diode that sees a 10 nA LED pulse turns on along a logistic curve, half its final current after about 80 us, while the guard at win_sel = 0 is 64 clk cycles (15.3 us). The core alone with a 10 nA LED step at tt counts 0.49 pC in the on-half against 1.07 pC, so the word reads 70% low (68% at ss, 0 C; 49% at ff, 70 C).
     - high
     - A standing pedestal current of about 100 nA (at least 60 nA at every corner) drawn from pd_sig in synchronous mode keeps the node's time constant under 1.1 us. A core-only LED-step bench at every corner, with the word within 5% at 10 nA.
     - synchronous sampling, not built yet (signoff/pending).
   * - R17
     - With 1 uA on both diodes the reversing mirror's net current ran from +29 to -10.1 nA over 0.2 to 0.7 V at ss, 0 C (+75 to -3.1 nA at ff, 70 C), because its output cascode is in triode near vrst, and the residual row sees only 0.45 V. A sample that reads 9 nA there stalls below vth in the LED-off half, which counts 0 with no flag. A pedestal's minimum series switch leaks 0.7 nA into pd_sig at ff, 1.32 V, 70 C.
     - high
     - The reversing mirror's headroom near vrst is repaired first: net current within ±10 nA over 0.2 to 0.72 V with 1 uA on both diodes at every corner. In synchronous sampling, a pedestal of at least 60 nA switched at its gate (off current at most 20 pA), the LED-off half judged on the lowest net current over the swing over 40 samples, and a flag for a half with fewer than 2 pulses.
     - bright_ambient row of the project's own (benches/bright.sp, a DC sweep of the extracted core) at every corner: 5.4 to 9.0 nA; at ff, 70 C, a crossing, 12.45 and 12.65 nA, in signoff/pending; the rest is synchronous sampling, not built yet.
   * - R18
     - The sleep budget assumed about 1 nA of leakage per um of width. The built blocks leaked 41.4 nA at ff, 1.32 V, 70 C in the dark (comparator 22.5, one-shot 15.0, core 3.9 nA), mostly the comparator's tail units with vth on their drains, and with 1 uA on both diodes the core's copies drew 2.0 uA above the photocurrent.
     - high
     - Series pMOS switches in the core's copies, a footer under the comparator's tail, and the sleep row run with 1 uA on both diodes.
     - sleep_current row (benches/sleep.sp) at 70 C at every corner, on the extracted macro: 2.6 to 30.1 nA.
   * - R19
     - en falling within the 24 ns in which the comparator is high left its stage node low with the tail off, and its output pMOS fought the planned pull-down: trig sat at 0.61 to 0.64 V and the comparator drew 97 to 170 uA for 12.5 to 168 us. The one-shot's hold node could then discharge only through an nbias copy that en had turned off, so pulse rose again at wake-up and the crossing counted twice.
     - medium
     - In sleep the comparator's state is cleared (stage to vdd, drive low), the one-shot's hold node is charged as a trig would, and pulse is gated until hold has fallen once after wake-up.
     - race rows of the project's own (benches/race.sp, benches race_100na and race_1ua): en falling 5, 10 and 20 ns after a trip at 100 nA and 1 uA at every corner, one pulse for the crossing and the supply within 4 nA of its sleep value 1 us after en falls; wakeup row (0.26 to 0.35%), on the extracted macro.
   * - R20
     - With the bias diode disconnected, the bench's 1 uA source returns through its 10 Mohm and lifts the ibias pin to about 11 V, which dumps about 22 pC into nbias at wake-up, and an rppd left on the pin would sink the 1 uA to vss. In silicon the pin starts at 0 V and takes about 0.85 us to charge to its operating level.
     - medium
     - The benches' ibias source follows en, the sleep switches isolate both the diode and the rppd line, the datasheet says that ibias must be off in sleep, and the wake-up time includes the pin's charge.
     - wakeup row (benches/wakeup.sp), whose deck holds the ibias pin at vss in sleep, and sleep_current row at every corner; the bias pin's charge is in release_us (0.34 to 0.52 us).
