v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {devices/iopin.sym} -1100 -470 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} -1100 470 0 1 {name=p1 lab=vss}
C {devices/ipin.sym} -1000 0 0 0 {name=p2 lab=pd}
C {devices/opin.sym} 3380 250 0 0 {name=p3 lab=ib_vco}
C {devices/opin.sym} 3380 200 0 0 {name=p4 lab=ib_mil}
C {devices/opin.sym} 3380 150 0 0 {name=p5 lab=ib_cml}
C {devices/opin.sym} 3380 100 0 0 {name=p6 lab=ib_c2c}
C {devices/opin.sym} 3380 300 0 0 {name=p7 lab=ib_cp}
C {devices/opin.sym} 3380 50 0 0 {name=p8 lab=ib_ob}
N -940 -60 -970 -60 {}
N -970 -60 -970 0 {}
N -970 0 -970 60 {}
N -970 60 -940 60 {}
N -1000 0 -970 0 {}
N -900 -30 -900 0 {}
N -900 0 -900 30 {}
N -900 0 -860 0 {}
N -900 -90 -900 -470 {}
N -900 90 -900 470 {}
N -500 -360 -500 -470 {}
N -500 -300 -500 150 {}
N -500 150 -500 250 {}
N -500 250 -500 300 {}
N -700 300 -700 250 {}
N -700 250 -500 250 {}
N -500 150 -290 150 {}
N -500 360 -500 470 {}
N -700 360 -700 470 {}
N -250 180 -250 470 {}
N 0 -300 0 -270 {}
N 0 -270 0 -150 {}
N 0 -150 0 0 {}
N 0 0 0 120 {}
N 0 -270 60 -270 {}
N 60 -270 60 -330 {}
N 40 -330 60 -330 {}
N 60 -330 260 -330 {}
N 300 -300 300 0 {}
N 300 0 300 60 {}
N 300 60 300 120 {}
N 300 60 240 60 {}
N 240 60 240 150 {}
N 40 150 240 150 {}
N 240 150 260 150 {}
N 0 180 0 300 {}
N 0 360 0 470 {}
N 300 180 300 470 {}
N 0 -360 0 -470 {}
N 300 -360 300 -470 {}
N -250 120 -250 0 {}
N -250 0 0 0 {}
N -250 -360 -250 -470 {}
N -250 -300 -250 -150 {}
N -250 -150 0 -150 {}
N 450 300 450 0 {}
N 450 0 300 0 {}
N 450 360 450 470 {}
N 750 -300 750 -270 {}
N 750 -270 750 -30 {}
N 750 -270 810 -270 {}
N 810 -270 810 -330 {}
N 790 -330 810 -330 {}
N 810 -330 910 -330 {}
N 950 -300 950 -200 {}
N 950 -200 950 -30 {}
N 750 30 750 100 {}
N 750 100 850 100 {}
N 850 100 950 100 {}
N 950 100 950 30 {}
N 850 100 850 300 {}
N 750 -360 750 -470 {}
N 950 -360 950 -470 {}
N 850 360 850 470 {}
N 1150 -90 1150 -120 {}
N 1150 -30 1150 0 {}
N 1150 0 1150 30 {}
N 1150 0 990 0 {}
N 1150 90 1150 300 {}
N 1150 360 1150 470 {}
N 1230 -300 1230 -470 {}
N 1230 -240 1230 -200 {}
N 1400 -360 1400 -470 {}
N 1400 -300 1400 -200 {}
N 1500 -90 1500 -120 {}
N 1500 -30 1500 150 {}
N 1500 150 1500 250 {}
N 1500 250 1500 300 {}
N 1700 300 1700 250 {}
N 1700 250 1500 250 {}
N 1500 150 1810 150 {}
N 1850 120 1850 -200 {}
N 1500 360 1500 470 {}
N 1700 360 1700 470 {}
N 1850 180 1850 470 {}
N 2030 -360 2030 -470 {}
N 2030 -300 2030 300 {}
N 2030 360 2030 470 {}
N 1990 -200 1990 -330 {}
N 950 -200 1230 -200 {}
N 1230 -200 1400 -200 {}
N 1400 -200 1850 -200 {}
N 1850 -200 1990 -200 {}
N 1990 -200 2190 -200 {}
N 2230 -360 2230 -470 {}
N 2190 -200 2190 -330 {}
N 2230 -300 2230 300 {}
N 2230 300 3380 300 {}
N 2430 -360 2430 -470 {}
N 2430 -300 2430 250 {}
N 2430 250 3380 250 {}
N 2630 -360 2630 -470 {}
N 2630 -300 2630 200 {}
N 2630 200 3380 200 {}
N 2830 -360 2830 -470 {}
N 2830 -300 2830 150 {}
N 2830 150 3380 150 {}
N 3030 -360 3030 -470 {}
N 3030 -300 3030 100 {}
N 3030 100 3380 100 {}
N 3230 -360 3230 -470 {}
N 3230 -300 3230 50 {}
N 3230 50 3380 50 {}
N -1100 -470 -900 -470 {}
N -900 -470 -500 -470 {}
N -500 -470 -250 -470 {}
N -250 -470 0 -470 {}
N 0 -470 300 -470 {}
N 300 -470 750 -470 {}
N 750 -470 950 -470 {}
N 950 -470 1230 -470 {}
N 1230 -470 1400 -470 {}
N 1400 -470 2030 -470 {}
N 2030 -470 2230 -470 {}
N 2230 -470 2430 -470 {}
N 2430 -470 2630 -470 {}
N 2630 -470 2830 -470 {}
N 2830 -470 3030 -470 {}
N 3030 -470 3230 -470 {}
N -1100 470 -900 470 {}
N -900 470 -700 470 {}
N -700 470 -500 470 {}
N -500 470 -250 470 {}
N -250 470 0 470 {}
N 0 470 300 470 {}
N 300 470 450 470 {}
N 450 470 850 470 {}
N 850 470 1150 470 {}
N 1150 470 1500 470 {}
N 1500 470 1700 470 {}
N 1700 470 1850 470 {}
N 1850 470 2030 470 {}
C {sky130_fd_pr/nfet3_01v8.sym} 280 150 0 0 {name=MN1 L=2.0 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 20 150 0 1 {name=MN2 L=2.0 W=16.0 nf=4 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 0 330 0 0 {name=RB W=1 L=17.0 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet3_01v8.sym} 20 -330 0 1 {name=MP1 L=2.0 W=40.0 nf=4 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 280 -330 0 0 {name=MP2 L=2.0 W=40.0 nf=4 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -520 -330 0 0 {name=MPSU L=8.0 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -520 330 0 0 {name=MNSUD L=1.0 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -270 150 0 0 {name=MNSUI L=1.0 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -920 -60 0 0 {name=MPPDI L=0.15 W=1.95 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -920 60 0 0 {name=MNPDI L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 430 330 0 0 {name=MNPD1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -270 -330 0 0 {name=MPPD L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -720 330 0 0 {name=MNPD2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2410 -330 0 0 {name=MPO0 L=2.0 W=40.0 nf=4 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2610 -330 0 0 {name=MPO1 L=2.0 W=40.0 nf=4 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2810 -330 0 0 {name=MPO2 L=2.0 W=40.0 nf=4 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 3010 -330 0 0 {name=MPO3 L=2.0 W=40.0 nf=4 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2210 -330 0 0 {name=MPO4 L=2.0 W=10.0 nf=2 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 3210 -330 0 0 {name=MPO5 L=2.0 W=40.0 nf=4 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1150 -60 0 0 {name=RDT L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1150 60 0 0 {name=RDB L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 1130 330 0 0 {name=MNDV L=0.15 W=5.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 830 330 0 0 {name=MNT L=2.0 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 730 0 0 0 {name=MNA L=4.0 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 970 0 0 1 {name=MNB L=4.0 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 770 -330 0 1 {name=MPA L=2.0 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 930 -330 0 0 {name=MPB L=2.0 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 2010 -330 0 0 {name=MPV L=2.0 W=10.0 nf=2 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 2030 330 0 0 {name=RV W=1 L=111.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1230 -270 2 0 {name=CC model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1380 -330 0 0 {name=MPPDV L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1480 -60 0 0 {name=MPSK L=8.0 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1480 330 0 0 {name=MNSKD L=1.0 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1680 330 0 0 {name=MNSKP L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1830 150 0 0 {name=MNK L=1.0 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -860 0 0 1 {name=l1 lab=pdb}
C {devices/lab_pin.sym} -540 -330 0 0 {name=l2 lab=pd}
C {devices/lab_pin.sym} -540 330 0 0 {name=l3 lab=ng}
C {devices/lab_pin.sym} -740 330 0 0 {name=l4 lab=pd}
C {devices/lab_pin.sym} -290 -330 0 0 {name=l5 lab=pdb}
C {devices/lab_pin.sym} 410 330 0 0 {name=l6 lab=pd}
C {devices/lab_pin.sym} 710 0 0 0 {name=l7 lab=vr}
C {devices/lab_pin.sym} 810 330 0 0 {name=l8 lab=ng}
C {devices/lab_pin.sym} 1150 -120 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1110 330 0 0 {name=l10 lab=pdb}
C {devices/lab_pin.sym} 1360 -330 0 0 {name=l11 lab=pdb}
C {devices/lab_pin.sym} 1500 -120 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 1460 -60 0 0 {name=l13 lab=pd}
C {devices/lab_pin.sym} 1460 330 0 0 {name=l14 lab=vr}
C {devices/lab_pin.sym} 1660 330 0 0 {name=l15 lab=pd}
C {devices/lab_pin.sym} 2390 -330 0 0 {name=l16 lab=pg}
C {devices/lab_pin.sym} 2590 -330 0 0 {name=l17 lab=pg}
C {devices/lab_pin.sym} 2790 -330 0 0 {name=l18 lab=pg}
C {devices/lab_pin.sym} 2990 -330 0 0 {name=l19 lab=pg}
C {devices/lab_pin.sym} 3190 -330 0 0 {name=l20 lab=pg}
C {devices/lab_pin.sym} -20 330 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1130 -60 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1130 60 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2010 330 0 0 {name=l24 lab=vss}
C {devices/lab_wire.sym} 0 -60 0 0 {name=l25 lab=pg}
C {devices/lab_wire.sym} 300 -60 0 0 {name=l26 lab=ng}
C {devices/lab_wire.sym} 0 240 0 0 {name=l27 lab=nr}
C {devices/lab_wire.sym} -500 60 0 0 {name=l28 lab=su}
C {devices/lab_wire.sym} 1150 0 0 0 {name=l29 lab=vref}
C {devices/lab_wire.sym} 1150 200 0 0 {name=l30 lab=vdiv}
C {devices/lab_wire.sym} 810 100 0 0 {name=l31 lab=tail}
C {devices/lab_wire.sym} 750 -150 0 0 {name=l32 lab=da}
C {devices/lab_wire.sym} 1050 -200 0 0 {name=l33 lab=gv}
C {devices/lab_wire.sym} 2030 0 0 0 {name=l34 lab=vr}
C {devices/lab_wire.sym} 1500 60 0 0 {name=l35 lab=sk}
T {pd inverter} -895 -118 0 0 0.2 0.2 {}
T {weak pull-up, under 1 uA} -495 -388 0 0 0.2 0.2 {}
T {clears su once the
core runs} -495 370 0 0 0.2 0.2 {}
T {pd: start-up off} -695 370 0 0 0.2 0.2 {}
T {kicks pg low from the
zero state} -245 190 0 0 0.2 0.2 {}
T {wide: Vsg about 1.15 V leaves
MN2 headroom at 1.71 V} 45 -405.5 0 0 0.2 0.2 {}
T {as MP1} 305 -392 0 0 0.2 0.2 {}
T {K = 4 against MN1} -5 92 0 1 0.2 0.2 {}
T {core diode, 2x Lmin
class length for
matching} 305 190 0 0 0.2 0.2 {}
T {sets 20 uA at tt} 100 320 0 0 0.2 0.2 {}
T {pd: pfet gates to vdd} -245 -388 0 0 0.2 0.2 {}
T {pd: nfet gate to
ground} 455 370 0 0 0.2 0.2 {}
T {long and narrow: low gm
keeps the unity gain
below the vr pole} 755 -85 0 0 0.2 0.2 {}
T {pair with MNA} 945 40 0 1 0.2 0.2 {}
T {amplifier load, L 2 for
matching} 745 -401.5 0 1 0.2 0.2 {}
T {mirror of MPA} 955 -388 0 0 0.2 0.2 {}
T {tail on ng, in triode: the
long pair takes 0.86 V of
Vgs and draws 3.5 to 7 uA} 855 370 0 0 0.2 0.2 {}
T {vref = vdd/2, 6 uA
in the divider} 1290 -85 0 0 0.2 0.2 {}
T {same as RDT, so
only the ratio
counts} 1290 35 0 0 0.2 0.2 {}
T {pd: divider off, wide
so vref moves under
0.1 %} 1155 370 0 0 0.2 0.2 {}
T {0.5 pF on the
pass gate: 62
deg or more at
every corner} 1245 -395.5 0 0 0.2 0.2 {}
T {pd: pass gate to vdd} 1405 -388 0 0 0.2 0.2 {}
T {weak pull-up, under 1 uA} 1580 -85 0 0 0.2 0.2 {}
T {clears sk once vr
passes an nfet
threshold} 1505 370 0 0 0.2 0.2 {}
T {pd: kick off} 1705 370 0 0 0.2 0.2 {}
T {kick: pulls gv down
from vdd within 30 ns
of pd release} 1855 190 0 0 0.2 0.2 {}
T {pass device, small gate
for a fast loop, Vsd
0.85 V at 1.71 V} 2035 -415 0 0 0.2 0.2 {}
T {V/R resistor, 24.5 uA
at tt. W 1 as the
filter's R1, so the
two track} 2045 199.5 0 0 0.2 0.2 {}
T {ib_cp, copy of MPV at
1:1} 2235 -401.5 0 0 0.2 0.2 {}
T {20 uA output, same as
MP1} 2435 -401.5 0 0 0.2 0.2 {}
T {as MPO0} 2635 -388 0 0 0.2 0.2 {}
T {as MPO0} 2835 -388 0 0 0.2 0.2 {}
T {as MPO0} 3035 -388 0 0 0.2 0.2 {}
T {as MPO0} 3235 -388 0 0 0.2 0.2 {}
