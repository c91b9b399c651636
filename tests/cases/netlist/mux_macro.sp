* Eight-row, four-column array with a two-way column mux, data flops and write drivers

.subckt pinv A Z vdd gnd
Xpmos Z A vdd vdd sky130_fd_pr__pfet_01v8 m=1 w=1.26 l=0.15
Xnmos Z A gnd gnd sky130_fd_pr__nfet_01v8 m=1 w=0.74 l=0.15
.ends pinv

.subckt sense_inv A Z vdd gnd
Xpmos Z A vdd vdd sky130_fd_pr__pfet_01v8 m=2 w=0.42 l=0.15
Xnmos Z A gnd gnd sky130_fd_pr__nfet_01v8 m=2 w=0.42 l=0.15
.ends sense_inv

.subckt data_dff din_0 din_1 dout_0 dout_1 clk vdd gnd
Xdff_r0_c0 din_0 dout_0 clk vdd gnd sky130_fd_bd_sram__openram_dff
Xdff_r0_c1 din_1 dout_1 clk vdd gnd sky130_fd_bd_sram__openram_dff
.ends data_dff

.subckt write_driver din bl en vdd gnd
Xinv_p din_bar din vdd vdd sky130_fd_pr__pfet_01v8 m=1 w=0.55 l=0.15
Xinv_n din_bar din gnd gnd sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15
Xnand_pa gated en vdd vdd sky130_fd_pr__pfet_01v8 m=1 w=0.55 l=0.15
Xnand_pb gated din_bar vdd vdd sky130_fd_pr__pfet_01v8 m=1 w=0.55 l=0.15
Xnand_na gated en stack gnd sky130_fd_pr__nfet_01v8 m=1 w=0.55 l=0.15
Xnand_nb stack din_bar gnd gnd sky130_fd_pr__nfet_01v8 m=1 w=0.55 l=0.15
Xdrive_p pull gated vdd vdd sky130_fd_pr__pfet_01v8 m=1 w=0.55 l=0.15
Xdrive_n pull gated gnd gnd sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15
Xpull bl pull gnd gnd sky130_fd_pr__nfet_01v8 m=1 w=1 l=0.15
.ends write_driver

.subckt write_driver_array data_0 data_1 bl_0 bl_1 en vdd gnd
Xwrite_driver0 data_0 bl_0 en vdd gnd write_driver
Xwrite_driver1 data_1 bl_1 en vdd gnd write_driver
.ends write_driver_array

.subckt array bl0_0 br0_0 bl1_0 br1_0 bl0_1 br0_1 bl1_1 br1_1 bl0_2 br0_2 bl1_2 br1_2 bl0_3 br0_3 bl1_3 br1_3
+ wl0_0 wl1_0 wl0_1 wl1_1 wl0_2 wl1_2 wl0_3 wl1_3 wl0_4 wl1_4 wl0_5 wl1_5 wl0_6 wl1_6 wl0_7 wl1_7
+ vdd gnd
Xbit_r0_c0 bl0_0 br0_0 bl1_0 br1_0 wl0_0 wl1_0 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r0_c1 bl0_1 br0_1 bl1_1 br1_1 wl0_0 wl1_0 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r0_c2 bl0_2 br0_2 bl1_2 br1_2 wl0_0 wl1_0 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r0_c3 bl0_3 br0_3 bl1_3 br1_3 wl0_0 wl1_0 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r1_c0 bl0_0 br0_0 bl1_0 br1_0 wl0_1 wl1_1 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r1_c1 bl0_1 br0_1 bl1_1 br1_1 wl0_1 wl1_1 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r1_c2 bl0_2 br0_2 bl1_2 br1_2 wl0_1 wl1_1 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r1_c3 bl0_3 br0_3 bl1_3 br1_3 wl0_1 wl1_1 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r2_c0 bl0_0 br0_0 bl1_0 br1_0 wl0_2 wl1_2 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r2_c1 bl0_1 br0_1 bl1_1 br1_1 wl0_2 wl1_2 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r2_c2 bl0_2 br0_2 bl1_2 br1_2 wl0_2 wl1_2 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r2_c3 bl0_3 br0_3 bl1_3 br1_3 wl0_2 wl1_2 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r3_c0 bl0_0 br0_0 bl1_0 br1_0 wl0_3 wl1_3 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r3_c1 bl0_1 br0_1 bl1_1 br1_1 wl0_3 wl1_3 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r3_c2 bl0_2 br0_2 bl1_2 br1_2 wl0_3 wl1_3 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r3_c3 bl0_3 br0_3 bl1_3 br1_3 wl0_3 wl1_3 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r4_c0 bl0_0 br0_0 bl1_0 br1_0 wl0_4 wl1_4 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r4_c1 bl0_1 br0_1 bl1_1 br1_1 wl0_4 wl1_4 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r4_c2 bl0_2 br0_2 bl1_2 br1_2 wl0_4 wl1_4 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r4_c3 bl0_3 br0_3 bl1_3 br1_3 wl0_4 wl1_4 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r5_c0 bl0_0 br0_0 bl1_0 br1_0 wl0_5 wl1_5 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r5_c1 bl0_1 br0_1 bl1_1 br1_1 wl0_5 wl1_5 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r5_c2 bl0_2 br0_2 bl1_2 br1_2 wl0_5 wl1_5 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r5_c3 bl0_3 br0_3 bl1_3 br1_3 wl0_5 wl1_5 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r6_c0 bl0_0 br0_0 bl1_0 br1_0 wl0_6 wl1_6 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r6_c1 bl0_1 br0_1 bl1_1 br1_1 wl0_6 wl1_6 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r6_c2 bl0_2 br0_2 bl1_2 br1_2 wl0_6 wl1_6 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r6_c3 bl0_3 br0_3 bl1_3 br1_3 wl0_6 wl1_6 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r7_c0 bl0_0 br0_0 bl1_0 br1_0 wl0_7 wl1_7 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r7_c1 bl0_1 br0_1 bl1_1 br1_1 wl0_7 wl1_7 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r7_c2 bl0_2 br0_2 bl1_2 br1_2 wl0_7 wl1_7 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r7_c3 bl0_3 br0_3 bl1_3 br1_3 wl0_7 wl1_7 vdd gnd sky130_fd_bd_sram__openram_dp_cell
.ends array

