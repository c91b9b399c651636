* Two inputs loaded by known capacitors
.subckt two_inputs vccd1 vssd1 csb0 addr0[0]
ccsb0 csb0 vssd1 12f
caddr0 addr0[0] vssd1 5f
.ends two_inputs
