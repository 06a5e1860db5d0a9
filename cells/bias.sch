v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {devices/iopin.sym} -1100 -470 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} -1100 470 0 1 {name=p1 lab=vss}
C {devices/ipin.sym} -1000 0 0 0 {name=p2 lab=pd}
C {devices/opin.sym} 5040 250 0 0 {name=p3 lab=ib_vco}
C {devices/opin.sym} 3380 200 0 0 {name=p4 lab=ib_mil}
C {devices/opin.sym} 3380 150 0 0 {name=p5 lab=ib_cml}
C {devices/opin.sym} 3380 100 0 0 {name=p6 lab=ib_c2c}
C {devices/opin.sym} 3380 300 0 0 {name=p7 lab=ib_cp}
C {devices/opin.sym} 5040 50 0 0 {name=p8 lab=ib_ob}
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
N 2630 -360 2630 -470 {}
N 2630 -300 2630 200 {}
N 2630 200 3380 200 {}
N 2830 -360 2830 -470 {}
N 2830 -300 2830 150 {}
N 2830 150 3380 150 {}
N 3030 -360 3030 -470 {}
N 3030 -300 3030 100 {}
N 3030 100 3380 100 {}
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
C {sky130_fd_pr/pfet3_01v8.sym} 4760 -330 0 0 {name=MPO0 L=2.0 W=10.0 nf=2 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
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
C {sky130_fd_pr/pfet3_01v8.sym} 4900 -330 0 0 {name=MPO5 L=2.0 W=10.0 nf=2 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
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
C {devices/lab_pin.sym} 4740 -330 0 0 {name=l16 lab=gv2}
C {devices/lab_pin.sym} 2590 -330 0 0 {name=l17 lab=pg}
C {devices/lab_pin.sym} 2790 -330 0 0 {name=l18 lab=pg}
C {devices/lab_pin.sym} 2990 -330 0 0 {name=l19 lab=pg}
C {devices/lab_pin.sym} 4880 -330 0 0 {name=l20 lab=gv2}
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
T {ib_mil, 20 uA, same
as MP1} 2635 -401.5 0 0 0.2 0.2 {}
T {as MPO1} 2835 -388 0 0 0.2 0.2 {}
T {as MPO1} 3035 -388 0 0 0.2 0.2 {}
N 3230 -470 3660 -470 {}
N 2030 470 3720 470 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3700 330 0 0 {name=MNT2 L=2.0 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3680 330 0 0 {name=l40 lab=ng}
C {sky130_fd_pr/nfet3_01v8.sym} 3640 100 0 0 {name=MNA2 L=4.0 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 100 0 0 {name=l41 lab=vr2}
C {sky130_fd_pr/nfet3_01v8.sym} 3800 100 0 1 {name=MNB2 L=4.0 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3820 100 0 1 {name=l42 lab=ng}
N 3660 130 3660 200 {}
N 3660 200 3720 200 {}
N 3720 200 3780 200 {}
N 3780 200 3780 130 {}
N 3720 300 3720 200 {}
N 3720 360 3720 470 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3680 -330 0 1 {name=MPA2 L=2.0 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 3760 -330 0 0 {name=MPB2 L=2.0 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3660 -360 3660 -470 {}
N 3660 -470 3780 -470 {}
N 3780 -360 3780 -470 {}
N 3700 -330 3720 -330 {}
N 3720 -330 3740 -330 {}
N 3720 -330 3720 -250 {}
N 3720 -250 3660 -250 {}
N 3660 -300 3660 -250 {}
N 3660 -250 3660 70 {}
C {devices/lab_wire.sym} 3660 -100 0 0 {name=l43 lab=da2}
N 3780 -300 3780 -250 {}
N 3780 -250 3780 70 {}
C {devices/lab_wire.sym} 3780 -100 0 0 {name=l44 lab=gv2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3880 -330 2 0 {name=CC2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 3880 -360 3880 -470 {}
N 3780 -470 3880 -470 {}
N 3880 -300 3880 -250 {}
N 3880 -250 3780 -250 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3960 -330 0 0 {name=MPPDV2 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3940 -330 0 0 {name=l45 lab=pdb}
N 3980 -360 3980 -470 {}
N 3880 -470 3980 -470 {}
N 3980 -300 3980 -250 {}
N 3980 -250 3880 -250 {}
C {sky130_fd_pr/pfet3_01v8.sym} 4060 -60 0 0 {name=MPSK2 L=8.0 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4040 -60 0 0 {name=l46 lab=pd}
N 4080 -90 4080 -470 {}
N 3980 -470 4080 -470 {}
C {sky130_fd_pr/nfet3_01v8.sym} 4060 330 0 0 {name=MNSKD2 L=1.0 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4040 330 0 0 {name=l47 lab=vr2}
C {sky130_fd_pr/nfet3_01v8.sym} 4260 330 0 0 {name=MNSKP2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4240 330 0 0 {name=l48 lab=pd}
N 4080 -30 4080 230 {}
N 4080 230 4080 300 {}
N 4080 230 4280 230 {}
N 4280 230 4280 300 {}
C {devices/lab_wire.sym} 4180 230 0 0 {name=l49 lab=sk2}
C {sky130_fd_pr/nfet3_01v8.sym} 4400 230 0 0 {name=MNK2 L=1.0 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 4280 230 4380 230 {}
C {devices/lab_pin.sym} 4420 200 0 1 {name=l50 lab=gv2}
N 4420 260 4420 470 {}
N 4080 360 4080 470 {}
N 4280 360 4280 470 {}
N 3720 470 4080 470 {}
N 4080 470 4280 470 {}
N 4280 470 4420 470 {}
C {sky130_fd_pr/pfet3_01v8.sym} 4560 -330 0 0 {name=MPV2 L=2.0 W=10.0 nf=2 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4540 -330 0 0 {name=l51 lab=gv2}
N 4080 -470 4580 -470 {}
N 4580 -360 4580 -470 {}
N 4580 -300 4580 300 {}
C {devices/lab_wire.sym} 4580 0 0 0 {name=l52 lab=vr2}
C {sky130_fd_pr/res_high_po.sym} 4580 330 0 0 {name=RV2 W=1 L=128 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4560 330 0 0 {name=l53 lab=vss}
N 4580 360 4580 470 {}
N 4420 470 4580 470 {}
N 4580 -470 4780 -470 {}
N 4780 -360 4780 -470 {}
N 4780 -300 4780 250 {}
N 4780 250 5040 250 {}
N 4780 -470 4920 -470 {}
N 4920 -360 4920 -470 {}
N 4920 -300 4920 50 {}
N 4920 50 5040 50 {}
N 4920 -470 5320 -470 {}
C {sky130_fd_pr/pfet3_01v8.sym} 5300 -330 0 0 {name=MPDC L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5280 -330 0 0 {name=l54 lab=pdb}
N 5320 -360 5320 -470 {}
N 5320 -300 5320 -100 {}
N 5320 -100 5320 70 {}
C {devices/lab_wire.sym} 5320 -200 0 0 {name=l55 lab=dly}
C {sky130_fd_pr/res_high_po_0p35.sym} 5320 100 0 0 {name=RDL L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5300 100 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 5300 330 0 0 {name=MNDIS L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5280 330 0 0 {name=l57 lab=pdb}
N 5320 130 5320 300 {}
N 5320 360 5320 470 {}
N 4580 470 5320 470 {}
N 5320 -100 5420 -100 {}
N 5420 -100 5420 300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5420 330 0 0 {name=CDL model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
N 5420 360 5420 470 {}
N 5320 470 5420 470 {}
N 5420 -100 5540 -100 {}
C {sky130_fd_pr/pfet3_01v8.sym} 5560 -200 0 0 {name=MPI1 L=1.0 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 5560 0 0 0 {name=MNI1 L=1.0 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 5540 -200 5540 -100 {}
N 5540 -100 5540 0 {}
N 5580 -170 5580 -100 {}
N 5580 -100 5580 -30 {}
N 5580 -230 5580 -470 {}
N 5580 30 5580 470 {}
N 5320 -470 5580 -470 {}
N 5420 470 5580 470 {}
N 5580 -100 5700 -100 {}
C {sky130_fd_pr/pfet3_01v8.sym} 5720 -200 0 0 {name=MPI2 L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 5720 0 0 0 {name=MNI2 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 5700 -200 5700 -100 {}
N 5700 -100 5700 0 {}
N 5740 -170 5740 -100 {}
N 5740 -100 5740 -30 {}
N 5740 -230 5740 -470 {}
N 5740 30 5740 470 {}
N 5580 -470 5740 -470 {}
N 5580 470 5740 470 {}
N 5740 -100 5860 -100 {}
C {devices/opin.sym} 5860 -100 0 0 {name=p9 lab=pchg}
T {tail on ng, as MNT} 3735 360 0 0 0.2 0.2 {}
T {pair as MNA and MNB:
vr2 follows ng} 3505 60 0 0 0.2 0.2 {}
T {load as MPA, MPB} 3590 -400 0 0 0.2 0.2 {}
T {0.5 pF: dominant
pole on gv2} 3905 -300 0 0 0.2 0.2 {}
T {pd: pass gate
to vdd} 3995 -300 0 0 0.2 0.2 {}
T {weak pull-up,
under 1 uA} 4095 -120 0 0 0.2 0.2 {}
T {clears sk2 once
vr2 passes a
threshold} 4095 370 0 0 0.2 0.2 {}
T {pd: kick off} 4295 370 0 0 0.2 0.2 {}
T {kick: pulls
gv2 down} 4435 250 0 0 0.2 0.2 {}
T {pass device,
as MPV} 4595 -420 0 0 0.2 0.2 {}
T {V/R resistor: the
core diode's 0.84 V
gives 20 uA at tt,
and vdd drops out} 4595 200 0 0 0.2 0.2 {}
T {ib_vco, copy
of MPV2} 4795 -420 0 0 0.2 0.2 {}
T {ib_ob, as
MPO0} 4935 -420 0 0 0.2 0.2 {}
T {pd: charges 1 pF on dly
within a few ns, so a
short pd still gives
the whole delay} 5335 -300 0 0 0.2 0.2 {}
T {with CDL about 200 ns
after pd falls} 5335 40 0 0 0.2 0.2 {}
T {opens with pd
high, no current} 5335 370 0 0 0.2 0.2 {}
T {1 pF} 5435 300 0 0 0.2 0.2 {}
T {long L: little
current on the
slow ramp} 5595 -250 0 0 0.2 0.2 {}
T {drives the
precharge switches} 5755 -250 0 0 0.2 0.2 {}
