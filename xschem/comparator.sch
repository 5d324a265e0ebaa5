v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm latch} 0 -120 0 0 0.4 0.4 {}
T {output buffers and sr latch} 1400 -120 0 0 0.4 0.4 {}
T {retiming latch, open while clk is low} 2800 -120 0 0 0.4 0.4 {}
C {ipin.sym} -200 -50 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -20 0 0 {name=p2 lab=inm}
C {ipin.sym} -200 10 0 0 {name=p3 lab=clk}
C {opin.sym} -120 -50 0 0 {name=p4 lab=dout}
C {opin.sym} -120 -20 0 0 {name=p5 lab=doutb}
C {iopin.sym} -120 10 0 0 {name=p6 lab=vdd}
C {iopin.sym} -120 40 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MT L=l_mt W=w_mt nf=nf_mt mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M1 L=l_m1 W=w_m1 nf=nf_m1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=na}
C {lab_pin.sym} 220 30 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M2 L=l_m2 W=w_m2 nf=nf_m2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=nb}
C {lab_pin.sym} 420 30 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=inm}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M3 L=l_m3 W=w_m3 nf=nf_m3 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=outm}
C {lab_pin.sym} 620 30 0 1 {name=l14 lab=na}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=M4 L=l_m4 W=w_m4 nf=nf_m4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 820 30 0 1 {name=l18 lab=nb}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=outm}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=M5 L=l_m5 W=w_m5 nf=nf_m5 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l22 lab=outm}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 250 0 0 {name=M6 L=l_m6 W=w_m6 nf=nf_m6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 280 0 1 {name=l26 lab=outp}
C {lab_pin.sym} -20 250 0 0 {name=l27 lab=outm}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 250 0 0 {name=MR1 L=l_mr1 W=w_mr1 nf=nf_mr1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 220 280 0 1 {name=l30 lab=outm}
C {lab_pin.sym} 180 250 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 220 250 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 250 0 0 {name=MR2 L=l_mr2 W=w_mr2 nf=nf_mr2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 420 280 0 1 {name=l34 lab=outp}
C {lab_pin.sym} 380 250 0 0 {name=l35 lab=clk}
C {lab_pin.sym} 420 250 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 250 0 0 {name=MR3 L=l_mr3 W=w_mr3 nf=nf_mr3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 620 280 0 1 {name=l38 lab=na}
C {lab_pin.sym} 580 250 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 620 250 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 250 0 0 {name=MR4 L=l_mr4 W=w_mr4 nf=nf_mr4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 820 280 0 1 {name=l42 lab=nb}
C {lab_pin.sym} 780 250 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 820 250 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 0 0 0 {name=MBN1 L=l_mbn1 W=w_mbn1 nf=nf_mbn1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l45 lab=set}
C {lab_pin.sym} 1420 30 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l47 lab=outm}
C {lab_pin.sym} 1420 0 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MBP1 L=l_mbp1 W=w_mbp1 nf=nf_mbp1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l50 lab=set}
C {lab_pin.sym} 1580 0 0 0 {name=l51 lab=outm}
C {lab_pin.sym} 1620 0 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 0 0 0 {name=MBN2 L=l_mbn2 W=w_mbn2 nf=nf_mbn2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l53 lab=rst}
C {lab_pin.sym} 1820 30 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l55 lab=outp}
C {lab_pin.sym} 1820 0 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MBP2 L=l_mbp2 W=w_mbp2 nf=nf_mbp2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l58 lab=rst}
C {lab_pin.sym} 1980 0 0 0 {name=l59 lab=outp}
C {lab_pin.sym} 2020 0 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 0 0 0 {name=MLP1 L=l_mlp1 W=w_mlp1 nf=nf_mlp1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2220 30 0 1 {name=l62 lab=sa}
C {lab_pin.sym} 2180 0 0 0 {name=l63 lab=rst}
C {lab_pin.sym} 2220 0 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=MLP2 L=l_mlp2 W=w_mlp2 nf=nf_mlp2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l65 lab=sa}
C {lab_pin.sym} 2420 30 0 1 {name=l66 lab=decision}
C {lab_pin.sym} 2380 0 0 0 {name=l67 lab=decisionb}
C {lab_pin.sym} 2420 0 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 250 0 0 {name=MLN1 L=l_mln1 W=w_mln1 nf=nf_mln1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 220 0 1 {name=l69 lab=decision}
C {lab_pin.sym} 1420 280 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1380 250 0 0 {name=l71 lab=rst}
C {lab_pin.sym} 1420 250 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 250 0 0 {name=MLN2 L=l_mln2 W=w_mln2 nf=nf_mln2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l73 lab=decision}
C {lab_pin.sym} 1620 280 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1580 250 0 0 {name=l75 lab=decisionb}
C {lab_pin.sym} 1620 250 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 250 0 0 {name=MLP3 L=l_mlp3 W=w_mlp3 nf=nf_mlp3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1820 280 0 1 {name=l78 lab=sb}
C {lab_pin.sym} 1780 250 0 0 {name=l79 lab=set}
C {lab_pin.sym} 1820 250 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 250 0 0 {name=MLP4 L=l_mlp4 W=w_mlp4 nf=nf_mlp4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l81 lab=sb}
C {lab_pin.sym} 2020 280 0 1 {name=l82 lab=decisionb}
C {lab_pin.sym} 1980 250 0 0 {name=l83 lab=decision}
C {lab_pin.sym} 2020 250 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 250 0 0 {name=MLN3 L=l_mln3 W=w_mln3 nf=nf_mln3 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 220 0 1 {name=l85 lab=decisionb}
C {lab_pin.sym} 2220 280 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2180 250 0 0 {name=l87 lab=set}
C {lab_pin.sym} 2220 250 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 250 0 0 {name=MLN4 L=l_mln4 W=w_mln4 nf=nf_mln4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 220 0 1 {name=l89 lab=decisionb}
C {lab_pin.sym} 2420 280 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 2380 250 0 0 {name=l91 lab=decision}
C {lab_pin.sym} 2420 250 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 0 0 0 {name=MCN L=l_mcn W=w_mcn nf=nf_mcn mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l93 lab=clkb}
C {lab_pin.sym} 2820 30 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 2780 0 0 0 {name=l95 lab=clk}
C {lab_pin.sym} 2820 0 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 0 0 0 {name=MCP L=l_mcp W=w_mcp nf=nf_mcp mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 3020 30 0 1 {name=l98 lab=clkb}
C {lab_pin.sym} 2980 0 0 0 {name=l99 lab=clk}
C {lab_pin.sym} 3020 0 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 0 0 0 {name=MTP1 L=l_mtp1 W=w_mtp1 nf=nf_mtp1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 3220 30 0 1 {name=l102 lab=ta}
C {lab_pin.sym} 3180 0 0 0 {name=l103 lab=decisionb}
C {lab_pin.sym} 3220 0 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 0 0 0 {name=MTP2 L=l_mtp2 W=w_mtp2 nf=nf_mtp2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=l105 lab=ta}
C {lab_pin.sym} 3420 30 0 1 {name=l106 lab=held}
C {lab_pin.sym} 3380 0 0 0 {name=l107 lab=clk}
C {lab_pin.sym} 3420 0 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 0 0 0 {name=MTN1 L=l_mtn1 W=w_mtn1 nf=nf_mtn1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l109 lab=held}
C {lab_pin.sym} 3620 30 0 1 {name=l110 lab=tb}
C {lab_pin.sym} 3580 0 0 0 {name=l111 lab=clkb}
C {lab_pin.sym} 3620 0 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 0 0 0 {name=MTN2 L=l_mtn2 W=w_mtn2 nf=nf_mtn2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 1 {name=l113 lab=tb}
C {lab_pin.sym} 3820 30 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 3780 0 0 0 {name=l115 lab=decisionb}
C {lab_pin.sym} 3820 0 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 250 0 0 {name=MFP1 L=l_mfp1 W=w_mfp1 nf=nf_mfp1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 220 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2820 280 0 1 {name=l118 lab=fa}
C {lab_pin.sym} 2780 250 0 0 {name=l119 lab=doutb}
C {lab_pin.sym} 2820 250 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 250 0 0 {name=MFP2 L=l_mfp2 W=w_mfp2 nf=nf_mfp2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 220 0 1 {name=l121 lab=fa}
C {lab_pin.sym} 3020 280 0 1 {name=l122 lab=held}
C {lab_pin.sym} 2980 250 0 0 {name=l123 lab=clkb}
C {lab_pin.sym} 3020 250 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 250 0 0 {name=MFN1 L=l_mfn1 W=w_mfn1 nf=nf_mfn1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 220 0 1 {name=l125 lab=held}
C {lab_pin.sym} 3220 280 0 1 {name=l126 lab=fb}
C {lab_pin.sym} 3180 250 0 0 {name=l127 lab=clk}
C {lab_pin.sym} 3220 250 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 250 0 0 {name=MFN2 L=l_mfn2 W=w_mfn2 nf=nf_mfn2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3420 220 0 1 {name=l129 lab=fb}
C {lab_pin.sym} 3420 280 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 3380 250 0 0 {name=l131 lab=doutb}
C {lab_pin.sym} 3420 250 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 250 0 0 {name=MON1 L=l_mon1 W=w_mon1 nf=nf_mon1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 220 0 1 {name=l133 lab=doutb}
C {lab_pin.sym} 3620 280 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 3580 250 0 0 {name=l135 lab=held}
C {lab_pin.sym} 3620 250 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 250 0 0 {name=MOP1 L=l_mop1 W=w_mop1 nf=nf_mop1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 220 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 3820 280 0 1 {name=l138 lab=doutb}
C {lab_pin.sym} 3780 250 0 0 {name=l139 lab=held}
C {lab_pin.sym} 3820 250 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 500 0 0 {name=MON2 L=l_mon2 W=w_mon2 nf=nf_mon2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 470 0 1 {name=l141 lab=dout}
C {lab_pin.sym} 2820 530 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 2780 500 0 0 {name=l143 lab=doutb}
C {lab_pin.sym} 2820 500 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 500 0 0 {name=MOP2 L=l_mop2 W=w_mop2 nf=nf_mop2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 470 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 3020 530 0 1 {name=l146 lab=dout}
C {lab_pin.sym} 2980 500 0 0 {name=l147 lab=doutb}
C {lab_pin.sym} 3020 500 0 1 {name=l148 lab=vdd}
