// Kept kit cells that order the edges of an access: synthesis must leave them as written.
`timescale 1ns/1ps
(* keep_hierarchy, keep *)
module ctrl_edges #(
  parameter int SAE_STAGES = 3
) (
  input  logic       clk,
  input  logic       cs_q,
  input  logic       we_q,
  input  logic       a0_q,
  output logic       latch_open,
  output logic       pre_n,
  output logic [1:0] bs,
  output logic [1:0] col_sel,
  output logic [1:0] col_sel_n,
  output logic       wen,
  output logic       sae
);

  logic ck, ck_n, idle;
  logic [SAE_STAGES:0] chain;

  // CLOCK
  (* keep *) sky130_fd_sc_hd__clkbuf_2 u_ck   (.A(clk), .X(ck));
  (* keep *) sky130_fd_sc_hd__clkinv_2 u_ck_n (.A(clk), .Y(ck_n));

  // PRECHARGE
  // pre_n rises with clk and falls only after bs, wen and sae are all low again.
  (* keep *) sky130_fd_sc_hd__nor4_1  u_idle  (.A(bs[0]), .B(bs[1]), .C(wen), .D(sae), .Y(idle));
  (* keep *) sky130_fd_sc_hd__nand2_8 u_pre_n (.A(ck_n), .B(idle), .Y(pre_n));

  // BLOCK SELECTS AND WRITE ENABLE
  // Gated by the driven pre_n, so that no word line opens while precharge is on.
  (* keep *) sky130_fd_sc_hd__and4b_4 u_bs0 (.A_N(a0_q), .B(ck), .C(pre_n), .D(cs_q), .X(bs[0]));
  (* keep *) sky130_fd_sc_hd__and4_4  u_bs1 (.A(a0_q),   .B(ck), .C(pre_n), .D(cs_q), .X(bs[1]));
  (* keep *) sky130_fd_sc_hd__and4_4  u_wen (.A(we_q),   .B(ck), .C(pre_n), .D(cs_q), .X(wen));

  // SENSE ENABLE
  // The chain sets the split that the amplifiers see, and reads only.
  assign chain[0] = ck;
  for (genvar i = 0; i < SAE_STAGES; i++) begin : g_dly
    (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 u_dly (.A(chain[i]), .X(chain[i+1]));
  end
  (* keep *) sky130_fd_sc_hd__and4b_4 u_sae (.A_N(we_q), .B(chain[SAE_STAGES]), .C(ck), .D(cs_q), .X(sae));

  // COLUMN SELECTS
  // Both columns of a bit conduct while pre_n is low, only the addressed one after.
  (* keep *) sky130_fd_sc_hd__nand2_4  u_sel0   (.A(pre_n), .B(a0_q), .Y(col_sel[0]));
  (* keep *) sky130_fd_sc_hd__nand2b_4 u_sel1   (.A_N(a0_q), .B(pre_n), .Y(col_sel[1]));
  (* keep *) sky130_fd_sc_hd__and2_4   u_sel0_n (.A(pre_n), .B(a0_q), .X(col_sel_n[0]));
  (* keep *) sky130_fd_sc_hd__and2b_4  u_sel1_n (.A_N(a0_q), .B(pre_n), .X(col_sel_n[1]));

  // LATCH GATE
  // Closed straight from the clk pin to keep the hold time short.
  (* keep *) sky130_fd_sc_hd__nor2_4 u_open (.A(clk), .B(pre_n), .Y(latch_open));

endmodule
