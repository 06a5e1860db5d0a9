v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -560 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -60 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -900 -500 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -900 -200 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 1900 -375 0 0 {name=p5 lab=out}
C {devices/ipin.sym} 150 -230 0 0 {name=p6 lab=ib}
N 380 -420 380 -390 {}
N 380 -390 380 -330 {}
N 580 -420 580 -390 {}
N 580 -390 580 -330 {}
N 340 -450 340 -390 {}
N 340 -390 380 -390 {}
N 620 -450 620 -390 {}
N 620 -390 580 -390 {}
N 380 -270 380 -240 {}
N 380 -240 480 -240 {}
N 480 -240 580 -240 {}
N 580 -240 580 -270 {}
N 480 -240 480 -210 {}
N 260 -210 260 -230 {}
N 260 -230 360 -230 {}
N 360 -230 360 -180 {}
N 300 -180 360 -180 {}
N 360 -180 440 -180 {}
N 150 -230 260 -230 {}
N 260 -150 260 -60 {}
N 480 -150 480 -60 {}
N 620 -450 820 -450 {}
N 860 -420 860 -375 {}
N 860 -375 860 -330 {}
N 900 -300 930 -300 {}
N 930 -300 1020 -300 {}
N 930 -300 930 -375 {}
N 930 -375 860 -375 {}
N 1060 -420 1060 -375 {}
N 1060 -375 1060 -330 {}
N 1300 -450 1260 -450 {}
N 1260 -450 1260 -375 {}
N 1260 -375 1260 -300 {}
N 1260 -300 1300 -300 {}
N 1340 -420 1340 -375 {}
N 1340 -375 1340 -330 {}
N 1600 -450 1560 -450 {}
N 1560 -450 1560 -375 {}
N 1560 -375 1560 -300 {}
N 1560 -300 1600 -300 {}
N 1640 -420 1640 -375 {}
N 1640 -375 1640 -330 {}
N 1060 -375 1190 -375 {}
N 1190 -375 1260 -375 {}
N 1340 -375 1490 -375 {}
N 1490 -375 1560 -375 {}
N 1640 -375 1790 -375 {}
N 1790 -375 1900 -375 {}
N -900 -500 -700 -500 {}
N -900 -200 -580 -200 {}
N -520 -440 -20 -440 {}
N -20 -440 300 -440 {}
N 300 -440 300 -300 {}
N 300 -300 340 -300 {}
N -580 -140 -460 -140 {}
N -460 -140 -400 -140 {}
N -400 -140 -360 -140 {}
N -400 -80 -400 -60 {}
N -900 -560 380 -560 {}
N 380 -560 580 -560 {}
N 580 -560 860 -560 {}
N 860 -560 1060 -560 {}
N 1060 -560 1340 -560 {}
N 1340 -560 1640 -560 {}
N -400 -60 -300 -60 {}
N -300 -60 260 -60 {}
N 260 -60 480 -60 {}
N 480 -60 860 -60 {}
N 860 -60 1060 -60 {}
N 1060 -60 1340 -60 {}
N 1340 -60 1640 -60 {}
N 380 -480 380 -560 {}
N 580 -480 580 -560 {}
N 860 -480 860 -560 {}
N 1060 -480 1060 -560 {}
N 1340 -480 1340 -560 {}
N 1640 -480 1640 -560 {}
N 860 -270 860 -60 {}
N 1060 -270 1060 -60 {}
N 1340 -270 1340 -60 {}
N 1640 -270 1640 -60 {}
N 260 -180 260 -150 {}
N 480 -180 480 -150 {}
N 380 -450 380 -480 {}
N 580 -450 580 -480 {}
N 1060 -450 1060 -480 {}
N 860 -450 860 -480 {}
N 860 -300 860 -270 {}
N 1060 -300 1060 -270 {}
N 1340 -450 1340 -480 {}
N 1340 -300 1340 -270 {}
N 1640 -450 1640 -480 {}
N 1640 -300 1640 -270 {}
N -700 -500 -640 -500 {}
N -700 -440 -640 -440 {}
N -640 -440 -520 -440 {}
N -580 -200 -520 -200 {}
N -460 -80 -460 -60 {}
N -900 -60 -460 -60 {}
N -460 -60 -400 -60 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 -470 0 0 {name=C1 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -580 -170 0 0 {name=C2 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} -20 -410 2 0 {name=R3
L=62
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -460 -110 0 0 {name=R4
L=62
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 280 -180 0 1 {name=M1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 460 -180 0 0 {name=M2 L=0.5 W=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 360 -300 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 1 {name=M4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 360 -450 0 0 {name=M5 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 600 -450 0 1 {name=M6 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -450 0 0 {name=M7 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 840 -450 0 0 {name=M8 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 880 -300 0 1 {name=M9 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -300 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -450 0 0 {name=M11 L=0.15 W=1.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -300 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -450 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -300 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} -520 -410 0 0 {name=Cwgp
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} -400 -110 0 0 {name=Cwgn
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1190 -345 0 0 {name=Cwx
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1490 -345 0 0 {name=Cwz
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1790 -345 0 0 {name=Cwout
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1020 -450 0 0 {name=l1 lab=d1}
C {devices/lab_pin.sym} 1190 -315 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 1490 -315 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 1790 -315 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} -360 -140 0 1 {name=l5 lab=gn}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l6 lab=gn}
C {devices/lab_pin.sym} -520 -380 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 380 -300 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 0 -410 0 1 {name=l15 lab=vss}
C {devices/lab_wire.sym} 430 -240 0 0 {name=l16 lab=tail}
C {devices/lab_wire.sym} -100 -440 0 0 {name=l17 lab=gp}
C {devices/lab_wire.sym} 360 -390 0 0 {name=l20 lab=d1}
C {devices/lab_wire.sym} 600 -390 0 1 {name=l21 lab=d2}
C {devices/lab_wire.sym} 895 -375 0 0 {name=l22 lab=y}
C {devices/lab_wire.sym} 1130 -375 0 0 {name=l23 lab=x}
C {devices/lab_wire.sym} 1420 -375 0 0 {name=l24 lab=z}
T {bias diode, ib near 0.75 V} 249 -150 0 1 0.15 0.15 {}
T {tail 8x ib} 491 -150 0 0 0.15 0.15 {}
T {pair, full switching at 150 mV} 335 -270 0 1 0.15 0.15 {}
T {pair, full switching at 150 mV} 625 -270 0 0 0.15 0.15 {}
T {wide load diode: low Vsg at ss cold} 335 -420 0 1 0.15 0.15 {}
T {wide load diode: low Vsg at ss cold} 625 -420 0 0 0.15 0.15 {}
T {1:1 pull-up mirror} 1071 -420 0 0 0.15 0.15 {}
T {1:1 mirror to pull-down side} 871 -420 0 0 0.15 0.15 {}
T {pull-down diode} 905 -270 0 0 0.15 0.15 {}
T {pull-down mirror} 1071 -270 0 0 0.15 0.15 {}
T {squaring inverter, 1.6/0.5: threshold sets duty} 1351 -420 0 0 0.15 0.15 {}
T {squaring inverter} 1351 -270 0 0 0.15 0.15 {}
T {drives tspc_div8 clock} 1651 -420 0 0 0.15 0.15 {}
T {drives tspc_div8 clock} 1651 -270 0 0 0.15 0.15 {}
T {wire load estimate} -505 -382 0 0 0.15 0.15 {}
T {wire load estimate} -385 -82 0 0 0.15 0.15 {}
T {wire load estimate} 1205 -317 0 0 0.15 0.15 {}
T {wire load estimate} 1505 -317 0 0 0.15 0.15 {}
T {wire load estimate} 1805 -317 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -640 -470 0 0 {name=R5
L=15.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -520 -170 0 0 {name=R7
L=15.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -660 -470 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -540 -170 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} -480 -110 0 0 {name=l13 lab=vss}
T {DC path from the CML outputs: a held divider's ripple stays one-sided} -885 -545 0 0 0.15 0.15 {}
T {speed-up: 4x the gate node, as R3 to R5} -735 -400 0 0 0.15 0.15 {}
T {speed-up, as C1} -615 -120 0 0 0.15 0.15 {}
T {15.5 of 77.5 um: gates at 0.8 of the CML level} -625 -515 0 0 0.15 0.15 {}
T {as R5} -505 -215 0 0 0.15 0.15 {}
T {to vss: gates near 1.19 V at tt, 19 uA} -5 -374 0 0 0.15 0.15 {}
T {as R3} -455 -95 0 0 0.15 0.15 {}
