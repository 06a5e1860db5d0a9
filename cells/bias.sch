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
C {sky130_fd_pr/pfet_01v8.sym} 300 480 0 0 {name=MPO4 L=2.0 W=10.0 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 510 0 1 {name=l68 lab=ib_cp}
C {devices/lab_pin.sym} 280 480 0 0 {name=l69 lab=gv}
T {ib_cp, copy of MPV at 1:1} 340 520 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 720 0 0 {name=RDT L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 690 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 0 750 0 1 {name=l78 lab=vref}
C {devices/lab_pin.sym} -20 720 0 0 {name=l79 lab=vss}
T {vref = vdd/2, 6 uA in the divider} 40 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 720 0 0 {name=RDB L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 690 0 1 {name=l80 lab=vref}
C {devices/lab_pin.sym} 300 750 0 1 {name=l81 lab=vdiv}
C {devices/lab_pin.sym} 280 720 0 0 {name=l82 lab=vss}
T {same as RDT, so only the ratio counts} 340 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 720 0 0 {name=MNDV L=0.15 W=5.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 690 0 1 {name=l83 lab=vdiv}
C {devices/lab_pin.sym} 580 720 0 0 {name=l84 lab=pdb}
C {devices/lab_pin.sym} 620 750 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 620 720 0 1 {name=l86 lab=vss}
T {pd: divider off, wide so vref moves under 0.1 %} 640 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 720 0 0 {name=MNT L=2.0 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 690 0 1 {name=l87 lab=tail}
C {devices/lab_pin.sym} 880 720 0 0 {name=l88 lab=ng}
C {devices/lab_pin.sym} 920 750 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 920 720 0 1 {name=l90 lab=vss}
T {tail on ng, in triode: the long pair takes 0.86 V of Vgs and draws 3.5 to 7 uA} 940 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=MNA L=4.0 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 690 0 1 {name=l91 lab=da}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l92 lab=vr}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l93 lab=tail}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l94 lab=vss}
T {long and narrow: low gm keeps the unity gain below the vr pole} 1240 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 720 0 0 {name=MNB L=4.0 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 690 0 1 {name=l95 lab=gv}
C {devices/lab_pin.sym} 1480 720 0 0 {name=l96 lab=vref}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l97 lab=tail}
C {devices/lab_pin.sym} 1520 720 0 1 {name=l98 lab=vss}
T {pair with MNA} 1540 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 720 0 0 {name=MPA L=2.0 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l99 lab=da}
C {devices/lab_pin.sym} 1780 720 0 0 {name=l100 lab=da}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l102 lab=vdd}
T {amplifier load, L 2 for matching} 1840 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 720 0 0 {name=MPB L=2.0 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l103 lab=gv}
C {devices/lab_pin.sym} 2080 720 0 0 {name=l104 lab=da}
C {devices/lab_pin.sym} 2120 690 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2120 720 0 1 {name=l106 lab=vdd}
T {mirror of MPA} 2140 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPV L=2.0 W=10.0 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 990 0 1 {name=l107 lab=vr}
C {devices/lab_pin.sym} -20 960 0 0 {name=l108 lab=gv}
C {devices/lab_pin.sym} 20 930 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 20 960 0 1 {name=l110 lab=vdd}
T {pass device, small gate for a fast loop, Vsd 0.85 V at 1.71 V} 40 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 960 0 0 {name=RV W=1 L=111.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 930 0 1 {name=l111 lab=vr}
C {devices/lab_pin.sym} 300 990 0 1 {name=l112 lab=vss}
C {devices/lab_pin.sym} 280 960 0 0 {name=l113 lab=vss}
T {V/R resistor, 24.5 uA at tt. W 1 as the filter's R1, so the two track} 340 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 960 0 0 {name=CC model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 930 0 1 {name=l114 lab=gv}
C {devices/lab_pin.sym} 600 990 0 1 {name=l115 lab=vdd}
T {0.5 pF on the pass gate: 62 deg or more at every corner} 640 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 960 0 0 {name=MPPDV L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 990 0 1 {name=l116 lab=gv}
C {devices/lab_pin.sym} 880 960 0 0 {name=l117 lab=pdb}
C {devices/lab_pin.sym} 920 930 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 920 960 0 1 {name=l119 lab=vdd}
T {pd: pass gate to vdd} 940 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 960 0 0 {name=MPSK L=8.0 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 990 0 1 {name=l120 lab=sk}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l121 lab=pd}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 1220 960 0 1 {name=l123 lab=vdd}
T {weak pull-up, under 1 uA} 1240 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 960 0 0 {name=MNSKD L=1.0 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l124 lab=sk}
C {devices/lab_pin.sym} 1480 960 0 0 {name=l125 lab=vr}
C {devices/lab_pin.sym} 1520 990 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1520 960 0 1 {name=l127 lab=vss}
T {clears sk once vr passes an nfet threshold} 1540 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=MNSKP L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l128 lab=sk}
C {devices/lab_pin.sym} 1780 960 0 0 {name=l129 lab=pd}
C {devices/lab_pin.sym} 1820 990 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 1820 960 0 1 {name=l131 lab=vss}
T {pd: kick off} 1840 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 960 0 0 {name=MNK L=1.0 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l132 lab=gv}
C {devices/lab_pin.sym} 2080 960 0 0 {name=l133 lab=sk}
C {devices/lab_pin.sym} 2120 990 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 2120 960 0 1 {name=l135 lab=vss}
T {kick: pulls gv down from vdd within 30 ns of pd release} 2140 1000 0 0 0.2 0.2 {}
