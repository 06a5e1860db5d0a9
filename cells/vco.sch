v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=vtune}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=band3}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=band2}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=band1}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=band0}
C {devices/opin.sym} -400 -320 0 0 {name=p8 lab=outp}
C {devices/opin.sym} -400 -280 0 0 {name=p9 lab=outn}
C {devices/ipin.sym} -400 -240 0 0 {name=p10 lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l11 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l12 lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l14 lab=vss}
T {ib near 0.65 V at 20 uA, long L for matching} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNM L=1 W=18 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l15 lab=pbias}
C {devices/lab_pin.sym} 380 0 0 0 {name=l16 lab=ib}
C {devices/lab_pin.sym} 420 30 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l18 lab=vss}
T {4.5x the diode} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPD L=0.3 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l20 lab=pbias}
C {devices/lab_pin.sym} 820 30 0 1 {name=l21 lab=pbias}
C {devices/lab_pin.sym} 820 0 0 1 {name=l22 lab=vdd}
T {diode of the tail mirror, 2x Lmin for flicker} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPT L=0.3 W=1200 nf=120 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l24 lab=pbias}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l26 lab=vdd}
T {tail current, wide for headroom, 2x Lmin for flicker} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN1 L=0.15 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 1 {name=l27 lab=outp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l28 lab=outn}
C {devices/lab_pin.sym} 20 430 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l30 lab=vss}
T {gm for start-up, Lmin} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MN2 L=0.15 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 0 1 {name=l31 lab=outn}
C {devices/lab_pin.sym} 380 400 0 0 {name=l32 lab=outp}
C {devices/lab_pin.sym} 420 430 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 420 400 0 1 {name=l34 lab=vss}
T {matches MN1} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MP1 L=0.15 W=140 nf=70 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 780 400 0 0 {name=l36 lab=outn}
C {devices/lab_pin.sym} 820 430 0 1 {name=l37 lab=outp}
C {devices/lab_pin.sym} 820 400 0 1 {name=l38 lab=tail}
T {gm and output common mode, body on tail for headroom} 860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MP2 L=0.15 W=140 nf=70 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l40 lab=outp}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l41 lab=outn}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l42 lab=tail}
T {matches MP1} 1260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MV0P L=0.5 W=51 nf=17 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l43 lab=vtune}
C {devices/lab_pin.sym} -20 800 0 0 {name=l44 lab=gate0p}
C {devices/lab_pin.sym} 20 830 0 1 {name=l45 lab=vtune}
C {devices/lab_pin.sym} 20 800 0 1 {name=l46 lab=vtune}
T {varactor section 0, gate at vgate, size sets its share of Kvco} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MV0N L=0.5 W=51 nf=17 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 0 1 {name=l47 lab=vtune}
C {devices/lab_pin.sym} 380 800 0 0 {name=l48 lab=gate0n}
C {devices/lab_pin.sym} 420 830 0 1 {name=l49 lab=vtune}
C {devices/lab_pin.sym} 420 800 0 1 {name=l50 lab=vtune}
T {matches MV0P} 460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=CC0P model=cap_mim_m3_1 W=21.2 L=21.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l51 lab=outp}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l52 lab=gate0p}
T {couples the varactor, about 4x its C} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1100 0 0 {name=CC0N model=cap_mim_m3_1 W=21.2 L=21.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1070 0 1 {name=l53 lab=outn}
C {devices/lab_pin.sym} 400 1130 0 1 {name=l54 lab=gate0n}
T {matches CC0P} 440 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=RG0P W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1370 0 1 {name=l55 lab=vgate}
C {devices/lab_pin.sym} 0 1430 0 1 {name=l56 lab=gate0p}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l57 lab=vss}
T {gate bias, small ramp lag} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1400 0 0 {name=RG0N W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1370 0 1 {name=l58 lab=vgate}
C {devices/lab_pin.sym} 400 1430 0 1 {name=l59 lab=gate0n}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l60 lab=vss}
T {matches RG0P} 440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MV1P L=0.5 W=76 nf=19 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 770 0 1 {name=l61 lab=vtune}
C {devices/lab_pin.sym} 780 800 0 0 {name=l62 lab=gate1p}
C {devices/lab_pin.sym} 820 830 0 1 {name=l63 lab=vtune}
C {devices/lab_pin.sym} 820 800 0 1 {name=l64 lab=vtune}
T {varactor section 1, gate at vdd, size sets its share of Kvco} 860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MV1N L=0.5 W=76 nf=19 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l65 lab=vtune}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l66 lab=gate1n}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l67 lab=vtune}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l68 lab=vtune}
T {matches MV1P} 1260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1100 0 0 {name=CC1P model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1070 0 1 {name=l69 lab=outp}
C {devices/lab_pin.sym} 800 1130 0 1 {name=l70 lab=gate1p}
T {couples the varactor, about 4x its C} 840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1100 0 0 {name=CC1N model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1070 0 1 {name=l71 lab=outn}
C {devices/lab_pin.sym} 1200 1130 0 1 {name=l72 lab=gate1n}
T {matches CC1P} 1240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1400 0 0 {name=RG1P W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1370 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 800 1430 0 1 {name=l74 lab=gate1p}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l75 lab=vss}
T {gate bias, small ramp lag} 840 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1400 0 0 {name=RG1N W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1370 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 1200 1430 0 1 {name=l77 lab=gate1n}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l78 lab=vss}
T {matches RG1P} 1240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 800 0 0 {name=RD1 W=1 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 770 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2000 830 0 1 {name=l80 lab=vgate}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l81 lab=vss}
T {gate bias divider, 0.57 vdd, low R for fast settling} 2040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 800 0 0 {name=RD2 W=1 L=26 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 770 0 1 {name=l82 lab=vgate}
C {devices/lab_pin.sym} 2400 830 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l84 lab=vss}
T {gate bias divider} 2440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 0 0 {name=CB0P model=cap_mim_m3_1 W=4.2 L=4.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1970 0 1 {name=l85 lab=outp}
C {devices/lab_pin.sym} 0 2030 0 1 {name=l86 lab=bank0p}
T {bank bit 0, weight 1} 40 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2000 0 0 {name=CB0N model=cap_mim_m3_1 W=4.2 L=4.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1970 0 1 {name=l87 lab=outn}
C {devices/lab_pin.sym} 400 2030 0 1 {name=l88 lab=bank0n}
T {matches CB0P} 440 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=MS0 L=0.15 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1970 0 1 {name=l89 lab=bank0p}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l90 lab=band0_b}
C {devices/lab_pin.sym} 820 2030 0 1 {name=l91 lab=bank0n}
C {devices/lab_pin.sym} 820 2000 0 1 {name=l92 lab=vss}
T {switch, Ron scaled with weight 1} 860 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2000 0 0 {name=RB0P W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1970 0 1 {name=l93 lab=band0}
C {devices/lab_pin.sym} 1200 2030 0 1 {name=l94 lab=bank0p}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l95 lab=vss}
T {holds switch node at vdd when off, vss when on} 1240 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2000 0 0 {name=RB0N W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1970 0 1 {name=l96 lab=band0}
C {devices/lab_pin.sym} 1600 2030 0 1 {name=l97 lab=bank0n}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l98 lab=vss}
T {matches RB0P} 1640 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2000 0 0 {name=MI0P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1970 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1980 2000 0 0 {name=l100 lab=band0}
C {devices/lab_pin.sym} 2020 2030 0 1 {name=l101 lab=band0_b}
C {devices/lab_pin.sym} 2020 2000 0 1 {name=l102 lab=vdd}
T {inverter, minimum size} 2060 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2000 0 0 {name=MI0N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1970 0 1 {name=l103 lab=band0_b}
C {devices/lab_pin.sym} 2380 2000 0 0 {name=l104 lab=band0}
C {devices/lab_pin.sym} 2420 2030 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 2420 2000 0 1 {name=l106 lab=vss}
T {inverter, minimum size} 2460 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=CB1P model=cap_mim_m3_1 W=5.94 L=5.94 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l107 lab=outp}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l108 lab=bank1p}
T {bank bit 1, weight 2} 40 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2400 0 0 {name=CB1N model=cap_mim_m3_1 W=5.94 L=5.94 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2370 0 1 {name=l109 lab=outn}
C {devices/lab_pin.sym} 400 2430 0 1 {name=l110 lab=bank1n}
T {matches CB1P} 440 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=MS1 L=0.15 W=14 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2370 0 1 {name=l111 lab=bank1p}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l112 lab=band1_b}
C {devices/lab_pin.sym} 820 2430 0 1 {name=l113 lab=bank1n}
C {devices/lab_pin.sym} 820 2400 0 1 {name=l114 lab=vss}
T {switch, Ron scaled with weight 2} 860 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2400 0 0 {name=RB1P W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2370 0 1 {name=l115 lab=band1}
C {devices/lab_pin.sym} 1200 2430 0 1 {name=l116 lab=bank1p}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l117 lab=vss}
T {holds switch node at vdd when off, vss when on} 1240 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2400 0 0 {name=RB1N W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 2370 0 1 {name=l118 lab=band1}
C {devices/lab_pin.sym} 1600 2430 0 1 {name=l119 lab=bank1n}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l120 lab=vss}
T {matches RB1P} 1640 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2400 0 0 {name=MI1P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 2370 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l122 lab=band1}
C {devices/lab_pin.sym} 2020 2430 0 1 {name=l123 lab=band1_b}
C {devices/lab_pin.sym} 2020 2400 0 1 {name=l124 lab=vdd}
T {inverter, minimum size} 2060 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2400 0 0 {name=MI1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 2370 0 1 {name=l125 lab=band1_b}
C {devices/lab_pin.sym} 2380 2400 0 0 {name=l126 lab=band1}
C {devices/lab_pin.sym} 2420 2430 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2420 2400 0 1 {name=l128 lab=vss}
T {inverter, minimum size} 2460 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2800 0 0 {name=CB2P model=cap_mim_m3_1 W=8.4 L=8.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2770 0 1 {name=l129 lab=outp}
C {devices/lab_pin.sym} 0 2830 0 1 {name=l130 lab=bank2p}
T {bank bit 2, weight 4} 40 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2800 0 0 {name=CB2N model=cap_mim_m3_1 W=8.4 L=8.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2770 0 1 {name=l131 lab=outn}
C {devices/lab_pin.sym} 400 2830 0 1 {name=l132 lab=bank2n}
T {matches CB2P} 440 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2800 0 0 {name=MS2 L=0.15 W=28 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2770 0 1 {name=l133 lab=bank2p}
C {devices/lab_pin.sym} 780 2800 0 0 {name=l134 lab=band2_b}
C {devices/lab_pin.sym} 820 2830 0 1 {name=l135 lab=bank2n}
C {devices/lab_pin.sym} 820 2800 0 1 {name=l136 lab=vss}
T {switch, Ron scaled with weight 4} 860 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2800 0 0 {name=RB2P W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2770 0 1 {name=l137 lab=band2}
C {devices/lab_pin.sym} 1200 2830 0 1 {name=l138 lab=bank2p}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=l139 lab=vss}
T {holds switch node at vdd when off, vss when on} 1240 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2800 0 0 {name=RB2N W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 2770 0 1 {name=l140 lab=band2}
C {devices/lab_pin.sym} 1600 2830 0 1 {name=l141 lab=bank2n}
C {devices/lab_pin.sym} 1580 2800 0 0 {name=l142 lab=vss}
T {matches RB2P} 1640 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2800 0 0 {name=MI2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 2770 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1980 2800 0 0 {name=l144 lab=band2}
C {devices/lab_pin.sym} 2020 2830 0 1 {name=l145 lab=band2_b}
C {devices/lab_pin.sym} 2020 2800 0 1 {name=l146 lab=vdd}
T {inverter, minimum size} 2060 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2800 0 0 {name=MI2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 2770 0 1 {name=l147 lab=band2_b}
C {devices/lab_pin.sym} 2380 2800 0 0 {name=l148 lab=band2}
C {devices/lab_pin.sym} 2420 2830 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 2420 2800 0 1 {name=l150 lab=vss}
T {inverter, minimum size} 2460 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3200 0 0 {name=CB3P model=cap_mim_m3_1 W=11.88 L=11.88 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3170 0 1 {name=l151 lab=outp}
C {devices/lab_pin.sym} 0 3230 0 1 {name=l152 lab=bank3p}
T {bank bit 3, weight 8} 40 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3200 0 0 {name=CB3N model=cap_mim_m3_1 W=11.88 L=11.88 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 3170 0 1 {name=l153 lab=outn}
C {devices/lab_pin.sym} 400 3230 0 1 {name=l154 lab=bank3n}
T {matches CB3P} 440 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3200 0 0 {name=MS3 L=0.15 W=56 nf=11 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 3170 0 1 {name=l155 lab=bank3p}
C {devices/lab_pin.sym} 780 3200 0 0 {name=l156 lab=band3_b}
C {devices/lab_pin.sym} 820 3230 0 1 {name=l157 lab=bank3n}
C {devices/lab_pin.sym} 820 3200 0 1 {name=l158 lab=vss}
T {switch, Ron scaled with weight 8} 860 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 3200 0 0 {name=RB3P W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 3170 0 1 {name=l159 lab=band3}
C {devices/lab_pin.sym} 1200 3230 0 1 {name=l160 lab=bank3p}
C {devices/lab_pin.sym} 1180 3200 0 0 {name=l161 lab=vss}
T {holds switch node at vdd when off, vss when on} 1240 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 3200 0 0 {name=RB3N W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 3170 0 1 {name=l162 lab=band3}
C {devices/lab_pin.sym} 1600 3230 0 1 {name=l163 lab=bank3n}
C {devices/lab_pin.sym} 1580 3200 0 0 {name=l164 lab=vss}
T {matches RB3P} 1640 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3200 0 0 {name=MI3P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 3170 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 1980 3200 0 0 {name=l166 lab=band3}
C {devices/lab_pin.sym} 2020 3230 0 1 {name=l167 lab=band3_b}
C {devices/lab_pin.sym} 2020 3200 0 1 {name=l168 lab=vdd}
T {inverter, minimum size} 2060 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 3200 0 0 {name=MI3N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 3170 0 1 {name=l169 lab=band3_b}
C {devices/lab_pin.sym} 2380 3200 0 0 {name=l170 lab=band3}
C {devices/lab_pin.sym} 2420 3230 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 2420 3200 0 1 {name=l172 lab=vss}
T {inverter, minimum size} 2460 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 400 0 0 {name=CF model=cap_mim_m3_1 W=10.55 L=10.55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 370 0 1 {name=l173 lab=outp}
C {devices/lab_pin.sym} 2400 430 0 1 {name=l174 lab=outn}
T {fixed tank C, sets the band plan against L} 2440 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 400 0 0 {name=CWP m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 370 0 1 {name=l175 lab=outp}
C {devices/lab_pin.sym} 1600 430 0 1 {name=l176 lab=vss}
T {wire load estimate} 1640 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 400 0 0 {name=CWN m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 370 0 1 {name=l177 lab=outn}
C {devices/lab_pin.sym} 2000 430 0 1 {name=l178 lab=vss}
T {wire load estimate} 2040 440 0 0 0.2 0.2 {}
