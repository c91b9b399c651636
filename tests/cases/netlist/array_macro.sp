* Eight-row, two-column dual-port array with drivers, precharge and sense inverters

.subckt pinv A Z vdd gnd
Xpmos Z A vdd vdd sky130_fd_pr__pfet_01v8 m=1 w=1.26 l=0.15
Xnmos Z A gnd gnd sky130_fd_pr__nfet_01v8 m=1 w=0.74 l=0.15
.ends pinv

.subckt sense_inv A Z vdd gnd
Xpmos Z A vdd vdd sky130_fd_pr__pfet_01v8 m=2 w=0.42 l=0.15
Xnmos Z A gnd gnd sky130_fd_pr__nfet_01v8 m=2 w=0.42 l=0.15
.ends sense_inv

.subckt array bl0_0 br0_0 bl1_0 br1_0 bl0_1 br0_1 bl1_1 br1_1
+ wl0_0 wl1_0 wl0_1 wl1_1 wl0_2 wl1_2 wl0_3 wl1_3 wl0_4 wl1_4 wl0_5 wl1_5 wl0_6 wl1_6 wl0_7 wl1_7
+ vdd gnd
Xbit_r0_c0 bl0_0 br0_0 bl1_0 br1_0 wl0_0 wl1_0 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r0_c1 bl0_1 br0_1 bl1_1 br1_1 wl0_0 wl1_0 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r1_c0 bl0_0 br0_0 bl1_0 br1_0 wl0_1 wl1_1 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r1_c1 bl0_1 br0_1 bl1_1 br1_1 wl0_1 wl1_1 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r2_c0 bl0_0 br0_0 bl1_0 br1_0 wl0_2 wl1_2 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r2_c1 bl0_1 br0_1 bl1_1 br1_1 wl0_2 wl1_2 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r3_c0 bl0_0 br0_0 bl1_0 br1_0 wl0_3 wl1_3 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r3_c1 bl0_1 br0_1 bl1_1 br1_1 wl0_3 wl1_3 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r4_c0 bl0_0 br0_0 bl1_0 br1_0 wl0_4 wl1_4 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r4_c1 bl0_1 br0_1 bl1_1 br1_1 wl0_4 wl1_4 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r5_c0 bl0_0 br0_0 bl1_0 br1_0 wl0_5 wl1_5 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r5_c1 bl0_1 br0_1 bl1_1 br1_1 wl0_5 wl1_5 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r6_c0 bl0_0 br0_0 bl1_0 br1_0 wl0_6 wl1_6 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r6_c1 bl0_1 br0_1 bl1_1 br1_1 wl0_6 wl1_6 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r7_c0 bl0_0 br0_0 bl1_0 br1_0 wl0_7 wl1_7 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r7_c1 bl0_1 br0_1 bl1_1 br1_1 wl0_7 wl1_7 vdd gnd sky130_fd_bd_sram__openram_dp_cell
.ends array

.SUBCKT array_macro clk0 p_en_bar1
+ row0_b[0] row0_b[1] row0_b[2] row0_b[3] row0_b[4] row0_b[5] row0_b[6] row0_b[7]
+ row1_b[0] row1_b[1] row1_b[2] row1_b[3] row1_b[4] row1_b[5] row1_b[6] row1_b[7]
+ dout0[0] dout0[1] vccd1 vssd1
* control
Xclk_inv clk0 clk_bar vccd1 vssd1 pinv
Xp_en_inv clk_bar p_en_bar0 vccd1 vssd1 pinv
* wordline drivers
Xwl0_driver0 row0_b[0] wl0_0 vccd1 vssd1 pinv
Xwl0_driver1 row0_b[1] wl0_1 vccd1 vssd1 pinv
Xwl0_driver2 row0_b[2] wl0_2 vccd1 vssd1 pinv
Xwl0_driver3 row0_b[3] wl0_3 vccd1 vssd1 pinv
Xwl0_driver4 row0_b[4] wl0_4 vccd1 vssd1 pinv
Xwl0_driver5 row0_b[5] wl0_5 vccd1 vssd1 pinv
Xwl0_driver6 row0_b[6] wl0_6 vccd1 vssd1 pinv
Xwl0_driver7 row0_b[7] wl0_7 vccd1 vssd1 pinv
Xwl1_driver0 row1_b[0] wl1_0 vccd1 vssd1 pinv
Xwl1_driver1 row1_b[1] wl1_1 vccd1 vssd1 pinv
Xwl1_driver2 row1_b[2] wl1_2 vccd1 vssd1 pinv
Xwl1_driver3 row1_b[3] wl1_3 vccd1 vssd1 pinv
Xwl1_driver4 row1_b[4] wl1_4 vccd1 vssd1 pinv
Xwl1_driver5 row1_b[5] wl1_5 vccd1 vssd1 pinv
Xwl1_driver6 row1_b[6] wl1_6 vccd1 vssd1 pinv
Xwl1_driver7 row1_b[7] wl1_7 vccd1 vssd1 pinv
* precharge
Xpre_bl0_0 bl0_0 p_en_bar0 vccd1 vccd1 sky130_fd_pr__pfet_01v8 m=1 w=0.55 l=0.15
Xpre_br0_0 br0_0 p_en_bar0 vccd1 vccd1 sky130_fd_pr__pfet_01v8 m=1 w=0.55 l=0.15
Xpre_bl1_0 bl1_0 p_en_bar1 vccd1 vccd1 sky130_fd_pr__pfet_01v8 m=1 w=0.55 l=0.15
Xpre_br1_0 br1_0 p_en_bar1 vccd1 vccd1 sky130_fd_pr__pfet_01v8 m=1 w=0.55 l=0.15
Xpre_bl0_1 bl0_1 p_en_bar0 vccd1 vccd1 sky130_fd_pr__pfet_01v8 m=1 w=0.55 l=0.15
Xpre_br0_1 br0_1 p_en_bar0 vccd1 vccd1 sky130_fd_pr__pfet_01v8 m=1 w=0.55 l=0.15
Xpre_bl1_1 bl1_1 p_en_bar1 vccd1 vccd1 sky130_fd_pr__pfet_01v8 m=1 w=0.55 l=0.15
Xpre_br1_1 br1_1 p_en_bar1 vccd1 vccd1 sky130_fd_pr__pfet_01v8 m=1 w=0.55 l=0.15
* array
Xarray bl0_0 br0_0 bl1_0 br1_0 bl0_1 br0_1 bl1_1 br1_1
+ wl0_0 wl1_0 wl0_1 wl1_1 wl0_2 wl1_2 wl0_3 wl1_3 wl0_4 wl1_4 wl0_5 wl1_5 wl0_6 wl1_6 wl0_7 wl1_7
+ vccd1 vssd1 array
* sense
Xsense0 bl0_0 dout0[0] vccd1 vssd1 sense_inv
Xsense1 bl0_1 dout0[1] vccd1 vssd1 sense_inv
.ENDS array_macro
