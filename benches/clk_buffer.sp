clk_buffer: clk through 50 ohm with 1 ns edges into the counter's input buffer, alone
.param vsup={vdd} tclk={1/4.194304meg}
vload vload 0 {vsup}
vclk clk_src 0 pulse(0 {vsup} 5n 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk_pin 50
xclk_buf clk clk_pin vload 0 sg13g2_buf_1
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(clk)
* beyond the channel bench's record of 250 us
tran 50n 255u
wrdata clk_buffer.dat v(clk)
.endc
.end
