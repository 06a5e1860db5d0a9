v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M11 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=q1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=m1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input latch, near-minimum: 150 MHz} 30 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M12 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=m1}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=a1}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
T {input latch clock, near-minimum: 150 MHz} 290 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=a1}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=q1}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {pull-down, half the series pfets} 550 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=M14 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=b1}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
T {precharge, near-minimum: 150 MHz} 810 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M15 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 lab=b1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=a1}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 lab=c1}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
T {evaluate, near-minimum: 150 MHz} 1070 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M16 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 lab=c1}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {evaluate clock, near-minimum: 150 MHz} 1330 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M17 L=0.15 W=0.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=b1}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l27 lab=q1}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l28 lab=vdd}
T {pull-up, drives the next clock} 1590 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=M18 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l29 lab=q1}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l31 lab=e1}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l32 lab=vss}
T {output clock, drives the next clock} 1850 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=M19 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l33 lab=e1}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l34 lab=b1}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 2100 0 0 1 {name=l36 lab=vss}
T {pull-down, drives the next clock} 2110 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 0 0 0 {name=M110 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 -30 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l38 lab=q1}
C {devices/lab_pin.sym} 2360 30 0 1 {name=l39 lab=b1}
C {devices/lab_pin.sym} 2360 0 0 1 {name=l40 lab=vdd}
T {weak keeper: b static with clock high} 2370 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=M111 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l42 lab=a1}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l43 lab=q1}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l44 lab=vdd}
T {weak keeper: q static with clock low} 2630 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 0 0 0 {name=M112 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2880 -30 0 1 {name=l45 lab=q1}
C {devices/lab_pin.sym} 2840 0 0 0 {name=l46 lab=a1}
C {devices/lab_pin.sym} 2880 30 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2880 0 0 1 {name=l48 lab=vss}
T {weak keeper: q static with clock low} 2890 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M21 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l50 lab=out}
C {devices/lab_pin.sym} 20 230 0 1 {name=l51 lab=m2}
C {devices/lab_pin.sym} 20 200 0 1 {name=l52 lab=vdd}
T {input latch, near-minimum: 75 MHz} 30 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=M22 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 170 0 1 {name=l53 lab=m2}
C {devices/lab_pin.sym} 240 200 0 0 {name=l54 lab=q1}
C {devices/lab_pin.sym} 280 230 0 1 {name=l55 lab=a2}
C {devices/lab_pin.sym} 280 200 0 1 {name=l56 lab=vdd}
T {input latch clock, near-minimum: 75 MHz} 290 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 170 0 1 {name=l57 lab=a2}
C {devices/lab_pin.sym} 500 200 0 0 {name=l58 lab=out}
C {devices/lab_pin.sym} 540 230 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 540 200 0 1 {name=l60 lab=vss}
T {pull-down, half the series pfets} 550 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=M24 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 170 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 760 200 0 0 {name=l62 lab=q1}
C {devices/lab_pin.sym} 800 230 0 1 {name=l63 lab=b2}
C {devices/lab_pin.sym} 800 200 0 1 {name=l64 lab=vdd}
T {precharge, near-minimum: 75 MHz} 810 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=M25 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l65 lab=b2}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l66 lab=a2}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l67 lab=c2}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l68 lab=vss}
T {evaluate, near-minimum: 75 MHz} 1070 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M26 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l69 lab=c2}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l70 lab=q1}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l72 lab=vss}
T {evaluate clock, near-minimum: 75 MHz} 1330 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=M27 L=0.15 W=0.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l74 lab=b2}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l75 lab=out}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l76 lab=vdd}
T {pull-up, drives the next clock} 1590 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 200 0 0 {name=M28 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 170 0 1 {name=l77 lab=out}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l78 lab=q1}
C {devices/lab_pin.sym} 1840 230 0 1 {name=l79 lab=e2}
C {devices/lab_pin.sym} 1840 200 0 1 {name=l80 lab=vss}
T {output clock, drives the next clock} 1850 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 200 0 0 {name=M29 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l81 lab=e2}
C {devices/lab_pin.sym} 2060 200 0 0 {name=l82 lab=b2}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2100 200 0 1 {name=l84 lab=vss}
T {pull-down, drives the next clock} 2110 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 200 0 0 {name=M210 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 170 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l86 lab=out}
C {devices/lab_pin.sym} 2360 230 0 1 {name=l87 lab=b2}
C {devices/lab_pin.sym} 2360 200 0 1 {name=l88 lab=vdd}
T {weak keeper: b static with clock high} 2370 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 200 0 0 {name=M211 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l90 lab=a2}
C {devices/lab_pin.sym} 2620 230 0 1 {name=l91 lab=out}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l92 lab=vdd}
T {weak keeper: q static with clock low} 2630 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 200 0 0 {name=M212 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2880 170 0 1 {name=l93 lab=out}
C {devices/lab_pin.sym} 2840 200 0 0 {name=l94 lab=a2}
C {devices/lab_pin.sym} 2880 230 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2880 200 0 1 {name=l96 lab=vss}
T {weak keeper: q static with clock low} 2890 240 0 0 0.15 0.15 {}
C {devices/iopin.sym} -200 -360 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -320 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -280 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -200 -240 0 0 {name=p4 lab=out}
