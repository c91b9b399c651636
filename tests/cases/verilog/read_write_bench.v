// Read and write testbench of the behavioural macro
`timescale 1ns/1ps

module bench;

  reg clk0, csb0, web0;
  reg [3:0] wmask0;
  reg [7:0] addr0;
  reg [31:0] din0;
  reg clk1, csb1;
  reg [7:0] addr1;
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

  task set_inputs(
    input select0, input write_bar0, input [3:0] mask0, input [7:0] address0, input [31:0] data0,
    input select1, input [7:0] address1
  );
    begin
      csb0 = select0;
      web0 = write_bar0;
      wmask0 = mask0;
      addr0 = address0;
      din0 = data0;
      csb1 = select1;
      addr1 = address1;
    end
  endtask

  // Change the inputs 2 ns ahead of the rising edge, while the clocks are low.
  task next_cycle(
    input select0, input write_bar0, input [3:0] mask0, input [7:0] address0, input [31:0] data0,
    input select1, input [7:0] address1
  );
    begin
      #5 clk0 = 0; clk1 = 0;
      #3 set_inputs(select0, write_bar0, mask0, address0, data0, select1, address1);
      #2 clk0 = 1; clk1 = 1;
    end
  endtask

  initial begin
    $timeformat(-12, 0, "", 0);

    // cycle 0 starts with both clocks high: read 0 and 254
    set_inputs(1'b0, 1'b1, 4'b0000, 8'd0, 32'h0, 1'b0, 8'd254);
    clk0 = 1;
    clk1 = 1;

    // cycle 1: read 5 and 1
    next_cycle(1'b0, 1'b1, 4'b1111, 8'd5, 32'h0, 1'b0, 8'd1);

    // cycle 2: read 1 and 5
    next_cycle(1'b0, 1'b1, 4'b1111, 8'd1, 32'h0, 1'b0, 8'd5);

    // cycle 3: masked write of 1 through port 0, read 255
    next_cycle(1'b0, 1'b0, 4'b0101, 8'd1, 32'ha5c33c5a, 1'b0, 8'd255);

    // cycle 4: read 1 on both ports
    next_cycle(1'b0, 1'b1, 4'b1111, 8'd1, 32'h0, 1'b0, 8'd1);

    // cycle 5: read 254 and 0
    next_cycle(1'b0, 1'b1, 4'b1111, 8'd254, 32'h0, 1'b0, 8'd0);

    #5 clk0 = 0; clk1 = 0;
    #4 $display("bench done");
    $finish(0);
  end

endmodule
