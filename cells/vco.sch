v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -1000 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 100 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -300 0 0 {name=p3 lab=vtune}
C {devices/ipin.sym} 1740 -350 0 0 {name=p4 lab=band3}
C {devices/ipin.sym} 2560 -350 0 0 {name=p5 lab=band2}
C {devices/ipin.sym} 3380 -350 0 0 {name=p6 lab=band1}
C {devices/ipin.sym} 4200 -350 0 0 {name=p7 lab=band0}
C {devices/opin.sym} 5840 -600 0 0 {name=p8 lab=outp}
C {devices/opin.sym} 5840 -100 0 0 {name=p9 lab=outn}
C {devices/ipin.sym} 0 -780 0 0 {name=p10 lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 300 -720 0 1 {name=MNB L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 420 -720 0 0 {name=MNM L=1 W=18 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 460 -900 0 1 {name=MPD L=0.3 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 5340 -900 0 0 {name=MPT L=0.3 W=1200 nf=120 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 5260 0 0 1 {name=MN1 L=0.15 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 5460 0 0 0 {name=MN2 L=0.15 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 5260 -760 0 1 {name=MP1 L=0.15 W=140 nf=70 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 5460 -760 0 0 {name=MP2 L=0.15 W=140 nf=70 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 820 -500 0 0 {name=MV0P L=0.5 W=51 nf=17 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 820 -200 0 0 {name=MV0N L=0.5 W=51 nf=17 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -570 0 0 {name=CC0P model=cap_mim_m3_1 W=21.2 L=21.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -130 2 1 {name=CC0N model=cap_mim_m3_1 W=21.2 L=21.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 620 -470 2 1 {name=RG0P W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 620 -230 0 0 {name=RG0N W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -500 0 0 {name=MV1P L=0.5 W=76 nf=19 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -200 0 0 {name=MV1N L=0.5 W=76 nf=19 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -570 0 0 {name=CC1P model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -130 2 1 {name=CC1N model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1220 -470 2 1 {name=RG1P W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1220 -230 0 0 {name=RG1N W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 -520 0 0 {name=RD1 W=1 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 -380 0 0 {name=RD2 W=1 L=26 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4160 -570 0 0 {name=CB0P model=cap_mim_m3_1 W=4.2 L=4.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4160 -130 2 1 {name=CB0N model=cap_mim_m3_1 W=4.2 L=4.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4680 -350 0 0 {name=MS0 L=0.15 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 4260 -470 2 1 {name=RB0P W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4260 -230 0 0 {name=RB0N W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -400 0 0 {name=MI0P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -300 0 0 {name=MI0N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3340 -570 0 0 {name=CB1P model=cap_mim_m3_1 W=5.94 L=5.94 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3340 -130 2 1 {name=CB1N model=cap_mim_m3_1 W=5.94 L=5.94 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3860 -350 0 0 {name=MS1 L=0.15 W=14 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 3440 -470 2 1 {name=RB1P W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3440 -230 0 0 {name=RB1N W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 3580 -400 0 0 {name=MI1P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3580 -300 0 0 {name=MI1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 -570 0 0 {name=CB2P model=cap_mim_m3_1 W=8.4 L=8.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 -130 2 1 {name=CB2N model=cap_mim_m3_1 W=8.4 L=8.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3040 -350 0 0 {name=MS2 L=0.15 W=28 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 2620 -470 2 1 {name=RB2P W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2620 -230 0 0 {name=RB2N W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2760 -400 0 0 {name=MI2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -300 0 0 {name=MI2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -570 0 0 {name=CB3P model=cap_mim_m3_1 W=11.88 L=11.88 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -130 2 1 {name=CB3N model=cap_mim_m3_1 W=11.88 L=11.88 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -350 0 0 {name=MS3 L=0.15 W=56 nf=11 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 1800 -470 2 1 {name=RB3P W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1800 -230 0 0 {name=RB3N W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -400 0 0 {name=MI3P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -300 0 0 {name=MI3N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4960 -350 0 0 {name=CF model=cap_mim_m3_1 W=10.55 L=10.55 MF=1 spiceprefix=X}
C {devices/capa.sym} 5680 -570 0 0 {name=CWP m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 5680 -70 0 0 {name=CWN m=1 value=10f footprint=1206 device="ceramic capacitor"}
N 0 -780 280 -780 {}
N 280 -780 360 -780 {}
N 360 -780 360 -720 {}
N 280 -750 280 -780 {}
N 320 -720 360 -720 {}
N 360 -720 400 -720 {}
N 280 -720 160 -720 {}
N 160 -720 160 -660 {}
N 440 -720 560 -720 {}
N 560 -720 560 -660 {}
N 280 -690 280 -660 {}
N 440 -690 440 -660 {}
N 160 -660 280 -660 {}
N 280 -660 440 -660 {}
N 440 -660 560 -660 {}
N 440 -750 440 -820 {}
N 440 -820 440 -870 {}
N 440 -930 440 -1000 {}
N 440 -900 320 -900 {}
N 320 -900 320 -1000 {}
N 480 -900 520 -900 {}
N 520 -900 520 -820 {}
N 520 -820 440 -820 {}
N 520 -900 900 -900 {}
N 900 -900 5320 -900 {}
N 5360 -930 5360 -1000 {}
N 5360 -900 5480 -900 {}
N 5480 -900 5480 -1000 {}
N 5360 -870 5360 -820 {}
N 5120 -820 5240 -820 {}
N 5240 -820 5300 -820 {}
N 5300 -820 5360 -820 {}
N 5360 -820 5480 -820 {}
N 5480 -820 5600 -820 {}
N 5240 -790 5240 -820 {}
N 5480 -790 5480 -820 {}
N 5240 -760 5120 -760 {}
N 5120 -760 5120 -820 {}
N 5480 -760 5600 -760 {}
N 5600 -760 5600 -820 {}
N 5240 -730 5240 -600 {}
N 5240 -600 5240 -30 {}
N 5480 -730 5480 -100 {}
N 5480 -100 5480 -30 {}
N 5280 -760 5300 -760 {}
N 5300 -760 5300 -100 {}
N 5300 -100 5300 0 {}
N 5300 0 5280 0 {}
N 5440 -760 5420 -760 {}
N 5420 -760 5420 -600 {}
N 5420 -600 5420 0 {}
N 5420 0 5440 0 {}
N 5240 30 5240 100 {}
N 5480 30 5480 100 {}
N 5240 0 5120 0 {}
N 5120 0 5120 100 {}
N 5480 0 5600 0 {}
N 5600 0 5600 100 {}
N 200 -490 200 -440 {}
N 200 -440 200 -410 {}
N 200 -440 320 -440 {}
N 320 -440 620 -440 {}
N 180 -520 160 -520 {}
N 160 -520 160 -380 {}
N 160 -380 160 -330 {}
N 180 -380 160 -380 {}
N 200 -350 200 -330 {}
N 200 -330 160 -330 {}
N 520 -540 520 -500 {}
N 520 -500 610 -500 {}
N 610 -500 620 -500 {}
N 620 -500 800 -500 {}
N 520 -160 520 -200 {}
N 520 -200 610 -200 {}
N 610 -200 620 -200 {}
N 620 -200 800 -200 {}
N 840 -530 960 -530 {}
N 840 -500 960 -500 {}
N 840 -470 960 -470 {}
N 840 -230 960 -230 {}
N 840 -200 960 -200 {}
N 840 -170 960 -170 {}
N 960 -530 960 -500 {}
N 960 -500 960 -470 {}
N 960 -470 960 -300 {}
N 960 -300 960 -230 {}
N 960 -230 960 -200 {}
N 960 -200 960 -170 {}
N 620 -440 620 -260 {}
N 1120 -540 1120 -500 {}
N 1120 -500 1210 -500 {}
N 1210 -500 1220 -500 {}
N 1220 -500 1400 -500 {}
N 1120 -160 1120 -200 {}
N 1120 -200 1210 -200 {}
N 1210 -200 1220 -200 {}
N 1220 -200 1400 -200 {}
N 1440 -530 1560 -530 {}
N 1440 -500 1560 -500 {}
N 1440 -470 1560 -470 {}
N 1440 -230 1560 -230 {}
N 1440 -200 1560 -200 {}
N 1440 -170 1560 -170 {}
N 1560 -530 1560 -500 {}
N 1560 -500 1560 -470 {}
N 1560 -470 1560 -300 {}
N 1560 -300 1560 -230 {}
N 1560 -230 1560 -200 {}
N 1560 -200 1560 -170 {}
N 1220 -440 1220 -380 {}
N 1220 -380 1220 -260 {}
N 0 -300 960 -300 {}
N 960 -300 1560 -300 {}
N 1700 -540 1700 -500 {}
N 1700 -500 1800 -500 {}
N 1800 -500 2120 -500 {}
N 2120 -500 2240 -500 {}
N 2240 -500 2240 -380 {}
N 1700 -160 1700 -200 {}
N 1700 -200 1800 -200 {}
N 1800 -200 2120 -200 {}
N 2120 -200 2240 -200 {}
N 2240 -200 2240 -320 {}
N 1800 -440 1800 -350 {}
N 1800 -350 1800 -260 {}
N 1740 -350 1800 -350 {}
N 1800 -350 1900 -350 {}
N 1920 -400 1900 -400 {}
N 1900 -400 1900 -350 {}
N 1900 -350 1900 -300 {}
N 1900 -300 1920 -300 {}
N 1960 -370 1960 -350 {}
N 1960 -350 1960 -330 {}
N 1960 -350 2120 -350 {}
N 2120 -350 2200 -350 {}
N 1960 -430 1960 -450 {}
N 1960 -450 2060 -450 {}
N 2060 -450 2060 -400 {}
N 2060 -400 1960 -400 {}
N 1960 -270 1960 -250 {}
N 1960 -250 2060 -250 {}
N 2060 -250 2060 -300 {}
N 2060 -300 1960 -300 {}
N 2240 -350 2340 -350 {}
N 2520 -540 2520 -500 {}
N 2520 -500 2620 -500 {}
N 2620 -500 2940 -500 {}
N 2940 -500 3060 -500 {}
N 3060 -500 3060 -380 {}
N 2520 -160 2520 -200 {}
N 2520 -200 2620 -200 {}
N 2620 -200 2940 -200 {}
N 2940 -200 3060 -200 {}
N 3060 -200 3060 -320 {}
N 2620 -440 2620 -350 {}
N 2620 -350 2620 -260 {}
N 2560 -350 2620 -350 {}
N 2620 -350 2720 -350 {}
N 2740 -400 2720 -400 {}
N 2720 -400 2720 -350 {}
N 2720 -350 2720 -300 {}
N 2720 -300 2740 -300 {}
N 2780 -370 2780 -350 {}
N 2780 -350 2780 -330 {}
N 2780 -350 2940 -350 {}
N 2940 -350 3020 -350 {}
N 2780 -430 2780 -450 {}
N 2780 -450 2880 -450 {}
N 2880 -450 2880 -400 {}
N 2880 -400 2780 -400 {}
N 2780 -270 2780 -250 {}
N 2780 -250 2880 -250 {}
N 2880 -250 2880 -300 {}
N 2880 -300 2780 -300 {}
N 3060 -350 3160 -350 {}
N 3340 -540 3340 -500 {}
N 3340 -500 3440 -500 {}
N 3440 -500 3760 -500 {}
N 3760 -500 3880 -500 {}
N 3880 -500 3880 -380 {}
N 3340 -160 3340 -200 {}
N 3340 -200 3440 -200 {}
N 3440 -200 3760 -200 {}
N 3760 -200 3880 -200 {}
N 3880 -200 3880 -320 {}
N 3440 -440 3440 -350 {}
N 3440 -350 3440 -260 {}
N 3380 -350 3440 -350 {}
N 3440 -350 3540 -350 {}
N 3560 -400 3540 -400 {}
N 3540 -400 3540 -350 {}
N 3540 -350 3540 -300 {}
N 3540 -300 3560 -300 {}
N 3600 -370 3600 -350 {}
N 3600 -350 3600 -330 {}
N 3600 -350 3760 -350 {}
N 3760 -350 3840 -350 {}
N 3600 -430 3600 -450 {}
N 3600 -450 3700 -450 {}
N 3700 -450 3700 -400 {}
N 3700 -400 3600 -400 {}
N 3600 -270 3600 -250 {}
N 3600 -250 3700 -250 {}
N 3700 -250 3700 -300 {}
N 3700 -300 3600 -300 {}
N 3880 -350 3980 -350 {}
N 4160 -540 4160 -500 {}
N 4160 -500 4260 -500 {}
N 4260 -500 4580 -500 {}
N 4580 -500 4700 -500 {}
N 4700 -500 4700 -380 {}
N 4160 -160 4160 -200 {}
N 4160 -200 4260 -200 {}
N 4260 -200 4580 -200 {}
N 4580 -200 4700 -200 {}
N 4700 -200 4700 -320 {}
N 4260 -440 4260 -350 {}
N 4260 -350 4260 -260 {}
N 4200 -350 4260 -350 {}
N 4260 -350 4360 -350 {}
N 4380 -400 4360 -400 {}
N 4360 -400 4360 -350 {}
N 4360 -350 4360 -300 {}
N 4360 -300 4380 -300 {}
N 4420 -370 4420 -350 {}
N 4420 -350 4420 -330 {}
N 4420 -350 4580 -350 {}
N 4580 -350 4660 -350 {}
N 4420 -430 4420 -450 {}
N 4420 -450 4520 -450 {}
N 4520 -450 4520 -400 {}
N 4520 -400 4420 -400 {}
N 4420 -270 4420 -250 {}
N 4420 -250 4520 -250 {}
N 4520 -250 4520 -300 {}
N 4520 -300 4420 -300 {}
N 4700 -350 4800 -350 {}
N 4960 -380 4960 -600 {}
N 4960 -320 4960 -100 {}
N 5680 -40 5680 100 {}
N 520 -600 1120 -600 {}
N 1120 -600 1700 -600 {}
N 1700 -600 2520 -600 {}
N 2520 -600 3340 -600 {}
N 3340 -600 4160 -600 {}
N 4160 -600 4960 -600 {}
N 4960 -600 5240 -600 {}
N 5240 -600 5420 -600 {}
N 5420 -600 5680 -600 {}
N 5680 -600 5840 -600 {}
N 520 -100 1120 -100 {}
N 1120 -100 1700 -100 {}
N 1700 -100 2520 -100 {}
N 2520 -100 3340 -100 {}
N 3340 -100 4160 -100 {}
N 4160 -100 4960 -100 {}
N 4960 -100 5300 -100 {}
N 5300 -100 5480 -100 {}
N 5480 -100 5680 -100 {}
N 5680 -100 5840 -100 {}
N 0 -1000 320 -1000 {}
N 320 -1000 440 -1000 {}
N 440 -1000 5360 -1000 {}
N 5360 -1000 5480 -1000 {}
N 0 100 5120 100 {}
N 5120 100 5240 100 {}
N 5240 100 5480 100 {}
N 5480 100 5600 100 {}
N 5600 100 5680 100 {}
C {devices/lab_pin.sym} 560 -660 0 1 {name=l1 lab=vss}
C {devices/lab_wire.sym} 900 -900 0 0 {name=l2 lab=pbias}
C {devices/lab_wire.sym} 5300 -820 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 200 -550 0 0 {name=l4 lab=vdd}
C {devices/lab_wire.sym} 320 -440 0 0 {name=l5 lab=vgate}
C {devices/lab_pin.sym} 160 -330 0 0 {name=l6 lab=vss}
C {devices/lab_wire.sym} 610 -500 0 0 {name=l7 lab=gate0p}
C {devices/lab_wire.sym} 610 -200 0 0 {name=l8 lab=gate0n}
C {devices/lab_pin.sym} 600 -470 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l10 lab=vss}
C {devices/lab_wire.sym} 1210 -500 0 0 {name=l11 lab=gate1p}
C {devices/lab_wire.sym} 1210 -200 0 0 {name=l12 lab=gate1n}
C {devices/lab_pin.sym} 1200 -470 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1220 -380 0 0 {name=l15 lab=vdd}
C {devices/lab_wire.sym} 2120 -500 0 0 {name=l16 lab=bank3p}
C {devices/lab_wire.sym} 2120 -200 0 0 {name=l17 lab=bank3n}
C {devices/lab_pin.sym} 1780 -470 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1780 -230 0 0 {name=l19 lab=vss}
C {devices/lab_wire.sym} 2120 -350 0 0 {name=l20 lab=band3_b}
C {devices/lab_pin.sym} 2060 -450 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 2060 -250 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 2340 -350 0 1 {name=l23 lab=vss}
C {devices/lab_wire.sym} 2940 -500 0 0 {name=l24 lab=bank2p}
C {devices/lab_wire.sym} 2940 -200 0 0 {name=l25 lab=bank2n}
C {devices/lab_pin.sym} 2600 -470 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 2600 -230 0 0 {name=l27 lab=vss}
C {devices/lab_wire.sym} 2940 -350 0 0 {name=l28 lab=band2_b}
C {devices/lab_pin.sym} 2880 -450 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2880 -250 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 3160 -350 0 1 {name=l31 lab=vss}
C {devices/lab_wire.sym} 3760 -500 0 0 {name=l32 lab=bank1p}
C {devices/lab_wire.sym} 3760 -200 0 0 {name=l33 lab=bank1n}
C {devices/lab_pin.sym} 3420 -470 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 3420 -230 0 0 {name=l35 lab=vss}
C {devices/lab_wire.sym} 3760 -350 0 0 {name=l36 lab=band1_b}
C {devices/lab_pin.sym} 3700 -450 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 3700 -250 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 3980 -350 0 1 {name=l39 lab=vss}
C {devices/lab_wire.sym} 4580 -500 0 0 {name=l40 lab=bank0p}
C {devices/lab_wire.sym} 4580 -200 0 0 {name=l41 lab=bank0n}
C {devices/lab_pin.sym} 4240 -470 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 4240 -230 0 0 {name=l43 lab=vss}
C {devices/lab_wire.sym} 4580 -350 0 0 {name=l44 lab=band0_b}
C {devices/lab_pin.sym} 4520 -450 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 4520 -250 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 4800 -350 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 5680 -540 0 1 {name=l48 lab=vss}
T {ib near 0.65 V at 20 uA, long L for matching} 165 -648 0 0 0.2 0.2 {}
T {4.5x the diode} 455 -760 0 0 0.2 0.2 {}
T {diode of the tail mirror, 2x Lmin for flicker} 460 -960 0 0 0.2 0.2 {}
T {tail current, wide for headroom, 2x Lmin for flicker} 5390 -960 0 0 0.2 0.2 {}
T {gm and output common mode, body on tail for headroom} 5225 -715 0 1 0.2 0.2 {}
T {matches MP1} 5500 -720 0 0 0.2 0.2 {}
T {gm for start-up, Lmin} 5225 40 0 1 0.2 0.2 {}
T {matches MN1} 5500 40 0 0 0.2 0.2 {}
T {gate bias divider, 0.57 vdd, low R for fast settling} 215 -488 0 0 0.2 0.2 {}
T {gate bias divider} 215 -345 0 0 0.2 0.2 {}
T {varactor section 0, gate at vgate, size sets its share of Kvco} 535 -625 0 0 0.2 0.2 {}
T {couples the varactor, about 4x its C} 640 -585 0 0 0.2 0.2 {}
T {matches CC0P} 640 -125 0 0 0.2 0.2 {}
T {matches MV0P} 850 -150 0 0 0.2 0.2 {}
T {gate bias, small ramp lag} 635 -530 0 0 0.2 0.2 {}
T {matches RG0P} 635 -285 0 0 0.2 0.2 {}
T {varactor section 1, gate at vdd, size sets its share of Kvco} 1135 -625 0 0 0.2 0.2 {}
T {couples the varactor, about 4x its C} 1240 -585 0 0 0.2 0.2 {}
T {matches CC1P} 1240 -125 0 0 0.2 0.2 {}
T {matches MV1P} 1450 -150 0 0 0.2 0.2 {}
T {gate bias, small ramp lag} 1235 -530 0 0 0.2 0.2 {}
T {matches RG1P} 1235 -285 0 0 0.2 0.2 {}
T {bank bit 3, weight 8} 1715 -625 0 0 0.2 0.2 {}
T {matches CB3P} 1820 -125 0 0 0.2 0.2 {}
T {holds switch node at vdd when off, vss when on} 1815 -530 0 0 0.2 0.2 {}
T {matches RB3P} 1815 -285 0 0 0.2 0.2 {}
T {inverter, minimum size} 2075 -425 0 0 0.2 0.2 {}
T {inverter, minimum size} 2075 -290 0 0 0.2 0.2 {}
T {switch, Ron scaled with weight 8} 2255 -395 0 0 0.2 0.2 {}
T {bank bit 2, weight 4} 2535 -625 0 0 0.2 0.2 {}
T {matches CB2P} 2640 -125 0 0 0.2 0.2 {}
T {holds switch node at vdd when off, vss when on} 2635 -530 0 0 0.2 0.2 {}
T {matches RB2P} 2635 -285 0 0 0.2 0.2 {}
T {inverter, minimum size} 2895 -425 0 0 0.2 0.2 {}
T {inverter, minimum size} 2895 -290 0 0 0.2 0.2 {}
T {switch, Ron scaled with weight 4} 3075 -395 0 0 0.2 0.2 {}
T {bank bit 1, weight 2} 3355 -625 0 0 0.2 0.2 {}
T {matches CB1P} 3460 -125 0 0 0.2 0.2 {}
T {holds switch node at vdd when off, vss when on} 3455 -530 0 0 0.2 0.2 {}
T {matches RB1P} 3455 -285 0 0 0.2 0.2 {}
T {inverter, minimum size} 3715 -425 0 0 0.2 0.2 {}
T {inverter, minimum size} 3715 -290 0 0 0.2 0.2 {}
T {switch, Ron scaled with weight 2} 3895 -395 0 0 0.2 0.2 {}
T {bank bit 0, weight 1} 4175 -625 0 0 0.2 0.2 {}
T {matches CB0P} 4280 -125 0 0 0.2 0.2 {}
T {holds switch node at vdd when off, vss when on} 4275 -530 0 0 0.2 0.2 {}
T {matches RB0P} 4275 -285 0 0 0.2 0.2 {}
T {inverter, minimum size} 4535 -425 0 0 0.2 0.2 {}
T {inverter, minimum size} 4535 -290 0 0 0.2 0.2 {}
T {switch, Ron scaled with weight 1} 4715 -395 0 0 0.2 0.2 {}
T {fixed tank C, sets the band plan against L} 4975 -315 0 0 0.2 0.2 {}
T {wire load estimate} 5695 -520 0 0 0.2 0.2 {}
T {wire load estimate} 5695 -20 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 -700 0 0 {name=p11 lab=pchg}
