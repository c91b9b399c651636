* thaw aged bench, {title}
{model_lines}
.include "{netlist}"
.options klu
.temp {temperature}

* supplies and input
vsupply vccd1 0 {supply}
vground vssd1 0 0
vin in 0 pulse(0 {supply} 100p 50p 50p 1n 2.2n)

* path and load
xmacro in out vccd1 vssd1 read_path
cload out 0 20f

.tran 1p 2.4n
.measure tran out_fall_delay trig v(in) val={half} rise=1 targ v(out) val={half} fall=1
.measure tran out_rise_delay trig v(in) val={half} fall=1 targ v(out) val={half} rise=1
{control}
.end
