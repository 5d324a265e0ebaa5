v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} 0 -120 0 0 0.4 0.4 {}
T {input pairs, folded-cascode summing stage, class-AB control} 1000 -120 0 0 0.4 0.4 {}
T {output} 2000 -120 0 0 0.4 0.4 {}
C {ipin.sym} -200 -50 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -20 0 0 {name=p2 lab=inm}
C {opin.sym} -120 -50 0 0 {name=p3 lab=out}
C {ipin.sym} -200 10 0 0 {name=p4 lab=ibias}
C {iopin.sym} -120 -20 0 0 {name=p5 lab=vdd}
C {iopin.sym} -120 10 0 0 {name=p6 lab=vddo}
C {iopin.sym} -120 40 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MB0 L=l_mb0 W=w_mb0 nf=nf_mb0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MB1 L=l_mb1 W=w_mb1 nf=nf_mb1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l6 lab=nb}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MB2 L=l_mb2 W=w_mb2 nf=nf_mb2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l10 lab=ncas}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MB3 L=l_mb3 W=w_mb3 nf=nf_mb3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l14 lab=nab}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MC1 L=l_mc1 W=w_mc1 nf=nf_mc1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l18 lab=pcas}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=pcas}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 250 0 0 {name=MD1 L=l_md1 W=w_md1 nf=nf_md1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 280 0 1 {name=l22 lab=pd1}
C {lab_pin.sym} -20 250 0 0 {name=l23 lab=pd1}
C {lab_pin.sym} 20 250 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 250 0 0 {name=MD2 L=l_md2 W=w_md2 nf=nf_md2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l25 lab=pd1}
C {lab_pin.sym} 220 280 0 1 {name=l26 lab=pab}
C {lab_pin.sym} 180 250 0 0 {name=l27 lab=pab}
C {lab_pin.sym} 220 250 0 1 {name=l28 lab=pd1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 250 0 0 {name=MD4 L=l_md4 W=w_md4 nf=nf_md4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l29 lab=nab}
C {lab_pin.sym} 420 280 0 1 {name=l30 lab=nd1}
C {lab_pin.sym} 380 250 0 0 {name=l31 lab=nab}
C {lab_pin.sym} 420 250 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 250 0 0 {name=MD3 L=l_md3 W=w_md3 nf=nf_md3 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l33 lab=nd1}
C {lab_pin.sym} 620 280 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 580 250 0 0 {name=l35 lab=nd1}
C {lab_pin.sym} 620 250 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 500 0 0 {name=MB4 L=l_mb4 W=w_mb4 nf=nf_mb4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l37 lab=nb}
C {lab_pin.sym} 20 530 0 1 {name=l38 lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l39 lab=nb}
C {lab_pin.sym} 20 500 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 500 0 0 {name=MB5 L=l_mb5 W=w_mb5 nf=nf_mb5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l41 lab=pcas}
C {lab_pin.sym} 220 530 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 180 500 0 0 {name=l43 lab=nb}
C {lab_pin.sym} 220 500 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 500 0 0 {name=MB6 L=l_mb6 W=w_mb6 nf=nf_mb6 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l45 lab=pab}
C {lab_pin.sym} 420 530 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 380 500 0 0 {name=l47 lab=nb}
C {lab_pin.sym} 420 500 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 500 0 0 {name=MC2 L=l_mc2 W=w_mc2 nf=nf_mc2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l49 lab=ncas}
C {lab_pin.sym} 620 530 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 580 500 0 0 {name=l51 lab=ncas}
C {lab_pin.sym} 620 500 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MP3 L=l_mp3 W=w_mp3 nf=nf_mp3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l54 lab=tailp}
C {lab_pin.sym} 980 0 0 0 {name=l55 lab=ibias}
C {lab_pin.sym} 1020 0 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MP4 L=l_mp4 W=w_mp4 nf=nf_mp4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l58 lab=fp1}
C {lab_pin.sym} 1180 0 0 0 {name=l59 lab=ibias}
C {lab_pin.sym} 1220 0 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=MP5 L=l_mp5 W=w_mp5 nf=nf_mp5 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1420 30 0 1 {name=l62 lab=fp2}
C {lab_pin.sym} 1380 0 0 0 {name=l63 lab=ibias}
C {lab_pin.sym} 1420 0 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 250 0 0 {name=MP1 L=l_mp1 W=w_mp1 nf=nf_mp1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l65 lab=tailp}
C {lab_pin.sym} 1020 280 0 1 {name=l66 lab=fn2}
C {lab_pin.sym} 980 250 0 0 {name=l67 lab=inp}
C {lab_pin.sym} 1020 250 0 1 {name=l68 lab=tailp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 250 0 0 {name=MP2 L=l_mp2 W=w_mp2 nf=nf_mp2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 220 0 1 {name=l69 lab=tailp}
C {lab_pin.sym} 1120 280 0 1 {name=l70 lab=fn1}
C {lab_pin.sym} 1080 250 0 0 {name=l71 lab=inm}
C {lab_pin.sym} 1120 250 0 1 {name=l72 lab=tailp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 250 0 0 {name=MP6 L=l_mp6 W=w_mp6 nf=nf_mp6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l73 lab=fp1}
C {lab_pin.sym} 1220 280 0 1 {name=l74 lab=x1}
C {lab_pin.sym} 1180 250 0 0 {name=l75 lab=pcas}
C {lab_pin.sym} 1220 250 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 250 0 0 {name=MP7 L=l_mp7 W=w_mp7 nf=nf_mp7 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 220 0 1 {name=l77 lab=fp2}
C {lab_pin.sym} 1420 280 0 1 {name=l78 lab=gp}
C {lab_pin.sym} 1380 250 0 0 {name=l79 lab=pcas}
C {lab_pin.sym} 1420 250 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 250 0 0 {name=MP8 L=l_mp8 W=w_mp8 nf=nf_mp8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l81 lab=x1}
C {lab_pin.sym} 1620 280 0 1 {name=l82 lab=x2}
C {lab_pin.sym} 1580 250 0 0 {name=l83 lab=pab}
C {lab_pin.sym} 1620 250 0 1 {name=l84 lab=x1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 250 0 0 {name=MP9 L=l_mp9 W=w_mp9 nf=nf_mp9 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l85 lab=gp}
C {lab_pin.sym} 1820 280 0 1 {name=l86 lab=gn}
C {lab_pin.sym} 1780 250 0 0 {name=l87 lab=pab}
C {lab_pin.sym} 1820 250 0 1 {name=l88 lab=gp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 500 0 0 {name=MN1 L=l_mn1 W=w_mn1 nf=nf_mn1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l89 lab=fp2}
C {lab_pin.sym} 1020 530 0 1 {name=l90 lab=tailn}
C {lab_pin.sym} 980 500 0 0 {name=l91 lab=inp}
C {lab_pin.sym} 1020 500 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 500 0 0 {name=MN2 L=l_mn2 W=w_mn2 nf=nf_mn2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 470 0 1 {name=l93 lab=fp1}
C {lab_pin.sym} 1120 530 0 1 {name=l94 lab=tailn}
C {lab_pin.sym} 1080 500 0 0 {name=l95 lab=inm}
C {lab_pin.sym} 1120 500 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 500 0 0 {name=MN6 L=l_mn6 W=w_mn6 nf=nf_mn6 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l97 lab=x2}
C {lab_pin.sym} 1220 530 0 1 {name=l98 lab=fn1}
C {lab_pin.sym} 1180 500 0 0 {name=l99 lab=ncas}
C {lab_pin.sym} 1220 500 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 500 0 0 {name=MN7 L=l_mn7 W=w_mn7 nf=nf_mn7 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l101 lab=gn}
C {lab_pin.sym} 1420 530 0 1 {name=l102 lab=fn2}
C {lab_pin.sym} 1380 500 0 0 {name=l103 lab=ncas}
C {lab_pin.sym} 1420 500 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 500 0 0 {name=MN8 L=l_mn8 W=w_mn8 nf=nf_mn8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l105 lab=x1}
C {lab_pin.sym} 1620 530 0 1 {name=l106 lab=x2}
C {lab_pin.sym} 1580 500 0 0 {name=l107 lab=nab}
C {lab_pin.sym} 1620 500 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 500 0 0 {name=MN9 L=l_mn9 W=w_mn9 nf=nf_mn9 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l109 lab=gp}
C {lab_pin.sym} 1820 530 0 1 {name=l110 lab=gn}
C {lab_pin.sym} 1780 500 0 0 {name=l111 lab=nab}
C {lab_pin.sym} 1820 500 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 750 0 0 {name=MN3 L=l_mn3 W=w_mn3 nf=nf_mn3 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 720 0 1 {name=l113 lab=tailn}
C {lab_pin.sym} 1020 780 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 980 750 0 0 {name=l115 lab=nb}
C {lab_pin.sym} 1020 750 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 750 0 0 {name=MN4 L=l_mn4 W=w_mn4 nf=nf_mn4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l117 lab=fn1}
C {lab_pin.sym} 1220 780 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1180 750 0 0 {name=l119 lab=x2}
C {lab_pin.sym} 1220 750 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 750 0 0 {name=MN5 L=l_mn5 W=w_mn5 nf=nf_mn5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 720 0 1 {name=l121 lab=fn2}
C {lab_pin.sym} 1420 780 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1380 750 0 0 {name=l123 lab=x2}
C {lab_pin.sym} 1420 750 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MPO L=l_mpo W=w_mpo nf=nf_mpo mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l125 lab=vddo}
C {lab_pin.sym} 2020 30 0 1 {name=l126 lab=out}
C {lab_pin.sym} 1980 0 0 0 {name=l127 lab=gp}
C {lab_pin.sym} 2020 0 0 1 {name=l128 lab=vddo}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 750 0 0 {name=MNO L=l_mno W=w_mno nf=nf_mno mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 720 0 1 {name=l129 lab=out}
C {lab_pin.sym} 2020 780 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 1980 750 0 0 {name=l131 lab=gn}
C {lab_pin.sym} 2020 750 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 250 0 0 {name=CMP model=cap_mim_m3_1 W=w_cmp L=l_cmp MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 220 0 0 {name=l133 lab=fp2}
C {lab_pin.sym} 2100 280 0 0 {name=l134 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 500 0 0 {name=CMN model=cap_mim_m3_1 W=w_cmn L=l_cmn MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 470 0 0 {name=l135 lab=fn2}
C {lab_pin.sym} 2100 530 0 0 {name=l136 lab=out}