.SUBCKT mux_macro clk0 p_en_bar0 p_en_bar1 sel_0 sel_1 w_en din0[0] din0[1]
+ row0_b[0] row0_b[1] row0_b[2] row0_b[3] row0_b[4] row0_b[5] row0_b[6] row0_b[7] row1_b[0] row1_b[1] row1_b[2] row1_b[3] row1_b[4] row1_b[5] row1_b[6] row1_b[7]
+ dout0[0] dout0[1] vccd1 vssd1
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
Xpre_bl0_2 bl0_2 p_en_bar0 vccd1 vccd1 sky130_fd_pr__pfet_01v8 m=1 w=0.55 l=0.15
Xpre_br0_2 br0_2 p_en_bar0 vccd1 vccd1 sky130_fd_pr__pfet_01v8 m=1 w=0.55 l=0.15
Xpre_bl1_2 bl1_2 p_en_bar1 vccd1 vccd1 sky130_fd_pr__pfet_01v8 m=1 w=0.55 l=0.15
Xpre_br1_2 br1_2 p_en_bar1 vccd1 vccd1 sky130_fd_pr__pfet_01v8 m=1 w=0.55 l=0.15
Xpre_bl0_3 bl0_3 p_en_bar0 vccd1 vccd1 sky130_fd_pr__pfet_01v8 m=1 w=0.55 l=0.15
Xpre_br0_3 br0_3 p_en_bar0 vccd1 vccd1 sky130_fd_pr__pfet_01v8 m=1 w=0.55 l=0.15
Xpre_bl1_3 bl1_3 p_en_bar1 vccd1 vccd1 sky130_fd_pr__pfet_01v8 m=1 w=0.55 l=0.15
Xpre_br1_3 br1_3 p_en_bar1 vccd1 vccd1 sky130_fd_pr__pfet_01v8 m=1 w=0.55 l=0.15
* array
Xarray bl0_0 br0_0 bl1_0 br1_0 bl0_1 br0_1 bl1_1 br1_1 bl0_2 br0_2 bl1_2 br1_2 bl0_3 br0_3 bl1_3 br1_3
+ wl0_0 wl1_0 wl0_1 wl1_1 wl0_2 wl1_2 wl0_3 wl1_3 wl0_4 wl1_4 wl0_5 wl1_5 wl0_6 wl1_6 wl0_7 wl1_7
+ vccd1 vssd1 array
* column mux on the right bitlines of port 0
Xmux_c0 br0_0 sel_0 out_0 vssd1 sky130_fd_pr__nfet_01v8 m=1 w=2.88 l=0.15
Xmux_c1 br0_1 sel_1 out_0 vssd1 sky130_fd_pr__nfet_01v8 m=1 w=2.88 l=0.15
Xmux_c2 br0_2 sel_0 out_1 vssd1 sky130_fd_pr__nfet_01v8 m=1 w=2.88 l=0.15
Xmux_c3 br0_3 sel_1 out_1 vssd1 sky130_fd_pr__nfet_01v8 m=1 w=2.88 l=0.15
* sense
Xsense0 out_0 dout0[0] vccd1 vssd1 sense_inv
Xsense1 out_1 dout0[1] vccd1 vssd1 sense_inv
* write path
Xdata_dff0 din0[0] din0[1] data_0 data_1 clk0 vccd1 vssd1 data_dff
Xwrite_driver_array0 data_0 data_1 out_0 out_1 w_en vccd1 vssd1 write_driver_array
.ENDS mux_macro
