// Birdiv demonstrator block: every row cell of cells/LIBRARY placed and
// routed by OpenROAD (block/pnr.tcl), then signed off with the kit's DRC and
// LVS (block/README.md). Functionally it is the 8/9 dual-modulus prescaler of
// tests/cases/prescaler89.v twice, plain and triplicated, plus a small output
// stage that uses the remaining cells:
//   - plain:  buf_x2 -> div23_x1 -> tspc_tgl_x1 -> tspc_tgl_x1 -> buf_x8 (OUT),
//             cqual_x1 closing the modulus loop;
//   - TMR:    the same buffered input -> div23_tmr_x1 -> tmr_tspc_tgl_x1 x2
//             (OUT_TMR), with its own cqual_x1;
//   - both /8-/9 outputs sampled by tspc_dff_x1 and tmr_tspc_dff_x1 on IN;
//     maj3_x1 ORs the two prescaler outputs (third input tied high: tiehi),
//     maj3_x2 ANDs the two samples (third input tied low: tielo);
//     inv_x1 -> VOTEB, setf_x1 -> inv_x4 -> FILTB;
//   - one decap; taps at the row ends and fillers are added by pnr.tcl.
// Supplies VDD/VSS are connected by pnr.tcl (global connections), not here.
module demo89 (IN, MC, OUT, OUT_TMR, VOTEB, FILTB);
  input IN, MC;
  output OUT, OUT_TMR, VOTEB, FILTB;
  wire inb, f23, q1, q2, conq;
  wire f23t, q1t, conqt;
  wire qs, qt, hi, lo, m1, m2, sf;

  // plain 8/9 prescaler
  buf_x2          uin   (.A(IN), .X(inb));
  div23_x1        u23   (.IN(inb), .CON(conq), .OUT(f23));
  tspc_tgl_x1     ut1   (.CLK(f23), .Q(q1));
  tspc_tgl_x1     ut2   (.CLK(q1), .Q(q2));
  cqual_x1        uq    (.CON(MC), .A(q1), .B(q2), .CONQ(conq));
  buf_x8          uout  (.A(q2), .X(OUT));

  // triplicated 8/9 prescaler
  div23_tmr_x1    u23t  (.IN(inb), .CON(conqt), .OUT(f23t));
  tmr_tspc_tgl_x1 ut1t  (.CLK(f23t), .Q(q1t));
  tmr_tspc_tgl_x1 ut2t  (.CLK(q1t), .Q(OUT_TMR));
  cqual_x1        uqt   (.CON(MC), .A(q1t), .B(OUT_TMR), .CONQ(conqt));

  // output stage: the remaining row cells
  tspc_dff_x1     udff  (.D(q2), .CLK(inb), .Q(qs));
  tmr_tspc_dff_x1 udfft (.D(OUT_TMR), .CLK(inb), .Q(qt));
  tiehi           uhi   (.H(hi));
  tielo           ulo   (.L(lo));
  maj3_x1         uor   (.A(q2), .B(OUT_TMR), .C(hi), .Y(m1));
  maj3_x2         uand  (.A(qs), .B(qt), .C(lo), .Y(m2));
  inv_x1          uvb   (.A(m1), .Y(VOTEB));
  setf_x1         uflt  (.A(m2), .Y(sf));
  inv_x4          ufb   (.A(sf), .Y(FILTB));
  decap           udcap ();
endmodule
