* Two outputs that follow the inverted clock through RC sections of 0.2 and 0.4 ns
.subckt clocked_rc vccd1 vssd1 clk0 dout0[0] dout0[1]
eclock_bar clock_bar vssd1 vccd1 clk0 1
rout0 clock_bar dout0[0] 1k
cout0 dout0[0] vssd1 200f
rout1 clock_bar dout0[1] 2k
cout1 dout0[1] vssd1 200f
.ends clocked_rc
