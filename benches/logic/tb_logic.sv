// Self-checking testbench of the synthesised sram_ctrl driving the array model, with the pin checks.
`timescale 1ns/1ps
module tb_logic;

  localparam real PERIOD_NS     = 10.0;   // 100 MHz
  localparam real LAUNCH_NS     = 0.3;    // inputs move after the rising edge, as in the transistor benches
  localparam real JUDGE_NS      = 9.0;    // dout is judged late in each cycle
  localparam int  RANDOM_CYCLES = 2000;
  localparam int  SEED          = 1225;

  logic       clk  = 1'b0;
  logic       cs   = 1'b0;
  logic       we   = 1'b0;
  logic [4:0] addr = 5'd0;
  logic [7:0] din  = 8'd0;

  wire [4:1] row_addr;
  wire [7:0] din_q, dout;
  wire       pre_n, wen, sae;
  wire [1:0] bs, col_sel, col_sel_n;

  // DESIGN, MODEL AND PIN CHECKS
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

  drusram_array u_array (.row_addr, .din_q, .pre_n, .bs, .col_sel, .col_sel_n, .wen, .sae, .dout);

  drusram_pins u_pins (.clk, .cs, .we, .addr, .din);

  always #(PERIOD_NS / 2) clk = ~clk;

  // REFERENCE
  // The words as every launched access leaves them, and the data of the last launched read.
  logic [7:0] expected [0:31];
  bit         known [0:31];
  logic [7:0] latest;
  logic [7:0] last_read;                 // judged, which dout must hold
  bit         last_read_known = 1'b0;

  // the access of the next cycle, launched, and of the current cycle, taken at its rising edge
  logic       next_cs, next_we, now_cs = 1'b0, now_we = 1'b0;
  logic [4:0] next_addr, now_addr;
  logic [7:0] next_expect, now_expect;
  bit         next_known, now_known = 1'b0;
  bit         now_clean = 1'b1;

  int cycles = 0, reads = 0, writes = 0, deselected = 0;
  int mismatches = 0, unknown_reads = 0, dout_moves = 0, violations = 0;
  int seed = SEED;

  // dout may move only in a read
  always @(dout) begin
    if (!(now_cs === 1'b1 && now_we === 1'b0)) begin
      $display("%t tb_logic: dout moved to %h outside a read", $realtime, dout);
      dout_moves++;
    end
  end

  task automatic launch(input logic cs_next, input logic we_next, input logic [4:0] addr_next,
                        input logic [7:0] din_next);
    cs          = cs_next;
    we          = we_next;
    addr        = addr_next;
    din         = din_next;
    next_cs     = cs_next;
    next_we     = we_next;
    next_addr   = addr_next;
    next_expect = expected[addr_next];
    next_known  = known[addr_next];
    if (cs_next && we_next) begin
      expected[addr_next] = din_next;
      known[addr_next]    = 1'b1;
    end else if (cs_next) begin
      latest = expected[addr_next];
    end
  endtask

  task automatic take(input bit clean);
    now_cs     = next_cs;
    now_we     = next_we;
    now_addr   = next_addr;
    now_expect = next_expect;
    now_known  = next_known;
    now_clean  = clean;
  endtask

  task automatic judge;
    cycles++;
    if (now_cs && !now_we) begin
      reads++;
      if (!now_clean || !now_known) begin
        last_read_known = 1'b0;
      end else begin
        if ($isunknown(dout)) begin
          $display("%t tb_logic: read of word %0d left dout at %b", $realtime, now_addr, dout);
          unknown_reads++;
        end else if (dout !== now_expect) begin
          $display("%t tb_logic: read of word %0d gave %h, expected %h", $realtime, now_addr, dout,
                   now_expect);
          mismatches++;
        end
        last_read       = now_expect;
        last_read_known = 1'b1;
      end
    end else begin
      if (now_cs) writes++;
      else deselected++;
      if (last_read_known && dout !== last_read) begin
        $display("%t tb_logic: dout %h did not hold the last read %h through a %0s", $realtime, dout,
                 last_read, now_cs ? "write" : "deselected cycle");
        mismatches++;
      end
    end
  endtask

  // Called LAUNCH_NS after a rising edge: launches the next access, judges the current one at
  // JUDGE_NS and takes the next access at the following edge.
  task automatic step(input logic cs_next, input logic we_next, input logic [4:0] addr_next,
                      input logic [7:0] din_next);
    launch(cs_next, we_next, addr_next, din_next);
    #(JUDGE_NS - LAUNCH_NS);
    judge;
    @(posedge clk);
    take(1'b1);
    #(LAUNCH_NS);
  endtask

  task automatic write(input logic [4:0] word, input logic [7:0] data);
    step(1'b1, 1'b1, word, data);
  endtask

  // din carries the complement of the word, which a read must ignore
  task automatic read(input logic [4:0] word);
    step(1'b1, 1'b0, word, ~expected[word]);
  endtask

  task automatic deselect(input logic we_next, input logic [4:0] word, input logic [7:0] data);
    step(1'b0, we_next, word, data);
  endtask

  function automatic logic [7:0] pattern(input int word);
    return 8'hA5 ^ (8'(word) * 8'd7);
  endfunction

  function automatic logic [4:0] partner(input logic [4:0] word);
    return {word[4:1], ~word[0]};        // same row, other block
  endfunction

  int violations_seen = 0;

  task automatic count_violations(input string phase);
    int found;
    found = u_pins.setup_violations + u_pins.hold_violations - violations_seen;
    if (found != 0) begin
      $display("%t tb_logic: %0d setup or hold violations in %s", $realtime, found, phase);
      violations += found;
    end
    violations_seen = u_pins.setup_violations + u_pins.hold_violations;
  endtask

  initial begin
    string sdf;
    logic [4:0] word;
    logic [7:0] data;
    int setup_before, hold_before;

    if (!$value$plusargs("sdf=%s", sdf)) begin
      $display("tb_logic: no +sdf=FILE given");
      $finish;
    end
    $sdf_annotate(sdf, u_ctrl);
    for (int w = 0; w < 32; w++) known[w] = 1'b0;
    launch(1'b0, 1'b0, 5'd0, 8'h00);
    @(posedge clk);
    take(1'b1);
    #(LAUNCH_NS);

    // DIRECTED
    // every word with its own pattern, then every word read back
    for (int w = 0; w < 32; w++) write(5'(w), pattern(w));
    for (int w = 0; w < 32; w++) read(5'(w));
    for (int w = 31; w >= 0; w--) read(5'(w));

    // Each row: a word is rewritten with data that differs from the last read, and its partner
    // in the other block of the same row is read before and after.
    for (int r = 0; r < 16; r++) begin
      word = {4'(r), 1'b0};
      read(partner(word));
      write(word, ~latest);
      read(partner(word));
      read(word);
      write(partner(word), ~latest);
      read(word);
      read(partner(word));
    end

    // Deselected cycles with we high carry the complement of each word, which must not land,
    // and two in a row must hold dout.
    for (int w = 0; w < 32; w++) begin
      read(5'(w));
      deselect(1'b1, 5'(w), ~expected[w]);
      deselect(1'b1, partner(5'(w)), ~latest);
      deselect(1'b0, 5'(w), ~expected[w]);
      read(partner(5'(w)));
      read(5'(w));
    end

    // back to back: read after write of the same word, and writes in a row
    for (int w = 0; w < 32; w += 3) begin
      write(5'(w), ~expected[w]);
      read(5'(w));
      write(5'(w), ~latest);
      write(partner(5'(w)), ~latest);
      read(5'(w));
      read(5'(w));
      read(partner(5'(w)));
    end
    count_violations("the directed cycles");

    // SEEDED RANDOM
    for (int i = 0; i < RANDOM_CYCLES; i++) begin
      word = $random(seed);
      data = $random(seed);
      case ($unsigned($random(seed)) % 5)
        0, 1: read(word);
        2, 3: write(word, data);
        4:    deselect($random(seed), word, data);
      endcase
    end
    read(5'd0);
    count_violations("the random cycles");

    // SETUP AND HOLD WINDOWS
    // addr moves to another word inside the setup time of a read
    setup_before = u_pins.setup_violations;
    hold_before  = u_pins.hold_violations;
    launch(1'b1, 1'b0, 5'd6, 8'h00);
    #(JUDGE_NS - LAUNCH_NS);
    judge;
    #(PERIOD_NS - JUDGE_NS - u_pins.T_SETUP_NS / 2);
    addr = 5'd9;
    @(posedge clk);
    take(1'b0);
    #(LAUNCH_NS);
    if (u_pins.setup_violations - setup_before != 1 || u_pins.hold_violations != hold_before) begin
      $display("%t tb_logic: addr inside the setup window gave %0d setup and %0d hold violations, expected 1 and 0",
               $realtime, u_pins.setup_violations - setup_before, u_pins.hold_violations - hold_before);
      violations++;
    end
    violations_seen = u_pins.setup_violations + u_pins.hold_violations;
    read(5'd9);
    count_violations("the read after the setup case");

    // din moves inside the hold time of a write, which leaves the word unknown
    setup_before = u_pins.setup_violations;
    hold_before  = u_pins.hold_violations;
    launch(1'b1, 1'b1, 5'd12, 8'h3C);
    known[12] = 1'b0;
    #(JUDGE_NS - LAUNCH_NS);
    judge;
    @(posedge clk);
    take(1'b0);
    #(u_pins.T_HOLD_NS / 2);
    din = 8'hC3;
    #(LAUNCH_NS - u_pins.T_HOLD_NS / 2);
    if (u_pins.hold_violations - hold_before != 1 || u_pins.setup_violations != setup_before) begin
      $display("%t tb_logic: din inside the hold window gave %0d setup and %0d hold violations, expected 0 and 1",
               $realtime, u_pins.setup_violations - setup_before, u_pins.hold_violations - hold_before);
      violations++;
    end
    violations_seen = u_pins.setup_violations + u_pins.hold_violations;

    // CLOSING CYCLES
    read(5'd9);
    write(5'd12, ~latest);
    read(5'd12);
    deselect(1'b0, 5'd0, 8'h00);
    deselect(1'b0, 5'd0, 8'h00);
    #(JUDGE_NS - LAUNCH_NS);
    judge;
    count_violations("the closing cycles");

    $display("tb_logic summary: cycles=%0d reads=%0d writes=%0d deselected=%0d mismatches=%0d unknown_reads=%0d dout_moves=%0d model_errors=%0d violations=%0d failures=%0d",
             cycles, reads, writes, deselected, mismatches, unknown_reads, dout_moves, u_array.errors,
             violations, mismatches + unknown_reads + dout_moves + u_array.errors + violations);
    $finish;
  end

endmodule
