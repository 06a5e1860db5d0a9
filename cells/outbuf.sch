v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {bias diode, ib near 0.7 V} 30 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2 L=0.3 W=4 nf=2 mult=150 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {tail 150x ib, 3 mA} 290 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=outn}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=gp}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {pair, small to spare the tank} 550 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M4 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=outp}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=gn}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {pair, small to spare the tank} 810 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1040 0 0 0 {name=R1
L=1.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l18 lab=outp}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 lab=vss}
T {load, 0.47 V swing at 3 mA} 1070 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 0 0 0 {name=R2
L=1.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l21 lab=outn}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=vss}
T {load, 0.47 V swing at 3 mA} 1330 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l23 lab=inp}
C {devices/lab_pin.sym} 0 230 0 1 {name=l24 lab=gp}
T {coupling, 4x the pair gate} 30 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 200 0 0 {name=C2 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 1 {name=l25 lab=inn}
C {devices/lab_pin.sym} 260 230 0 1 {name=l26 lab=gn}
T {coupling, 4x the pair gate} 290 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 200 0 0 {name=R3
L=24
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 170 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 520 230 0 1 {name=l28 lab=vb}
C {devices/lab_pin.sym} 500 200 0 0 {name=l29 lab=vss}
T {gate bias 0.72 vdd: tail headroom} 550 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 200 0 0 {name=R4
L=64
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 170 0 1 {name=l30 lab=vb}
C {devices/lab_pin.sym} 780 230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 760 200 0 0 {name=l32 lab=vss}
T {gate bias 0.72 vdd: tail headroom} 810 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 200 0 0 {name=R5
L=19
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l33 lab=vb}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l34 lab=gp}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l35 lab=vss}
T {20k: high-pass well below 4.3 GHz} 1070 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 200 0 0 {name=R6
L=19
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l36 lab=vb}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l37 lab=gn}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l38 lab=vss}
T {20k: high-pass well below 4.3 GHz} 1330 240 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 400 0 0 {name=Cwp
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 370 0 1 {name=l39 lab=outp}
C {devices/lab_pin.sym} 0 430 0 1 {name=l40 lab=vss}
T {wire load estimate} 30 440 0 0 0.15 0.15 {}
C {devices/capa.sym} 260 400 0 0 {name=Cwn
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 260 370 0 1 {name=l41 lab=outn}
C {devices/lab_pin.sym} 260 430 0 1 {name=l42 lab=vss}
T {wire load estimate} 290 440 0 0 0.15 0.15 {}
C {devices/capa.sym} 520 400 0 0 {name=Cwgp
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 370 0 1 {name=l43 lab=gp}
C {devices/lab_pin.sym} 520 430 0 1 {name=l44 lab=vss}
T {wire load estimate} 550 440 0 0 0.15 0.15 {}
C {devices/capa.sym} 780 400 0 0 {name=Cwgn
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 780 370 0 1 {name=l45 lab=gn}
C {devices/lab_pin.sym} 780 430 0 1 {name=l46 lab=vss}
T {wire load estimate} 810 440 0 0 0.15 0.15 {}
C {devices/capa.sym} 1040 400 0 0 {name=Cwip
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 370 0 1 {name=l47 lab=inp}
C {devices/lab_pin.sym} 1040 430 0 1 {name=l48 lab=vss}
T {wire load estimate} 1070 440 0 0 0.15 0.15 {}
C {devices/capa.sym} 1300 400 0 0 {name=Cwin
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l49 lab=inn}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l50 lab=vss}
T {wire load estimate} 1330 440 0 0 0.15 0.15 {}
C {devices/iopin.sym} -200 -480 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -440 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -400 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 -360 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -200 -320 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -200 -280 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -200 -240 0 0 {name=p7 lab=ib}
