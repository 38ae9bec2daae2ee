// Kept kit cells that order the edges of an access: synthesis must leave them as written.
`timescale 1ns/1ps
(* keep_hierarchy, keep *)
module ctrl_edges #(
  parameter int SAE_STAGES = 2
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
  logic [1:0] arm;
  logic arm_write;
  logic trimmed;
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
  // The other terms are armed ahead of pre_n, so that only a two-input gate lies
  // between pre_n and bs. An and4 there put 0.54 ns between them at ss_cold.
  (* keep *) sky130_fd_sc_hd__and3b_1 u_arm0     (.A_N(a0_q), .B(ck), .C(cs_q), .X(arm[0]));
  (* keep *) sky130_fd_sc_hd__and3_1  u_arm1     (.A(a0_q),   .B(ck), .C(cs_q), .X(arm[1]));
  (* keep *) sky130_fd_sc_hd__and3_1  u_arm_write (.A(we_q),  .B(ck), .C(cs_q), .X(arm_write));
  (* keep *) sky130_fd_sc_hd__and2_4  u_bs0 (.A(arm[0]),    .B(pre_n), .X(bs[0]));
  (* keep *) sky130_fd_sc_hd__and2_4  u_bs1 (.A(arm[1]),    .B(pre_n), .X(bs[1]));
  (* keep *) sky130_fd_sc_hd__and2_4  u_wen (.A(arm_write), .B(pre_n), .X(wen));

  // SENSE ENABLE
  // The chain sets the split that the amplifiers see, and reads only.
  // A short trim stage follows the chain. With block 0 extracted and block 1
  // carrying the same wire, the far block's split at ss_cold was 104 mV with
  // three stages alone.
  assign chain[0] = ck;
  for (genvar i = 0; i < SAE_STAGES; i++) begin : g_dly
    (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 u_dly (.A(chain[i]), .X(chain[i+1]));
  end
  (* keep *) sky130_fd_sc_hd__dlygate4sd1_1 u_trim (.A(chain[SAE_STAGES]), .X(trimmed));
  (* keep *) sky130_fd_sc_hd__and4b_4 u_sae (.A_N(we_q), .B(trimmed), .C(ck), .D(cs_q), .X(sae));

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
