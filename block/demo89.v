// Birdiv demonstrator block: every row cell of cells/LIBRARY placed and
// routed by OpenROAD (block/pnr.tcl), then signed off with the kit's DRC and
// LVS (block/README.md). Functionally it is the 8/9 dual-modulus prescaler of
// block/prescaler89.v twice, plain and triplicated, plus a small output
// stage that uses the remaining cells:
//   - plain:  prescaler89: buf_x2 -> div23_x1 -> tspc_tgl_x1 -> tspc_tgl_x1
//             -> buf_x8 (OUT), cqual_x1 closing the modulus loop;
//   - TMR:    buf_x2 -> div23_tmr_x1 -> tmr_tspc_tgl_x1 x2 (OUT_TMR), with
//             its own cqual_x1;
//   - both /8-/9 outputs sampled by tspc_dff_x1 and tmr_tspc_dff_x1 on IN;
//     maj3_x1 ORs the two prescaler outputs (third input tied high: tiehi),
//     maj3_x2 ANDs the two samples (third input tied low: tielo);
//     inv_x1 -> VOTEB, setf_x1 -> inv_x4 -> FILTB;
//   - one decap; taps at the row ends and fillers are added by pnr.tcl.
// Supplies VDD/VSS are connected by pnr.tcl (global connections), not here.
module demo89 (IN, MC, OUT, OUT_TMR, VOTEB, FILTB);
  input IN, MC;
  output OUT, OUT_TMR, VOTEB, FILTB;
  wire inbt, f23t, q1t, conqt;
  wire qs, qt, hi, lo, m1, m2, sf;

  // plain 8/9 prescaler (block/prescaler89.v)
  prescaler89     upl   (.IN(IN), .MC(MC), .OUT(OUT));

  // triplicated 8/9 prescaler, with its own input buffer
  buf_x2          uint  (.A(IN), .X(inbt));
  div23_tmr_x1    u23t  (.IN(inbt), .CON(conqt), .OUT(f23t));
  tmr_tspc_tgl_x1 ut1t  (.CLK(f23t), .Q(q1t));
  tmr_tspc_tgl_x1 ut2t  (.CLK(q1t), .Q(OUT_TMR));
  cqual_x1        uqt   (.CON(MC), .A(q1t), .B(OUT_TMR), .CONQ(conqt));

  // output stage: the remaining row cells
  tspc_dff_x1     udff  (.D(OUT), .CLK(inbt), .Q(qs));
  tmr_tspc_dff_x1 udfft (.D(OUT_TMR), .CLK(inbt), .Q(qt));
  tiehi           uhi   (.H(hi));
  tielo           ulo   (.L(lo));
  maj3_x1         uor   (.A(OUT), .B(OUT_TMR), .C(hi), .Y(m1));
  maj3_x2         uand  (.A(qs), .B(qt), .C(lo), .Y(m2));
  inv_x1          uvb   (.A(m1), .Y(VOTEB));
  setf_x1         uflt  (.A(m2), .Y(sf));
  inv_x4          ufb   (.A(sf), .Y(FILTB));
  decap           udcap ();
endmodule
