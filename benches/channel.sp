channel: whole channel at 200 nA signal and 100 nA ambient, counted by the counter's logic
.include benches/photodiode.sp
.include benches/sources.sp
.param vsup={vdd} vstart={vdd} tpwr=1n isig=200n iamb=100n tscale=1
.param tclk={1/4.194304meg}
.csparam tscale={tscale}
xdut vdd 0 pd_sig pd_amb ibias vth vrst en pulse lfc_channel

* The ramp starts above vth, so the run begins with a real reset.
.ic v(xdut.ramp)=0.9
* chgtol at 1 fC instead of 10 fC: the comparator's Schmitt trigger snaps on nodes of a few fF, and a
* step that met the snap unprepared stopped ngspice with 'timestep too small' (at reltol 1e-4).
* ngspice's charge tolerance is reltol times the larger of the charge and chgtol. reltol 1e-3 with
* chgtol 0.01 fC makes it the linearity deck's, a tenth of what reltol 1e-4 and 1 fC gave (at that
* product this deck stopped once at tt, 82.6 us in), and loosens the rest tenfold.
.option method=gear maxord=1 reltol=1e-3 abstol=1e-15 chgtol=1e-17

* COUNTER
* clk is the input buffer's output, replayed: tools/cosim.py runs benches/clk_buffer.sp (the source,
* 50 ohm and sg13g2_buf_1) alone at this corner and hands each of its mid-level crossings to the logic
* as a digital edge, 1 ns late as the bridges make pulse. The buffer in this deck took over 30 minutes,
* and its edges replayed as an analog ramp still cost a small step each.
aclk [d_clk] clk_source
.model clk_source d_source(input_file="clk_source.txt")
* rst_n released at 1 us, win_sel = 0
vrst_n rst_n 0 pwl(0 0 1u 0 1.001u {vsup})
* The bridges switch at one level (in_low = in_high), so no input passes through an unknown state.
abridge_in [rst_n pulse 0 0] [d_rst_n d_pulse d_ws1 d_ws0] to_logic
.model to_logic adc_bridge in_low={vsup/2} in_high={vsup/2} rise_delay=1n fall_delay=1n
acounter [d_clk d_rst_n d_pulse d_ws1 d_ws0]
+ [d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_ovf]
+ counter
.model counter d_cosim simulation="ivlng" sim_args=["lfc_counter.vvp"] delay=1n
abridge_out [d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid]
+ [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid] to_level
.model to_level dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
* count word as a level of one volt per count
bword word 0 v=32768*v(c15)+16384*v(c14)+8192*v(c13)+4096*v(c12)+2048*v(c11)+1024*v(c10)+512*v(c9)
+ +256*v(c8)+128*v(c7)+64*v(c6)+32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0)

.control
set wr_singlescale
set wr_vecnames
save v(pulse) v(xdut.trig) v(valid) v(word)
* ngspice cuts trtol from 7 to 1 for a circuit with XSPICE devices; the analog part keeps the step
* control of the other benches.
set xtrtol=7
let tstep = 50n*tscale
* The first whole window ends about 246 us in: 1024 clk cycles from the reset's release at 1 us,
* and four more for its synchronizers.
tran $&tstep 250u
wrdata channel.dat v(pulse) v(xdut.trig) v(valid) v(word)
.endc
.end
