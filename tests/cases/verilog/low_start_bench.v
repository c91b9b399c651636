// Power-up testbench with the clocks low and both ports deselected
`timescale 1ns/1ps

module bench;

  reg clk0 = 1'b0, csb0 = 1'b1, web0 = 1'b1;
  reg [3:0] wmask0 = 4'b0000;
  reg [7:0] addr0 = 8'd0;
  reg [31:0] din0 = 32'h0;
  reg clk1 = 1'b0, csb1 = 1'b1;
  reg [7:0] addr1 = 8'd0;
  wire [31:0] dout0, dout1;

  sky130_sram_1kbyte_1rw1r_32x256_8 macro(
    .clk0(clk0), .csb0(csb0), .web0(web0), .wmask0(wmask0), .addr0(addr0), .din0(din0), .dout0(dout0),
    .clk1(clk1), .csb1(csb1), .addr1(addr1), .dout1(dout1)
  );

  // log every edge and output change in ps
  always @(clk0) $display("clk0 %t %b", $realtime, clk0);
  always @(clk1) $display("clk1 %t %b", $realtime, clk1);
  always @(dout0) $display("dout0 %t %h", $realtime, dout0);
  always @(dout1) $display("dout1 %t %h", $realtime, dout1);

  // run two deselected cycles
  initial begin
    $timeformat(-12, 0, "", 0);
    #5 clk0 = 1; clk1 = 1;
    #5 clk0 = 0; clk1 = 0;
    #5 clk0 = 1; clk1 = 1;
    #5 clk0 = 0; clk1 = 0;
    #4 $display("bench done");
    $finish(0);
  end

endmodule
