v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -50 0 0 {name=p1 lab=ib1}
C {ipin.sym} -200 -20 0 0 {name=p2 lab=ib2}
C {ipin.sym} -200 10 0 0 {name=p3 lab=ib3}
C {ipin.sym} -200 40 0 0 {name=p4 lab=ifs}
C {opin.sym} -200 70 0 0 {name=p5 lab=vmid}
C {iopin.sym} -120 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -120 130 0 0 {name=p7 lab=vss}
T {constant-gm reference} 0 130 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 250 0 0 {name=M1 L=l_m1 W=w_m1 nf=nf_m1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l1 lab=g}
C {lab_pin.sym} 20 280 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 250 0 0 {name=l3 lab=g}
C {lab_pin.sym} 20 250 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 250 0 0 {name=M2 L=l_m2 W=w_m2 nf=nf_m2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l5 lab=nd2}
C {lab_pin.sym} 220 280 0 1 {name=l6 lab=rs}
C {lab_pin.sym} 180 250 0 0 {name=l7 lab=g}
C {lab_pin.sym} 220 250 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 400 250 0 0 {name=R W=w_r L=l_r model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 220 0 0 {name=l9 lab=rs}
C {lab_pin.sym} 400 280 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 380 250 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 250 0 0 {name=MC1 L=l_mc1 W=w_mc1 nf=nf_mc1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l12 lab=vcn}
C {lab_pin.sym} 620 280 0 1 {name=l13 lab=g}
C {lab_pin.sym} 580 250 0 0 {name=l14 lab=vcn}
C {lab_pin.sym} 620 250 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 250 0 0 {name=MC2 L=l_mc2 W=w_mc2 nf=nf_mc2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l16 lab=pg}
C {lab_pin.sym} 820 280 0 1 {name=l17 lab=nd2}
C {lab_pin.sym} 780 250 0 0 {name=l18 lab=vcn}
C {lab_pin.sym} 820 250 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 250 0 0 {name=MP1 L=l_mp1 W=w_mp1 nf=nf_mp1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1020 280 0 1 {name=l21 lab=x1}
C {lab_pin.sym} 980 250 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 1020 250 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 250 0 0 {name=MP2 L=l_mp2 W=w_mp2 nf=nf_mp2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1220 280 0 1 {name=l25 lab=x2}
C {lab_pin.sym} 1180 250 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 1220 250 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 250 0 0 {name=MQ1 L=l_mq1 W=w_mq1 nf=nf_mq1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 220 0 1 {name=l28 lab=x1}
C {lab_pin.sym} 1420 280 0 1 {name=l29 lab=vcn}
C {lab_pin.sym} 1380 250 0 0 {name=l30 lab=vcp}
C {lab_pin.sym} 1420 250 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 250 0 0 {name=MQ2 L=l_mq2 W=w_mq2 nf=nf_mq2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l32 lab=x2}
C {lab_pin.sym} 1620 280 0 1 {name=l33 lab=pg}
C {lab_pin.sym} 1580 250 0 0 {name=l34 lab=vcp}
C {lab_pin.sym} 1620 250 0 1 {name=l35 lab=vdd}
T {cascode bias} 0 430 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 550 0 0 {name=MB1 L=l_mb1 W=w_mb1 nf=nf_mb1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=nb1}
C {lab_pin.sym} 20 580 0 1 {name=l37 lab=vss}
C {lab_pin.sym} -20 550 0 0 {name=l38 lab=g}
C {lab_pin.sym} 20 550 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 550 0 0 {name=MB2 L=l_mb2 W=w_mb2 nf=nf_mb2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 520 0 1 {name=l40 lab=vcp}
C {lab_pin.sym} 220 580 0 1 {name=l41 lab=nb1}
C {lab_pin.sym} 180 550 0 0 {name=l42 lab=vcn}
C {lab_pin.sym} 220 550 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 550 0 0 {name=MB3 L=l_mb3 W=w_mb3 nf=nf_mb3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 520 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 420 580 0 1 {name=l45 lab=vcp}
C {lab_pin.sym} 380 550 0 0 {name=l46 lab=vcp}
C {lab_pin.sym} 420 550 0 1 {name=l47 lab=vdd}
T {start-up} 0 730 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 850 0 0 {name=MS1 L=l_ms1 W=w_ms1 nf=nf_ms1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 20 880 0 1 {name=l49 lab=s1}
C {lab_pin.sym} -20 850 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 20 850 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 850 0 0 {name=MS2 L=l_ms2 W=w_ms2 nf=nf_ms2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 820 0 1 {name=l52 lab=s1}
C {lab_pin.sym} 220 880 0 1 {name=l53 lab=s2}
C {lab_pin.sym} 180 850 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 220 850 0 1 {name=l55 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 850 0 0 {name=MS3 L=l_ms3 W=w_ms3 nf=nf_ms3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 820 0 1 {name=l56 lab=s2}
C {lab_pin.sym} 420 880 0 1 {name=l57 lab=s3}
C {lab_pin.sym} 380 850 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 420 850 0 1 {name=l59 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 850 0 0 {name=MS4 L=l_ms4 W=w_ms4 nf=nf_ms4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 820 0 1 {name=l60 lab=s3}
C {lab_pin.sym} 620 880 0 1 {name=l61 lab=su}
C {lab_pin.sym} 580 850 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 620 850 0 1 {name=l63 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 850 0 0 {name=MS5 L=l_ms5 W=w_ms5 nf=nf_ms5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 820 0 1 {name=l64 lab=su}
C {lab_pin.sym} 820 880 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 780 850 0 0 {name=l66 lab=g}
C {lab_pin.sym} 820 850 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 850 0 0 {name=MS6 L=l_ms6 W=w_ms6 nf=nf_ms6 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 820 0 1 {name=l68 lab=pg}
C {lab_pin.sym} 1020 880 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 980 850 0 0 {name=l70 lab=su}
C {lab_pin.sym} 1020 850 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 850 0 0 {name=MS7 L=l_ms7 W=w_ms7 nf=nf_ms7 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 820 0 1 {name=l72 lab=vcp}
C {lab_pin.sym} 1220 880 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1180 850 0 0 {name=l74 lab=su}
C {lab_pin.sym} 1220 850 0 1 {name=l75 lab=vss}
T {ota bias sinks} 0 1030 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1150 0 0 {name=MO1 L=l_mo1 W=w_mo1 nf=nf_mo1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1120 0 1 {name=l76 lab=no1}
C {lab_pin.sym} 20 1180 0 1 {name=l77 lab=vss}
C {lab_pin.sym} -20 1150 0 0 {name=l78 lab=g}
C {lab_pin.sym} 20 1150 0 1 {name=l79 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1150 0 0 {name=MT1 L=l_mt1 W=w_mt1 nf=nf_mt1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1120 0 1 {name=l80 lab=ib1}
C {lab_pin.sym} 220 1180 0 1 {name=l81 lab=no1}
C {lab_pin.sym} 180 1150 0 0 {name=l82 lab=vcn}
C {lab_pin.sym} 220 1150 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1150 0 0 {name=MO2 L=l_mo2 W=w_mo2 nf=nf_mo2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1120 0 1 {name=l84 lab=no2}
C {lab_pin.sym} 420 1180 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 380 1150 0 0 {name=l86 lab=g}
C {lab_pin.sym} 420 1150 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1150 0 0 {name=MT2 L=l_mt2 W=w_mt2 nf=nf_mt2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1120 0 1 {name=l88 lab=ib2}
C {lab_pin.sym} 620 1180 0 1 {name=l89 lab=no2}
C {lab_pin.sym} 580 1150 0 0 {name=l90 lab=vcn}
C {lab_pin.sym} 620 1150 0 1 {name=l91 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1150 0 0 {name=MO3 L=l_mo3 W=w_mo3 nf=nf_mo3 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1120 0 1 {name=l92 lab=no3}
C {lab_pin.sym} 820 1180 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 780 1150 0 0 {name=l94 lab=g}
C {lab_pin.sym} 820 1150 0 1 {name=l95 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1150 0 0 {name=MT3 L=l_mt3 W=w_mt3 nf=nf_mt3 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 1120 0 1 {name=l96 lab=ib3}
C {lab_pin.sym} 1020 1180 0 1 {name=l97 lab=no3}
C {lab_pin.sym} 980 1150 0 0 {name=l98 lab=vcn}
C {lab_pin.sym} 1020 1150 0 1 {name=l99 lab=vss}
T {dac reference} 0 1330 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1450 0 0 {name=RD1 W=w_rd1 L=l_rd1 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1420 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 0 1480 0 0 {name=l101 lab=d1}
C {lab_pin.sym} -20 1450 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 200 1450 0 0 {name=RD2 W=w_rd2 L=l_rd2 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1420 0 0 {name=l103 lab=d1}
C {lab_pin.sym} 200 1480 0 0 {name=l104 lab=d2}
C {lab_pin.sym} 180 1450 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 400 1450 0 0 {name=RD3 W=w_rd3 L=l_rd3 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1420 0 0 {name=l106 lab=d2}
C {lab_pin.sym} 400 1480 0 0 {name=l107 lab=d3}
C {lab_pin.sym} 380 1450 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 600 1450 0 0 {name=RD4 W=w_rd4 L=l_rd4 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1420 0 0 {name=l109 lab=d3}
C {lab_pin.sym} 600 1480 0 0 {name=l110 lab=d4}
C {lab_pin.sym} 580 1450 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 800 1450 0 0 {name=RD5 W=w_rd5 L=l_rd5 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1420 0 0 {name=l112 lab=d4}
C {lab_pin.sym} 800 1480 0 0 {name=l113 lab=d5}
C {lab_pin.sym} 780 1450 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 1450 0 0 {name=RD6 W=w_rd6 L=l_rd6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1420 0 0 {name=l115 lab=d5}
C {lab_pin.sym} 1000 1480 0 0 {name=l116 lab=d6}
C {lab_pin.sym} 980 1450 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 1450 0 0 {name=RD7 W=w_rd7 L=l_rd7 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1420 0 0 {name=l118 lab=d6}
C {lab_pin.sym} 1200 1480 0 0 {name=l119 lab=ref}
C {lab_pin.sym} 1180 1450 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 1450 0 0 {name=RD8 W=w_rd8 L=l_rd8 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1420 0 0 {name=l121 lab=ref}
C {lab_pin.sym} 1400 1480 0 0 {name=l122 lab=d8}
C {lab_pin.sym} 1380 1450 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1600 1450 0 0 {name=RD9 W=w_rd9 L=l_rd9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1420 0 0 {name=l124 lab=d8}
C {lab_pin.sym} 1600 1480 0 0 {name=l125 lab=d9}
C {lab_pin.sym} 1580 1450 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1800 1450 0 0 {name=RD10 W=w_rd10 L=l_rd10 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1420 0 0 {name=l127 lab=d9}
C {lab_pin.sym} 1800 1480 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 1780 1450 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2000 1450 0 0 {name=RF1 W=w_rf1 L=l_rf1 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1420 0 0 {name=l130 lab=vr}
C {lab_pin.sym} 2000 1480 0 0 {name=l131 lab=f1}
C {lab_pin.sym} 1980 1450 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2200 1450 0 0 {name=RF2 W=w_rf2 L=l_rf2 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1420 0 0 {name=l133 lab=f1}
C {lab_pin.sym} 2200 1480 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 2180 1450 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2400 1450 0 0 {name=RF3 W=w_rf3 L=l_rf3 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1420 0 0 {name=l136 lab=vr}
C {lab_pin.sym} 2400 1480 0 0 {name=l137 lab=f3}
C {lab_pin.sym} 2380 1450 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2600 1450 0 0 {name=RF4 W=w_rf4 L=l_rf4 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 1420 0 0 {name=l139 lab=f3}
C {lab_pin.sym} 2600 1480 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 2580 1450 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 1450 0 0 {name=MA0 L=l_ma0 W=w_ma0 nf=nf_ma0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 1420 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 2820 1480 0 1 {name=l143 lab=tail}
C {lab_pin.sym} 2780 1450 0 0 {name=l144 lab=pg}
C {lab_pin.sym} 2820 1450 0 1 {name=l145 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 1450 0 0 {name=MA1 L=l_ma1 W=w_ma1 nf=nf_ma1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 1420 0 1 {name=l146 lab=tail}
C {lab_pin.sym} 3020 1480 0 1 {name=l147 lab=na}
C {lab_pin.sym} 2980 1450 0 0 {name=l148 lab=vr}
C {lab_pin.sym} 3020 1450 0 1 {name=l149 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 1450 0 0 {name=MA2 L=l_ma2 W=w_ma2 nf=nf_ma2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 1420 0 1 {name=l150 lab=tail}
C {lab_pin.sym} 3220 1480 0 1 {name=l151 lab=nb}
C {lab_pin.sym} 3180 1450 0 0 {name=l152 lab=ref}
C {lab_pin.sym} 3220 1450 0 1 {name=l153 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 1450 0 0 {name=MA3 L=l_ma3 W=w_ma3 nf=nf_ma3 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3420 1420 0 1 {name=l154 lab=na}
C {lab_pin.sym} 3420 1480 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 3380 1450 0 0 {name=l156 lab=na}
C {lab_pin.sym} 3420 1450 0 1 {name=l157 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 1450 0 0 {name=MA4 L=l_ma4 W=w_ma4 nf=nf_ma4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 1420 0 1 {name=l158 lab=nb}
C {lab_pin.sym} 3620 1480 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 3580 1450 0 0 {name=l160 lab=na}
C {lab_pin.sym} 3620 1450 0 1 {name=l161 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 1450 0 0 {name=MA5 L=l_ma5 W=w_ma5 nf=nf_ma5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 1420 0 1 {name=l162 lab=ao}
C {lab_pin.sym} 3820 1480 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 3780 1450 0 0 {name=l164 lab=nb}
C {lab_pin.sym} 3820 1450 0 1 {name=l165 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 1450 0 0 {name=MA6 L=l_ma6 W=w_ma6 nf=nf_ma6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4020 1420 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 4020 1480 0 1 {name=l167 lab=ao}
C {lab_pin.sym} 3980 1450 0 0 {name=l168 lab=pg}
C {lab_pin.sym} 4020 1450 0 1 {name=l169 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 1450 0 0 {name=CA model=cap_mim_m3_1 W=w_ca L=l_ca MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 1420 0 0 {name=l170 lab=ao}
C {lab_pin.sym} 4200 1480 0 0 {name=l171 lab=nb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4400 1450 0 0 {name=MF L=l_mf W=w_mf nf=nf_mf mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4420 1420 0 1 {name=l172 lab=ifs}
C {lab_pin.sym} 4420 1480 0 1 {name=l173 lab=vr}
C {lab_pin.sym} 4380 1450 0 0 {name=l174 lab=ao}
C {lab_pin.sym} 4420 1450 0 1 {name=l175 lab=vss}
T {vcm divider} 0 1630 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1750 0 0 {name=RV1 W=w_rv1 L=l_rv1 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1720 0 0 {name=l176 lab=vdd}
C {lab_pin.sym} 0 1780 0 0 {name=l177 lab=v1}
C {lab_pin.sym} -20 1750 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 200 1750 0 0 {name=RV2 W=w_rv2 L=l_rv2 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1720 0 0 {name=l179 lab=v1}
C {lab_pin.sym} 200 1780 0 0 {name=l180 lab=v2}
C {lab_pin.sym} 180 1750 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 400 1750 0 0 {name=RV3 W=w_rv3 L=l_rv3 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1720 0 0 {name=l182 lab=v2}
C {lab_pin.sym} 400 1780 0 0 {name=l183 lab=v3}
C {lab_pin.sym} 380 1750 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 600 1750 0 0 {name=RV4 W=w_rv4 L=l_rv4 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1720 0 0 {name=l185 lab=v3}
C {lab_pin.sym} 600 1780 0 0 {name=l186 lab=vmid}
C {lab_pin.sym} 580 1750 0 0 {name=l187 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 800 1750 0 0 {name=RV5 W=w_rv5 L=l_rv5 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1720 0 0 {name=l188 lab=vmid}
C {lab_pin.sym} 800 1780 0 0 {name=l189 lab=v5}
C {lab_pin.sym} 780 1750 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 1750 0 0 {name=RV6 W=w_rv6 L=l_rv6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1720 0 0 {name=l191 lab=v5}
C {lab_pin.sym} 1000 1780 0 0 {name=l192 lab=v6}
C {lab_pin.sym} 980 1750 0 0 {name=l193 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 1750 0 0 {name=RV7 W=w_rv7 L=l_rv7 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1720 0 0 {name=l194 lab=v6}
C {lab_pin.sym} 1200 1780 0 0 {name=l195 lab=v7}
C {lab_pin.sym} 1180 1750 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 1750 0 0 {name=RV8 W=w_rv8 L=l_rv8 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1720 0 0 {name=l197 lab=v7}
C {lab_pin.sym} 1400 1780 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 1380 1750 0 0 {name=l199 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1750 0 0 {name=CV model=cap_mim_m3_1 W=w_cv L=l_cv MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1720 0 0 {name=l200 lab=vmid}
C {lab_pin.sym} 1600 1780 0 0 {name=l201 lab=vss}
