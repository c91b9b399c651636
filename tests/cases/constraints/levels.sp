* start levels of a small bench netlist
.subckt toy clk0 addr0[0] vccd1 vssd1
xmp1 xflop/q addr0[0] vccd1 vccd1 pfet m=1
.ic v(xflop/q)=1.8
.ic v(en_c)=0
.nodeset v(xsense/n)=0.9
.nodeset v(xflop/q)=0
.ends toy
