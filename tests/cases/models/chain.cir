* Inverter chain with multipliers, fingers and bin-edge widths
.options klu
vdd vdd 0 1.8
vin in 0 pulse(0 1.8 100p 50p 50p 1n 2.2n)
Xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 W=1.12 L=0.15 m=3
Xn1 n1 in 0 0 sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 m=3
Xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.12 L=0.15 nf=2 m=1
Xn2 n2 n1 0 0 sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=2 m=1
Xp3 out n2 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 m=1
Xn3 out n2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1
cload out 0 20f
.tran 1p 2.4n
.measure tran tphl1 trig v(in) val=0.9 rise=1 targ v(n1) val=0.9 fall=1
.measure tran tplh2 trig v(n1) val=0.9 fall=1 targ v(n2) val=0.9 rise=1
.measure tran tphl3 trig v(n2) val=0.9 rise=1 targ v(out) val=0.9 fall=1
.measure tran tplh1 trig v(in) val=0.9 fall=1 targ v(n1) val=0.9 rise=1
.measure tran tphl2 trig v(n1) val=0.9 rise=1 targ v(n2) val=0.9 fall=1
.measure tran tplh3 trig v(n2) val=0.9 fall=1 targ v(out) val=0.9 rise=1
.end
