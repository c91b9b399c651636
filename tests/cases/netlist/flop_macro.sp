* Two-row, one-column array beside one address flop that drives an inverter

.subckt pinv A Z vdd gnd
Xpmos Z A vdd vdd sky130_fd_pr__pfet_01v8 m=1 w=1.26 l=0.15
Xnmos Z A gnd gnd sky130_fd_pr__nfet_01v8 m=1 w=0.74 l=0.15
.ends pinv

.subckt addr_dff din_0 dout_0 clk vdd gnd
Xdff_r0 din_0 dout_0 clk vdd gnd sky130_fd_bd_sram__openram_dff
.ends addr_dff

.subckt flop_macro clk0 addr0[0] wl0_0 wl1_0 wl0_1 wl1_1 addr_b vccd1 vssd1
* address flop
Xaddr_dff addr0[0] addr_q clk0 vccd1 vssd1 addr_dff
Xaddr_inv addr_q addr_b vccd1 vssd1 pinv
* precharge, always on
Xpre_bl0_0 bl0_0 vssd1 vccd1 vccd1 sky130_fd_pr__pfet_01v8 m=1 w=0.55 l=0.15
Xpre_br0_0 br0_0 vssd1 vccd1 vccd1 sky130_fd_pr__pfet_01v8 m=1 w=0.55 l=0.15
Xpre_bl1_0 bl1_0 vssd1 vccd1 vccd1 sky130_fd_pr__pfet_01v8 m=1 w=0.55 l=0.15
Xpre_br1_0 br1_0 vssd1 vccd1 vccd1 sky130_fd_pr__pfet_01v8 m=1 w=0.55 l=0.15
* cells
Xbit_r0_c0 bl0_0 br0_0 bl1_0 br1_0 wl0_0 wl1_0 vccd1 vssd1 sky130_fd_bd_sram__openram_dp_cell
Xbit_r1_c0 bl0_0 br0_0 bl1_0 br1_0 wl0_1 wl1_1 vccd1 vssd1 sky130_fd_bd_sram__openram_dp_cell
.ends flop_macro
