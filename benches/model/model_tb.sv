// Writes two words into the behavioural model at its pins and times the reads that flip dout.
`timescale 1ns/1ps
module model_tb #(
  parameter real T_CLK_PRE_NS = 0.30,
  parameter real T_CLK_BS_NS  = 0.50,
  parameter real T_CLK_SAE_NS = 1.30,
  parameter real T_CLK_OFF_NS = 0.20,
  parameter real T_OFF_PRE_NS = 0.30,
  parameter real T_BS_WL_NS   = 0.30,
  parameter real T_WRITE_NS   = 0.25,
  parameter real I_CELL_UA    = 40.0,
  parameter real C_BL_FF      = 30.0,
  parameter real C_DL_FF      = 30.0,
  parameter real V_SENSE_MV   = 100.0,
  parameter real T_SA_NS      = 0.25,
  parameter real T_OUT_NS     = 0.25,
  parameter real T_SETUP_NS   = 0.35,
  parameter real T_HOLD_NS    = 0.20
);

  localparam real PERIOD_NS = 10.0;
  localparam real LAUNCH_NS = 0.3;   // inputs follow the edge, as from a kit flip-flop upstream
  localparam int  ACCESSES  = 5;

  logic       clk = 1'b0;
  logic       cs = 1'b0, we = 1'b0;
  logic [4:0] addr = '0;
  logic [7:0] din = '0;
  logic [7:0] dout;

  // ACCESSES
  // write 30 and 28, then read 30, 28 and 30; the last two reads are timed
  logic       op_write [ACCESSES] = '{1'b1, 1'b1, 1'b0, 1'b0, 1'b0};
  logic [4:0] op_word  [ACCESSES] = '{5'd30, 5'd28, 5'd30, 5'd28, 5'd30};
  logic [7:0] op_data  [ACCESSES] = '{8'hff, 8'h00, 8'hff, 8'h00, 8'hff};
  logic       op_timed [ACCESSES] = '{1'b0, 1'b0, 1'b0, 1'b1, 1'b1};

  drusram_model #(
    .T_CLK_PRE_NS (T_CLK_PRE_NS),
    .T_CLK_BS_NS  (T_CLK_BS_NS),
    .T_CLK_SAE_NS (T_CLK_SAE_NS),
    .T_CLK_OFF_NS (T_CLK_OFF_NS),
    .T_OFF_PRE_NS (T_OFF_PRE_NS),
    .T_BS_WL_NS   (T_BS_WL_NS),
    .T_WRITE_NS   (T_WRITE_NS),
    .I_CELL_UA    (I_CELL_UA),
    .C_BL_FF      (C_BL_FF),
    .C_DL_FF      (C_DL_FF),
    .V_SENSE_MV   (V_SENSE_MV),
    .T_SA_NS      (T_SA_NS),
    .T_OUT_NS     (T_OUT_NS),
    .T_SETUP_NS   (T_SETUP_NS),
    .T_HOLD_NS    (T_HOLD_NS)
  ) u_model (
    .clk, .cs, .we, .addr, .din, .dout
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  task automatic fail(input string why);
    $display("model_tb: FAIL %s", why);
    $finish;
  endtask

  // STIMULUS
  initial begin
    for (int i = 0; i < ACCESSES; i++) begin
      cs   = 1'b1;
      we   = op_write[i];
      addr = op_word[i];
      din  = op_data[i];
      @(posedge clk);
      #(LAUNCH_NS);
    end
    cs = 1'b0;
    we = 1'b0;
  end

  // CHECKS
  initial begin
    realtime started;
    for (int i = 0; i < ACCESSES; i++) begin
      @(posedge clk);
      started = $realtime;
      if (!op_write[i]) begin
        if (op_timed[i]) begin
          if (dout === op_data[i]) fail($sformatf("dout already held %h before read %0d", dout, i));
          fork
            wait (dout === op_data[i]);
            #(PERIOD_NS);
          join_any
          disable fork;
          if (dout !== op_data[i]) fail($sformatf("read %0d gave %h, not %h", i, dout, op_data[i]));
          $display("model_tb: access %.4f ns", $realtime - started);
        end else begin
          #(PERIOD_NS - 0.5);
          if (dout !== op_data[i]) fail($sformatf("read %0d gave %h, not %h", i, dout, op_data[i]));
        end
      end
    end
    @(posedge clk);
    if (u_model.u_array.errors != 0) fail($sformatf("the array flagged %0d misuses", u_model.u_array.errors));
    if (u_model.u_pins.setup_violations + u_model.u_pins.hold_violations != 0) fail("the pins flagged a setup or hold violation");
    $display("model_tb: PASS");
    $finish;
  end

endmodule
