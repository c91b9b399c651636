* Inverter with 10 fF load
.options klu
vdd vdd 0 1.8
vin in 0 pulse(0 1.8 100p 50p 50p 1n 2.2n)
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 W=1.12 L=0.15 m=1
Xn out in 0 0 sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 m=1
cload out 0 10f
.tran 1p 2.4n
.measure tran tphl trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
.measure tran tplh trig v(in) val=0.9 fall=1 targ v(out) val=0.9 rise=1
.end
