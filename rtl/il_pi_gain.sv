// ilitrace: the loop filter's gains (type-II PI, architecture "Logic"), first of its two stages.
//   NTW = alpha * phi_E + rho * sum(phi_E)          (units of f_ref)
//   FI  = 64 - round(NTW * f_ref / K_DCO)           (the fine bank lowers f as FI rises)
// The f_ref/K_DCO scaling is folded into the gains,
//   G_P = alpha * f_ref / K_DCO,  G_I = rho * f_ref / K_DCO   (fine LSB per UI of phase error),
// formed by il_gain_scale from the gain registers and the measured K_DCO and held in registers, off
// the loop's path. The integrator holds rho * sum(phi_E) already in fine LSB, and
//   I[k] = I[k-1] + G_I phi[k],   FI[k] = 64 - round((G_P + G_I) phi[k] + I[k-1]).
// This stage forms the two products (G_P + G_I) phi and G_I phi; il_pi_sum adds and rounds.
// Switching gear changes only the gains, never the integrator's value: the switch is hitless.
// Combinational.
`timescale 1ns/1ps
module il_pi_gain (
  input  logic signed [11:0] phi_q10,   // phase error used this cycle, UI 2.10, limited to +-2
  input  logic               gear,      // 1 wide, 0 tracking
  input  logic        [20:0] gpi_trk,   // G_P + G_I, tracking, fine LSB per UI, 12 fraction bits
  input  logic        [20:0] gi_trk,    // G_I, tracking
  input  logic        [20:0] gpi_wid,
  input  logic        [20:0] gi_wid,
  output logic signed [33:0] p_q22,     // (G_P + G_I) phi, fine LSB, 22 fraction bits
  output logic signed [33:0] inc_q22    // G_I phi, fine LSB, 22 fraction bits
);
  logic signed [21:0] gpi, gi;
  assign gpi     = $signed({1'b0, gear ? gpi_wid : gpi_trk});
  assign gi      = $signed({1'b0, gear ? gi_wid  : gi_trk});
  assign p_q22   = phi_q10 * gpi;
  assign inc_q22 = phi_q10 * gi;
endmodule
