// ilitrace: learning histogram of a binary observation over 32 phase bins, and the scan that finds
// the region where it holds. Each bin keeps a vote (+1 for an observation of 1, -1 for 0, saturating
// at +-7) and a sample count (saturating at 3). The TDC's step (up to 18 ps, two bins at slow) leaves
// some bins without a sample, so the sweep is judged on 8 groups of 4 bins (31 ps, wider than any
// step): `full` rises when every group holds FILL samples, which is what the sequencer waits for (R24:
// learning ends only when the phase has swept every part of the period).
// The scan walks the bins once around from the bin of the last 0 observed in a bin that votes 0
// (outside the region; a 0 in a bin that still votes 1 would start the scan inside the run), so
// that no run is cut at the start: an empty bin takes no side, and an edge between two
// occupied bins with empty ones between is placed in the middle of the gap. It keeps the longest run
// of positive votes: `start` is its first bin (the region's start, in bins), `len` its length. A lone
// noisy bin does not move the result. `ok` is 0 when no bin votes 1 or no bin votes 0 (no edge).
`timescale 1ns/1ps
module il_hist32 #(
  parameter int FILL = 4         // 1 .. 15
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,       // forget every bin
  input  logic       en,          // a valid sample this cycle
  input  logic [4:0] bin,
  input  logic       obs,
  input  logic       scan,        // start the scan (the histogram is frozen while it runs)
  output logic       full,
  output logic       grew,        // a group became filled this cycle
  output logic       done,        // the scan has finished (held until clear or scan)
  output logic       ok,          // with done: a region was found
  output logic [4:0] start,       // first bin of the region
  output logic [5:0] len          // its length in bins, 1 .. 31 when ok
);
  logic signed [3:0] vote [32];
  logic [1:0]  cnt [32];
  logic [3:0]  gcnt [8];
  logic [7:0]  gfull;
  logic        busy, inrun;
  logic [4:0]  neg_bin;            // bin of the last 0 observed
  logic [6:0]  i;
  logic [5:0]  gap;
  logic [6:0]  cur_start, here;
  logic [6:0]  run_len;
  logic        occupied, pos;

  always_comb
    for (int b = 0; b < 8; b++) gfull[b] = (gcnt[b] >= 4'(FILL));
  assign full = &gfull;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int b = 0; b < 32; b++) begin vote[b] <= '0; cnt[b] <= '0; end
      for (int b = 0; b < 8; b++) gcnt[b] <= '0;
      grew <= 1'b0; neg_bin <= '0;
    end else if (clear) begin
      for (int b = 0; b < 32; b++) begin vote[b] <= '0; cnt[b] <= '0; end
      for (int b = 0; b < 8; b++) gcnt[b] <= '0;
      grew <= 1'b0;
    end else begin
      grew <= 1'b0;
      if (en && !busy) begin
        if (obs  && vote[bin] != 4'sd7)  vote[bin] <= vote[bin] + 4'sd1;
        if (!obs && vote[bin] != -4'sd7) vote[bin] <= vote[bin] - 4'sd1;
        if (cnt[bin] != 2'd3) cnt[bin] <= cnt[bin] + 2'd1;
        if (gcnt[bin[4:2]] != 4'd15) gcnt[bin[4:2]] <= gcnt[bin[4:2]] + 4'd1;
        if (gcnt[bin[4:2]] == 4'(FILL - 1)) grew <= 1'b1;
        if (!obs && vote[bin] <= 0) neg_bin <= bin;   // a bin that votes 0 after this sample
      end
    end

  // scan: bins neg_bin .. neg_bin + 64 (mod 32), twice around, so that a run through the first bin
  // is also seen whole; positions in bins, mod 32 at the end
  logic [4:0] b_scan;
  assign b_scan   = neg_bin + i[4:0];
  assign occupied = cnt[b_scan] != 2'd0;
  assign pos      = vote[b_scan] > 0;
  assign here     = {2'b0, neg_bin} + i - {2'b0, gap[5:1]};
  assign run_len  = here - cur_start;
  assign ok       = done && (len != 6'd0) && (len < 6'd32);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy <= 1'b0; done <= 1'b0; i <= '0; inrun <= 1'b0; gap <= '0;
      cur_start <= '0; start <= '0; len <= '0;
    end else if (clear) begin
      busy <= 1'b0; done <= 1'b0;
    end else if (scan && !busy) begin
      busy <= 1'b1; done <= 1'b0; i <= '0; inrun <= 1'b0; gap <= '0;
      cur_start <= '0; start <= '0; len <= '0;
    end else if (busy) begin
      if (!occupied) gap <= gap + 6'd1;
      else begin
        gap <= '0;
        if (pos && !inrun) begin
          inrun <= 1'b1; cur_start <= here;
        end else if (!pos && inrun) begin
          inrun <= 1'b0;
          if (run_len > {1'b0, len}) begin len <= 6'(run_len); start <= 5'(cur_start); end
        end
      end
      if (i == 7'd64) begin busy <= 1'b0; done <= 1'b1; end
      i <= i + 7'd1;
    end
endmodule
