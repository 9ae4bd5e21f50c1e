// ilitrace: SPI register port (doc/design.md, "Logic: register file"). Mode 0, 16-bit frames MSB
// first: bit 15 read (1) or write (0), bits 14:8 the address, bits 7:0 the data. The writable bank
// lives here, clocked by spi_sck and reset by rst_n, so that it can be written with CKR stopped; the
// top takes synchronised copies. A write is stored at the 16th rising edge. On a read the addressed
// byte (rd_data, from the top's read mux on rd_addr) is taken at the falling edge after the 8th
// rising edge and shifted out on falling edges. spi_csn high (or rst_n low) clears the frame.
`timescale 1ns/1ps
module il_spi (
  input  logic        rst_n,
  input  logic        spi_csn,
  input  logic        spi_sck,
  input  logic        spi_mosi,
  output logic        spi_miso,
  output logic [6:0]  rd_addr,
  input  logic [7:0]  rd_data,
  input  logic        wd_event,       // the watchdog's firing toggle (CK4 domain)
  output logic        wd_ack,         // its value at the last read of STATUS (0x20)
  // the bank
  output logic [2:0]  ctrl,           // MANUAL HOLD FORCE_R: {[2] HOLD, [1] MANUAL, [0] FORCE_R}
  output logic        restart_tgl,    // toggles at every write of CTRL with bit 7 set
  output logic [3:0]  co_man,
  output logic [5:0]  mi_man,
  output logic [7:0]  fi_man,
  output logic [3:0][7:0] gain_m,     // ALPHA_TRK, RHO_TRK, ALPHA_WID, RHO_WID mantissas
  output logic [3:0][4:0] gain_s,     // and shifts
  output logic [31:0] amp_tab
);
  logic [4:0]  bitn;                  // rising edges in this frame, 0 .. 16
  logic [14:0] sh;
  logic [7:0]  out;
  logic        rd;
  logic        frame_n;            // a frame may run: out of reset and spi_csn low
  logic [15:0] frame;

  assign frame_n = rst_n && !spi_csn;
  assign frame = {sh, spi_mosi};
  assign rd_addr = sh[6:0];           // after the 8th rising edge: bits 14:8 of the frame

  // shift in on rising edges; the frame restarts whenever csn is high
  always_ff @(posedge spi_sck or negedge frame_n)
    if (!frame_n) begin
      bitn <= '0; sh <= '0;
    end else begin
      sh <= frame[14:0];
      if (bitn != 5'd16) bitn <= bitn + 5'd1;
    end

  // the bank: written at the 16th rising edge of a write frame
  always_ff @(posedge spi_sck or negedge rst_n)
    if (!rst_n) begin
      ctrl <= '0; restart_tgl <= 1'b0; co_man <= 4'd8; mi_man <= 6'd32; fi_man <= 8'd64;
      gain_m[0] <= 8'd147; gain_s[0] <= 5'd12;
      gain_m[1] <= 8'd157; gain_s[1] <= 5'd20;
      gain_m[2] <= 8'd164; gain_s[2] <= 5'd11;
      gain_m[3] <= 8'd183; gain_s[3] <= 5'd18;
      amp_tab <= {16{2'd2}};
    end else if (!spi_csn && bitn == 5'd15 && !frame[15]) begin
      case (frame[14:8])
        7'h00: begin
          ctrl <= {frame[2], frame[1], frame[0]};
          if (frame[7]) restart_tgl <= !restart_tgl;
        end
        7'h01: co_man <= frame[3:0];
        7'h02: mi_man <= frame[5:0];
        7'h03: fi_man <= (frame[7:0] > 8'd128) ? 8'd128 : frame[7:0];
        7'h04: gain_m[0] <= frame[7:0];
        7'h05: gain_s[0] <= frame[4:0];
        7'h06: gain_m[1] <= frame[7:0];
        7'h07: gain_s[1] <= frame[4:0];
        7'h08: gain_m[2] <= frame[7:0];
        7'h09: gain_s[2] <= frame[4:0];
        7'h0A: gain_m[3] <= frame[7:0];
        7'h0B: gain_s[3] <= frame[4:0];
        7'h10: amp_tab[7:0]   <= frame[7:0];
        7'h11: amp_tab[15:8]  <= frame[7:0];
        7'h12: amp_tab[23:16] <= frame[7:0];
        7'h13: amp_tab[31:24] <= frame[7:0];
        default: ;
      endcase
    end

  // read: the byte is taken at the falling edge after the 8th rising edge, then shifted
  always_ff @(negedge spi_sck or negedge frame_n)
    if (!frame_n) begin
      out <= '0; rd <= 1'b0;
    end else if (bitn == 5'd8) begin
      rd  <= sh[7];
      out <= sh[7] ? rd_data : 8'd0;
    end else if (bitn > 5'd8 && bitn < 5'd16) begin
      out <= {out[6:0], 1'b0};
    end

  // STATUS bit 7 is wd_event ^ wd_ack: a read of STATUS clears it after taking it
  always_ff @(negedge spi_sck or negedge rst_n)
    if (!rst_n) wd_ack <= 1'b0;
    else if (!spi_csn && bitn == 5'd8 && sh[7] && sh[6:0] == 7'h20) wd_ack <= wd_event;

  assign spi_miso = rd && !spi_csn && out[7];
endmodule
