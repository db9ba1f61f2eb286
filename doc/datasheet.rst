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
