v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=ref}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=fb}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=up}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=upb}
C {devices/opin.sym} -400 240 0 0 {name=p6 lab=dn}
C {devices/opin.sym} -400 280 0 0 {name=p7 lab=dnb}
C {devices/opin.sym} -400 320 0 0 {name=p8 lab=wide_pulse}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPIREF L=0.8 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=ref_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {long L: slow fall, edge pulse about 200 ps} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNIREF L=0.8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=ref_n}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {long L: slow fall, edge pulse about 200 ps} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPIFB L=0.8 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 30 0 1 {name=l9 lab=fb_n}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=fb}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {long L: slow fall, edge pulse about 200 ps} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNIFB L=0.8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=fb_n}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=fb}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {long L: slow fall, edge pulse about 200 ps} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPEUa L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l17 lab=ref_edge_n}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=ref}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
T {pulse end only: minimum drive} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPEUb L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l21 lab=ref_edge_n}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=ref_n}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
T {pulse end only: minimum drive} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNEUa L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l25 lab=ref_edge_n}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=ref}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l27 lab=ref_edge_n_stack}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l28 lab=vss}
T {2 um: pulse pulled fully low} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNEUb L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l29 lab=ref_edge_n_stack}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=ref_n}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l32 lab=vss}
T {2 um: pulse pulled fully low} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MPEDa L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l33 lab=fb_edge_n}
C {devices/lab_pin.sym} -20 240 0 0 {name=l34 lab=fb}
C {devices/lab_pin.sym} 20 210 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 240 0 1 {name=l36 lab=vdd}
T {same as ref side: matched paths} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 240 0 0 {name=MPEDb L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 1 {name=l37 lab=fb_edge_n}
C {devices/lab_pin.sym} 280 240 0 0 {name=l38 lab=fb_n}
C {devices/lab_pin.sym} 320 210 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 320 240 0 1 {name=l40 lab=vdd}
T {same as ref side: matched paths} 340 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=MNEDa L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 210 0 1 {name=l41 lab=fb_edge_n}
C {devices/lab_pin.sym} 580 240 0 0 {name=l42 lab=fb}
C {devices/lab_pin.sym} 620 270 0 1 {name=l43 lab=fb_edge_n_stack}
C {devices/lab_pin.sym} 620 240 0 1 {name=l44 lab=vss}
T {same as ref side: matched paths} 640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 240 0 0 {name=MNEDb L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 210 0 1 {name=l45 lab=fb_edge_n_stack}
C {devices/lab_pin.sym} 880 240 0 0 {name=l46 lab=fb_n}
C {devices/lab_pin.sym} 920 270 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 240 0 1 {name=l48 lab=vss}
T {same as ref side: matched paths} 940 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=MPLU1a L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l49 lab=up_latch}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l50 lab=ref_edge_n}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1220 240 0 1 {name=l52 lab=vdd}
T {4 um: set edge, pfet Vt near 1 V} 1240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 240 0 0 {name=MPLU1b L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l53 lab=up_latch}
C {devices/lab_pin.sym} 1480 240 0 0 {name=l54 lab=up_latch_n}
C {devices/lab_pin.sym} 1520 210 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1520 240 0 1 {name=l56 lab=vdd}
T {4 um: set edge, pfet Vt near 1 V} 1540 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 240 0 0 {name=MNLU1a L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 210 0 1 {name=l57 lab=up_latch}
C {devices/lab_pin.sym} 1780 240 0 0 {name=l58 lab=ref_edge_n}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l59 lab=up_latch_stack}
C {devices/lab_pin.sym} 1820 240 0 1 {name=l60 lab=vss}
T {2.5 um stack: reset edge} 1840 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 240 0 0 {name=MNLU1b L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l61 lab=up_latch_stack}
C {devices/lab_pin.sym} 2080 240 0 0 {name=l62 lab=up_latch_n}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2120 240 0 1 {name=l64 lab=vss}
T {2.5 um stack: reset edge} 2140 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPLU2a L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 510 0 1 {name=l65 lab=up_latch_n}
C {devices/lab_pin.sym} -20 480 0 0 {name=l66 lab=up_latch}
C {devices/lab_pin.sym} 20 450 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 20 480 0 1 {name=l68 lab=vdd}
T {4 um: reset edge, pfet Vt near 1 V} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 480 0 0 {name=MPLU2b L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 510 0 1 {name=l69 lab=up_latch_n}
C {devices/lab_pin.sym} 280 480 0 0 {name=l70 lab=rst_d_n}
C {devices/lab_pin.sym} 320 450 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 320 480 0 1 {name=l72 lab=vdd}
T {4 um: reset edge, pfet Vt near 1 V} 340 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=MNLU2a L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 450 0 1 {name=l73 lab=up_latch_n}
C {devices/lab_pin.sym} 580 480 0 0 {name=l74 lab=up_latch}
C {devices/lab_pin.sym} 620 510 0 1 {name=l75 lab=up_latch_n_stack}
C {devices/lab_pin.sym} 620 480 0 1 {name=l76 lab=vss}
T {2.5 um stack: set edge} 640 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=MNLU2b L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 450 0 1 {name=l77 lab=up_latch_n_stack}
C {devices/lab_pin.sym} 880 480 0 0 {name=l78 lab=rst_d_n}
C {devices/lab_pin.sym} 920 510 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 920 480 0 1 {name=l80 lab=vss}
T {2.5 um stack: set edge} 940 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=MPLD1a L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l81 lab=dn}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l82 lab=fb_edge_n}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l84 lab=vdd}
T {same as up latch: matched paths} 1240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 480 0 0 {name=MPLD1b L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 510 0 1 {name=l85 lab=dn}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l86 lab=dnb}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l88 lab=vdd}
T {same as up latch: matched paths} 1540 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=MNLD1a L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l89 lab=dn}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l90 lab=fb_edge_n}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l91 lab=dn_stack}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l92 lab=vss}
T {same as up latch: matched paths} 1840 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 480 0 0 {name=MNLD1b L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l93 lab=dn_stack}
C {devices/lab_pin.sym} 2080 480 0 0 {name=l94 lab=dnb}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2120 480 0 1 {name=l96 lab=vss}
T {same as up latch: matched paths} 2140 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MPLD2a L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 750 0 1 {name=l97 lab=dnb}
C {devices/lab_pin.sym} -20 720 0 0 {name=l98 lab=dn}
C {devices/lab_pin.sym} 20 690 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 720 0 1 {name=l100 lab=vdd}
T {same as up latch: matched paths} 40 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 720 0 0 {name=MPLD2b L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 750 0 1 {name=l101 lab=dnb}
C {devices/lab_pin.sym} 280 720 0 0 {name=l102 lab=rst_d_n}
C {devices/lab_pin.sym} 320 690 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 320 720 0 1 {name=l104 lab=vdd}
T {same as up latch: matched paths} 340 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 720 0 0 {name=MNLD2a L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 690 0 1 {name=l105 lab=dnb}
C {devices/lab_pin.sym} 580 720 0 0 {name=l106 lab=dn}
C {devices/lab_pin.sym} 620 750 0 1 {name=l107 lab=dnb_stack}
C {devices/lab_pin.sym} 620 720 0 1 {name=l108 lab=vss}
T {same as up latch: matched paths} 640 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 720 0 0 {name=MNLD2b L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 690 0 1 {name=l109 lab=dnb_stack}
C {devices/lab_pin.sym} 880 720 0 0 {name=l110 lab=rst_d_n}
C {devices/lab_pin.sym} 920 750 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 920 720 0 1 {name=l112 lab=vss}
T {same as up latch: matched paths} 940 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 720 0 0 {name=MPRSa L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l113 lab=rst_n}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l114 lab=up_latch}
C {devices/lab_pin.sym} 1220 690 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l116 lab=vdd}
T {one fanout per input: small} 1240 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 720 0 0 {name=MPRSb L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l117 lab=rst_n}
C {devices/lab_pin.sym} 1480 720 0 0 {name=l118 lab=dn}
C {devices/lab_pin.sym} 1520 690 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1520 720 0 1 {name=l120 lab=vdd}
T {one fanout per input: small} 1540 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 720 0 0 {name=MNRSa L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l121 lab=rst_n}
C {devices/lab_pin.sym} 1780 720 0 0 {name=l122 lab=up_latch}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l123 lab=rst_n_stack}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l124 lab=vss}
T {one fanout per input: small} 1840 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 720 0 0 {name=MNRSb L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 690 0 1 {name=l125 lab=rst_n_stack}
C {devices/lab_pin.sym} 2080 720 0 0 {name=l126 lab=dn}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2120 720 0 1 {name=l128 lab=vss}
T {one fanout per input: small} 2140 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPRD0 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 990 0 1 {name=l129 lab=rst_d}
C {devices/lab_pin.sym} -20 960 0 0 {name=l130 lab=rst_n}
C {devices/lab_pin.sym} 20 930 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 20 960 0 1 {name=l132 lab=vdd}
T {minimum inverter: reset delay} 40 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 960 0 0 {name=MNRD0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 930 0 1 {name=l133 lab=rst_d}
C {devices/lab_pin.sym} 280 960 0 0 {name=l134 lab=rst_n}
C {devices/lab_pin.sym} 320 990 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 320 960 0 1 {name=l136 lab=vss}
T {minimum inverter: reset delay} 340 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 960 0 0 {name=MPRD1 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 990 0 1 {name=l137 lab=rst_d_n}
C {devices/lab_pin.sym} 580 960 0 0 {name=l138 lab=rst_d}
C {devices/lab_pin.sym} 620 930 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 620 960 0 1 {name=l140 lab=vdd}
T {drives four latch gates} 640 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 960 0 0 {name=MNRD1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 930 0 1 {name=l141 lab=rst_d_n}
C {devices/lab_pin.sym} 880 960 0 0 {name=l142 lab=rst_d}
C {devices/lab_pin.sym} 920 990 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 920 960 0 1 {name=l144 lab=vss}
T {drives four latch gates} 940 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 960 0 0 {name=MPOU L=0.15 W=4.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 990 0 1 {name=l145 lab=up}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l146 lab=up_latch_n}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 1220 960 0 1 {name=l148 lab=vdd}
T {45 fF of pfet switch gates} 1240 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 960 0 0 {name=MNOU L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l149 lab=up}
C {devices/lab_pin.sym} 1480 960 0 0 {name=l150 lab=up_latch_n}
C {devices/lab_pin.sym} 1520 990 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1520 960 0 1 {name=l152 lab=vss}
T {weak: late fall, set for zero net charge} 1540 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 960 0 0 {name=MPOUB L=0.15 W=3.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 990 0 1 {name=l153 lab=upb}
C {devices/lab_pin.sym} 1780 960 0 0 {name=l154 lab=up_latch}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1820 960 0 1 {name=l156 lab=vdd}
T {weak: late rise, set for zero net charge} 1840 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 960 0 0 {name=MNOUB L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l157 lab=upb}
C {devices/lab_pin.sym} 2080 960 0 0 {name=l158 lab=up_latch}
C {devices/lab_pin.sym} 2120 990 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2120 960 0 1 {name=l160 lab=vss}
T {45 fF of pfet switch gates} 2140 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPSLOW L=1.45 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l161 lab=fb_slow_n}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l162 lab=fb}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l164 lab=vdd}
T {long L: lock window about 300 ps} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MNSLOW L=1.45 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l165 lab=fb_slow_n}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l166 lab=fb}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l168 lab=vss}
T {long L: lock window about 300 ps} 340 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MPW1a L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l169 lab=window_pull}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l170 lab=dn}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l172 lab=vdd}
T {TSPC at 150 MHz: minimum} 640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MPW1b L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l173 lab=window_pull}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l174 lab=fb_slow_n}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l176 lab=vdd}
T {TSPC at 150 MHz: minimum} 940 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MPW1c L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l177 lab=window_n}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l178 lab=up}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l179 lab=window_pull}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l180 lab=vdd}
T {TSPC at 150 MHz: minimum} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MNW1a L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l181 lab=window_n}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l182 lab=dn}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l183 lab=window_stack}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l184 lab=vss}
T {TSPC at 150 MHz: minimum} 1540 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MNW1b L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l185 lab=window_stack}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l186 lab=fb_slow_n}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l188 lab=vss}
T {TSPC at 150 MHz: minimum} 1840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1200 0 0 {name=MPW2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l189 lab=window}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l190 lab=up}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l192 lab=vdd}
T {TSPC at 150 MHz: minimum} 2140 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MNW2a L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l193 lab=window}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l194 lab=window_n}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l195 lab=sample_stack}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l196 lab=vss}
T {TSPC at 150 MHz: minimum} 40 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1440 0 0 {name=MNW2b L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1410 0 1 {name=l197 lab=sample_stack}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l198 lab=up}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 320 1440 0 1 {name=l200 lab=vss}
T {TSPC at 150 MHz: minimum} 340 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1440 0 0 {name=MPW3 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l201 lab=wide_pulse}
C {devices/lab_pin.sym} 580 1440 0 0 {name=l202 lab=window}
C {devices/lab_pin.sym} 620 1410 0 1 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 620 1440 0 1 {name=l204 lab=vdd}
T {TSPC at 150 MHz: minimum} 640 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1440 0 0 {name=MNW3a L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1410 0 1 {name=l205 lab=wide_pulse}
C {devices/lab_pin.sym} 880 1440 0 0 {name=l206 lab=window}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l207 lab=hold_stack}
C {devices/lab_pin.sym} 920 1440 0 1 {name=l208 lab=vss}
T {TSPC at 150 MHz: minimum} 940 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1440 0 0 {name=MNW3b L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1410 0 1 {name=l209 lab=hold_stack}
C {devices/lab_pin.sym} 1180 1440 0 0 {name=l210 lab=up}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1220 1440 0 1 {name=l212 lab=vss}
T {TSPC at 150 MHz: minimum} 1240 1480 0 0 0.2 0.2 {}
