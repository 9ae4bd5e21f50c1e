// ilitrace: serial unsigned divider, one quotient bit a cycle (restoring), for the calibration's
// few divisions (TDC gain, f_ref / K_DCO, the mid step); nbits cycles from start to done.
`timescale 1ns/1ps
module il_div #(
  parameter int NW = 40,
  parameter int DW = 16
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          start,
  input  logic [NW-1:0] num,
  input  logic [DW-1:0] den,
  input  logic [6:0]    nbits,    // numerator bits that can be non-zero: the cycles taken
  output logic          busy,
  output logic          done,     // one cycle, quot valid from then on
  output logic [NW-1:0] quot
);
  logic [DW:0]   rem;
  logic [NW-1:0] sh;
  logic [DW-1:0] dv;
  logic [6:0]    cnt;
  logic [DW:0]   trial;

  assign trial = {rem[DW-1:0], sh[NW-1]} - {1'b0, dv};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy <= 1'b0; done <= 1'b0; rem <= '0; sh <= '0; dv <= '0; cnt <= '0; quot <= '0;
    end else begin
      done <= 1'b0;
      if (start && !busy) begin
        busy <= 1'b1; rem <= '0; sh <= num << (7'(NW) - nbits); dv <= den; cnt <= nbits;
      end else if (busy) begin
        if (!trial[DW]) rem <= trial;
        else            rem <= {rem[DW-1:0], sh[NW-1]};
        sh <= {sh[NW-2:0], !trial[DW]};
        cnt <= cnt - 7'd1;
        if (cnt == 7'd1) begin
          busy <= 1'b0; done <= 1'b1;
          quot <= {sh[NW-2:0], !trial[DW]};
        end
      end
    end
endmodule
