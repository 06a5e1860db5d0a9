v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M11 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=q1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=m1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input latch, 1.5 GHz at ss_hot} 30 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M12 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=m1}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=a1}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
T {input latch clock, 1.5 GHz at ss_hot} 290 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=a1}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=q1}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {pull-down, half the series pfets} 550 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=M14 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=b1}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
T {precharge, 1.5 GHz at ss_hot} 810 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M15 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 lab=b1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=a1}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 lab=c1}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
T {evaluate, 1.5 GHz at ss_hot} 1070 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M16 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 lab=c1}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {evaluate clock, 1.5 GHz at ss_hot} 1330 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M17 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=b1}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l27 lab=q1}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l28 lab=vdd}
T {pull-up, drives the next clock} 1590 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=M18 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l29 lab=q1}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l31 lab=e1}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l32 lab=vss}
T {output clock, drives the next clock} 1850 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=M19 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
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
C {devices/lab_pin.sym} -20 200 0 0 {name=l50 lab=q2}
C {devices/lab_pin.sym} 20 230 0 1 {name=l51 lab=m2}
C {devices/lab_pin.sym} 20 200 0 1 {name=l52 lab=vdd}
T {input latch, near-minimum: 750 MHz} 30 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=M22 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 170 0 1 {name=l53 lab=m2}
C {devices/lab_pin.sym} 240 200 0 0 {name=l54 lab=q1}
C {devices/lab_pin.sym} 280 230 0 1 {name=l55 lab=a2}
C {devices/lab_pin.sym} 280 200 0 1 {name=l56 lab=vdd}
T {input latch clock, near-minimum: 750 MHz} 290 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 170 0 1 {name=l57 lab=a2}
C {devices/lab_pin.sym} 500 200 0 0 {name=l58 lab=q2}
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
T {precharge, near-minimum: 750 MHz} 810 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=M25 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l65 lab=b2}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l66 lab=a2}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l67 lab=c2}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l68 lab=vss}
T {evaluate, near-minimum: 750 MHz} 1070 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M26 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l69 lab=c2}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l70 lab=q1}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l72 lab=vss}
T {evaluate clock, near-minimum: 750 MHz} 1330 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=M27 L=0.15 W=0.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l74 lab=b2}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l75 lab=q2}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l76 lab=vdd}
T {pull-up, drives the next clock} 1590 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 200 0 0 {name=M28 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 170 0 1 {name=l77 lab=q2}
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
C {devices/lab_pin.sym} 2320 200 0 0 {name=l86 lab=q2}
C {devices/lab_pin.sym} 2360 230 0 1 {name=l87 lab=b2}
C {devices/lab_pin.sym} 2360 200 0 1 {name=l88 lab=vdd}
T {weak keeper: b static with clock high} 2370 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 200 0 0 {name=M211 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l90 lab=a2}
C {devices/lab_pin.sym} 2620 230 0 1 {name=l91 lab=q2}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l92 lab=vdd}
T {weak keeper: q static with clock low} 2630 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 200 0 0 {name=M212 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2880 170 0 1 {name=l93 lab=q2}
C {devices/lab_pin.sym} 2840 200 0 0 {name=l94 lab=a2}
C {devices/lab_pin.sym} 2880 230 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2880 200 0 1 {name=l96 lab=vss}
T {weak keeper: q static with clock low} 2890 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M31 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l98 lab=q3}
C {devices/lab_pin.sym} 20 430 0 1 {name=l99 lab=m3}
C {devices/lab_pin.sym} 20 400 0 1 {name=l100 lab=vdd}
T {input latch, near-minimum: 375 MHz} 30 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=M32 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 370 0 1 {name=l101 lab=m3}
C {devices/lab_pin.sym} 240 400 0 0 {name=l102 lab=q2}
C {devices/lab_pin.sym} 280 430 0 1 {name=l103 lab=a3}
C {devices/lab_pin.sym} 280 400 0 1 {name=l104 lab=vdd}
T {input latch clock, near-minimum: 375 MHz} 290 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 370 0 1 {name=l105 lab=a3}
C {devices/lab_pin.sym} 500 400 0 0 {name=l106 lab=q3}
C {devices/lab_pin.sym} 540 430 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 540 400 0 1 {name=l108 lab=vss}
T {pull-down, half the series pfets} 550 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=M34 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 370 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 760 400 0 0 {name=l110 lab=q2}
C {devices/lab_pin.sym} 800 430 0 1 {name=l111 lab=b3}
C {devices/lab_pin.sym} 800 400 0 1 {name=l112 lab=vdd}
T {precharge, near-minimum: 375 MHz} 810 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=M35 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l113 lab=b3}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l114 lab=a3}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l115 lab=c3}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l116 lab=vss}
T {evaluate, near-minimum: 375 MHz} 1070 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M36 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l117 lab=c3}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l118 lab=q2}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l120 lab=vss}
T {evaluate clock, near-minimum: 375 MHz} 1330 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 400 0 0 {name=M37 L=0.15 W=0.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 370 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l122 lab=b3}
C {devices/lab_pin.sym} 1580 430 0 1 {name=l123 lab=q3}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l124 lab=vdd}
T {pull-up, drives the next clock} 1590 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 400 0 0 {name=M38 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 370 0 1 {name=l125 lab=q3}
C {devices/lab_pin.sym} 1800 400 0 0 {name=l126 lab=q2}
C {devices/lab_pin.sym} 1840 430 0 1 {name=l127 lab=e3}
C {devices/lab_pin.sym} 1840 400 0 1 {name=l128 lab=vss}
T {output clock, drives the next clock} 1850 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 400 0 0 {name=M39 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 370 0 1 {name=l129 lab=e3}
C {devices/lab_pin.sym} 2060 400 0 0 {name=l130 lab=b3}
C {devices/lab_pin.sym} 2100 430 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 2100 400 0 1 {name=l132 lab=vss}
T {pull-down, drives the next clock} 2110 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 400 0 0 {name=M310 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 370 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 2320 400 0 0 {name=l134 lab=q3}
C {devices/lab_pin.sym} 2360 430 0 1 {name=l135 lab=b3}
C {devices/lab_pin.sym} 2360 400 0 1 {name=l136 lab=vdd}
T {weak keeper: b static with clock high} 2370 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 400 0 0 {name=M311 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 370 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l138 lab=a3}
C {devices/lab_pin.sym} 2620 430 0 1 {name=l139 lab=q3}
C {devices/lab_pin.sym} 2620 400 0 1 {name=l140 lab=vdd}
T {weak keeper: q static with clock low} 2630 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 400 0 0 {name=M312 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2880 370 0 1 {name=l141 lab=q3}
C {devices/lab_pin.sym} 2840 400 0 0 {name=l142 lab=a3}
C {devices/lab_pin.sym} 2880 430 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2880 400 0 1 {name=l144 lab=vss}
T {weak keeper: q static with clock low} 2890 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M41 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l146 lab=q3}
C {devices/lab_pin.sym} 20 630 0 1 {name=l147 lab=out}
C {devices/lab_pin.sym} 20 600 0 1 {name=l148 lab=vdd}
T {drives pfd, tspc_div4 and wire} 30 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=M42 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 570 0 1 {name=l149 lab=out}
C {devices/lab_pin.sym} 240 600 0 0 {name=l150 lab=q3}
C {devices/lab_pin.sym} 280 630 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 280 600 0 1 {name=l152 lab=vss}
T {drives pfd, tspc_div4 and wire} 290 640 0 0 0.15 0.15 {}
C {devices/capa.sym} 520 600 0 0 {name=Cwclk
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 570 0 1 {name=l153 lab=clk}
C {devices/lab_pin.sym} 520 630 0 1 {name=l154 lab=vss}
T {wire load estimate} 550 640 0 0 0.15 0.15 {}
C {devices/capa.sym} 780 600 0 0 {name=Cwq1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 780 570 0 1 {name=l155 lab=q1}
C {devices/lab_pin.sym} 780 630 0 1 {name=l156 lab=vss}
T {wire load estimate} 810 640 0 0 0.15 0.15 {}
C {devices/iopin.sym} -200 -360 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -320 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -280 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -200 -240 0 0 {name=p4 lab=out}
