v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {devices/iopin.sym} -1000 -560 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -1000 -60 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -1000 -400 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -1000 -200 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 770 -380 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 770 -420 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} 20 -230 0 0 {name=p7 lab=ib}
N 250 -560 250 -500 {}
N 450 -560 450 -500 {}
N 250 -440 250 -420 {}
N 250 -420 250 -330 {}
N 450 -440 450 -380 {}
N 450 -380 450 -330 {}
N 250 -420 350 -420 {}
N 350 -420 770 -420 {}
N 450 -380 610 -380 {}
N 610 -380 770 -380 {}
N 250 -270 250 -240 {}
N 250 -240 350 -240 {}
N 350 -240 450 -240 {}
N 450 -240 450 -270 {}
N 350 -240 350 -210 {}
N 130 -210 130 -230 {}
N 130 -230 230 -230 {}
N 230 -230 230 -180 {}
N 170 -180 230 -180 {}
N 230 -180 310 -180 {}
N 20 -230 130 -230 {}
N 130 -150 130 -60 {}
N 350 -150 350 -60 {}
N 130 -180 130 -150 {}
N 350 -180 350 -150 {}
N -1000 -400 -920 -400 {}
N -920 -400 -800 -400 {}
N -1000 -200 -920 -200 {}
N -920 -200 -640 -200 {}
N -800 -340 -480 -340 {}
N -480 -340 40 -340 {}
N 40 -340 170 -340 {}
N 170 -340 170 -300 {}
N 170 -300 210 -300 {}
N -480 -280 -480 -240 {}
N -480 -240 -330 -240 {}
N -330 -240 -150 -240 {}
N -640 -140 -330 -140 {}
N -330 -140 -270 -140 {}
N -270 -140 -230 -140 {}
N -330 -180 -330 -140 {}
N -150 -180 -150 -60 {}
N -920 -140 -920 -60 {}
N -270 -80 -270 -60 {}
N -1000 -560 250 -560 {}
N 250 -560 450 -560 {}
N -1000 -60 -920 -60 {}
N -920 -60 -270 -60 {}
N -270 -60 -150 -60 {}
N -150 -60 130 -60 {}
N 130 -60 350 -60 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 -180 0 1 {name=M1 L=0.3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 330 -180 0 0 {name=M2 L=0.3 W=4 nf=2 mult=150 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 230 -300 0 0 {name=M3 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 470 -300 0 1 {name=M4 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_5p73.sym} 450 -470 0 0 {name=R1
L=1.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 250 -470 0 0 {name=R2
L=1.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 -370 0 0 {name=C1 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -640 -170 0 0 {name=C2 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} -150 -270 0 0 {name=R3
L=24
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -150 -210 0 0 {name=R4
L=64
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -480 -310 2 0 {name=R5
L=19
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -330 -210 0 0 {name=R6
L=19
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/capa.sym} 610 -350 0 0 {name=Cwp
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 350 -390 0 0 {name=Cwn
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 40 -310 0 0 {name=Cwgp
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} -270 -110 0 0 {name=Cwgn
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} -920 -370 0 0 {name=Cwip
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} -920 -170 0 0 {name=Cwin
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -230 -140 0 1 {name=l1 lab=gn}
C {devices/lab_pin.sym} 490 -300 0 1 {name=l2 lab=gn}
C {devices/lab_pin.sym} -150 -300 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -920 -340 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 40 -280 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 350 -360 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 610 -320 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 250 -300 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 450 -300 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 430 -470 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 230 -470 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} -170 -270 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} -170 -210 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} -350 -210 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -460 -310 0 1 {name=l15 lab=vss}
C {devices/lab_wire.sym} 300 -240 0 0 {name=l16 lab=tail}
C {devices/lab_wire.sym} -400 -340 0 0 {name=l17 lab=gp}
C {devices/lab_wire.sym} -250 -240 0 0 {name=l18 lab=vb}
T {bias diode, ib near 0.7 V} 119 -150 0 1 0.15 0.15 {}
T {tail 150x ib, 3 mA} 361 -150 0 0 0.15 0.15 {}
T {pair, small to spare the tank} 205 -270 0 1 0.15 0.15 {}
T {pair, small to spare the tank} 495 -270 0 0 0.15 0.15 {}
T {load, 0.47 V swing at 3 mA} 465 -442 0 0 0.15 0.15 {}
T {load, 0.47 V swing at 3 mA} 265 -442 0 0 0.15 0.15 {}
T {coupling, 4x the pair gate} -785 -415 0 0 0.15 0.15 {}
T {coupling, 4x the pair gate} -625 -215 0 0 0.15 0.15 {}
T {gate bias 0.72 vdd: tail headroom} -135 -315 0 0 0.15 0.15 {}
T {gate bias 0.72 vdd: tail headroom} -135 -182 0 0 0.15 0.15 {}
T {20k: high-pass well below 4.3 GHz} -465 -296 0 0 0.15 0.15 {}
T {20k: high-pass well below 4.3 GHz} -315 -182 0 0 0.15 0.15 {}
T {wire load estimate} 625 -322 0 0 0.15 0.15 {}
T {wire load estimate} 365 -362 0 0 0.15 0.15 {}
T {wire load estimate} 55 -282 0 0 0.15 0.15 {}
T {wire load estimate} -255 -82 0 0 0.15 0.15 {}
T {wire load estimate} -905 -342 0 0 0.15 0.15 {}
T {wire load estimate} -905 -142 0 0 0.15 0.15 {}
