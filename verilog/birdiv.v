// Birdiv: radiation-tolerant divider cells for IHP SG13G2.
// Behavioural Verilog models of every cell (module name = cell name, port
// names = schematic pin names, VDD/VSS are not ports). docs/verilog.md has
// the timing arcs (they match the Liberty arcs of char/char.py one for one),
// the power-up convention and how to simulate with Icarus.
//
// Timing: the specify blocks carry placeholder delays (specparams of 0.1 ns);
// the real numbers are in the Liberty files and reach a simulation by SDF.
//
// Power-up state: the registers (tspc_dff_x1, tmr_tspc_dff_x1), the toggles
// (tspc_tgl_x1, tmr_tspc_tgl_x1) and the 2/3 dividers (div23_x1,
// div23_tmr_x1) power up in an unknown state, modelled as X. A toggle or a
// divider never leaves X by itself (its next state is a function of its
// state). To get a defined sequence either
//   * compile with +define+BIRDIV_INIT (iverilog -DBIRDIV_INIT): every
//     stored bit starts at 0, or
//   * set the state from the testbench by hierarchical assignment, e.g.
//     `initial dut.state = 1'b0;` (dff, toggle) or
//     `initial begin dut.qa = 1'b0; dut.qb = 1'b1; end` (div23).
// Timing checks (violation -> state X through `notifier`) are left out
// with +define+BIRDIV_NO_TCHK (Icarus with -gspecify does not support
// timing checks and warns about each one).
//
// TMR cells are modelled as their non-TMR function: the triplication only
// matters under single-event upsets, which a logic simulation does not model.

`timescale 1ns/10ps

// ===================================================================== support

`celldefine
// inv_x1: Y = !A
module inv_x1 (A, Y);
	input A;
	output Y;

	not (Y, A);

	specify
		specparam tpd_A_Y = 0.1;
		(A => Y) = (tpd_A_Y, tpd_A_Y);
	endspecify
endmodule
`endcelldefine

`celldefine
// inv_x4: Y = !A
module inv_x4 (A, Y);
	input A;
	output Y;

	not (Y, A);

	specify
		specparam tpd_A_Y = 0.1;
		(A => Y) = (tpd_A_Y, tpd_A_Y);
	endspecify
endmodule
`endcelldefine

`celldefine
// buf_x2: X = A
module buf_x2 (A, X);
	input A;
	output X;

	buf (X, A);

	specify
		specparam tpd_A_X = 0.1;
		(A => X) = (tpd_A_X, tpd_A_X);
	endspecify
endmodule
`endcelldefine

`celldefine
// buf_x8: X = A
module buf_x8 (A, X);
	input A;
	output X;

	buf (X, A);

	specify
		specparam tpd_A_X = 0.1;
		(A => X) = (tpd_A_X, tpd_A_X);
	endspecify
