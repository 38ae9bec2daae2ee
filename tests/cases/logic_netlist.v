module \ctrl_edges$sram_ctrl.u_edges (clk, ck);
  input clk;
  output ck;
  sky130_fd_sc_hd__dlygate4sd3_1 \g_dly[0].u_dly  (
    .A(clk),
    .X(ck)
  );
endmodule
module sram_ctrl(clk);
  input clk;
  wire ck;
  \ctrl_edges$sram_ctrl.u_edges  u_edges (
    .clk(clk),
    .ck(ck)
  );
endmodule
