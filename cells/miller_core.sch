v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p150 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p151 lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p152 lab=lop}
C {devices/ipin.sym} -400 -280 0 0 {name=p153 lab=lon}
C {devices/iopin.sym} -400 -240 0 0 {name=p154 lab=outp}
C {devices/iopin.sym} -400 -200 0 0 {name=p155 lab=outn}
C {devices/ipin.sym} -400 -160 0 0 {name=p156 lab=trim2}
C {devices/ipin.sym} -400 -120 0 0 {name=p157 lab=trim1}
C {devices/ipin.sym} -400 -80 0 0 {name=p158 lab=trim0}
C {devices/ipin.sym} -400 -40 0 0 {name=p159 lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB L=0.3 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MT L=0.3 W=750 nf=250 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MR1 L=0.15 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=xa}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=rfp}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MR2 L=0.15 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=xb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=rfn}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MQ1 L=0.15 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l17 lab=outp}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l18 lab=lgp}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l19 lab=xa}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MQ2 L=0.15 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l21 lab=outn}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l22 lab=lgn}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l23 lab=xa}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MQ3 L=0.15 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l25 lab=outn}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l26 lab=lgp}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l27 lab=xb}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MQ4 L=0.15 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l29 lab=outp}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l30 lab=lgn}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l31 lab=xb}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=CLP model=cap_mim_m3_1 W=13.77 L=13.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l33 lab=lop}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l34 lab=lgp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -400 0 0 {name=CLN model=cap_mim_m3_1 W=13.77 L=13.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -430 0 1 {name=l35 lab=lon}
C {devices/lab_pin.sym} 200 -370 0 1 {name=l36 lab=lgn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -400 0 0 {name=CFP model=cap_mim_m3_1 W=11.87 L=11.87 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -430 0 1 {name=l37 lab=outp}
C {devices/lab_pin.sym} 400 -370 0 1 {name=l38 lab=rfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=CFN model=cap_mim_m3_1 W=11.87 L=11.87 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -430 0 1 {name=l39 lab=outn}
C {devices/lab_pin.sym} 600 -370 0 1 {name=l40 lab=rfn}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -400 0 0 {name=RLP L=19.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -430 0 1 {name=l41 lab=lgp}
C {devices/lab_pin.sym} 800 -370 0 1 {name=l42 lab=vblo}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -400 0 0 {name=RLN L=19.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -430 0 1 {name=l44 lab=lgn}
C {devices/lab_pin.sym} 1000 -370 0 1 {name=l45 lab=vblo}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -400 0 0 {name=RFP L=19.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=l47 lab=rfp}
C {devices/lab_pin.sym} 1200 -370 0 1 {name=l48 lab=vbrf}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -400 0 0 {name=RFN L=19.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -430 0 1 {name=l50 lab=rfn}
C {devices/lab_pin.sym} 1400 -370 0 1 {name=l51 lab=vbrf}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -600 0 0 {name=RD1 L=10.01 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -630 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 0 -570 0 1 {name=l54 lab=vblo}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -600 0 0 {name=RD2 L=11.92 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -630 0 1 {name=l56 lab=vblo}
C {devices/lab_pin.sym} 200 -570 0 1 {name=l57 lab=vbrf}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -600 0 0 {name=RD3 L=29.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -630 0 1 {name=l59 lab=vbrf}
C {devices/lab_pin.sym} 400 -570 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -600 0 0 {name=CDL model=cap_mim_m3_1 W=15.44 L=15.44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -630 0 1 {name=l62 lab=vblo}
C {devices/lab_pin.sym} 600 -570 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -600 0 0 {name=CDR model=cap_mim_m3_1 W=15.44 L=15.44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -630 0 1 {name=l64 lab=vbrf}
C {devices/lab_pin.sym} 800 -570 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -600 0 0 {name=CT model=cap_mim_m3_1 W=12.59 L=12.59 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -630 0 1 {name=l66 lab=outp}
C {devices/lab_pin.sym} 1000 -570 0 1 {name=l67 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -800 0 0 {name=CBP0 model=cap_mim_m3_1 W=6.97 L=6.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -830 0 1 {name=l68 lab=outp}
C {devices/lab_pin.sym} 0 -770 0 1 {name=l69 lab=sp0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -800 0 0 {name=CBN0 model=cap_mim_m3_1 W=6.97 L=6.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -830 0 1 {name=l70 lab=outn}
C {devices/lab_pin.sym} 200 -770 0 1 {name=l71 lab=sn0}
C {sky130_fd_pr/nfet_01v8.sym} 400 -800 0 0 {name=MS0 L=0.15 W=13 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l72 lab=sp0}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l73 lab=en0}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l74 lab=sn0}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -800 0 0 {name=RSP0 L=28.61 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -830 0 1 {name=l76 lab=sp0}
C {devices/lab_pin.sym} 600 -770 0 1 {name=l77 lab=trim0}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -800 0 0 {name=RSN0 L=28.61 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -830 0 1 {name=l79 lab=sn0}
C {devices/lab_pin.sym} 800 -770 0 1 {name=l80 lab=trim0}
C {devices/lab_pin.sym} 780 -800 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -800 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -830 0 1 {name=l82 lab=en0}
C {devices/lab_pin.sym} 980 -800 0 0 {name=l83 lab=trim0}
C {devices/lab_pin.sym} 1020 -770 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 1020 -800 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -800 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -830 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l87 lab=trim0}
C {devices/lab_pin.sym} 1220 -770 0 1 {name=l88 lab=en0}
C {devices/lab_pin.sym} 1220 -800 0 1 {name=l89 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -1000 0 0 {name=CBP1 model=cap_mim_m3_1 W=8.31 L=8.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -1030 0 1 {name=l90 lab=outp}
C {devices/lab_pin.sym} 0 -970 0 1 {name=l91 lab=sp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1000 0 0 {name=CBN1 model=cap_mim_m3_1 W=8.31 L=8.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -1030 0 1 {name=l92 lab=outn}
C {devices/lab_pin.sym} 200 -970 0 1 {name=l93 lab=sn1}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1000 0 0 {name=MS1 L=0.15 W=18 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -1030 0 1 {name=l94 lab=sp1}
C {devices/lab_pin.sym} 380 -1000 0 0 {name=l95 lab=en1}
C {devices/lab_pin.sym} 420 -970 0 1 {name=l96 lab=sn1}
C {devices/lab_pin.sym} 420 -1000 0 1 {name=l97 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -1000 0 0 {name=RSP1 L=28.61 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -1030 0 1 {name=l98 lab=sp1}
C {devices/lab_pin.sym} 600 -970 0 1 {name=l99 lab=trim1}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -1000 0 0 {name=RSN1 L=28.61 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -1030 0 1 {name=l101 lab=sn1}
C {devices/lab_pin.sym} 800 -970 0 1 {name=l102 lab=trim1}
C {devices/lab_pin.sym} 780 -1000 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1000 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -1030 0 1 {name=l104 lab=en1}
C {devices/lab_pin.sym} 980 -1000 0 0 {name=l105 lab=trim1}
C {devices/lab_pin.sym} 1020 -970 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1020 -1000 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1000 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -1030 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 1180 -1000 0 0 {name=l109 lab=trim1}
C {devices/lab_pin.sym} 1220 -970 0 1 {name=l110 lab=en1}
C {devices/lab_pin.sym} 1220 -1000 0 1 {name=l111 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -1200 0 0 {name=CBP2 model=cap_mim_m3_1 W=11.19 L=11.19 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -1230 0 1 {name=l112 lab=outp}
C {devices/lab_pin.sym} 0 -1170 0 1 {name=l113 lab=sp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1200 0 0 {name=CBN2 model=cap_mim_m3_1 W=11.19 L=11.19 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -1230 0 1 {name=l114 lab=outn}
C {devices/lab_pin.sym} 200 -1170 0 1 {name=l115 lab=sn2}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1200 0 0 {name=MS2 L=0.15 W=32 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -1230 0 1 {name=l116 lab=sp2}
C {devices/lab_pin.sym} 380 -1200 0 0 {name=l117 lab=en2}
C {devices/lab_pin.sym} 420 -1170 0 1 {name=l118 lab=sn2}
C {devices/lab_pin.sym} 420 -1200 0 1 {name=l119 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -1200 0 0 {name=RSP2 L=28.61 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -1230 0 1 {name=l120 lab=sp2}
C {devices/lab_pin.sym} 600 -1170 0 1 {name=l121 lab=trim2}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -1200 0 0 {name=RSN2 L=28.61 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -1230 0 1 {name=l123 lab=sn2}
C {devices/lab_pin.sym} 800 -1170 0 1 {name=l124 lab=trim2}
C {devices/lab_pin.sym} 780 -1200 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1200 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -1230 0 1 {name=l126 lab=en2}
C {devices/lab_pin.sym} 980 -1200 0 0 {name=l127 lab=trim2}
C {devices/lab_pin.sym} 1020 -1170 0 1 {name=l128 lab=vss}
C {devices/lab_pin.sym} 1020 -1200 0 1 {name=l129 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1200 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -1230 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 1180 -1200 0 0 {name=l131 lab=trim2}
C {devices/lab_pin.sym} 1220 -1170 0 1 {name=l132 lab=en2}
C {devices/lab_pin.sym} 1220 -1200 0 1 {name=l133 lab=vdd}
C {devices/capa.sym} 0 200 0 0 {name=CWP m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 170 0 1 {name=l134 lab=outp}
C {devices/lab_pin.sym} 0 230 0 1 {name=l135 lab=vss}
C {devices/capa.sym} 200 200 0 0 {name=CWN m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 170 0 1 {name=l136 lab=outn}
C {devices/lab_pin.sym} 200 230 0 1 {name=l137 lab=vss}
C {devices/capa.sym} 400 200 0 0 {name=CWA m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 170 0 1 {name=l138 lab=xa}
C {devices/lab_pin.sym} 400 230 0 1 {name=l139 lab=vss}
C {devices/capa.sym} 600 200 0 0 {name=CWB m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 170 0 1 {name=l140 lab=xb}
C {devices/lab_pin.sym} 600 230 0 1 {name=l141 lab=vss}
C {devices/capa.sym} 800 200 0 0 {name=CWLP m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 170 0 1 {name=l142 lab=lgp}
C {devices/lab_pin.sym} 800 230 0 1 {name=l143 lab=vss}
C {devices/capa.sym} 1000 200 0 0 {name=CWLN m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l144 lab=lgn}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l145 lab=vss}
C {devices/capa.sym} 1200 200 0 0 {name=CWRP m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l146 lab=rfp}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l147 lab=vss}
C {devices/capa.sym} 1400 200 0 0 {name=CWRN m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l148 lab=rfn}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l149 lab=vss}
T {ib near 0.8 V at 20 uA} 60 -70 0 0 0.2 0.2 {}
T {250x the diode for the ss_hot range, 2x Lmin} 260 -70 0 0 0.2 0.2 {}
T {RF pair: gm Rp above 5} 460 -70 0 0 0.2 0.2 {}
T {RF pair, as MR1} 660 -70 0 0 0.2 0.2 {}
T {quad: commutes on 0.4 V of LO} 460 -270 0 0 0.2 0.2 {}
T {quad, as MQ1} 660 -270 0 0 0.2 0.2 {}
T {quad, as MQ1} 860 -270 0 0 0.2 0.2 {}
T {quad, as MQ1} 1060 -270 0 0 0.2 0.2 {}
T {LO coupling} 30 -470 0 0 0.2 0.2 {}
T {LO coupling} 230 -470 0 0 0.2 0.2 {}
T {feedback coupling} 430 -470 0 0 0.2 0.2 {}
T {feedback coupling} 630 -470 0 0 0.2 0.2 {}
T {bias, far above 1/wC} 830 -470 0 0 0.2 0.2 {}
T {bias, far above 1/wC} 1030 -470 0 0 0.2 0.2 {}
T {bias, far above 1/wC} 1230 -470 0 0 0.2 0.2 {}
T {bias, far above 1/wC} 1430 -470 0 0 0.2 0.2 {}
T {quad gates at 1.45 V} 30 -670 0 0 0.2 0.2 {}
T {bias divider} 230 -670 0 0 0.2 0.2 {}
T {RF gates at 1.0 V} 430 -670 0 0 0.2 0.2 {}
T {bias decoupling} 630 -670 0 0 0.2 0.2 {}
T {bias decoupling} 830 -670 0 0 0.2 0.2 {}
T {fixed tank cap: code 7 at 2.80 GHz} 1030 -670 0 0 0.2 0.2 {}
T {trim bit 0: steps centre codes at ss_hot} 30 -870 0 0 0.2 0.2 {}
T {trim bit 0: steps centre codes at ss_hot} 230 -870 0 0 0.2 0.2 {}
T {Ron 22 ohm per 40 um: branch Q near 20} 460 -870 0 0 0.2 0.2 {}
T {switch node DC path} 630 -870 0 0 0.2 0.2 {}
T {switch node DC path} 830 -870 0 0 0.2 0.2 {}
T {inverter: bit 1 opens the switch} 1060 -870 0 0 0.2 0.2 {}
T {inverter pull-up} 1260 -870 0 0 0.2 0.2 {}
T {trim bit 1: steps centre codes at ss_hot} 30 -1070 0 0 0.2 0.2 {}
T {trim bit 1: steps centre codes at ss_hot} 230 -1070 0 0 0.2 0.2 {}
T {Ron 22 ohm per 40 um: branch Q near 20} 460 -1070 0 0 0.2 0.2 {}
T {switch node DC path} 630 -1070 0 0 0.2 0.2 {}
T {switch node DC path} 830 -1070 0 0 0.2 0.2 {}
T {inverter: bit 1 opens the switch} 1060 -1070 0 0 0.2 0.2 {}
T {inverter pull-up} 1260 -1070 0 0 0.2 0.2 {}
T {trim bit 2: steps centre codes at ss_hot} 30 -1270 0 0 0.2 0.2 {}
T {trim bit 2: steps centre codes at ss_hot} 230 -1270 0 0 0.2 0.2 {}
T {Ron 22 ohm per 40 um: branch Q near 20} 460 -1270 0 0 0.2 0.2 {}
T {switch node DC path} 630 -1270 0 0 0.2 0.2 {}
T {switch node DC path} 830 -1270 0 0 0.2 0.2 {}
T {inverter: bit 1 opens the switch} 1060 -1270 0 0 0.2 0.2 {}
T {inverter pull-up} 1260 -1270 0 0 0.2 0.2 {}
T {wire load estimate} 30 130 0 0 0.2 0.2 {}
T {wire load estimate} 230 130 0 0 0.2 0.2 {}
T {wire load estimate} 430 130 0 0 0.2 0.2 {}
T {wire load estimate} 630 130 0 0 0.2 0.2 {}
T {wire load estimate} 830 130 0 0 0.2 0.2 {}
T {wire load estimate} 1030 130 0 0 0.2 0.2 {}
T {wire load estimate} 1230 130 0 0 0.2 0.2 {}
T {wire load estimate} 1430 130 0 0 0.2 0.2 {}
