* Gate-low share cases for the stress measurement
* p_clock follows the clock, p_inverse its complement, p_high never conducts, p_ground always does,
* p_input follows an input held high in the measured cycle, and p_pass has its netlist source held
* near ground while its drain swings, so only the higher of its channel nodes shows its stress.
.subckt duty_cell clk0 a vccd1 vssd1
xp_clock clock_bar clk0 vccd1 vccd1 sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
xn_clock clock_bar clk0 vssd1 vssd1 sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
xp_inverse clock clock_bar vccd1 vccd1 sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
xn_inverse clock clock_bar vssd1 vssd1 sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
xp_high high_out vccd1 vccd1 vccd1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn_high high_out vccd1 vssd1 vssd1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp_ground ground_out vssd1 vccd1 vccd1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn_ground ground_out vssd1 vssd1 vssd1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp_input input_out a vccd1 vccd1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn_input input_out a vssd1 vssd1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp_pass clock_bar vssd1 pass_low vccd1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn_pass pass_low vccd1 vssd1 vssd1 sky130_fd_pr__nfet_01v8 w=3 l=0.15
.ends duty_cell
