// 8/9 dual-modulus prescaler (Perrott pp. 31-33) from Birdiv cells, timed by
// OpenSTA (tests/test_liberty.py) and routed inside the block demo89: a 2/3
// front end, two divide-by-2 stages and the control qualifier that lets the 2/3 divide by 3 once per output cycle when MC = 1.
module prescaler89 (IN, MC, OUT);
  input IN, MC;
  output OUT;
  wire inb, f23, q1, q2, conq;
  buf_x2      uin (.A(IN), .X(inb));
  div23_x1    u23 (.IN(inb), .CON(conq), .OUT(f23));
  tspc_tgl_x1 ut1 (.CLK(f23), .Q(q1));
  tspc_tgl_x1 ut2 (.CLK(q1), .Q(q2));
  cqual_x1    uq  (.CON(MC), .A(q1), .B(q2), .CONQ(conq));
  buf_x8      uout (.A(q2), .X(OUT));
endmodule
