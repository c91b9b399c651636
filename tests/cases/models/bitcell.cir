* Dual-port bitcell write through port 0 and read through port 1
.options klu
vdd vdd 0 1.8
vbl0 bl0 0 0
vbr0 br0 0 1.8
vwl0 wl0 0 pulse(0 1.8 200p 50p 50p 600p 4n)
vwl1 wl1 0 pulse(0 1.8 1.2n 50p 50p 1n 4n)
cbl1 bl1 0 20f
cbr1 br1 0 20f

* Cell devices
X0 q wl1 bl1 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=1
X4 q_bar wl1 br1 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=1
X3 bl0 wl0 q 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=1
X7 br0 wl0 q_bar 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=1
X1 0 q_bar q 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=1
X2 0 q_bar q 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=1
X9 q q_bar vdd vdd sky130_fd_pr__special_pfet_latch W=0.14 L=0.15 m=1
X5 0 q q_bar 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=1
X6 0 q q_bar 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=1
X8 vdd q q_bar vdd sky130_fd_pr__special_pfet_latch W=0.14 L=0.15 m=1
X10 0 0 bl1 0 sky130_fd_pr__special_nfet_latch w=0.21 l=0.08 m=1
X11 0 0 br1 0 sky130_fd_pr__special_nfet_latch w=0.21 l=0.08 m=1
X12 q_bar wl1 q_bar vdd sky130_fd_pr__special_pfet_latch W=0.14 L=0.08 m=1
X13 q wl0 q vdd sky130_fd_pr__special_pfet_latch W=0.14 L=0.08 m=1

.ic v(q)=1.8 v(q_bar)=0 v(bl1)=1.8 v(br1)=1.8
.tran 1p 2.4n
.measure tran tflip trig v(wl0) val=0.9 rise=1 targ v(q_bar) val=0.9 rise=1
.measure tran tclear trig v(wl0) val=0.9 rise=1 targ v(q) val=0.9 fall=1
.measure tran tread trig v(wl1) val=0.9 rise=1 targ v(bl1) val=1.7 fall=1
.end
