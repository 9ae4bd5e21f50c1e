// ilitrace: a loop gain in fine LSB per UI from its register (mantissa m, shift s: alpha or rho =
// m 2^-s) and the measured scale f_ref / K_DCO (12 fraction bits): g = m * scale * 2^-s, 12 fraction
// bits, saturating at 2^21 - 1. Combinational; its inputs are registers and so is its output.
`timescale 1ns/1ps
module il_gain_scale (
  input  logic [7:0]  m,
  input  logic [4:0]  s,
  input  logic [23:0] scale_q12,
  output logic [20:0] g_q12
);
  logic [31:0] prod, sh;
  assign prod  = 32'(m) * 32'(scale_q12);
  assign sh    = prod >> ((s > 5'd24) ? 5'd24 : s);
  assign g_q12 = (sh > 32'h1FFFFF) ? 21'h1FFFFF : 21'(sh);
endmodule
