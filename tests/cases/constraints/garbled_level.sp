* start level that is no number
.subckt toy clk0 vccd1 vssd1
.ic v(xflop/q)=high
.ends toy
