// Input latches and access sequencing of the drusram macro.
`timescale 1ns/1ps
module sram_ctrl (
  input  logic       clk,
  input  logic       cs,
  input  logic       we,
  input  logic [4:0] addr,
  input  logic [7:0] din,
  output logic [4:1] row_addr,   // to the row decoder
  output logic [7:0] din_q,      // to the write drivers
  output logic       pre_n,
  output logic [1:0] bs,
  output logic [1:0] col_sel,
  output logic [1:0] col_sel_n,
  output logic       wen,
  output logic       sae
);

  logic       latch_open;
  logic       cs_q, we_q, a0_q;

  // INPUT LATCHES
  // Transparent in the low phase once bs is down, closed from the rising edge.
  always_latch begin
    if (latch_open) begin
      cs_q     <= cs;
      we_q     <= we;
      a0_q     <= addr[0];
      row_addr <= addr[4:1];
      din_q    <= din;
    end
  end

  // EDGE ORDERING
  ctrl_edges u_edges (
    .clk        (clk),
    .cs_q       (cs_q),
    .we_q       (we_q),
    .a0_q       (a0_q),
    .latch_open (latch_open),
    .pre_n      (pre_n),
    .bs         (bs),
    .col_sel    (col_sel),
    .col_sel_n  (col_sel_n),
    .wen        (wen),
    .sae        (sae)
  );

endmodule
