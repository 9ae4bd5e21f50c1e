// ilitrace: the phase error's offset and dither (doc/failures.md, "Loop: limit cycle inside one TDC
// step"). ALIGN loads R_R from R_V, the centre of the TDC bin the DCO's phase stands in, so in lock
// phi_E reads 0 across that whole bin: a dead zone of one TDC step in which the phase drifts with
// the fine code's rounding until it reaches an edge, and the proportional step with 5.2 cycles of
// latency then throws it across, a limit cycle of one or two bins (3.4 ps rms at typ, 4.8 at slow
// in the model). Half a TDC step added to phi_E moves the lock point to the bin's edge, where
// every sample tells the loop which side it is on; a white uniform part half a step wide, from an
// LFSR, keeps the two bins' readings from locking into a pattern. Both are in units of the learned
// step g, so they follow the TDC over the corners.
//
//   d_q10 = ((OFF * 256 + (r - 128) * WID) * g_q16) >>> 17
//
// r: the LFSR's low byte after 8 shifts (8 bits no earlier sample held); OFF, WID in 1/8 TDC LSB
// (from the DITHER register, or the reset values below): an offset of OFF/8 LSB and a uniform
// dither WID/8 LSB wide, centred. model/ilitrace_model.py (dither_ui) holds the same equation.
// Added to phl_q10 before the PI filter in TRACK only; 0 otherwise. WIDE is left as it was: it only
// acquires (a limit cycle there does not matter), and the loop bench compares its phase step with
// the model's there. Entering TRACK moves phi_E by the offset, half a step: a 0.02-0.03 UI step the
// tracking gear settles in about a microsecond. The lock detector and the glitch filter see phi_E
// without it.
`timescale 1ns/1ps
module il_dither #(
  parameter logic [30:0] SEED = 31'h2A5A5A5A  // LFSR after reset: any value but 0 (0 would stay 0)
) (
  input  logic        clk,          // CKR
  input  logic        rst_n,        // the CKR domain's reset (arst_n)
  input  logic        en,           // seq_state is TRACK
  input  logic [13:0] g_q16,        // the learned TDC step, 2^-16 CKV periods
  input  logic [3:0]  off_q3,       // offset, 1/8 TDC LSB (DITHER[7:4], reset 4: half a step)
  input  logic [3:0]  wid_q3,       // white part's width, 1/8 TDC LSB (DITHER[3:0], reset 4)
  output logic signed [11:0] d_q10  // to add to phl_q10, 2^-10 UI; at most 0.71 UI (15/8 LSB + 15/16
                                    // LSB at the largest g), inside the filter's 12-bit input
);
  // 31 bits, x^31 + x^28 + 1: maximal, a period of 2^31 - 1 CKR cycles (17 s), no tone in band
  logic [30:0] s, s_nx;
  always_comb begin
    s_nx = s;
    for (int i = 0; i < 8; i++) s_nx = {s_nx[29:0], s_nx[30] ^ s_nx[27]};
  end

  logic signed [8:0]  r_c;          // r - 128: -128 .. 127
  logic signed [13:0] sum_c;        // OFF * 256 + (r - 128) * WID: -1920 .. 5745, 1/2048 LSB
  logic signed [28:0] prod_c;       // sum * g_q16: at most 5745 * 16383 < 2^27
  assign r_c    = $signed({1'b0, s_nx[7:0]}) - 9'sd128;
  assign sum_c  = $signed({2'b0, off_q3, 8'd0}) + r_c * $signed({1'b0, wid_q3});
  assign prod_c = sum_c * $signed({1'b0, g_q16});

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      s     <= SEED;
      d_q10 <= '0;
    end else begin
      s     <= s_nx;                // runs in every state: the sequence does not depend on when
                                    // the loop closes
      d_q10 <= en ? 12'(prod_c >>> 17) : 12'sd0;
    end
endmodule
