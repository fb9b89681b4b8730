// Icarus bench of block/prescaler89.v on the Verilog models (verilog/birdiv.v,
// compiled with -DBIRDIV_INIT): IN runs at 1 GHz with MC held at the
// parameter's value; every OUT period is printed as the number of IN rising
// edges it spans. tests/test_block.py wants 8 with MC = 0 and 9 with MC = 1.
`timescale 1ns/10ps
module prescaler89_tb;
  parameter MC = 0;
  reg in = 1'b0;
  reg mc = MC;
  wire out;
  integer edges = 0, last = -1, periods = 0;
  prescaler89 dut (.IN(in), .MC(mc), .OUT(out));
  always #0.5 in = ~in;
  always @(posedge in) edges = edges + 1;
  always @(posedge out) begin
    if (last >= 0 && edges > 40) begin
      $display("period %0d", edges - last);
      periods = periods + 1;
    end
    last = edges;
  end
  initial begin
    #400;
    $display("done MC=%0d periods=%0d", MC, periods);
    $finish;
  end
endmodule
