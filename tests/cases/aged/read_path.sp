* Three-stage delay path through both PMOS models of the read path
* A falling input raises n1 through the bitcell pull-up (special_pfet_latch) and out through the output
* driver (pfet_01v8). A rising input raises n2 through the middle stage's pfet_01v8.

.subckt cell_inverter a z vdd vss
xp z a vdd vdd sky130_fd_pr__special_pfet_latch w=0.14 l=0.15
xn z a vss vss sky130_fd_pr__special_nfet_latch w=0.21 l=0.15
.ends cell_inverter

.subckt inverter a z vdd vss
xp z a vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
xn z a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends inverter

.subckt output_inverter a z vdd vss
xp z a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 m=2
xn z a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
.ends output_inverter

.subckt read_path in out vccd1 vssd1
xcell in n1 vccd1 vssd1 cell_inverter
xstage#1 n1 n2 vccd1 vssd1 inverter
xdriver n2 out vccd1 vssd1 output_inverter
.ends read_path
