// Alternating writes and reads of the register file, as in the macro's power bench.
`timescale 1ns/1ps
module regfile_tb;

  logic       clk = 1'b0;
  logic       cs = 1'b0;
  logic       we = 1'b0;
  logic [4:0] addr = '0;
  logic [7:0] din = '0;
  wire  [7:0] dout;

  regfile dut (.clk, .cs, .we, .addr, .din, .dout);

  always #5 clk = ~clk;   // rising at 5, 15, 25 ns

  // STIMULUS
  // Ten words, each written and then read back, on the macro's power pattern:
  // word (7i + 3) mod 32 and its data. The inputs change 0.3 ns after each rising
  // edge, and the first write is set up before the first edge, so that the dump
  // holds exactly the 20 cycles that the macro's power is averaged over.
  logic [7:0] data [10] = '{8'h55, 8'haa, 8'h0f, 8'hf0, 8'h33, 8'hcc, 8'h96, 8'h69, 8'h3c, 8'hc3};
  string      vcd;
  int         errors = 0;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) begin
      $fatal(1, "regfile_tb: no +vcd=FILE given");
    end
    $dumpfile(vcd);
    $dumpvars(0, dut);

    for (int i = 0; i < 10; i++) begin
      if (i > 0) #0.3;
      cs = 1'b1; we = 1'b1; addr = 5'((7 * i + 3) % 32); din = data[i];
      @(posedge clk);
      #0.3 we = 1'b0; din = ~data[i];
      @(posedge clk);
      #0.1 if (dout !== data[i]) begin
        $display("regfile_tb: word %0d read %h, written %h", addr, dout, data[i]);
        errors++;
      end
    end

    // Ends on the falling edge after the last read, 20 cycles after the first write.
    #4.9;
    if (errors > 0) begin
      $fatal(1, "regfile_tb: %0d reads wrong", errors);
    end
    $display("regfile_tb: 10 writes and 10 reads at %0t ps", $time);
    $finish;
  end

endmodule
