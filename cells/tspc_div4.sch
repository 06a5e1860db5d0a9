v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {devices/iopin.sym} -820 -220 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -820 220 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -820 0 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 2820 0 0 0 {name=p4 lab=out}
N -420 -220 20 -220 {}
N -420 0 -20 0 {}
N -420 220 20 220 {}
N 20 -220 20 -170 {}
N 20 -220 320 -220 {}
N 20 -110 20 -70 {}
N 20 -70 20 -30 {}
N 20 30 20 70 {}
N 20 70 20 110 {}
N 20 70 130 70 {}
N 20 170 20 220 {}
N 20 220 320 220 {}
N 130 70 240 70 {}
N 240 0 240 70 {}
N 240 0 280 0 {}
N 320 -220 320 -170 {}
N 320 -220 540 -220 {}
N 320 -110 320 -70 {}
N 320 -70 320 -30 {}
N 320 -70 420 -70 {}
N 320 30 320 70 {}
N 320 70 320 110 {}
N 320 170 320 220 {}
N 320 220 820 220 {}
N 420 -70 540 -70 {}
N 540 -220 540 -170 {}
N 540 -220 820 -220 {}
N 540 -110 540 -70 {}
N 540 -70 730 -70 {}
N 730 -140 730 -70 {}
N 730 -140 780 -140 {}
N 730 -70 730 140 {}
N 730 140 780 140 {}
N 820 -220 820 -170 {}
N 820 -220 1180 -220 {}
N 820 -110 820 -50 {}
N 820 -50 820 -30 {}
N 820 -50 1180 -50 {}
N 820 30 820 70 {}
N 820 70 820 110 {}
N 820 170 820 220 {}
N 820 220 1180 220 {}
N 1180 -220 1180 -170 {}
N 1180 -220 1500 -220 {}
N 1180 -110 1180 -50 {}
N 1180 -50 1180 0 {}
N 1180 0 1180 110 {}
N 1180 0 1240 0 {}
N 1180 170 1180 220 {}
N 1180 220 1500 220 {}
N 1240 0 1460 0 {}
N 1500 -220 1500 -170 {}
N 1500 -220 1800 -220 {}
N 1500 -110 1500 -70 {}
N 1500 -70 1500 -30 {}
N 1500 30 1500 70 {}
N 1500 70 1500 110 {}
N 1500 70 1610 70 {}
N 1500 170 1500 220 {}
N 1500 220 1800 220 {}
N 1610 70 1720 70 {}
N 1720 0 1720 70 {}
N 1720 0 1760 0 {}
N 1800 -220 1800 -170 {}
N 1800 -220 2020 -220 {}
N 1800 -110 1800 -70 {}
N 1800 -70 1800 -30 {}
N 1800 -70 1900 -70 {}
N 1800 30 1800 70 {}
N 1800 70 1800 110 {}
N 1800 170 1800 220 {}
N 1800 220 2300 220 {}
N 1900 -70 2020 -70 {}
N 2020 -220 2020 -170 {}
N 2020 -220 2300 -220 {}
N 2020 -110 2020 -70 {}
N 2020 -70 2210 -70 {}
N 2210 -140 2210 -70 {}
N 2210 -140 2260 -140 {}
N 2210 -70 2210 140 {}
N 2210 140 2260 140 {}
N 2300 -220 2300 -170 {}
N 2300 -220 2660 -220 {}
N 2300 -110 2300 -50 {}
N 2300 -50 2300 -30 {}
N 2300 -50 2660 -50 {}
N 2300 30 2300 70 {}
N 2300 70 2300 110 {}
N 2300 170 2300 220 {}
N 2300 220 2660 220 {}
N 2660 -220 2660 -170 {}
N 2660 -110 2660 -50 {}
N 2660 -50 2660 0 {}
N 2660 0 2660 110 {}
N 2660 0 2820 0 {}
N 2660 170 2660 220 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -140 0 0 {name=M11 L=0.15 W=0.6 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 0 0 0 0 {name=M12 L=0.15 W=0.6 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 0 140 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -140 0 0 {name=M14 L=0.15 W=0.6 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 300 0 0 0 {name=M15 L=0.15 W=0.6 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 300 140 0 0 {name=M16 L=0.15 W=0.6 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 800 -140 0 0 {name=M17 L=0.15 W=0.8 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 800 0 0 0 {name=M18 L=0.15 W=0.6 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 800 140 0 0 {name=M19 L=0.15 W=0.6 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 520 -140 0 0 {name=M110 L=1 W=0.42 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 -140 0 1 {name=M111 L=1 W=0.42 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 140 0 1 {name=M112 L=1 W=0.42 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1480 -140 0 0 {name=M21 L=0.15 W=0.6 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1480 0 0 0 {name=M22 L=0.15 W=0.6 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1480 140 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1780 -140 0 0 {name=M24 L=0.15 W=0.6 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1780 0 0 0 {name=M25 L=0.15 W=0.6 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1780 140 0 0 {name=M26 L=0.15 W=0.6 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2280 -140 0 0 {name=M27 L=0.15 W=0.8 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 2280 0 0 0 {name=M28 L=0.15 W=0.6 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 2280 140 0 0 {name=M29 L=0.15 W=0.6 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 -140 0 0 {name=M210 L=1 W=0.42 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2680 -140 0 1 {name=M211 L=1 W=0.42 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 2680 140 0 1 {name=M212 L=1 W=0.42 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_wire.sym} 130 70 0 0 {name=l1 lab=a1}
C {devices/lab_wire.sym} 420 -70 0 0 {name=l2 lab=b1}
C {devices/lab_pin.sym} 1220 -140 0 1 {name=l3 lab=a1}
C {devices/lab_pin.sym} 1220 140 0 1 {name=l4 lab=a1}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l5 lab=q1}
C {devices/lab_pin.sym} -20 140 0 0 {name=l6 lab=q1}
C {devices/lab_pin.sym} 500 -140 0 0 {name=l7 lab=q1}
C {devices/lab_pin.sym} 280 -140 0 0 {name=l8 lab=ck}
C {devices/lab_pin.sym} 280 140 0 0 {name=l9 lab=ck}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=ck}
C {devices/lab_wire.sym} 20 -70 0 0 {name=l11 lab=m1}
C {devices/lab_wire.sym} 320 70 0 0 {name=l12 lab=c1}
C {devices/lab_wire.sym} 820 70 0 0 {name=l13 lab=e1}
C {devices/lab_wire.sym} 1610 70 0 0 {name=l14 lab=a2}
C {devices/lab_wire.sym} 1900 -70 0 0 {name=l15 lab=b2}
C {devices/lab_pin.sym} 2700 -140 0 1 {name=l16 lab=a2}
C {devices/lab_pin.sym} 2700 140 0 1 {name=l17 lab=a2}
C {devices/lab_pin.sym} 1460 -140 0 0 {name=l18 lab=out}
C {devices/lab_pin.sym} 1460 140 0 0 {name=l19 lab=out}
C {devices/lab_pin.sym} 1980 -140 0 0 {name=l20 lab=out}
C {devices/lab_pin.sym} 1760 -140 0 0 {name=l21 lab=q1}
C {devices/lab_pin.sym} 1760 140 0 0 {name=l22 lab=q1}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l23 lab=q1}
C {devices/lab_wire.sym} 1500 -70 0 0 {name=l24 lab=m2}
C {devices/lab_wire.sym} 1800 70 0 0 {name=l25 lab=c2}
C {devices/lab_wire.sym} 2300 70 0 0 {name=l26 lab=e2}
C {devices/lab_wire.sym} 1240 0 0 0 {name=l27 lab=q1}
T {input latch, near-minimum: 150 MHz} 30 -114 0 0 0.15 0.15 {}
T {input latch clock, near-minimum: 150 MHz} 30 26 0 0 0.15 0.15 {}
T {pull-down, half the series pfets} 30 166 0 0 0.15 0.15 {}
T {precharge, near-minimum: 150 MHz} 330 -114 0 0 0.15 0.15 {}
T {evaluate, near-minimum: 150 MHz} 330 26 0 0 0.15 0.15 {}
T {evaluate clock, near-minimum: 150 MHz} 330 166 0 0 0.15 0.15 {}
T {weak keeper: b static with clock high} 550 -114 0 0 0.15 0.15 {}
T {pull-up, drives the next clock} 830 -114 0 0 0.15 0.15 {}
T {output clock, drives the next clock} 830 26 0 0 0.15 0.15 {}
T {pull-down, drives the next clock} 830 166 0 0 0.15 0.15 {}
T {weak keeper: q static with clock low} 1170 -114 0 1 0.15 0.15 {}
T {weak keeper: q static with clock low} 1170 166 0 1 0.15 0.15 {}
T {input latch, near-minimum: 75 MHz} 1510 -114 0 0 0.15 0.15 {}
T {input latch clock, near-minimum: 75 MHz} 1510 26 0 0 0.15 0.15 {}
T {pull-down, half the series pfets} 1510 166 0 0 0.15 0.15 {}
T {precharge, near-minimum: 75 MHz} 1810 -114 0 0 0.15 0.15 {}
T {evaluate, near-minimum: 75 MHz} 1810 26 0 0 0.15 0.15 {}
T {evaluate clock, near-minimum: 75 MHz} 1810 166 0 0 0.15 0.15 {}
T {weak keeper: b static with clock high} 2030 -114 0 0 0.15 0.15 {}
T {pull-up, drives the next clock} 2310 -114 0 0 0.15 0.15 {}
T {output clock, drives the next clock} 2310 26 0 0 0.15 0.15 {}
T {pull-down, drives the next clock} 2310 166 0 0 0.15 0.15 {}
T {weak keeper: q static with clock low} 2650 -114 0 1 0.15 0.15 {}
T {weak keeper: q static with clock low} 2650 166 0 1 0.15 0.15 {}
N -820 -220 -680 -220 {}
N -680 -220 -520 -220 {}
N -520 -220 -420 -220 {}
N -820 220 -680 220 {}
N -680 220 -520 220 {}
N -520 220 -420 220 {}
C {sky130_fd_pr/pfet3_01v8.sym} -700 -80 0 0 {name=MB1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -700 80 0 0 {name=MB2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -540 -80 0 0 {name=MB3 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -540 80 0 0 {name=MB4 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -680 -110 -680 -220 {}
N -680 110 -680 220 {}
N -520 -110 -520 -220 {}
N -520 110 -520 220 {}
N -820 0 -720 0 {}
N -720 -80 -720 0 {}
N -720 0 -720 80 {}
N -680 -50 -680 0 {}
N -680 0 -680 50 {}
N -680 0 -560 0 {}
N -560 -80 -560 0 {}
N -560 0 -560 80 {}
N -520 -50 -520 0 {}
N -520 0 -520 50 {}
N -520 0 -420 0 {}
C {devices/lab_wire.sym} -300 0 0 0 {name=l40 lab=ck}
T {input buffer: the source sees one
inverter whatever the divider's state} -800 -300 0 0 0.2 0.2 {}
T {small, so the
load is light} -665 -40 0 0 0.2 0.2 {}
T {drives the
clocked gates} -505 -40 0 0 0.2 0.2 {}
