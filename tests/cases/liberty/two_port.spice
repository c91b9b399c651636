* Two-port test macro without the wmask1 bus

.subckt two_port_ram_column bl br vpwr vgnd
.ends

.subckt two_port_ram din0[3] din0[2] din0[1] din0[0] dout0[3] dout0[2] dout0[1] dout0[0]
+ addr0[1] addr0[0] wmask0[1] wmask0[0] csb0 clk0
+ vpwr vgnd vpb w=1
Xcolumn bl br vpwr vgnd two_port_ram_column
.ends
