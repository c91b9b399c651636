* Four-row, one-column array with parallel copies of precharge devices and of an inverter

.subckt pinv A Z vdd gnd
Xpmos Z A vdd vdd sky130_fd_pr__pfet_01v8 m=1 w=1.26 l=0.15
Xnmos Z A gnd gnd sky130_fd_pr__nfet_01v8 m=1 w=0.74 l=0.15
.ends pinv

.subckt parallel_devices p_en_bar0 wl0_0 wl1_0 wl0_1 wl1_1 wl0_2 wl1_2 wl0_3 wl1_3 dout0 vccd1 vssd1
* precharge: a and b are copies, written with other key case and order
Xpre_a bl0_0 p_en_bar0 vccd1 vccd1 sky130_fd_pr__pfet_01v8 m=1 w=0.55 l=0.15
Xpre_b bl0_0 p_en_bar0 vccd1 vccd1 sky130_fd_pr__pfet_01v8 L=0.15 W=0.55 m=2
* one net apart from a
Xpre_c br0_0 p_en_bar0 vccd1 vccd1 sky130_fd_pr__pfet_01v8 m=1 w=0.55 l=0.15
* one parameter apart from a
Xpre_d bl0_0 p_en_bar0 vccd1 vccd1 sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15
* sense: two inverters in parallel
Xsense_a bl0_0 dout0 vccd1 vssd1 pinv
Xsense_b bl0_0 dout0 vccd1 vssd1 pinv
* cells
Xbit_r0_c0 bl0_0 br0_0 bl1_0 br1_0 wl0_0 wl1_0 vccd1 vssd1 sky130_fd_bd_sram__openram_dp_cell
Xbit_r1_c0 bl0_0 br0_0 bl1_0 br1_0 wl0_1 wl1_1 vccd1 vssd1 sky130_fd_bd_sram__openram_dp_cell
Xbit_r2_c0 bl0_0 br0_0 bl1_0 br1_0 wl0_2 wl1_2 vccd1 vssd1 sky130_fd_bd_sram__openram_dp_cell
Xbit_r3_c0 bl0_0 br0_0 bl1_0 br1_0 wl0_3 wl1_3 vccd1 vssd1 sky130_fd_bd_sram__openram_dp_cell
.ends parallel_devices
