************************************************************************
* Birdiv: radiation-tolerant divider cells for IHP SG13G2. CDL view.
* Generated from cells/*.net by cdl/make_cdl.py; do not edit by hand
* (`make cdl` regenerates it, tests/test_cdl.py checks it is current).
************************************************************************

************************************************************************
* Cell Name:    inv_x1
* inv_x1: Y = !A. NMOS 0.74 / PMOS 1.12 as the kit's sg13g2_inv_1, for like delay.
************************************************************************

.SUBCKT inv_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS

************************************************************************
* Cell Name:    inv_x4
* inv_x4: Y = !A, four times inv_x1 (four fingers of 0.74 / 1.12).
************************************************************************

.SUBCKT inv_x4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=2.96u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=4.48u l=0.13u ng=1
.ENDS

************************************************************************
* Cell Name:    buf_x2
* buf_x2: X = A. An x1 input stage (small input load) drives an x2 output stage.
************************************************************************

.SUBCKT buf_x2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 nA A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 nA A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN1 X nA VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=1
MP1 X nA VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=1
.ENDS

************************************************************************
* Cell Name:    buf_x8
* buf_x8: X = A. An x2 stage drives an x8 stage (fan-out of four between stages).
************************************************************************

.SUBCKT buf_x8 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 nA A VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=1
MP0 nA A VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=1
MN1 X nA VSS VSS sg13_lv_nmos m=1 w=5.92u l=0.13u ng=1
MP1 X nA VDD VDD sg13_lv_pmos m=1 w=8.96u l=0.13u ng=1
.ENDS

************************************************************************
* Cell Name:    tiehi
* tiehi: H = 1 through a PMOS, never a gate on a rail (ESD). The NMOS holds
************************************************************************

.SUBCKT tiehi H VDD VSS
*.PININFO H:O VDD:B VSS:B
MN0 nlo H VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 H nlo VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
.ENDS

************************************************************************
* Cell Name:    tielo
* tielo: L = 0 through an NMOS, never a gate on a rail (ESD). The PMOS holds
************************************************************************

.SUBCKT tielo L VDD VSS
*.PININFO L:O VDD:B VSS:B
MN0 L nhi VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 nhi L VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
.ENDS

************************************************************************
* Cell Name:    tap
* tap: substrate and well ties only (p-tap to VSS, n-tap to VDD), no devices.
************************************************************************

.SUBCKT tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

************************************************************************
* Cell Name:    fill1
* fill1: rails, well and implant only; no taps (tap policy: docs/template.md).
************************************************************************

.SUBCKT fill1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

************************************************************************
* Cell Name:    fill2
* fill2: rails, well and implant only; no taps (tap policy: docs/template.md).
************************************************************************

.SUBCKT fill2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

************************************************************************
* Cell Name:    fill4
* fill4: rails, well and implant only; no taps (tap policy: docs/template.md).
************************************************************************

.SUBCKT fill4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

************************************************************************
* Cell Name:    decap
* decap: MOS capacitance between the rails. Gates are driven by a tie pair
************************************************************************

.SUBCKT decap VDD VSS
*.PININFO VDD:B VSS:B
MN0 nlo nhi VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 nhi nlo VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNC VSS nhi VSS VSS sg13_lv_nmos m=1 w=2.68u l=0.13u ng=1
MPC VDD nlo VDD VDD sg13_lv_pmos m=1 w=2.38u l=0.13u ng=1
.ENDS

************************************************************************
* Cell Name:    maj3_x1
* maj3_x1: majority voter, Y = MAJ(A,B,C) = AB + BC + CA.
************************************************************************

.SUBCKT maj3_x1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MNM1 nY A Mm1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNM2 Mm1 B VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNM3 nY C Mm2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNM4 Mm2 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNM5 Mm2 B VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPM1 Mp1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPM2 nY B Mp1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPM3 nY C Mp2 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPM4 Mp2 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPM5 Mp2 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNO Y nY VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPO Y nY VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS

************************************************************************
* Cell Name:    maj3_x2
* maj3_x2: majority voter, Y = MAJ(A,B,C) = AB + BC + CA.
************************************************************************

.SUBCKT maj3_x2 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MNM1 nY A Mm1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNM2 Mm1 B VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNM3 nY C Mm2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNM4 Mm2 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNM5 Mm2 B VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPM1 Mp1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPM2 nY B Mp1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPM3 nY C Mp2 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPM4 Mp2 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPM5 Mp2 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNO Y nY VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=1
MPO Y nY VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=1
.ENDS

************************************************************************
* Cell Name:    setf_x1
* setf_x1: single-event-transient filter, Y = A once A has been stable for
************************************************************************

.SUBCKT setf_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MND1 d1 A VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MPD1 d1 A VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MND2 d2 d1 VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MPD2 d2 d1 VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MND3 d3 d2 VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MPD3 d3 d2 VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MND4 Ad d3 VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MPD4 Ad d3 VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MPC1 c1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPC2 nY Ad c1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNC1 nY Ad c2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNC2 c2 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNK nY Y kn VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MNK2 kn Y VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MPK nY Y VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MNO Y nY VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPO Y nY VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS

************************************************************************
* Cell Name:    cqual_x1
* cqual_x1: control qualifier of the 8/9 prescaler (Perrott pp.31, 33):
************************************************************************

.SUBCKT cqual_x1 CON A B CONQ VDD VSS
*.PININFO CON:I A:I B:I CONQ:O VDD:B VSS:B
MNI nCON CON VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPI nCON CON VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 p1 nCON VDD VDD sg13_lv_pmos m=1 w=1.68u l=0.13u ng=1
MP2 p2 A p1 VDD sg13_lv_pmos m=1 w=1.68u l=0.13u ng=1
MP3 CONQ B p2 VDD sg13_lv_pmos m=1 w=1.68u l=0.13u ng=1
MN1 CONQ nCON VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 CONQ A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN3 CONQ B VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS

************************************************************************
* Cell Name:    tspc_dff_x1
* tspc_dff_x1: rising-edge true-single-phase-clock register (Yuan-Svensson,
************************************************************************

.SUBCKT tspc_dff_x1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MP1 n1 D VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2 X CLK n1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN1 X D VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP3 Y CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN2 Y X n2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN3 n2 CLK VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP4 QB Y VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN4 QB CLK n3 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN5 n3 Y VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP6 Q QB VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN6 Q QB VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS

************************************************************************
* Cell Name:    tspc_tgl_x1
* tspc_tgl_x1: toggle divide-by-2 (Perrott p.4): the TSPC register of
************************************************************************

.SUBCKT tspc_tgl_x1 CLK Q VDD VSS
*.PININFO CLK:I Q:O VDD:B VSS:B
MP1 n1 QB VDD VDD sg13_lv_pmos m=1 w=1.19u l=0.13u ng=1
MP2 X CLK n1 VDD sg13_lv_pmos m=1 w=1.19u l=0.13u ng=1
MN1 X QB VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MP3 Y CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN2 Y X n2 VSS sg13_lv_nmos m=1 w=0.9u l=0.13u ng=1
MN3 n2 CLK VSS VSS sg13_lv_nmos m=1 w=0.9u l=0.13u ng=1
MP4 QB Y VDD VDD sg13_lv_pmos m=1 w=1.19u l=0.13u ng=1
MN4 QB CLK n3 VSS sg13_lv_nmos m=1 w=0.9u l=0.13u ng=1
MN5 n3 Y VSS VSS sg13_lv_nmos m=1 w=0.9u l=0.13u ng=1
MP6 Q QB VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN6 Q QB VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS

************************************************************************
* Cell Name:    div23_x1
* div23_x1: the classical divide-by-2/3 (Perrott p.32) in TSPC form, clocked
************************************************************************

.SUBCKT div23_x1 IN CON OUT VDD VSS
*.PININFO IN:I CON:I OUT:O VDD:B VSS:B
MPA1 An1 QB VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPA9 XA IN An1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNA1 XA QB VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPA3 YA IN VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNA2 YA XA An2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNA9 An2 CON Am1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNA3 Am1 IN VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPA4 QA YA VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNA4 QA IN An3 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNA5 An3 YA VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNQ QB QBb VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPQ QB QBb VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPB1 Bp1 QBb VDD VDD sg13_lv_pmos m=1 w=2u l=0.13u ng=1
MPB2 Bp2 QA Bp1 VDD sg13_lv_pmos m=1 w=2u l=0.13u ng=1
MPB9 XB IN Bp2 VDD sg13_lv_pmos m=1 w=2u l=0.13u ng=1
MNB1 XB QBb VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNB9 XB QA VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPB3 YB IN VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNB2 YB XB Bn2 VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=1
MNB3 Bn2 IN VSS VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=1
MPB4 QBb YB VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNB4 QBb IN Bn3 VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=1
MNB5 Bn3 YB VSS VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=1
MNO OUT QBb VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPO OUT QBb VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS

************************************************************************
* Cell Name:    tmr_tspc_dff_x1
* tmr_tspc_dff_x1: triplicated TSPC register, Q = D sampled at CLK rise.
************************************************************************

.SUBCKT tmr_tspc_dff_x1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MND1 d1 D VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MPD1 d1 D VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MND2 d2 d1 VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MPD2 d2 d1 VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MND3 d3 d2 VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MPD3 d3 d2 VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MND4 Dd d3 VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MPD4 Dd d3 VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MPC1 c1 D VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPC2 nDf Dd c1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNC1 nDf Dd c2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNC2 c2 D VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNK nDf Df VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MPK nDf Df VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MNF Df nDf VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPF Df nDf VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPR01 R0n1 Df VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPR02 X0 CLK R0n1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNR01 X0 Df VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPR03 Y0 CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNR02 Y0 X0 R0n2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNR03 R0n2 CLK VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPR04 QB0 Y0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNR04 QB0 CLK R0n3 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNR05 R0n3 Y0 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPR11 R1n1 Df VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPR12 X1 CLK R1n1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNR11 X1 Df VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPR13 Y1 CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNR12 Y1 X1 R1n2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNR13 R1n2 CLK VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPR14 QB1 Y1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNR14 QB1 CLK R1n3 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNR15 R1n3 Y1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPR21 R2n1 Df VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPR22 X2 CLK R2n1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNR21 X2 Df VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPR23 Y2 CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNR22 Y2 X2 R2n2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNR23 R2n2 CLK VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPR24 QB2 Y2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNR24 QB2 CLK R2n3 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNR25 R2n3 Y2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNQ1 Q QB0 Qm1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNQ2 Qm1 QB1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNQ3 Q QB2 Qm2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNQ4 Qm2 QB0 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNQ5 Qm2 QB1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPQ1 Qp1 QB0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPQ2 Q QB1 Qp1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPQ3 Q QB2 Qp2 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPQ4 Qp2 QB0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPQ5 Qp2 QB1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS

************************************************************************
* Cell Name:    tmr_tspc_tgl_x1
* tmr_tspc_tgl_x1: triplicated TSPC toggle. Each copy's first stage is a
************************************************************************

.SUBCKT tmr_tspc_tgl_x1 CLK Q VDD VSS
*.PININFO CLK:I Q:O VDD:B VSS:B
MNV01 X0 QB0 V0m1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNV02 V0m1 QB1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNV03 X0 QB2 V0m2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNV04 V0m2 QB0 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNV05 V0m2 QB1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPV01 V0p1 QB0 V0u VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPV02 X0 QB1 V0p1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPV03 X0 QB2 V0p2 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPV04 V0p2 QB0 V0u VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPV05 V0p2 QB1 V0u VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPV06 V0u CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPT03 Y0 CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNT02 Y0 X0 T0n2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNT03 T0n2 CLK VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPT04 QB0 Y0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNT04 QB0 CLK T0n3 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNT05 T0n3 Y0 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNV11 X1 QB0 V1m1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNV12 V1m1 QB1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNV13 X1 QB2 V1m2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNV14 V1m2 QB0 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNV15 V1m2 QB1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPV11 V1p1 QB0 V1u VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPV12 X1 QB1 V1p1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPV13 X1 QB2 V1p2 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPV14 V1p2 QB0 V1u VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPV15 V1p2 QB1 V1u VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPV16 V1u CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPT13 Y1 CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNT12 Y1 X1 T1n2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNT13 T1n2 CLK VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPT14 QB1 Y1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNT14 QB1 CLK T1n3 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNT15 T1n3 Y1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNV21 X2 QB0 V2m1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNV22 V2m1 QB1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNV23 X2 QB2 V2m2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNV24 V2m2 QB0 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNV25 V2m2 QB1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPV21 V2p1 QB0 V2u VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPV22 X2 QB1 V2p1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPV23 X2 QB2 V2p2 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPV24 V2p2 QB0 V2u VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPV25 V2p2 QB1 V2u VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPV26 V2u CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPT23 Y2 CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNT22 Y2 X2 T2n2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNT23 T2n2 CLK VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPT24 QB2 Y2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNT24 QB2 CLK T2n3 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNT25 T2n3 Y2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNQ1 Q QB0 Qm1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNQ2 Qm1 QB1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNQ3 Q QB2 Qm2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNQ4 Qm2 QB0 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNQ5 Qm2 QB1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPQ1 Qp1 QB0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPQ2 Q QB1 Qp1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPQ3 Q QB2 Qp2 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPQ4 Qp2 QB0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPQ5 Qp2 QB1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS

************************************************************************
* Cell Name:    div23_tmr_x1
* div23_tmr_x1: triplicated divide-by-2/3. Three copies of div23_x1's Reg A and
************************************************************************

.SUBCKT div23_tmr_x1 IN CON OUT VDD VSS
*.PININFO IN:I CON:I OUT:O VDD:B VSS:B
MNW01 NB0 QB0 W0m1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNW02 W0m1 QB1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNW03 NB0 QB2 W0m2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNW04 W0m2 QB0 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNW05 W0m2 QB1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPW01 W0p1 QB0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPW02 NB0 QB1 W0p1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPW03 NB0 QB2 W0p2 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPW04 W0p2 QB0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPW05 W0p2 QB1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNW0I PB0 NB0 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPW0I PB0 NB0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPA01 A0n1 CON VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPA02 A0n1 NB0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPA09 XA0 IN A0n1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNA01 XA0 CON A0m1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNA09 A0m1 NB0 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPA03 YA0 IN VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNA02 YA0 XA0 A0n2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNA03 A0n2 IN VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPA04 QAb0 YA0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNA04 QAb0 IN A0n3 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNA05 A0n3 YA0 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPB01 B0p1 PB0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPB02 B0p1 QAb0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPB09 XB0 IN B0p1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNB01 XB0 PB0 B0m1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNB09 B0m1 QAb0 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPB03 YB0 IN VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNB02 YB0 XB0 B0n2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNB03 B0n2 IN VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPB04 QB0 YB0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNB04 QB0 IN B0n3 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNB05 B0n3 YB0 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNW11 NB1 QB0 W1m1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNW12 W1m1 QB1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNW13 NB1 QB2 W1m2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNW14 W1m2 QB0 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNW15 W1m2 QB1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPW11 W1p1 QB0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPW12 NB1 QB1 W1p1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPW13 NB1 QB2 W1p2 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPW14 W1p2 QB0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPW15 W1p2 QB1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNW1I PB1 NB1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPW1I PB1 NB1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPA11 A1n1 CON VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPA12 A1n1 NB1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPA19 XA1 IN A1n1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNA11 XA1 CON A1m1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNA19 A1m1 NB1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPA13 YA1 IN VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNA12 YA1 XA1 A1n2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNA13 A1n2 IN VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPA14 QAb1 YA1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNA14 QAb1 IN A1n3 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNA15 A1n3 YA1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPB11 B1p1 PB1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPB12 B1p1 QAb1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPB19 XB1 IN B1p1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNB11 XB1 PB1 B1m1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNB19 B1m1 QAb1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPB13 YB1 IN VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNB12 YB1 XB1 B1n2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNB13 B1n2 IN VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPB14 QB1 YB1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNB14 QB1 IN B1n3 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNB15 B1n3 YB1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNW21 NB2 QB0 W2m1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNW22 W2m1 QB1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNW23 NB2 QB2 W2m2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNW24 W2m2 QB0 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNW25 W2m2 QB1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPW21 W2p1 QB0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPW22 NB2 QB1 W2p1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPW23 NB2 QB2 W2p2 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPW24 W2p2 QB0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPW25 W2p2 QB1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNW2I PB2 NB2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPW2I PB2 NB2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPA21 A2n1 CON VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPA22 A2n1 NB2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPA29 XA2 IN A2n1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNA21 XA2 CON A2m1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNA29 A2m1 NB2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPA23 YA2 IN VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNA22 YA2 XA2 A2n2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNA23 A2n2 IN VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPA24 QAb2 YA2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNA24 QAb2 IN A2n3 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNA25 A2n3 YA2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPB21 B2p1 PB2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPB22 B2p1 QAb2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPB29 XB2 IN B2p1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNB21 XB2 PB2 B2m1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNB29 B2m1 QAb2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPB23 YB2 IN VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNB22 YB2 XB2 B2n2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNB23 B2n2 IN VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPB24 QB2 YB2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNB24 QB2 IN B2n3 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNB25 B2n3 YB2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNO OUT NB0 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPO OUT NB0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
