// il_dither from reset at fixed settings: d_q10 after each of the first N CKR edges, one a line
// (tests/cases/il_dither_q10.py runs it and writes il_dither_q10.txt)
`timescale 1ns/1ps
module il_dither_tb;
  localparam int N = 64;
  logic clk = 1'b0, rst_n;
  logic signed [11:0] d_q10;

  il_dither u_dut (.clk(clk), .rst_n(rst_n), .en(1'b1), .g_q16(14'd3129), .off_q3(4'd4),
                   .wid_q3(4'd4), .d_q10(d_q10));

  initial begin
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    #4 rst_n = 1'b1;
    repeat (N) begin
      #3 clk = 1'b1;
      #1 $display("%0d", d_q10);
      #4 clk = 1'b0;
    end
    $finish(0);
  end
endmodule
