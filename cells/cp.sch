v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {devices/iopin.sym} -1900 -470 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} -1900 470 0 1 {name=p1 lab=vss}
C {devices/ipin.sym} -100 -250 0 0 {name=p2 lab=up}
C {devices/ipin.sym} 400 -250 0 1 {name=p3 lab=upb}
C {devices/ipin.sym} 400 250 0 1 {name=p4 lab=dn}
C {devices/ipin.sym} -100 250 0 0 {name=p5 lab=dnb}
C {devices/iopin.sym} 1220 0 0 0 {name=p6 lab=vcp}
C {devices/ipin.sym} -1460 200 0 0 {name=p7 lab=ib}
C {devices/ipin.sym} -1900 0 0 0 {name=p8 lab=en}
C {devices/ipin.sym} -1620 0 0 0 {name=p9 lab=preset}
N 0 -280 0 -310 {}
N 0 -310 150 -310 {}
N 150 -310 300 -310 {}
N 300 -310 300 -280 {}
N 150 -310 150 -350 {}
N 150 -410 150 -470 {}
N 300 -220 300 -160 {}
N 300 -160 300 -120 {}
N 120 -140 120 -160 {}
N 120 -160 300 -160 {}
N 0 -220 0 -40 {}
N 0 -40 0 0 {}
N 0 0 0 40 {}
N 0 40 0 220 {}
N 120 -80 120 -40 {}
N 120 -40 0 -40 {}
N 120 80 120 40 {}
N 120 40 0 40 {}
N 300 -60 300 0 {}
N 300 0 300 60 {}
N 300 120 300 160 {}
N 300 160 300 220 {}
N 120 140 120 160 {}
N 120 160 300 160 {}
N 0 280 0 310 {}
N 0 310 150 310 {}
N 150 310 300 310 {}
N 300 310 300 280 {}
N 150 310 150 350 {}
N 150 410 150 470 {}
N -100 -250 -40 -250 {}
N -100 250 -40 250 {}
N 340 -250 400 -250 {}
N 340 250 400 250 {}
N -1000 -300 -1000 -270 {}
N -1000 -270 -1000 -30 {}
N -1000 -270 -940 -270 {}
N -940 -270 -940 -330 {}
N -960 -330 -940 -330 {}
N -940 -330 -840 -330 {}
N -800 -300 -800 -150 {}
N -800 -150 -800 -30 {}
N -800 -150 -700 -150 {}
N -700 -150 -700 0 {}
N -1000 30 -1000 200 {}
N -1000 200 -900 200 {}
N -900 200 -800 200 {}
N -800 200 -800 30 {}
N -900 200 -900 300 {}
N -1000 -360 -1000 -470 {}
N -800 -360 -800 -470 {}
N -900 360 -900 470 {}
N -600 -30 -600 -200 {}
N -600 -200 -500 -200 {}
N -500 -200 -400 -200 {}
N -400 -200 -400 -30 {}
N -500 -200 -500 -300 {}
N -400 30 -400 270 {}
N -400 270 -400 300 {}
N -400 270 -460 270 {}
N -460 270 -460 330 {}
N -560 330 -460 330 {}
N -460 330 -440 330 {}
N -600 30 -600 150 {}
N -600 150 -600 300 {}
N -500 -360 -500 -470 {}
N -600 360 -600 470 {}
N -400 360 -400 470 {}
N -760 0 -700 0 {}
N -700 0 -640 0 {}
N -700 0 -700 150 {}
N -700 150 -600 150 {}
N -600 150 -300 150 {}
N -300 150 -300 0 {}
N -300 0 -200 0 {}
N -200 0 0 0 {}
N -200 0 -200 30 {}
N -200 90 -200 470 {}
N -1460 200 -1400 200 {}
N -1400 200 -1400 250 {}
N -1400 250 -1400 300 {}
N -1400 250 -1320 250 {}
N -1320 250 -1320 330 {}
N -1360 330 -1320 330 {}
N -1320 330 -1260 330 {}
N -1220 -300 -1220 -230 {}
N -1220 -170 -1220 -140 {}
N -1220 -140 -1220 300 {}
N -1220 -140 -1160 -140 {}
N -1160 -140 -1160 -330 {}
N -1180 -200 -1140 -200 {}
N -1180 -330 -1160 -330 {}
N -1160 -330 -1130 -330 {}
N -1400 360 -1400 470 {}
N -1220 360 -1220 470 {}
N -1220 -360 -1220 -470 {}
N -1840 -60 -1870 -60 {}
N -1870 -60 -1870 0 {}
N -1870 0 -1870 60 {}
N -1870 60 -1840 60 {}
N -1900 0 -1870 0 {}
N -1800 -30 -1800 0 {}
N -1800 0 -1800 30 {}
N -1800 0 -1760 0 {}
N -1800 -90 -1800 -470 {}
N -1800 90 -1800 470 {}
N -1560 -60 -1590 -60 {}
N -1590 -60 -1590 0 {}
N -1590 0 -1590 60 {}
N -1590 60 -1560 60 {}
N -1620 0 -1590 0 {}
N -1520 -30 -1520 0 {}
N -1520 0 -1520 30 {}
N -1520 0 -1480 0 {}
N -1520 -90 -1520 -470 {}
N -1520 90 -1520 470 {}
N 300 0 740 0 {}
N 740 0 1220 0 {}
N 660 120 660 90 {}
N 660 90 740 90 {}
N 740 90 840 90 {}
N 840 90 840 120 {}
N 740 90 740 0 {}
N 660 180 660 210 {}
N 660 210 840 210 {}
N 840 210 840 180 {}
N 840 210 840 250 {}
N 840 250 1060 250 {}
N 1060 130 1060 170 {}
N 1060 230 1060 250 {}
N 1060 250 1060 270 {}
N 1060 330 1060 370 {}
N 1060 70 1060 30 {}
N 1060 430 1060 470 {}
N -1900 -470 -1800 -470 {}
N -1800 -470 -1520 -470 {}
N -1520 -470 -1220 -470 {}
N -1220 -470 -1000 -470 {}
N -1000 -470 -800 -470 {}
N -800 -470 -500 -470 {}
N -500 -470 150 -470 {}
N -1900 470 -1800 470 {}
N -1800 470 -1520 470 {}
N -1520 470 -1400 470 {}
N -1400 470 -1220 470 {}
N -1220 470 -900 470 {}
N -900 470 -600 470 {}
N -600 470 -400 470 {}
N -400 470 -200 470 {}
N -200 470 150 470 {}
N 150 470 1060 470 {}
C {sky130_fd_pr/pfet3_01v8.sym} -1820 -60 0 0 {name=MPENI L=0.15 W=1.95 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -1820 60 0 0 {name=MNENI L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -1540 -60 0 0 {name=MPPREI L=0.15 W=1.95 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -1540 60 0 0 {name=MNPREI L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -1380 330 0 1 {name=MNDIO L=2.0 W=10.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 320 90 0 1 {name=MNEN L=0.15 W=8.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 130 380 0 0 {name=MNSINK L=2.0 W=150.0 nf=15 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -1240 330 0 0 {name=MNPB L=2.0 W=40.0 nf=4 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -1200 -330 0 1 {name=MPDIO L=1.0 W=40.8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -1200 -200 0 1 {name=MPRSW L=0.15 W=8.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1140 -200 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 320 -90 0 1 {name=MPEN L=0.15 W=40.0 nf=4 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 130 -380 0 0 {name=MPSRC L=1.0 W=159.0 nf=15 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 320 -250 0 1 {name=MPSWO L=0.15 W=32.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -20 -250 0 0 {name=MPSWD L=0.15 W=32.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 320 250 0 1 {name=MNSWO L=0.15 W=8.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -20 250 0 0 {name=MNSWD L=0.15 W=8.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -920 330 0 0 {name=MNTAIL L=2.0 W=40.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1020 0 0 0 {name=MNIN1 L=1.0 W=32.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -780 0 0 1 {name=MNIN2 L=1.0 W=32.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -980 -330 0 1 {name=MPLD1 L=0.5 W=16.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -820 -330 0 0 {name=MPLD2 L=0.5 W=16.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -520 -330 0 0 {name=MPTAIL L=1.0 W=40.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -380 0 0 1 {name=MPIN1 L=1.0 W=64.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -620 0 0 0 {name=MPIN2 L=1.0 W=64.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -420 330 0 0 {name=MNLD1 L=0.5 W=8.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -580 330 0 1 {name=MNLD2 L=0.5 W=8.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 60 0 0 {name=CDUMP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1040 100 0 0 {name=MPPRE L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 1060 200 0 0 {name=RPRE1 W=1 L=10.3 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1060 300 0 0 {name=RPRE2 W=1 L=17.7 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 400 0 0 {name=MNPRE L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 640 150 0 0 {name=MNTG L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 860 150 2 0 {name=MPTG L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 100 -110 0 0 {name=MNPARKU L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 100 110 2 1 {name=MNPARKD L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 -90 0 1 {name=l1 lab=enb}
C {devices/lab_pin.sym} 340 90 0 1 {name=l2 lab=en}
C {devices/lab_pin.sym} 80 -110 0 0 {name=l3 lab=enb}
C {devices/lab_pin.sym} 80 110 0 0 {name=l4 lab=enb}
C {devices/lab_pin.sym} 110 -380 0 0 {name=l5 lab=pg}
C {devices/lab_pin.sym} 110 380 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} -1040 0 0 0 {name=l7 lab=vcp}
C {devices/lab_pin.sym} -360 0 0 1 {name=l8 lab=vcp}
C {devices/lab_pin.sym} -940 330 0 0 {name=l9 lab=ib}
C {devices/lab_pin.sym} -540 -330 0 0 {name=l10 lab=pg}
C {devices/lab_pin.sym} -1130 -330 0 1 {name=l11 lab=pg}
C {devices/lab_pin.sym} -1760 0 0 1 {name=l12 lab=enb}
C {devices/lab_pin.sym} -1480 0 0 1 {name=l13 lab=presetb}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 620 150 0 0 {name=l15 lab=preset}
C {devices/lab_pin.sym} 880 150 0 1 {name=l16 lab=presetb}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l17 lab=presetb}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l18 lab=preset}
C {devices/lab_pin.sym} 1040 200 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1040 300 0 0 {name=l20 lab=vss}
C {devices/lab_wire.sym} 300 -180 0 0 {name=l21 lab=upout}
C {devices/lab_wire.sym} 300 180 0 0 {name=l22 lab=dnout}
C {devices/lab_wire.sym} 80 -310 0 0 {name=l23 lab=psrc}
C {devices/lab_wire.sym} 80 310 0 0 {name=l24 lab=nsink}
C {devices/lab_wire.sym} -100 0 0 0 {name=l25 lab=dump}
C {devices/lab_wire.sym} -1000 -100 0 0 {name=l26 lab=oa_n}
C {devices/lab_wire.sym} -400 100 0 0 {name=l27 lab=oa_p}
C {devices/lab_wire.sym} -960 200 0 0 {name=l28 lab=ntail}
C {devices/lab_wire.sym} -560 -200 0 0 {name=l29 lab=ptail}
C {devices/lab_wire.sym} 1060 150 0 0 {name=l30 lab=div_top}
C {devices/lab_wire.sym} 1060 350 0 0 {name=l31 lab=div_bot}
C {devices/lab_wire.sym} 960 250 0 0 {name=l32 lab=mid}
C {devices/lab_wire.sym} -1220 -260 0 0 {name=l34 lab=pr}
T {up source 3.9x the pfet diode
(15.6 ib): centres the lock
offset over the corners, L 1
for a fast start} 250 -440.5 0 0 0.2 0.2 {}
T {same as up switch} -65 -282 0 1 0.2 0.2 {}
T {up switch, 32 um: low drop,
so psrc leaves the up source
its headroom} 365 -295.5 0 0 0.2 0.2 {}
T {series enable: opens the up
branch, 2x switch for low drop} 365 -135.5 0 0 0.2 0.2 {}
T {series enable: opens the dn
branch, mirrors stay biased} 365 110 0 0 0.2 0.2 {}
T {dn switch, 8 um: low drop,
nsink clear of the sink's knee} 365 270 0 0 0.2 0.2 {}
T {same as dn switch} -65 270 0 1 0.2 0.2 {}
T {dn source 15x ib: wide for 0.3
V headroom, L 2 for ro and a
fast start} 250 350 0 0 0.2 0.2 {}
T {parks the open up branch on
dump, so it never floats} 5 -209.5 0 0 0.2 0.2 {}
T {parks the open dn branch on
dump} 5 172 0 0 0.2 0.2 {}
T {lvt pair: works down to
vcp 0.6 V, 32 um2 for a
low offset} -995 -87 0 0 0.2 0.2 {}
T {as MNIN1} -805 45 0 1 0.2 0.2 {}
T {as MPIN1} -595 45 0 0 0.2 0.2 {}
T {lvt pair: works up to
vcp 0.8 V, 64 um2 for a
low offset} -405 -87 0 1 0.2 0.2 {}
T {lvt load: keeps the pair
on up to vcp 1.5 V} -1005 -401.5 0 1 0.2 0.2 {}
T {as MPLD1} -795 -388 0 0 0.2 0.2 {}
T {80 uA tail, as the nfet
pair} -495 -401.5 0 0 0.2 0.2 {}
T {80 uA tail: gm high enough
to hold dump within 20 mV
of vcp} -895 370 0 0 0.2 0.2 {}
T {as MNLD1} -605 370 0 1 0.2 0.2 {}
T {mirror load} -395 370 0 0 0.2 0.2 {}
T {holds dump during one-
sided pulses: 57 mV for
300 ps} -185 100 0 0 0.2 0.2 {}
T {ib diode at 20 to 31 uA
(V/R), L 2: matching,
yet the mirror gate
charges within 100 ns} -1395 370 0 0 0.2 0.2 {}
T {feeds the pfet diode 4x ib:
40 um2 for matching} -1215 370 0 0 0.2 0.2 {}
T {pfet diode at 4x ib, 40.8 um2
for matching} -1225 -401.5 0 1 0.2 0.2 {}
T {copy of the up switch at its
current density: the diode's drain
sits where the source's does, so
up tracks dn over temperature} -1240 -235 0 1 0.2 0.2 {}
T {control inverter} -1795 -118 0 0 0.2 0.2 {}
T {preset inverter, as
the control inverter} -1515 -131.5 0 0 0.2 0.2 {}
T {preset gate} 615 110 0 1 0.2 0.2 {}
T {preset gate, as MNTG} 885 110 0 0 0.2 0.2 {}
T {divider off outside search} 1140 80 0 0 0.2 0.2 {}
T {28 squares with RPRE2, as
the equal divider had, so C1
settles no slower} 1160 180 0 0 0.2 0.2 {}
T {17.7 of 28 squares: 0.58 vdd
with the switches, clear of
the varactor knee} 1160 280 0 0 0.2 0.2 {}
T {divider off outside search,
as MPPRE} 1140 380 0 0 0.2 0.2 {}
