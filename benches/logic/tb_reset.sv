// Power-up test of the synthesised sram_ctrl: no control output may stay unknown with clk and cs low.
`timescale 1ns/1ps
module tb_reset;

  localparam real HALF_PERIOD_NS = 5.0;

  // cs and clk are held low, every other input is left unknown
  logic       clk = 1'b0;
  logic       cs  = 1'b0;
  logic       we;
  logic [4:0] addr;
  logic [7:0] din;

  wire [4:1] row_addr;
  wire [7:0] din_q;
  wire       pre_n, wen, sae;
  wire [1:0] bs, col_sel, col_sel_n;

  sram_ctrl u_ctrl (
    .clk, .cs, .we,
    .addr_0 (addr[0]), .addr_1 (addr[1]), .addr_2 (addr[2]), .addr_3 (addr[3]), .addr_4 (addr[4]),
    .din_0 (din[0]), .din_1 (din[1]), .din_2 (din[2]), .din_3 (din[3]),
    .din_4 (din[4]), .din_5 (din[5]), .din_6 (din[6]), .din_7 (din[7]),
    .row_addr_1 (row_addr[1]), .row_addr_2 (row_addr[2]), .row_addr_3 (row_addr[3]), .row_addr_4 (row_addr[4]),
    .din_q_0 (din_q[0]), .din_q_1 (din_q[1]), .din_q_2 (din_q[2]), .din_q_3 (din_q[3]),
    .din_q_4 (din_q[4]), .din_q_5 (din_q[5]), .din_q_6 (din_q[6]), .din_q_7 (din_q[7]),
    .pre_n,
    .bs_0 (bs[0]), .bs_1 (bs[1]),
    .col_sel_0 (col_sel[0]), .col_sel_1 (col_sel[1]),
    .col_sel_n_0 (col_sel_n[0]), .col_sel_n_1 (col_sel_n[1]),
    .wen, .sae
  );

  int unknown = 0;
  int checked = 0;

  task automatic judge(input string name, input logic value);
    checked++;
    if (value !== 1'b0 && value !== 1'b1) begin
      $display("tb_reset: %s is %b after %0.1f ns", name, value, HALF_PERIOD_NS);
      unknown++;
    end
  endtask

  initial begin
    string sdf;
    if (!$value$plusargs("sdf=%s", sdf)) begin
      $display("tb_reset: no +sdf=FILE given");
      $finish;
    end
    $sdf_annotate(sdf, u_ctrl);

    #(HALF_PERIOD_NS);
    judge("bs[0]", bs[0]);
    judge("bs[1]", bs[1]);
    judge("wen", wen);
    judge("sae", sae);
    judge("pre_n", pre_n);
    judge("col_sel[0]", col_sel[0]);
    judge("col_sel[1]", col_sel[1]);
    judge("col_sel_n[0]", col_sel_n[0]);
    judge("col_sel_n[1]", col_sel_n[1]);
    judge("latch_open", u_ctrl.u_edges.latch_open);
    $display("tb_reset summary: checked=%0d unknown_outputs=%0d", checked, unknown);
    $finish;
  end

endmodule
