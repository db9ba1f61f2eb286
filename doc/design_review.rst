Design review
=============

The channel's plan was reviewed before design work from the specification and the plan alone. Each row below is a fault that was shown with a failing case, and the plan was changed before any circuit was drawn. The last column says which bench or run covers the row now.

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
     - channel bench prints pulses_per_crossing at every corner (1 at tt). The startup bench begins with the ramp held above vth. The 1 uA point at slow_cold is run by the linearity bench, which does not count pulses per crossing yet.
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
     - Not built yet. The counter, its bench and the count_word row are on the pending list.
   * - R5
     - A signed zero-input figure fails a lone maximum when leakage pulls the ramp down, and a pulse count finds no pulse, so the run is void. Resolving 0.2 nA from pulses needs 5.5 ms of simulation.
     - medium
     - The figure is the ramp's rise over 200 us after a reset as an equivalent input current, 0 when the ramp falls. The signed value is printed beside it.
     - zero bench (ieq_na and net_na) at 70 C on every corner.
   * - R6
     - A clk in every bench puts about 46,000 clock edges in the zero-input run and takes CI to 45 to 60 minutes.
     - medium
     - clk and the counter appear in the channel bench alone.
     - No bench carries a clk yet. CI wall time is recorded in the README.
   * - R7
     - The function point (200 nA signal, 100 nA ambient) had no budget. The 2:1 subtraction triples a 3% mirror error, so fast with the MIM at its low end reads about 128 kHz.
     - medium
     - Each path's systematic mirror gain is held to 1% with long channels, Cint is sized net of the ramp's parasitics, and the function point has its own budget of 18%.
     - function_typical and function rows.
   * - R8
     - With ibias open the bench's 10 Mohm still feeds about 70 nA. The dead time grows about tenfold and 100 nA reads 6 to 9% low with nothing flagging it.
     - low
     - No detector in this release. The datasheet states the behaviour.
     - Not run yet. The datasheet is on the pending list.
