`timescale 1ns/1ps
module ilitrace_logic #(
  parameter int N_TDC = 46   // a comment with ); in it
) (
  input  logic ckr, ckr_cap, ck4, rst_n,
  input  logic [N_TDC-1:0] q,
  input  logic [1:0] sa, sb,
  input  logic [2:0] cr, cf,
  input  logic path,
  output logic [3:0] co,
  output logic [5:0] mi,
  output logic [127:0] fi,
  output logic [1:0] amp,
  output logic sel_fall, force_r, lock,
  input  logic spi_csn, spi_sck, spi_mosi,
  output logic spi_miso, cal_fail
);
endmodule
