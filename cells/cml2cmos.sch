v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=inp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=gp}
T {coupling, 20x the pair gate} 30 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l3 lab=inn}
C {devices/lab_pin.sym} 260 30 0 1 {name=l4 lab=gn}
T {coupling, 20x the pair gate} 290 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 0 0 0 {name=R1
L=41
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 520 30 0 1 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 500 0 0 0 {name=l7 lab=vss}
T {gate bias 0.65 vdd: tail headroom at ss cold} 550 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 0 0 0 {name=R2
L=77
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l8 lab=vb}
C {devices/lab_pin.sym} 780 30 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 760 0 0 0 {name=l10 lab=vss}
T {gate bias 0.65 vdd, 15 uA} 810 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 0 0 0 {name=R3
L=39
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l11 lab=vb}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l12 lab=gp}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l13 lab=vss}
T {40k: high-pass near 40 MHz} 1070 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 0 0 0 {name=R4
L=39
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l15 lab=gn}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 lab=vss}
T {40k: high-pass near 40 MHz} 1330 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=ib}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=ib}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {bias diode, ib near 0.75 V} 30 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=M2 L=0.5 W=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 170 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} 240 200 0 0 {name=l22 lab=ib}
C {devices/lab_pin.sym} 280 230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 280 200 0 1 {name=l24 lab=vss}
T {tail 8x ib} 290 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 170 0 1 {name=l25 lab=d1}
C {devices/lab_pin.sym} 500 200 0 0 {name=l26 lab=gp}
C {devices/lab_pin.sym} 540 230 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} 540 200 0 1 {name=l28 lab=vss}
T {pair, full switching at 150 mV} 550 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 170 0 1 {name=l29 lab=d2}
C {devices/lab_pin.sym} 760 200 0 0 {name=l30 lab=gn}
C {devices/lab_pin.sym} 800 230 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 800 200 0 1 {name=l32 lab=vss}
T {pair, full switching at 150 mV} 810 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=M5 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l34 lab=d1}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l35 lab=d1}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l36 lab=vdd}
T {wide load diode: low Vsg at ss cold} 1070 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=M6 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l38 lab=d2}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l39 lab=d2}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l40 lab=vdd}
T {wide load diode: low Vsg at ss cold} 1330 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M7 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l42 lab=d1}
C {devices/lab_pin.sym} 20 430 0 1 {name=l43 lab=x}
C {devices/lab_pin.sym} 20 400 0 1 {name=l44 lab=vdd}
T {1:1 pull-up mirror} 30 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=M8 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 370 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 240 400 0 0 {name=l46 lab=d2}
C {devices/lab_pin.sym} 280 430 0 1 {name=l47 lab=y}
C {devices/lab_pin.sym} 280 400 0 1 {name=l48 lab=vdd}
T {1:1 mirror to pull-down side} 290 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 370 0 1 {name=l49 lab=y}
C {devices/lab_pin.sym} 500 400 0 0 {name=l50 lab=y}
C {devices/lab_pin.sym} 540 430 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 540 400 0 1 {name=l52 lab=vss}
T {pull-down diode} 550 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 370 0 1 {name=l53 lab=x}
C {devices/lab_pin.sym} 760 400 0 0 {name=l54 lab=y}
C {devices/lab_pin.sym} 800 430 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 800 400 0 1 {name=l56 lab=vss}
T {pull-down mirror} 810 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=M11 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l58 lab=x}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l59 lab=z}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l60 lab=vdd}
T {squaring inverter, threshold sets duty} 1070 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l61 lab=z}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l62 lab=x}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l64 lab=vss}
T {squaring inverter} 1330 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=z}
C {devices/lab_pin.sym} 20 630 0 1 {name=l67 lab=out}
C {devices/lab_pin.sym} 20 600 0 1 {name=l68 lab=vdd}
T {drives tspc_div8 clock} 30 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 570 0 1 {name=l69 lab=out}
C {devices/lab_pin.sym} 240 600 0 0 {name=l70 lab=z}
C {devices/lab_pin.sym} 280 630 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 280 600 0 1 {name=l72 lab=vss}
T {drives tspc_div8 clock} 290 640 0 0 0.15 0.15 {}
C {devices/capa.sym} 520 600 0 0 {name=Cwgp
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 570 0 1 {name=l73 lab=gp}
C {devices/lab_pin.sym} 520 630 0 1 {name=l74 lab=vss}
T {wire load estimate} 550 640 0 0 0.15 0.15 {}
C {devices/capa.sym} 780 600 0 0 {name=Cwgn
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 780 570 0 1 {name=l75 lab=gn}
C {devices/lab_pin.sym} 780 630 0 1 {name=l76 lab=vss}
T {wire load estimate} 810 640 0 0 0.15 0.15 {}
C {devices/capa.sym} 1040 600 0 0 {name=Cwx
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 570 0 1 {name=l77 lab=x}
C {devices/lab_pin.sym} 1040 630 0 1 {name=l78 lab=vss}
T {wire load estimate} 1070 640 0 0 0.15 0.15 {}
C {devices/capa.sym} 1300 600 0 0 {name=Cwz
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l79 lab=z}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l80 lab=vss}
T {wire load estimate} 1330 640 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 800 0 0 {name=Cwout
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 770 0 1 {name=l81 lab=out}
C {devices/lab_pin.sym} 0 830 0 1 {name=l82 lab=vss}
T {wire load estimate} 30 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 260 800 0 0 {name=R6
L=2.3
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 770 0 1 {name=l83 lab=vbn}
C {devices/lab_pin.sym} 260 830 0 1 {name=l84 lab=vb}
C {devices/lab_pin.sym} 240 800 0 0 {name=l85 lab=vss}
T {25 mV offset: a silent input parks out low} 290 840 0 0 0.15 0.15 {}
C {devices/iopin.sym} -200 -440 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -400 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -360 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 -320 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -200 -280 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -200 -240 0 0 {name=p6 lab=ib}
