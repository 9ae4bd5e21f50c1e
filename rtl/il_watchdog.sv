// ilitrace: CKR watchdog on CK4 (R4, R24). ckr_tgl toggles at every CKR; after it has moved once, LIMIT
// CK4 cycles without a move mean CKR has stopped (FREF lost): `fired` rises and resets the CKR
// domain's sequencer, filter and codes asynchronously (the codes return to their reset values at
// once, so that learning after FREF returns does not start on the locked frequency), and stays
// until CKR moves again. `event_tgl` toggles at every firing (STATUS bit 7).
`timescale 1ns/1ps
module il_watchdog #(
  parameter int LIMIT = 32       // CK4 cycles; CKR comes every 8
) (
  input  logic ck4,
  input  logic rst_n,
  input  logic ckr_tgl,
  output logic fired,
  output logic event_tgl
);
  logic [2:0] s;                 // synchroniser and the previous value
  logic [5:0] cnt;
  logic       armed;

  always_ff @(posedge ck4 or negedge rst_n)
    if (!rst_n) begin
      s <= '0; cnt <= '0; armed <= 1'b0; fired <= 1'b0; event_tgl <= 1'b0;
    end else begin
      s <= {s[1:0], ckr_tgl};
      if (s[2] != s[1]) begin
        cnt <= '0; armed <= 1'b1; fired <= 1'b0;
      end else if (armed && !fired) begin
        if (cnt == 6'(LIMIT - 1)) begin fired <= 1'b1; event_tgl <= !event_tgl; end
        else cnt <= cnt + 6'd1;
      end
    end
endmodule
