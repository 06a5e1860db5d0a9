v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {devices/iopin.sym} -420 -220 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -420 220 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -420 0 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 5180 0 0 0 {name=p4 lab=out}
N -420 -220 20 -220 {}
N -420 0 -200 0 {}
N -420 220 -200 220 {}
N -200 0 -20 0 {}
N -200 60 -200 220 {}
N -200 220 20 220 {}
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
N 1180 220 1340 220 {}
N 1240 0 1340 0 {}
N 1340 0 1460 0 {}
N 1340 60 1340 220 {}
N 1340 220 1500 220 {}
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
N 2660 -220 2980 -220 {}
N 2660 -110 2660 -50 {}
N 2660 -50 2660 0 {}
N 2660 0 2660 110 {}
N 2660 0 2720 0 {}
N 2660 170 2660 220 {}
N 2660 220 2980 220 {}
N 2720 0 2940 0 {}
N 2980 -220 2980 -170 {}
N 2980 -220 3280 -220 {}
N 2980 -110 2980 -70 {}
N 2980 -70 2980 -30 {}
N 2980 30 2980 70 {}
N 2980 70 2980 110 {}
N 2980 70 3090 70 {}
N 2980 170 2980 220 {}
N 2980 220 3280 220 {}
N 3090 70 3200 70 {}
N 3200 0 3200 70 {}
N 3200 0 3240 0 {}
N 3280 -220 3280 -170 {}
N 3280 -220 3500 -220 {}
N 3280 -110 3280 -70 {}
N 3280 -70 3280 -30 {}
N 3280 -70 3380 -70 {}
N 3280 30 3280 70 {}
N 3280 70 3280 110 {}
N 3280 170 3280 220 {}
N 3280 220 3780 220 {}
N 3380 -70 3500 -70 {}
N 3500 -220 3500 -170 {}
N 3500 -220 3780 -220 {}
N 3500 -110 3500 -70 {}
N 3500 -70 3690 -70 {}
N 3690 -140 3690 -70 {}
N 3690 -140 3740 -140 {}
N 3690 -70 3690 140 {}
N 3690 140 3740 140 {}
N 3780 -220 3780 -170 {}
N 3780 -220 4140 -220 {}
N 3780 -110 3780 -50 {}
N 3780 -50 3780 -30 {}
N 3780 -50 4140 -50 {}
N 3780 30 3780 70 {}
N 3780 70 3780 110 {}
N 3780 170 3780 220 {}
N 3780 220 4140 220 {}
N 4140 -220 4140 -170 {}
N 4140 -220 4400 -220 {}
N 4140 -110 4140 -50 {}
N 4140 -50 4140 0 {}
N 4140 0 4140 110 {}
N 4140 0 4200 0 {}
N 4140 170 4140 220 {}
N 4140 220 4400 220 {}
N 4200 0 4340 0 {}
N 4340 -140 4340 0 {}
N 4340 -140 4360 -140 {}
N 4340 0 4340 140 {}
N 4340 140 4360 140 {}
N 4400 -220 4400 -170 {}
N 4400 -110 4400 0 {}
N 4400 0 4400 110 {}
N 4400 170 4400 220 {}
N 4720 -220 4720 -170 {}
N 4720 -110 4720 0 {}
N 4720 0 4720 110 {}
N 4720 170 4720 220 {}
N 4660 -140 4680 -140 {}
N 4660 -140 4660 0 {}
N 4660 0 4660 140 {}
N 4660 140 4680 140 {}
N 4400 0 4660 0 {}
N 4400 -220 4720 -220 {}
N 4400 220 4720 220 {}
N 5040 -220 5040 -170 {}
N 5040 -110 5040 0 {}
N 5040 0 5040 110 {}
N 5040 170 5040 220 {}
N 4980 -140 5000 -140 {}
N 4980 -140 4980 0 {}
N 4980 0 4980 140 {}
N 4980 140 5000 140 {}
N 4720 0 4980 0 {}
N 4720 -220 5040 -220 {}
N 4720 220 5040 220 {}
N 5040 0 5180 0 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -140 0 0 {name=M11 L=0.15 W=1.0 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 0 0 0 0 {name=M12 L=0.15 W=1.0 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 0 140 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -140 0 0 {name=M14 L=0.15 W=1.0 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 300 0 0 0 {name=M15 L=0.15 W=1.0 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 300 140 0 0 {name=M16 L=0.15 W=1.0 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 800 -140 0 0 {name=M17 L=0.15 W=1.5 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 800 0 0 0 {name=M18 L=0.15 W=1.0 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 800 140 0 0 {name=M19 L=0.15 W=1.0 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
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
C {sky130_fd_pr/pfet3_01v8.sym} 2960 -140 0 0 {name=M31 L=0.15 W=0.6 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2960 0 0 0 {name=M32 L=0.15 W=0.6 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 2960 140 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 3260 -140 0 0 {name=M34 L=0.15 W=0.6 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 3260 0 0 0 {name=M35 L=0.15 W=0.6 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 3260 140 0 0 {name=M36 L=0.15 W=0.6 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 3760 -140 0 0 {name=M37 L=0.15 W=0.8 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 3760 0 0 0 {name=M38 L=0.15 W=0.6 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 3760 140 0 0 {name=M39 L=0.15 W=0.6 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 3480 -140 0 0 {name=M310 L=1 W=0.42 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 4160 -140 0 1 {name=M311 L=1 W=0.42 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 4160 140 0 1 {name=M312 L=1 W=0.42 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 4380 -140 0 0 {name=M41 L=0.15 W=2.0 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 4380 140 0 0 {name=M42 L=0.15 W=1.0 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 4700 -140 0 0 {name=M43 L=0.15 W=4.0 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 4700 140 0 0 {name=M44 L=0.15 W=2.0 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 5020 -140 0 0 {name=M45 L=0.15 W=10.0 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 5020 140 0 0 {name=M46 L=0.15 W=5.0 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} -200 30 0 0 {name=Cwclk
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1340 30 0 0 {name=Cwq1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_wire.sym} 130 70 0 0 {name=l1 lab=a1}
C {devices/lab_wire.sym} 420 -70 0 0 {name=l2 lab=b1}
C {devices/lab_pin.sym} 1220 -140 0 1 {name=l3 lab=a1}
C {devices/lab_pin.sym} 1220 140 0 1 {name=l4 lab=a1}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l5 lab=q1}
C {devices/lab_pin.sym} -20 140 0 0 {name=l6 lab=q1}
C {devices/lab_pin.sym} 500 -140 0 0 {name=l7 lab=q1}
C {devices/lab_pin.sym} 280 -140 0 0 {name=l8 lab=clk}
C {devices/lab_pin.sym} 280 140 0 0 {name=l9 lab=clk}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=clk}
C {devices/lab_wire.sym} 20 -70 0 0 {name=l11 lab=m1}
C {devices/lab_wire.sym} 320 70 0 0 {name=l12 lab=c1}
C {devices/lab_wire.sym} 820 70 0 0 {name=l13 lab=e1}
C {devices/lab_wire.sym} 1610 70 0 0 {name=l14 lab=a2}
C {devices/lab_wire.sym} 1900 -70 0 0 {name=l15 lab=b2}
C {devices/lab_pin.sym} 2700 -140 0 1 {name=l16 lab=a2}
C {devices/lab_pin.sym} 2700 140 0 1 {name=l17 lab=a2}
C {devices/lab_pin.sym} 1460 -140 0 0 {name=l18 lab=q2}
C {devices/lab_pin.sym} 1460 140 0 0 {name=l19 lab=q2}
C {devices/lab_pin.sym} 1980 -140 0 0 {name=l20 lab=q2}
C {devices/lab_pin.sym} 1760 -140 0 0 {name=l21 lab=q1}
C {devices/lab_pin.sym} 1760 140 0 0 {name=l22 lab=q1}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l23 lab=q1}
C {devices/lab_wire.sym} 1500 -70 0 0 {name=l24 lab=m2}
C {devices/lab_wire.sym} 1800 70 0 0 {name=l25 lab=c2}
C {devices/lab_wire.sym} 2300 70 0 0 {name=l26 lab=e2}
C {devices/lab_wire.sym} 3090 70 0 0 {name=l27 lab=a3}
C {devices/lab_wire.sym} 3380 -70 0 0 {name=l28 lab=b3}
C {devices/lab_pin.sym} 4180 -140 0 1 {name=l29 lab=a3}
C {devices/lab_pin.sym} 4180 140 0 1 {name=l30 lab=a3}
C {devices/lab_pin.sym} 2940 -140 0 0 {name=l31 lab=q3}
C {devices/lab_pin.sym} 2940 140 0 0 {name=l32 lab=q3}
C {devices/lab_pin.sym} 3460 -140 0 0 {name=l33 lab=q3}
C {devices/lab_pin.sym} 3240 -140 0 0 {name=l34 lab=q2}
C {devices/lab_pin.sym} 3240 140 0 0 {name=l35 lab=q2}
C {devices/lab_pin.sym} 3740 0 0 0 {name=l36 lab=q2}
C {devices/lab_wire.sym} 2980 -70 0 0 {name=l37 lab=m3}
C {devices/lab_wire.sym} 3280 70 0 0 {name=l38 lab=c3}
C {devices/lab_wire.sym} 3780 70 0 0 {name=l39 lab=e3}
C {devices/lab_wire.sym} 1240 0 0 0 {name=l40 lab=q1}
C {devices/lab_wire.sym} 2720 0 0 0 {name=l41 lab=q2}
C {devices/lab_wire.sym} 4200 0 0 0 {name=l42 lab=q3}
C {devices/lab_wire.sym} 4540 0 0 0 {name=l43 lab=pre1}
C {devices/lab_wire.sym} 4860 0 0 0 {name=l44 lab=pre2}
T {input latch, 1.5 GHz at ss_hot} 30 -114 0 0 0.15 0.15 {}
T {input latch clock, 1.5 GHz at ss_hot} 30 26 0 0 0.15 0.15 {}
T {pull-down, half the series pfets} 30 166 0 0 0.15 0.15 {}
T {precharge, 1.5 GHz at ss_hot} 330 -114 0 0 0.15 0.15 {}
T {evaluate, 1.5 GHz at ss_hot} 330 26 0 0 0.15 0.15 {}
T {evaluate clock, 1.5 GHz at ss_hot} 330 166 0 0 0.15 0.15 {}
T {weak keeper: b static with clock high} 550 -114 0 0 0.15 0.15 {}
T {pull-up, drives the next clock} 830 -114 0 0 0.15 0.15 {}
T {output clock, drives the next clock} 830 26 0 0 0.15 0.15 {}
T {pull-down, drives the next clock} 830 166 0 0 0.15 0.15 {}
T {weak keeper: q static with clock low} 1170 -114 0 1 0.15 0.15 {}
T {weak keeper: q static with clock low} 1170 166 0 1 0.15 0.15 {}
T {input latch, near-minimum: 750 MHz} 1510 -114 0 0 0.15 0.15 {}
T {input latch clock, near-minimum: 750 MHz} 1510 26 0 0 0.15 0.15 {}
T {pull-down, half the series pfets} 1510 166 0 0 0.15 0.15 {}
T {precharge, near-minimum: 750 MHz} 1810 -114 0 0 0.15 0.15 {}
T {evaluate, near-minimum: 750 MHz} 1810 26 0 0 0.15 0.15 {}
T {evaluate clock, near-minimum: 750 MHz} 1810 166 0 0 0.15 0.15 {}
T {weak keeper: b static with clock high} 2030 -114 0 0 0.15 0.15 {}
T {pull-up, drives the next clock} 2310 -114 0 0 0.15 0.15 {}
T {output clock, drives the next clock} 2310 26 0 0 0.15 0.15 {}
T {pull-down, drives the next clock} 2310 166 0 0 0.15 0.15 {}
T {weak keeper: q static with clock low} 2650 -114 0 1 0.15 0.15 {}
T {weak keeper: q static with clock low} 2650 166 0 1 0.15 0.15 {}
T {input latch, near-minimum: 375 MHz} 2990 -114 0 0 0.15 0.15 {}
T {input latch clock, near-minimum: 375 MHz} 2990 26 0 0 0.15 0.15 {}
T {pull-down, half the series pfets} 2990 166 0 0 0.15 0.15 {}
T {precharge, near-minimum: 375 MHz} 3290 -114 0 0 0.15 0.15 {}
T {evaluate, near-minimum: 375 MHz} 3290 26 0 0 0.15 0.15 {}
T {evaluate clock, near-minimum: 375 MHz} 3290 166 0 0 0.15 0.15 {}
T {weak keeper: b static with clock high} 3510 -114 0 0 0.15 0.15 {}
T {pull-up, drives the next clock} 3790 -114 0 0 0.15 0.15 {}
T {output clock, drives the next clock} 3790 26 0 0 0.15 0.15 {}
T {pull-down, drives the next clock} 3790 166 0 0 0.15 0.15 {}
T {weak keeper: q static with clock low} 4130 -114 0 1 0.15 0.15 {}
T {weak keeper: q static with clock low} 4130 166 0 1 0.15 0.15 {}
T {wire load estimate} -220 26 0 1 0.15 0.15 {}
T {wire load estimate} 1320 26 0 1 0.15 0.15 {}
T {first driver, q3's load as before} 4410 -114 0 0 0.15 0.15 {}
T {first driver, q3's load as before} 4410 166 0 0 0.15 0.15 {}
T {fanout 2.5 taper} 4730 -114 0 0 0.15 0.15 {}
T {fanout 2.5 taper} 4730 166 0 0 0.15 0.15 {}
T {drives wire_fb, pfd and tspc_div4,} 5050 -114 0 0 0.15 0.15 {}
T {edge as fast as the ref buffer's} 5050 -94 0 0 0.15 0.15 {}
T {drives wire_fb, pfd and tspc_div4} 5050 166 0 0 0.15 0.15 {}