endmodule
`endcelldefine

`celldefine
// tiehi: H = 1
module tiehi (H);
	output H;

	buf (H, 1'b1);
endmodule
`endcelldefine

`celldefine
// tielo: L = 0
module tielo (L);
	output L;

	buf (L, 1'b0);
endmodule
`endcelldefine

`celldefine
// tap: substrate and well ties, no logic
module tap ();
endmodule
`endcelldefine

`celldefine
// fill1: filler, no logic
module fill1 ();
endmodule
`endcelldefine

`celldefine
// fill2: filler, no logic
module fill2 ();
endmodule
`endcelldefine

`celldefine
// fill4: filler, no logic
module fill4 ();
endmodule
`endcelldefine

`celldefine
// decap: MOS capacitance between the rails, no logic
module decap ();
endmodule
`endcelldefine

// ===================================================================== voters, filter, qualifier

`celldefine
// maj3_x1: Y = MAJ(A, B, C) = AB + BC + CA
module maj3_x1 (A, B, C, Y);
	input A, B, C;
	output Y;
	wire ab, bc, ca;

	and (ab, A, B);
	and (bc, B, C);
	and (ca, C, A);
	or (Y, ab, bc, ca);

	specify
		specparam tpd_A_Y = 0.1, tpd_B_Y = 0.1, tpd_C_Y = 0.1;
		(A => Y) = (tpd_A_Y, tpd_A_Y);
		(B => Y) = (tpd_B_Y, tpd_B_Y);
		(C => Y) = (tpd_C_Y, tpd_C_Y);
	endspecify
endmodule
`endcelldefine

`celldefine
// maj3_x2: Y = MAJ(A, B, C) = AB + BC + CA
module maj3_x2 (A, B, C, Y);
	input A, B, C;
	output Y;
	wire ab, bc, ca;

	and (ab, A, B);
	and (bc, B, C);
	and (ca, C, A);
	or (Y, ab, bc, ca);

	specify
		specparam tpd_A_Y = 0.1, tpd_B_Y = 0.1, tpd_C_Y = 0.1;
		(A => Y) = (tpd_A_Y, tpd_A_Y);
		(B => Y) = (tpd_B_Y, tpd_B_Y);
		(C => Y) = (tpd_C_Y, tpd_C_Y);
	endspecify
endmodule
`endcelldefine

`celldefine
// setf_x1: single-event-transient filter, Y = A. The filtering itself
// (pulses on A shorter than the cell's delay chain never reach Y) is what
// the inertial path delay A -> Y does once the Liberty/SDF delay is
// annotated; in a zero-delay simulation the cell is a buffer.
module setf_x1 (A, Y);
	input A;
	output Y;

	buf (Y, A);

	specify
		specparam tpd_A_Y = 0.1;
		(A => Y) = (tpd_A_Y, tpd_A_Y);
	endspecify
endmodule
`endcelldefine

`celldefine
// cqual_x1: control qualifier of the 8/9 prescaler, CONQ = CON & !A & !B
module cqual_x1 (CON, A, B, CONQ);
	input CON, A, B;
	output CONQ;
	wire na, nb;

	not (na, A);
	not (nb, B);
	and (CONQ, CON, na, nb);

	specify
		specparam tpd_CON_CONQ = 0.1, tpd_A_CONQ = 0.1, tpd_B_CONQ = 0.1;
		(CON => CONQ) = (tpd_CON_CONQ, tpd_CON_CONQ);
		(A => CONQ) = (tpd_A_CONQ, tpd_A_CONQ);
		(B => CONQ) = (tpd_B_CONQ, tpd_B_CONQ);
	endspecify
endmodule
`endcelldefine

// ===================================================================== registers

`celldefine
// tspc_dff_x1: rising-edge D register, Q = D sampled at CLK rise.
module tspc_dff_x1 (D, CLK, Q);
	input D, CLK;
	output Q;
	reg state;
	reg notifier;

`ifdef BIRDIV_INIT
	initial state = 1'b0;
`else
	initial state = 1'bx;
`endif
	// a rise from or to X clocks an unknown value in
	always @(posedge CLK) state <= (CLK === 1'b1) ? D : 1'bx;
	always @(notifier) state <= 1'bx;
	buf (Q, state);

	specify
		specparam tcq_CLK_Q = 0.1, tsetup_D_CLK = 0.1, thold_D_CLK = 0.1;
		specparam twidth_hi_CLK = 0.1, twidth_lo_CLK = 0.1;
		(posedge CLK => (Q +: D)) = (tcq_CLK_Q, tcq_CLK_Q);
`ifndef BIRDIV_NO_TCHK
		$setup(D, posedge CLK, tsetup_D_CLK, notifier);
		$hold(posedge CLK, D, thold_D_CLK, notifier);
		$width(posedge CLK, twidth_hi_CLK, 0, notifier);
		$width(negedge CLK, twidth_lo_CLK, 0, notifier);
`endif
	endspecify
endmodule
`endcelldefine

`celldefine
// tmr_tspc_dff_x1: triplicated rising-edge D register (SET-filtered D, three
// copies, output voter); modelled as its function Q = D sampled at CLK rise.
module tmr_tspc_dff_x1 (D, CLK, Q);
	input D, CLK;
	output Q;
	reg state;
	reg notifier;

`ifdef BIRDIV_INIT
	initial state = 1'b0;
`else
	initial state = 1'bx;
`endif
	always @(posedge CLK) state <= (CLK === 1'b1) ? D : 1'bx;
	always @(notifier) state <= 1'bx;
	buf (Q, state);

	specify
		specparam tcq_CLK_Q = 0.1, tsetup_D_CLK = 0.1, thold_D_CLK = 0.1;
		specparam twidth_hi_CLK = 0.1, twidth_lo_CLK = 0.1;
		(posedge CLK => (Q +: D)) = (tcq_CLK_Q, tcq_CLK_Q);
`ifndef BIRDIV_NO_TCHK
		$setup(D, posedge CLK, tsetup_D_CLK, notifier);
		$hold(posedge CLK, D, thold_D_CLK, notifier);
		$width(posedge CLK, twidth_hi_CLK, 0, notifier);
		$width(negedge CLK, twidth_lo_CLK, 0, notifier);
`endif
	endspecify
endmodule
`endcelldefine

// ===================================================================== toggles

`celldefine
// tspc_tgl_x1: divide-by-2 toggle, Q inverts at every CLK rise.
// Power-up state unknown (X) unless BIRDIV_INIT or set via dut.state.
module tspc_tgl_x1 (CLK, Q);
	input CLK;
	output Q;
	reg state;
	reg notifier;

`ifdef BIRDIV_INIT
	initial state = 1'b0;
`else
	initial state = 1'bx;
`endif
	always @(posedge CLK) state <= (CLK === 1'b1) ? ~state : 1'bx;
	always @(notifier) state <= 1'bx;
	buf (Q, state);

	specify
		specparam tcq_CLK_Q = 0.1, twidth_hi_CLK = 0.1, twidth_lo_CLK = 0.1;
		// (posedge CLK => Q): the data source is the cell's own state
		(posedge CLK => (Q -: Q)) = (tcq_CLK_Q, tcq_CLK_Q);
`ifndef BIRDIV_NO_TCHK
		$width(posedge CLK, twidth_hi_CLK, 0, notifier);
		$width(negedge CLK, twidth_lo_CLK, 0, notifier);
`endif
	endspecify
endmodule
`endcelldefine

`celldefine
// tmr_tspc_tgl_x1: triplicated toggle; modelled as its function, Q inverts
// at every CLK rise. Power-up state unknown (X) unless BIRDIV_INIT or set
// via dut.state.
module tmr_tspc_tgl_x1 (CLK, Q);
	input CLK;
	output Q;
	reg state;
	reg notifier;

`ifdef BIRDIV_INIT
	initial state = 1'b0;
`else
	initial state = 1'bx;
`endif
	always @(posedge CLK) state <= (CLK === 1'b1) ? ~state : 1'bx;
	always @(notifier) state <= 1'bx;
	buf (Q, state);

	specify
		specparam tcq_CLK_Q = 0.1, twidth_hi_CLK = 0.1, twidth_lo_CLK = 0.1;
		(posedge CLK => (Q -: Q)) = (tcq_CLK_Q, tcq_CLK_Q);
`ifndef BIRDIV_NO_TCHK
		$width(posedge CLK, twidth_hi_CLK, 0, notifier);
		$width(negedge CLK, twidth_lo_CLK, 0, notifier);
`endif
	endspecify
endmodule
`endcelldefine

// ===================================================================== 2/3 dividers

`celldefine
// div23_x1: divide-by-2/3 clocked on IN rising (Perrott p.32).
// Reg A: qa <= CON & !qb; Reg B: qb <= !qb | qa; OUT = qb.
// CON = 0: divide by 2; CON = 1: divide by 3.
// Power-up state unknown (X) unless BIRDIV_INIT or set via dut.qa/dut.qb.
module div23_x1 (IN, CON, OUT);
	input IN, CON;
	output OUT;
	reg qa, qb;
	reg notifier;

`ifdef BIRDIV_INIT
	initial begin qa = 1'b0; qb = 1'b0; end
`else
	initial begin qa = 1'bx; qb = 1'bx; end
`endif
	always @(posedge IN)
		if (IN === 1'b1) begin
			qa <= CON & ~qb;
			qb <= ~qb | qa;
		end else begin
			qa <= 1'bx;
			qb <= 1'bx;
		end
	always @(notifier) begin qa <= 1'bx; qb <= 1'bx; end
	buf (OUT, qb);

	specify
		specparam tcq_IN_OUT = 0.1, tsetup_CON_IN = 0.1, thold_CON_IN = 0.1;
		specparam twidth_hi_IN = 0.1, twidth_lo_IN = 0.1;
		// (posedge IN => OUT): the data source is the cell's own state
		(posedge IN => (OUT : OUT)) = (tcq_IN_OUT, tcq_IN_OUT);
`ifndef BIRDIV_NO_TCHK
		$setup(CON, posedge IN, tsetup_CON_IN, notifier);
		$hold(posedge IN, CON, thold_CON_IN, notifier);
		$width(posedge IN, twidth_hi_IN, 0, notifier);
		$width(negedge IN, twidth_lo_IN, 0, notifier);
`endif
	endspecify
endmodule
`endcelldefine

`celldefine
// div23_tmr_x1: triplicated divide-by-2/3; modelled as its function (that
// of div23_x1). Power-up state unknown (X) unless BIRDIV_INIT or set via
// dut.qa/dut.qb.
module div23_tmr_x1 (IN, CON, OUT);
	input IN, CON;
	output OUT;
	reg qa, qb;
	reg notifier;

`ifdef BIRDIV_INIT
	initial begin qa = 1'b0; qb = 1'b0; end
`else
	initial begin qa = 1'bx; qb = 1'bx; end
`endif
	always @(posedge IN)
		if (IN === 1'b1) begin
			qa <= CON & ~qb;
			qb <= ~qb | qa;
		end else begin
			qa <= 1'bx;
			qb <= 1'bx;
		end
	always @(notifier) begin qa <= 1'bx; qb <= 1'bx; end
	buf (OUT, qb);

	specify
		specparam tcq_IN_OUT = 0.1, tsetup_CON_IN = 0.1, thold_CON_IN = 0.1;
		specparam twidth_hi_IN = 0.1, twidth_lo_IN = 0.1;
		(posedge IN => (OUT : OUT)) = (tcq_IN_OUT, tcq_IN_OUT);
`ifndef BIRDIV_NO_TCHK
		$setup(CON, posedge IN, tsetup_CON_IN, notifier);
		$hold(posedge IN, CON, thold_CON_IN, notifier);
		$width(posedge IN, twidth_hi_IN, 0, notifier);
		$width(negedge IN, twidth_lo_IN, 0, notifier);
`endif
	endspecify
endmodule
`endcelldefine
