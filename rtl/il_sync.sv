// ilitrace: two-flop synchroniser, W bits; for a bus, only where the source holds still while it is
// taken (the register bank while spi_csn is high).
`timescale 1ns/1ps
module il_sync #(
  parameter int W = 1,
  parameter logic [W-1:0] RESET = '0
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [W-1:0] d,
  output logic [W-1:0] q
);
  logic [W-1:0] m;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin m <= RESET; q <= RESET; end
    else        begin m <= d;     q <= m;     end
endmodule
