// Timed behavioural model of the drusram macro: the array's read and write path, the pin checks and a pin-level wrapper.
`timescale 1ns/1ps

// ARRAY
// Driven by sram_ctrl's outputs. Times are relative to the control edges it sees.
module drusram_array #(
  // Defaults are the typical corner's, from the model bench (the write time from the timing bench).
  parameter real T_BS_WL_NS   = 0.15,   // bs at 50% to local word line at 50%
  parameter real T_WRITE_NS   = 0.17,   // local word line at 50% to the flipping cell node at 50%
  parameter real I_CELL_UA    = 127.3,  // cell read current, bitline at vdd
  parameter real C_BL_FF      = 14.1,   // bitline: wire, cell junctions, precharge and mux
  parameter real C_DL_FF      = 32.9,   // data line: wire, both muxes, write driver, amplifier gate
  parameter real V_SENSE_MV   = 100.0,  // split the amplifier needs to resolve
  parameter real T_SA_NS      = 0.18,   // sae at 50% to the latch resolved
  parameter real T_OUT_NS     = 0.26    // latch resolved to dout at 50%
) (
  input  logic [4:1] row_addr,
  input  logic [7:0] din_q,
  input  logic       pre_n,
  input  logic [1:0] bs,
  input  logic [1:0] col_sel,
  input  logic [1:0] col_sel_n,
  input  logic       wen,
  input  logic       sae,
  output logic [7:0] dout
);

  localparam real T_SPLIT_NS = (C_BL_FF + C_DL_FF) * V_SENSE_MV / I_CELL_UA / 1000.0;

  logic [7:0] mem [0:31];
  logic [1:0] wl_on;                     // a local word line of block b is high
  logic [4:1] wl_row [0:1];
  realtime    t_wl [0:1];
  integer     errors = 0;                // misuse seen by the model, read by testbenches

  // WORD LINES
  // bs reaches the word line through a transport delay, so that a pulse shorter
  // than the driver's delay still opens and closes it.
  logic [1:0] bs_late = 2'b00;

  for (genvar b = 0; b < 2; b++) begin : g_block
    localparam logic BLOCK = b;
    logic [4:1] row_at_bs, row_written;
    initial wl_on[b] = 1'b0;

    always @(bs[b]) bs_late[b] <= #(T_BS_WL_NS) bs[b];
    always @(posedge bs[b]) row_at_bs = row_addr;

    always @(bs_late[b]) begin
      if (bs_late[b] === 1'b1) begin
        wl_on[b]  = 1'b1;
        wl_row[b] = row_at_bs;
        t_wl[b]   = $realtime;
        if (pre_n !== 1'b1) begin
          $display("%t drusram_array: word line of block %0d opened with precharge on", $realtime, b);
          errors++;
        end
      end else begin
        wl_on[b] = (bs_late[b] === 1'b0) ? 1'b0 : 1'bx;
      end
    end

    // The cell takes the data lines once the word line has been open for the write time.
    always @(posedge wl_on[b]) begin
      row_written = wl_row[b];
      #(T_WRITE_NS);
      if (wl_on[b] === 1'b1 && wen === 1'b1 && col_sel[b] === 1'b1)
        mem[{row_written, BLOCK}] = din_q;
      else if (wl_on[b] === 1'b1 && wen !== 1'b0)
        for (int i = 0; i < 8; i++) mem[{row_written, BLOCK}][i] = 1'bx;
    end
  end

  always @(row_addr) begin
    if (wl_on !== 2'b00) begin
      $display("%t drusram_array: row address moved while a word line was open", $realtime);
      errors++;
    end
  end

  always @(negedge pre_n) begin
    if (wl_on !== 2'b00) begin
      $display("%t drusram_array: precharge restarted while a word line was open", $realtime);
      errors++;
    end
  end

  // SENSING
  // The amplifier decides at the later of sae and a split of V_SENSE_MV. With no word line on
  // its conducting column, or two sources on one data line, its decision is unknown.
  task automatic sense(output logic [7:0] value, output realtime ready);
    int sources;
    value   = 'x;
    ready   = $realtime;
    sources = 0;
    if (wen === 1'b1) begin
      value = din_q;
      sources++;
    end
    for (int b = 0; b < 2; b++) begin
      if (col_sel[b] === 1'b1 && col_sel_n[b] === 1'b0 && wl_on[b] === 1'b1 && wen === 1'b0) begin
        value = mem[{wl_row[b], b[0]}];
        ready = t_wl[b] + T_SPLIT_NS;
        sources++;
      end else if (col_sel[b] !== 1'b0 && col_sel[b] !== 1'b1) begin
        sources = 2;
      end
    end
    if (sources != 1) value = 'x;
  endtask

  initial dout = 'x;

  always @(posedge sae) begin
    realtime    ready;
    logic [7:0] value;
    sense(value, ready);
    if (ready > $realtime) #(ready - $realtime);
    #(T_SA_NS + T_OUT_NS);
    dout = value;
  end

  always @(sae) if (sae !== 1'b0 && sae !== 1'b1) dout = 'x;

endmodule

// PIN CHECKS
// Setup and hold of the inputs around the rising edge of clk, at the macro's pins.
// addr, we and din are judged only in a selected cycle, cs in every cycle. The
// figures hold for a clk pin that rises between the setup bench's edge (a clkbuf_4
// on the pin alone) and the hold bench's (a buf_2 that also clocks eight flip-flops).
// Transistor runs: make setup-pins and make hold-pins (0.301 ns and 0.163 ns pass at ss_cold).
module drusram_pins #(
  parameter real T_SETUP_NS = 0.35,
  parameter real T_HOLD_NS  = 0.20
) (
  input logic       clk,
  input logic       cs,
  input logic       we,
  input logic [4:0] addr,
  input logic [7:0] din
);

  realtime t_cs = -1.0e9, t_data = -1.0e9, t_edge = -1.0e9;
  logic    selected = 1'b0;
  integer  setup_violations = 0;
  integer  hold_violations  = 0;

  always @(cs) t_cs = $realtime;
  always @(we or addr or din) begin
    t_data = $realtime;
    if (selected && $realtime - t_edge < T_HOLD_NS) begin
      $display("%t drusram_pins: hold violation on we, addr or din", $realtime);
      hold_violations++;
    end
  end
  always @(cs) begin
    if ($realtime - t_edge < T_HOLD_NS) begin
      $display("%t drusram_pins: hold violation on cs", $realtime);
      hold_violations++;
    end
  end

  always @(posedge clk) begin
    t_edge   = $realtime;
    selected = (cs === 1'b1);
    if ($realtime - t_cs < T_SETUP_NS) begin
      $display("%t drusram_pins: setup violation on cs", $realtime);
      setup_violations++;
    end
    if (cs !== 1'b0 && $realtime - t_data < T_SETUP_NS) begin
      $display("%t drusram_pins: setup violation on we, addr or din", $realtime);
      setup_violations++;
    end
    if (cs === 1'bx || cs === 1'bz) begin
      $display("%t drusram_pins: cs unknown at the rising edge", $realtime);
      setup_violations++;
    end
  end

endmodule

// PIN-LEVEL MODEL
// The control edges follow the clk pin by fixed delays, as ctrl_edges gives them.
module drusram_model #(
  // Defaults are the typical corner's. The model bench sets every one at its corner
  // but the write time.
  parameter real T_CLK_PRE_NS = 0.33,   // clk pin rising to pre_n at 50%
  parameter real T_CLK_BS_NS  = 0.60,   // clk pin rising to bs at 50%
  parameter real T_CLK_SAE_NS = 2.50,   // clk pin rising to sae at 50%, through the delay chain
  parameter real T_CLK_OFF_NS = 0.49,   // clk pin falling to bs, wen and sae at 50%
  parameter real T_OFF_PRE_NS = 1.03,   // bs falling to pre_n falling, both at 50%
  parameter real T_BS_WL_NS   = 0.15,
  parameter real T_WRITE_NS   = 0.17,
  parameter real I_CELL_UA    = 127.3,
  parameter real C_BL_FF      = 14.1,
  parameter real C_DL_FF      = 32.9,
  parameter real V_SENSE_MV   = 100.0,
  parameter real T_SA_NS      = 0.18,
  parameter real T_OUT_NS     = 0.26,
  parameter real T_SETUP_NS   = 0.35,
  parameter real T_HOLD_NS    = 0.20
) (
  input  logic       clk,
  input  logic       cs,
  input  logic       we,
  input  logic [4:0] addr,
  input  logic [7:0] din,
  output logic [7:0] dout
);

  logic       cs_q, we_q, a0_q;
  logic [4:1] row_addr;
  logic [7:0] din_q;
  logic       pre_n = 1'b0;
  logic [1:0] bs = 2'b00;
  logic       wen = 1'b0, sae = 1'b0;
  logic [1:0] col_sel, col_sel_n;

  // INPUT LATCHES
  // Transparent while clk is low and precharge is on.
  always @* begin
    if (!clk && !pre_n) begin
      cs_q     <= cs;
      we_q     <= we;
      a0_q     <= addr[0];
      row_addr <= addr[4:1];
      din_q    <= din;
    end
  end

  // CONTROL EDGES
  always @(posedge clk) begin
    fork
      #(T_CLK_PRE_NS) pre_n = 1'b1;
      #(T_CLK_BS_NS) begin
        bs[0] = cs_q & ~a0_q;
        bs[1] = cs_q & a0_q;
        wen   = cs_q & we_q;
      end
      #(T_CLK_SAE_NS) if (clk) sae = cs_q & ~we_q;
    join_none
  end

  always @(negedge clk) begin
    #(T_CLK_OFF_NS);
    bs  = 2'b00;
    wen = 1'b0;
    sae = 1'b0;
    #(T_OFF_PRE_NS);
    pre_n = 1'b0;
  end

  assign col_sel[0]   = ~(pre_n & a0_q);
  assign col_sel[1]   = ~(pre_n & ~a0_q);
  assign col_sel_n[0] = pre_n & a0_q;
  assign col_sel_n[1] = pre_n & ~a0_q;

  drusram_array #(
    .T_BS_WL_NS (T_BS_WL_NS),
    .T_WRITE_NS (T_WRITE_NS),
    .I_CELL_UA  (I_CELL_UA),
    .C_BL_FF    (C_BL_FF),
    .C_DL_FF    (C_DL_FF),
    .V_SENSE_MV (V_SENSE_MV),
    .T_SA_NS    (T_SA_NS),
    .T_OUT_NS   (T_OUT_NS)
  ) u_array (
    .row_addr, .din_q, .pre_n, .bs, .col_sel, .col_sel_n, .wen, .sae, .dout
  );

  drusram_pins #(
    .T_SETUP_NS (T_SETUP_NS),
    .T_HOLD_NS  (T_HOLD_NS)
  ) u_pins (
    .clk, .cs, .we, .addr, .din
  );

endmodule
