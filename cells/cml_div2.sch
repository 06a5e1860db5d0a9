v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {devices/iopin.sym} -1400 -860 0 1 {name=p108 lab=vdd}
C {devices/iopin.sym} -1400 -60 0 1 {name=p109 lab=vss}
C {devices/ipin.sym} -1400 -420 0 0 {name=p110 lab=ckp}
C {devices/ipin.sym} -1400 -320 0 0 {name=p111 lab=ckn}
C {devices/opin.sym} 1660 -700 0 0 {name=p112 lab=outp}
C {devices/opin.sym} 1480 -660 0 0 {name=p113 lab=outn}
C {devices/ipin.sym} -380 -250 0 0 {name=p114 lab=ib}
N -220 -860 -220 -820 {}
N 220 -860 220 -820 {}
N -220 -760 -220 -660 {}
N 220 -760 220 -700 {}
N -320 -660 -220 -660 {}
N -220 -660 80 -660 {}
N -120 -700 220 -700 {}
N 220 -700 360 -700 {}
N -320 -530 -320 -660 {}
N -120 -530 -120 -700 {}
N 80 -530 80 -575 {}
N 80 -575 80 -660 {}
N 360 -530 360 -560 {}
N 360 -560 360 -700 {}
N 120 -500 160 -500 {}
N 160 -500 160 -560 {}
N 160 -560 360 -560 {}
N 320 -500 280 -500 {}
N 280 -500 280 -575 {}
N 280 -575 80 -575 {}
N -320 -470 -320 -440 {}
N -320 -440 -220 -440 {}
N -220 -440 -120 -440 {}
N -120 -440 -120 -470 {}
N -220 -440 -220 -390 {}
N 80 -470 80 -440 {}
N 80 -440 220 -440 {}
N 220 -440 360 -440 {}
N 360 -440 360 -470 {}
N 220 -440 220 -390 {}
N -220 -330 -220 -280 {}
N -220 -280 0 -280 {}
N 0 -280 220 -280 {}
N 220 -280 220 -330 {}
N 0 -280 0 -230 {}
N 0 -170 0 -60 {}
N 0 -200 0 -170 {}
N 780 -860 780 -820 {}
N 1220 -860 1220 -820 {}
N 780 -760 780 -660 {}
N 1220 -760 1220 -700 {}
N 680 -660 780 -660 {}
N 780 -660 1080 -660 {}
N 880 -700 1220 -700 {}
N 1220 -700 1360 -700 {}
N 680 -530 680 -660 {}
N 880 -530 880 -700 {}
N 1080 -530 1080 -575 {}
N 1080 -575 1080 -660 {}
N 1360 -530 1360 -560 {}
N 1360 -560 1360 -700 {}
N 1120 -500 1160 -500 {}
N 1160 -500 1160 -560 {}
N 1160 -560 1360 -560 {}
N 1320 -500 1280 -500 {}
N 1280 -500 1280 -575 {}
N 1280 -575 1080 -575 {}
N 680 -470 680 -440 {}
N 680 -440 780 -440 {}
N 780 -440 880 -440 {}
N 880 -440 880 -470 {}
N 780 -440 780 -390 {}
N 1080 -470 1080 -440 {}
N 1080 -440 1220 -440 {}
N 1220 -440 1360 -440 {}
N 1360 -440 1360 -470 {}
N 1220 -440 1220 -390 {}
N 780 -330 780 -280 {}
N 780 -280 1000 -280 {}
N 1000 -280 1220 -280 {}
N 1220 -280 1220 -330 {}
N 1000 -280 1000 -230 {}
N 1000 -170 1000 -60 {}
N 1000 -200 1000 -170 {}
N 360 -700 600 -700 {}
N 600 -700 600 -500 {}
N 600 -500 640 -500 {}
N 1360 -700 1580 -700 {}
N 1580 -700 1660 -700 {}
N 1080 -660 1480 -660 {}
N 260 -360 500 -360 {}
N 500 -360 740 -360 {}
N -220 -230 -220 -250 {}
N -220 -250 -120 -250 {}
N -120 -250 -120 -200 {}
N -180 -200 -120 -200 {}
N -120 -200 -40 -200 {}
N -380 -250 -220 -250 {}
N -220 -170 -220 -60 {}
N -220 -200 -220 -170 {}
N -1400 -420 -1300 -420 {}
N -1400 -320 -1220 -320 {}
N -1300 -360 -1060 -360 {}
N -1060 -360 -460 -360 {}
N -460 -360 -260 -360 {}
N -1220 -260 -1140 -260 {}
N -1220 -260 -1220 -230 {}
N -1060 -300 -1060 -240 {}
N -1060 -240 -860 -240 {}
N -860 -240 -540 -240 {}
N -1220 -170 -1220 -150 {}
N -1220 -150 -860 -150 {}
N -860 -150 -650 -150 {}
N -860 -260 -860 -240 {}
N -860 -240 -860 -225 {}
N -860 -165 -860 -150 {}
N -860 -150 -860 -130 {}
N -860 -70 -860 -60 {}
N -650 -90 -650 -60 {}
N -540 -180 -540 -60 {}
N -1400 -860 -220 -860 {}
N -220 -860 220 -860 {}
N 220 -860 780 -860 {}
N 780 -860 1220 -860 {}
N -1400 -60 -860 -60 {}
N -860 -60 -650 -60 {}
N -650 -60 -540 -60 {}
N -540 -60 -220 -60 {}
N -220 -60 0 -60 {}
N 0 -60 1000 -60 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 1 {name=MB L=0.3 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -20 -200 0 0 {name=MTM L=0.3 W=120 nf=40 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 980 -200 0 0 {name=MTS L=0.3 W=120 nf=40 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -240 -360 0 0 {name=MCM1 L=0.15 W=48 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 240 -360 0 1 {name=MCM2 L=0.15 W=48 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -340 -500 0 0 {name=MDM1 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -100 -500 0 1 {name=MDM2 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 100 -500 0 1 {name=MHM1 L=0.15 W=45 nf=9 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 340 -500 0 0 {name=MHM2 L=0.15 W=45 nf=9 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 760 -360 0 0 {name=MCS1 L=0.15 W=48 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -360 0 1 {name=MCS2 L=0.15 W=48 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 660 -500 0 0 {name=MDS1 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 900 -500 0 1 {name=MDS2 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -500 0 1 {name=MHS1 L=0.15 W=45 nf=9 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -500 0 0 {name=MHS2 L=0.15 W=45 nf=9 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_1p41.sym} 220 -790 0 0 {name=RLM1 L=2.31 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} -220 -790 0 0 {name=RLM2 L=2.31 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1220 -790 0 0 {name=RLS1 L=2.31 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 780 -790 0 0 {name=RLS2 L=2.31 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1300 -390 0 0 {name=CIP model=cap_mim_m3_1 W=10.81 L=10.81 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1220 -290 0 0 {name=CIN model=cap_mim_m3_1 W=10.81 L=10.81 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} -1060 -330 0 0 {name=RBP L=19.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -1220 -200 0 0 {name=RBN L=19.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -860 -290 0 0 {name=RD1 L=14.31 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -860 -195 0 0 {name=RD2 L=1.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -860 -100 0 0 {name=RD3 L=22.89 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -540 -210 0 0 {name=CDP model=cap_mim_m3_1 W=9.63 L=9.63 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -650 -120 0 0 {name=CDN model=cap_mim_m3_1 W=9.63 L=9.63 MF=1 spiceprefix=X}
C {devices/capa.sym} 220 -670 0 0 {name=CW0 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} -220 -630 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 1580 -670 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 780 -630 0 0 {name=CW3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} -460 -330 0 0 {name=CW4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 500 -330 0 0 {name=CW5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -320 -500 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 360 -500 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -220 -360 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -120 -500 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 220 -360 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -240 -790 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 200 -790 0 0 {name=l8 lab=vss}
C {devices/lab_wire.sym} -270 -440 0 0 {name=l9 lab=mtr}
C {devices/lab_wire.sym} 150 -440 0 0 {name=l10 lab=mho}
C {devices/lab_wire.sym} -110 -280 0 0 {name=l11 lab=tm}
C {devices/lab_pin.sym} 680 -500 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 1360 -500 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 780 -360 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1220 -360 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 760 -790 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1200 -790 0 0 {name=l19 lab=vss}
C {devices/lab_wire.sym} 730 -440 0 0 {name=l20 lab=str}
C {devices/lab_wire.sym} 1150 -440 0 0 {name=l21 lab=sho}
C {devices/lab_wire.sym} 890 -280 0 0 {name=l22 lab=ts}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l23 lab=mn}
C {devices/lab_pin.sym} -360 -500 0 0 {name=l24 lab=outn}
C {devices/lab_pin.sym} -80 -500 0 1 {name=l25 lab=outp}
C {devices/lab_wire.sym} -270 -660 0 0 {name=l26 lab=mn}
C {devices/lab_wire.sym} 60 -700 0 0 {name=l27 lab=mp}
C {devices/lab_pin.sym} -220 -600 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 220 -640 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1580 -640 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l32 lab=vss}
C {devices/lab_wire.sym} 620 -360 0 0 {name=l33 lab=cgn}
C {devices/lab_pin.sym} 1260 -360 0 1 {name=l34 lab=cgp}
C {devices/lab_pin.sym} 960 -200 0 0 {name=l35 lab=ib}
C {devices/lab_wire.sym} -1140 -360 0 0 {name=l36 lab=cgp}
C {devices/lab_pin.sym} -1140 -260 0 1 {name=l37 lab=cgn}
C {devices/lab_pin.sym} -860 -320 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} -460 -300 0 0 {name=l39 lab=vss}
C {devices/lab_wire.sym} -980 -240 0 0 {name=l40 lab=vbp}
C {devices/lab_wire.sym} -1020 -150 0 0 {name=l41 lab=vbn}
C {devices/lab_pin.sym} -1080 -330 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} -1240 -200 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} -880 -290 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} -880 -195 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} -880 -100 0 0 {name=l46 lab=vss}
T {track pair} -309 -470 0 0 0.15 0.15 {}
T {track pair} -131 -470 0 1 0.15 0.15 {}
T {clock pair, low Vov for the offset} -209 -330 0 0 0.15 0.15 {}
T {clock pair, as MCM1} 209 -330 0 1 0.15 0.15 {}
T {master tail, 40x the diode} 11 -170 0 0 0.15 0.15 {}
T {load: swing 0.45 V} -205 -762 0 0 0.15 0.15 {}
T {load: swing 0.45 V} 235 -762 0 0 0.15 0.15 {}
T {hold pair, 4.5x track: no free run} 90 -486 0 0 0.15 0.15 {}
T {hold pair, 4.5x track: no free run} 350 -468 0 1 0.15 0.15 {}
T {track pair} 691 -470 0 0 0.15 0.15 {}
T {track pair} 869 -470 0 1 0.15 0.15 {}
T {clock pair, as MCM1} 791 -330 0 0 0.15 0.15 {}
T {clock pair, as MCM1} 1209 -330 0 1 0.15 0.15 {}
T {slave tail, 40x the diode} 1011 -170 0 0 0.15 0.15 {}
T {load: swing 0.45 V} 795 -762 0 0 0.15 0.15 {}
T {load: swing 0.45 V} 1235 -762 0 0 0.15 0.15 {}
T {hold pair, 4.5x track: no free run} 1090 -486 0 0 0.15 0.15 {}
T {hold pair, 4.5x track: no free run} 1350 -468 0 1 0.15 0.15 {}
T {wire load estimate} -205 -602 0 0 0.15 0.15 {}
T {wire load estimate} 235 -642 0 0 0.15 0.15 {}
T {wire load estimate} 795 -602 0 0 0.15 0.15 {}
T {wire load estimate} 1595 -622 0 0 0.15 0.15 {}
T {input coupling} -1285 -435 0 0 0.15 0.15 {}
T {input coupling} -1205 -335 0 0 0.15 0.15 {}
T {bias, far above 1/wC} -1045 -302 0 0 0.15 0.15 {}
T {bias, far above 1/wC} -1205 -172 0 0 0.15 0.15 {}
T {clock gates near 1.1 V} -845 -262 0 0 0.15 0.15 {}
T {tap step: 95 mV offset holds the latches} -845 -167 0 0 0.15 0.15 {}
T {bias divider} -845 -72 0 0 0.15 0.15 {}
T {wire load estimate} -445 -302 0 0 0.15 0.15 {}
T {wire load estimate} 515 -302 0 0 0.15 0.15 {}
T {ib near 0.8 V at 20 uA} -231 -170 0 1 0.15 0.15 {}
T {bias decoupling} -635 -86 0 0 0.15 0.15 {}
T {bias decoupling} -525 -176 0 0 0.15 0.15 {}
