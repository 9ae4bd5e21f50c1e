// ilitrace: the loop filter's gains (type-II PI, architecture "Logic"), first of its two stages.
//   NTW = alpha * phi_E + rho * sum(phi_E)          (units of f_ref)
//   FI  = 64 - round(NTW * f_ref / K_fine)          (the fine bank lowers f as FI rises)
// The f_ref/K_fine scaling is folded into the gains,
//   G_P = alpha * f_ref / K_fine,  G_I = rho * f_ref / K_fine   (fine LSB per UI of phase error),
// the integrator holds rho * sum(phi_E) already in fine LSB, and
//   I[k] = I[k-1] + G_I phi[k],   FI[k] = 64 - round(G_P phi[k] + I[k]) = 64 - round((G_P + G_I) phi[k] + I[k-1]).
// This stage forms the two products (G_P + G_I) phi and G_I phi; il_pi_sum adds and rounds.
// alpha and rho are each an 8-bit mantissa with a fixed shift. The folded gains are elaboration
// constants here, one constant multiplier a gear, the gear selecting the product; when alpha, rho
// and K_fine become registers (later work), the gains are recomputed off the loop's path.
// Switching gear changes only the gains, never the integrator's value: the switch is hitless.
// Purely combinational.
`timescale 1ns/1ps
module il_pi_gain #(
  parameter int FREF_HZ     = 125_000_000,
  // fine-bank step in Hz: a constant for now, from the typical DCO bench (first value 120 kHz)
  parameter int KFINE_HZ    = 120_000,
  parameter int ALPHA_TRK_M = 147, parameter int ALPHA_TRK_S = 12,
  parameter int RHO_TRK_M   = 157, parameter int RHO_TRK_S   = 20,
  parameter int ALPHA_WID_M = 164, parameter int ALPHA_WID_S = 11,
  parameter int RHO_WID_M   = 183, parameter int RHO_WID_S   = 18
) (
  input  logic signed [11:0] phi_q10,   // phase error used this cycle, UI 2.10, limited to +-2
  input  logic               gear,      // 1 wide, 0 tracking
  output logic signed [33:0] p_q22,     // (G_P + G_I) phi, fine LSB, 22 fraction bits
  output logic signed [33:0] inc_q22    // G_I phi, fine LSB, 22 fraction bits
);
  // gains in fine LSB per UI with 12 fraction bits: round(M * 2^-S * f_ref / K_fine * 2^12),
  // kept to 10 significant bits (0.1 %), which keeps the constant multipliers short
  function automatic longint gain_q12(input longint m, input longint s);
    longint g; int e;
    g = (m * FREF_HZ * 4096 + ((longint'(KFINE_HZ) << s) >> 1)) / (longint'(KFINE_HZ) << s);
    e = 0;
    while ((g >> e) > 1023) e++;
    return (e == 0) ? g : (((g >> (e - 1)) + 1) >> 1) << e;
  endfunction
  // with the reset parameters (fine LSB per UI): tracking G_P 37.4, G_I 0.156; wide 83.4, 0.728
  localparam longint GP_TRK = gain_q12(ALPHA_TRK_M, ALPHA_TRK_S);
  localparam longint GP_WID = gain_q12(ALPHA_WID_M, ALPHA_WID_S);
  localparam longint GI_TRK = gain_q12(RHO_TRK_M, RHO_TRK_S);
  localparam longint GI_WID = gain_q12(RHO_WID_M, RHO_WID_S);

  always_comb begin
    p_q22   = gear ? 34'(phi_q10 * 34'sd1 * (GP_WID + GI_WID)) : 34'(phi_q10 * 34'sd1 * (GP_TRK + GI_TRK));
    inc_q22 = gear ? 34'(phi_q10 * 34'sd1 * GI_WID)            : 34'(phi_q10 * 34'sd1 * GI_TRK);
  end
endmodule
