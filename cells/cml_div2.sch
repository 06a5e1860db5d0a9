v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p108 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p109 lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p110 lab=ckp}
C {devices/ipin.sym} -400 -280 0 0 {name=p111 lab=ckn}
C {devices/opin.sym} -400 -240 0 0 {name=p112 lab=outp}
C {devices/opin.sym} -400 -200 0 0 {name=p113 lab=outn}
C {devices/ipin.sym} -400 -160 0 0 {name=p114 lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB L=0.3 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MTM L=0.3 W=120 nf=40 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=tm}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MTS L=0.3 W=120 nf=40 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=ts}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=ib}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MCM1 L=0.15 W=48 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l13 lab=mtr}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l14 lab=cgp}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l15 lab=tm}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MCM2 L=0.15 W=48 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l17 lab=mho}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l18 lab=cgn}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l19 lab=tm}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MDM1 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l21 lab=mn}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l22 lab=outn}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l23 lab=mtr}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MDM2 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l25 lab=mp}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l26 lab=outp}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l27 lab=mtr}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MHM1 L=0.15 W=45 nf=9 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l29 lab=mn}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l30 lab=mp}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l31 lab=mho}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MHM2 L=0.15 W=45 nf=9 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l33 lab=mp}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l34 lab=mn}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l35 lab=mho}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MCS1 L=0.15 W=48 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l37 lab=str}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l38 lab=cgn}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l39 lab=ts}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MCS2 L=0.15 W=48 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l41 lab=sho}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l42 lab=cgp}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l43 lab=ts}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=MDS1 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l45 lab=outn}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l46 lab=mp}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l47 lab=str}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MDS2 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l49 lab=outp}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l50 lab=mn}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l51 lab=str}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=MHS1 L=0.15 W=45 nf=9 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l53 lab=outn}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l54 lab=outp}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l55 lab=sho}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=MHS2 L=0.15 W=45 nf=9 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l57 lab=outp}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l58 lab=outn}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l59 lab=sho}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -600 0 0 {name=RLM1 L=2.31 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -630 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 200 -570 0 1 {name=l62 lab=mp}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -600 0 0 {name=RLM2 L=2.31 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -630 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 400 -570 0 1 {name=l65 lab=mn}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -600 0 0 {name=RLS1 L=2.31 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -630 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1000 -570 0 1 {name=l68 lab=outp}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 -600 0 0 {name=RLS2 L=2.31 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -630 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1200 -570 0 1 {name=l71 lab=outn}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -800 0 0 {name=CIP model=cap_mim_m3_1 W=10.81 L=10.81 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -830 0 1 {name=l73 lab=ckp}
C {devices/lab_pin.sym} 0 -770 0 1 {name=l74 lab=cgp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -800 0 0 {name=CIN model=cap_mim_m3_1 W=10.81 L=10.81 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -830 0 1 {name=l75 lab=ckn}
C {devices/lab_pin.sym} 200 -770 0 1 {name=l76 lab=cgn}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -800 0 0 {name=RBP L=19.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -830 0 1 {name=l77 lab=cgp}
C {devices/lab_pin.sym} 400 -770 0 1 {name=l78 lab=vbp}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -800 0 0 {name=RBN L=19.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -830 0 1 {name=l80 lab=cgn}
C {devices/lab_pin.sym} 600 -770 0 1 {name=l81 lab=vbn}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -800 0 0 {name=RD1 L=14.31 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -830 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 800 -770 0 1 {name=l84 lab=vbp}
C {devices/lab_pin.sym} 780 -800 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -800 0 0 {name=RD2 L=1.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -830 0 1 {name=l86 lab=vbp}
C {devices/lab_pin.sym} 1000 -770 0 1 {name=l87 lab=vbn}
C {devices/lab_pin.sym} 980 -800 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -800 0 0 {name=RD3 L=22.89 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -830 0 1 {name=l89 lab=vbn}
C {devices/lab_pin.sym} 1200 -770 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -800 0 0 {name=CDP model=cap_mim_m3_1 W=9.63 L=9.63 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -830 0 1 {name=l92 lab=vbp}
C {devices/lab_pin.sym} 1400 -770 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -800 0 0 {name=CDN model=cap_mim_m3_1 W=9.63 L=9.63 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -830 0 1 {name=l94 lab=vbn}
C {devices/lab_pin.sym} 1600 -770 0 1 {name=l95 lab=vss}
C {devices/capa.sym} 0 200 0 0 {name=CW0 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 170 0 1 {name=l96 lab=mp}
C {devices/lab_pin.sym} 0 230 0 1 {name=l97 lab=vss}
C {devices/capa.sym} 200 200 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 170 0 1 {name=l98 lab=mn}
C {devices/lab_pin.sym} 200 230 0 1 {name=l99 lab=vss}
C {devices/capa.sym} 400 200 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 170 0 1 {name=l100 lab=outp}
C {devices/lab_pin.sym} 400 230 0 1 {name=l101 lab=vss}
C {devices/capa.sym} 600 200 0 0 {name=CW3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 170 0 1 {name=l102 lab=outn}
C {devices/lab_pin.sym} 600 230 0 1 {name=l103 lab=vss}
C {devices/capa.sym} 800 200 0 0 {name=CW4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 170 0 1 {name=l104 lab=cgp}
C {devices/lab_pin.sym} 800 230 0 1 {name=l105 lab=vss}
C {devices/capa.sym} 1000 200 0 0 {name=CW5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l106 lab=cgn}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l107 lab=vss}
T {ib near 0.8 V at 20 uA} 60 -70 0 0 0.2 0.2 {}
T {master tail, 40x the diode} 260 -70 0 0 0.2 0.2 {}
T {slave tail, 40x the diode} 460 -70 0 0 0.2 0.2 {}
T {clock pair, low Vov for the offset} 260 -270 0 0 0.2 0.2 {}
T {clock pair, as MCM1} 460 -270 0 0 0.2 0.2 {}
T {track pair} 260 -470 0 0 0.2 0.2 {}
T {track pair} 460 -470 0 0 0.2 0.2 {}
T {hold pair, 4.5x track: no free run} 660 -470 0 0 0.2 0.2 {}
T {hold pair, 4.5x track: no free run} 860 -470 0 0 0.2 0.2 {}
T {clock pair, as MCM1} 1060 -270 0 0 0.2 0.2 {}
T {clock pair, as MCM1} 1260 -270 0 0 0.2 0.2 {}
T {track pair} 1060 -470 0 0 0.2 0.2 {}
T {track pair} 1260 -470 0 0 0.2 0.2 {}
T {hold pair, 4.5x track: no free run} 1460 -470 0 0 0.2 0.2 {}
T {hold pair, 4.5x track: no free run} 1660 -470 0 0 0.2 0.2 {}
T {load: swing 0.45 V} 230 -670 0 0 0.2 0.2 {}
T {load: swing 0.45 V} 430 -670 0 0 0.2 0.2 {}
T {load: swing 0.45 V} 1030 -670 0 0 0.2 0.2 {}
T {load: swing 0.45 V} 1230 -670 0 0 0.2 0.2 {}
T {input coupling} 30 -870 0 0 0.2 0.2 {}
T {input coupling} 230 -870 0 0 0.2 0.2 {}
T {bias, far above 1/wC} 430 -870 0 0 0.2 0.2 {}
T {bias, far above 1/wC} 630 -870 0 0 0.2 0.2 {}
T {clock gates near 1.1 V} 830 -870 0 0 0.2 0.2 {}
T {tap step: 95 mV offset holds the latches} 1030 -870 0 0 0.2 0.2 {}
T {bias divider} 1230 -870 0 0 0.2 0.2 {}
T {bias decoupling} 1430 -870 0 0 0.2 0.2 {}
T {bias decoupling} 1630 -870 0 0 0.2 0.2 {}
T {wire load estimate} 30 130 0 0 0.2 0.2 {}
T {wire load estimate} 230 130 0 0 0.2 0.2 {}
T {wire load estimate} 430 130 0 0 0.2 0.2 {}
T {wire load estimate} 630 130 0 0 0.2 0.2 {}
T {wire load estimate} 830 130 0 0 0.2 0.2 {}
T {wire load estimate} 1030 130 0 0 0.2 0.2 {}
