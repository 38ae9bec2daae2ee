// Register file of 32 words of 8 bits in kit flip-flops, with the macro's pins and cycle.
`timescale 1ns/1ps
module regfile (
  input  logic       clk,
  input  logic       cs,
  input  logic       we,
  input  logic [4:0] addr,
  input  logic [7:0] din,
  output logic [7:0] dout   // held until the next read
);

  logic [7:0] words [32];

  always_ff @(posedge clk) begin
    if (cs && we) begin
      words[addr] <= din;
    end
  end

  // SYNCHRONOUS READ
  // The read data is registered at the edge that starts the read, as the macro's
  // sense amplifiers hold dout through writes and deselected cycles.
  always_ff @(posedge clk) begin
    if (cs && !we) begin
      dout <= words[addr];
    end
  end

endmodule
