// One instance of the default macro, every pin on a port
module macro_top (clk0, clk1, csb0, csb1, web0, addr0, addr1, wmask0, din0, dout0, dout1);
  input clk0, clk1, csb0, csb1, web0;
  input [7:0] addr0, addr1;
  input [3:0] wmask0;
  input [31:0] din0;
  output [31:0] dout0, dout1;

  sky130_sram_1kbyte_1rw1r_32x256_8 macro (
    .clk0(clk0), .csb0(csb0), .web0(web0), .wmask0(wmask0), .addr0(addr0), .din0(din0), .dout0(dout0),
    .clk1(clk1), .csb1(csb1), .addr1(addr1), .dout1(dout1)
  );
endmodule
