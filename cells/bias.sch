v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=pd}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=ib_vco}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=ib_mil}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=ib_cml}
C {devices/opin.sym} -400 240 0 0 {name=p6 lab=ib_c2c}
C {devices/opin.sym} -400 280 0 0 {name=p7 lab=ib_cp}
C {devices/opin.sym} -400 320 0 0 {name=p8 lab=ib_ob}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=2.0 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ng}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ng}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {core diode, 2x Lmin class length for matching} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN2 L=2.0 W=16.0 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=pg}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ng}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=nr}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {K = 4 against MN1} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RB W=1 L=17.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l9 lab=nr}
C {devices/lab_pin.sym} 600 30 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=vss}
T {sets 20 uA at tt} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP1 L=2.0 W=40.0 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 30 0 1 {name=l12 lab=pg}
C {devices/lab_pin.sym} 880 0 0 0 {name=l13 lab=pg}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l15 lab=vdd}
T {wide: Vsg about 1.15 V leaves MN2 headroom at 1.71 V} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP2 L=2.0 W=40.0 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l16 lab=ng}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l17 lab=pg}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPSU L=8.0 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l20 lab=su}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l21 lab=pd}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l23 lab=vdd}
T {weak pull-up, under 1 uA} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNSUD L=1.0 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l24 lab=su}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l25 lab=ng}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l27 lab=vss}
T {clears su once the core runs} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNSUI L=1.0 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l28 lab=pg}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l29 lab=su}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l31 lab=vss}
T {kicks pg low from the zero state} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MPPDI L=0.15 W=1.95 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l32 lab=pdb}
C {devices/lab_pin.sym} -20 240 0 0 {name=l33 lab=pd}
C {devices/lab_pin.sym} 20 210 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 20 240 0 1 {name=l35 lab=vdd}
T {pd inverter} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 240 0 0 {name=MNPDI L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 210 0 1 {name=l36 lab=pdb}
C {devices/lab_pin.sym} 280 240 0 0 {name=l37 lab=pd}
C {devices/lab_pin.sym} 320 270 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 320 240 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=MNPD1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 210 0 1 {name=l40 lab=ng}
C {devices/lab_pin.sym} 580 240 0 0 {name=l41 lab=pd}
C {devices/lab_pin.sym} 620 270 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 620 240 0 1 {name=l43 lab=vss}
T {pd: nfet gate to ground} 640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 240 0 0 {name=MPPD L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 270 0 1 {name=l44 lab=pg}
C {devices/lab_pin.sym} 880 240 0 0 {name=l45 lab=pdb}
C {devices/lab_pin.sym} 920 210 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 920 240 0 1 {name=l47 lab=vdd}
T {pd: pfet gates to vdd} 940 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=MNPD2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l48 lab=su}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l49 lab=pd}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1220 240 0 1 {name=l51 lab=vss}
T {pd: start-up off} 1240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 240 0 0 {name=MPO0 L=2.0 W=40.0 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l52 lab=ib_vco}
C {devices/lab_pin.sym} 1480 240 0 0 {name=l53 lab=pg}
C {devices/lab_pin.sym} 1520 210 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1520 240 0 1 {name=l55 lab=vdd}
T {20 uA output, same as MP1} 1540 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 240 0 0 {name=MPO1 L=2.0 W=40.0 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l56 lab=ib_mil}
C {devices/lab_pin.sym} 1780 240 0 0 {name=l57 lab=pg}
C {devices/lab_pin.sym} 1820 210 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1820 240 0 1 {name=l59 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 240 0 0 {name=MPO2 L=2.0 W=40.0 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l60 lab=ib_cml}
C {devices/lab_pin.sym} 2080 240 0 0 {name=l61 lab=pg}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 2120 240 0 1 {name=l63 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPO3 L=2.0 W=40.0 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 510 0 1 {name=l64 lab=ib_c2c}
C {devices/lab_pin.sym} -20 480 0 0 {name=l65 lab=pg}
C {devices/lab_pin.sym} 20 450 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 20 480 0 1 {name=l67 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 480 0 0 {name=MPO4 L=2.0 W=40.0 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 510 0 1 {name=l68 lab=ib_cp}
C {devices/lab_pin.sym} 280 480 0 0 {name=l69 lab=pg}
C {devices/lab_pin.sym} 320 450 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 320 480 0 1 {name=l71 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=MPO5 L=2.0 W=40.0 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 510 0 1 {name=l72 lab=ib_ob}
C {devices/lab_pin.sym} 580 480 0 0 {name=l73 lab=pg}
C {devices/lab_pin.sym} 620 450 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 620 480 0 1 {name=l75 lab=vdd}
