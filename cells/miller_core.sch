v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {devices/iopin.sym} -2500 -940 0 1 {name=p150 lab=vdd}
C {devices/iopin.sym} -2500 220 0 1 {name=p151 lab=vss}
C {devices/ipin.sym} -1240 -520 0 0 {name=p152 lab=lop}
C {devices/ipin.sym} -1240 -420 0 0 {name=p153 lab=lon}
C {devices/iopin.sym} -720 -860 0 1 {name=p154 lab=outp}
C {devices/iopin.sym} 820 -800 0 0 {name=p155 lab=outn}
C {devices/ipin.sym} 850 -620 0 0 {name=p156 lab=trim2}
C {devices/ipin.sym} 850 -260 0 0 {name=p157 lab=trim1}
C {devices/ipin.sym} 850 100 0 0 {name=p158 lab=trim0}
C {devices/ipin.sym} -400 -170 0 0 {name=p159 lab=ib}
N -460 -430 -460 -400 {}
N -460 -400 -300 -400 {}
N -300 -400 -140 -400 {}
N -140 -400 -140 -430 {}
N -300 -400 -300 -290 {}
N 140 -430 140 -400 {}
N 140 -400 300 -400 {}
N 300 -400 460 -400 {}
N 460 -400 460 -430 {}
N 300 -400 300 -290 {}
N -300 -230 -300 -200 {}
N -300 -200 0 -200 {}
N 0 -200 300 -200 {}
N 300 -200 300 -230 {}
N 0 -200 0 -150 {}
N -220 -150 -220 -170 {}
N -220 -170 -120 -170 {}
N -120 -170 -120 -120 {}
N -180 -120 -120 -120 {}
N -120 -120 -40 -120 {}
N -400 -170 -220 -170 {}
N -460 -490 -460 -860 {}
N -140 -490 -140 -800 {}
N 140 -490 140 -860 {}
N 460 -490 460 -800 {}
N -100 -460 0 -460 {}
N 0 -460 100 -460 {}
N 0 -460 0 -360 {}
N -640 -800 -640 -260 {}
N -640 -260 -340 -260 {}
N -640 -260 -640 -260 {}
N 640 -800 640 -420 {}
N 640 -360 640 -260 {}
N 640 -260 340 -260 {}
N 640 -260 640 -260 {}
N 640 -200 640 -160 {}
N -1240 -520 -1120 -520 {}
N -1240 -420 -1040 -420 {}
N -1120 -460 -920 -460 {}
N -920 -460 -500 -460 {}
N -1040 -360 -840 -360 {}
N -840 -360 0 -360 {}
N -920 -400 -920 -250 {}
N -840 -300 -840 -250 {}
N -720 -860 -640 -860 {}
N -640 -860 -460 -860 {}
N -460 -860 140 -860 {}
N 140 -860 560 -860 {}
N 560 -860 1630 -860 {}
N -140 -800 460 -800 {}
N 460 -800 560 -800 {}
N 560 -800 640 -800 {}
N 640 -800 760 -800 {}
N 760 -800 820 -800 {}
N 760 -800 760 -460 {}
N 760 -460 760 -100 {}
N 760 -100 760 260 {}
N 1630 -860 1630 -780 {}
N 1630 -780 1630 -420 {}
N 1630 -420 1630 -60 {}
N 1630 -780 1350 -780 {}
N 760 -460 1350 -460 {}
N 1350 -720 1350 -650 {}
N 1350 -720 950 -720 {}
N 950 -720 950 -700 {}
N 1350 -520 1350 -590 {}
N 1350 -520 950 -520 {}
N 950 -520 950 -540 {}
N 850 -620 950 -620 {}
N 950 -620 1090 -620 {}
N 950 -640 950 -620 {}
N 950 -620 950 -600 {}
N 1090 -665 1090 -620 {}
N 1090 -620 1090 -575 {}
N 1130 -635 1130 -620 {}
N 1130 -620 1130 -605 {}
N 1130 -620 1310 -620 {}
N 1630 -420 1350 -420 {}
N 760 -100 1350 -100 {}
N 1350 -360 1350 -290 {}
N 1350 -360 950 -360 {}
N 950 -360 950 -340 {}
N 1350 -160 1350 -230 {}
N 1350 -160 950 -160 {}
N 950 -160 950 -180 {}
N 850 -260 950 -260 {}
N 950 -260 1090 -260 {}
N 950 -280 950 -260 {}
N 950 -260 950 -240 {}
N 1090 -305 1090 -260 {}
N 1090 -260 1090 -215 {}
N 1130 -275 1130 -260 {}
N 1130 -260 1130 -245 {}
N 1130 -260 1310 -260 {}
N 1630 -60 1350 -60 {}
N 760 260 1350 260 {}
N 1350 0 1350 70 {}
N 1350 0 950 0 {}
N 950 0 950 20 {}
N 1350 200 1350 130 {}
N 1350 200 950 200 {}
N 950 200 950 180 {}
N 850 100 950 100 {}
N 950 100 1090 100 {}
N 950 80 950 100 {}
N 950 100 950 120 {}
N 1090 55 1090 100 {}
N 1090 100 1090 145 {}
N 1130 85 1130 100 {}
N 1130 100 1130 115 {}
N 1130 100 1310 100 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -120 0 1 {name=MB L=0.3 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -20 -120 0 0 {name=MT L=0.3 W=750 nf=15 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -320 -260 0 0 {name=MR1 L=0.15 W=100 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 320 -260 0 1 {name=MR2 L=0.15 W=100 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -480 -460 0 0 {name=MQ1 L=0.15 W=24 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -120 -460 0 1 {name=MQ2 L=0.15 W=24 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 480 -460 0 1 {name=MQ3 L=0.15 W=24 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 120 -460 0 0 {name=MQ4 L=0.15 W=24 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1120 -490 0 0 {name=CLP model=cap_mim_m3_1 W=13.77 L=13.77 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1040 -390 0 0 {name=CLN model=cap_mim_m3_1 W=13.77 L=13.77 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -640 -830 0 0 {name=CFP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -390 0 0 {name=CFN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} -920 -430 0 0 {name=RLP L=19.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -840 -330 0 0 {name=RLN L=19.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -640 -230 0 0 {name=RFP L=19.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 -230 0 0 {name=RFN L=19.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -830 0 0 {name=CT model=cap_mim_m3_1 W=11.52 L=11.52 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 -30 0 0 {name=CBP0 model=cap_mim_m3_1 W=6.33 L=6.33 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 230 2 1 {name=CBN0 model=cap_mim_m3_1 W=6.33 L=6.33 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1330 100 0 0 {name=MS0 L=0.15 W=13 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_0p35.sym} 950 50 0 0 {name=RSP0 L=28.61 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 950 150 2 1 {name=RSN0 L=28.61 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1110 145 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1110 55 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 -390 0 0 {name=CBP1 model=cap_mim_m3_1 W=8.69 L=8.69 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 -130 2 1 {name=CBN1 model=cap_mim_m3_1 W=8.69 L=8.69 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1330 -260 0 0 {name=MS1 L=0.15 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_0p35.sym} 950 -310 0 0 {name=RSP1 L=28.61 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 950 -210 2 1 {name=RSN1 L=28.61 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1110 -215 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1110 -305 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 -750 0 0 {name=CBP2 model=cap_mim_m3_1 W=11.25 L=11.25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 -490 2 1 {name=CBN2 model=cap_mim_m3_1 W=11.25 L=11.25 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1330 -620 0 0 {name=MS2 L=0.15 W=32 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_0p35.sym} 950 -670 0 0 {name=RSP2 L=28.61 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 950 -570 2 1 {name=RSN2 L=28.61 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1110 -575 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1110 -665 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 -460 0 1 {name=l1 lab=lgp}
C {devices/lab_pin.sym} 1130 -695 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 1130 -545 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 1130 -665 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 1130 -575 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 1350 -620 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 930 -670 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 930 -570 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 1130 -335 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1130 -185 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 1130 -305 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1130 -215 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1350 -260 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 930 -310 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 930 -210 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1130 25 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1130 175 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1130 55 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1130 145 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1350 100 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 930 50 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 930 150 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} -460 -460 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 140 -460 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} -300 -260 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} -140 -460 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 460 -460 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 300 -260 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} -220 -120 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} -940 -430 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} -860 -330 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} -660 -230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l36 lab=vss}
C {devices/lab_wire.sym} -220 -400 0 0 {name=l40 lab=xa}
C {devices/lab_wire.sym} 400 -400 0 0 {name=l41 lab=xb}
C {devices/lab_wire.sym} -100 -200 0 0 {name=l42 lab=tail}
C {devices/lab_wire.sym} -540 -460 0 0 {name=l43 lab=lgp}
C {devices/lab_wire.sym} -100 -360 0 0 {name=l44 lab=lgn}
C {devices/lab_wire.sym} -380 -260 0 0 {name=l45 lab=rfp}
C {devices/lab_wire.sym} 600 -260 0 0 {name=l46 lab=rfn}
C {devices/lab_wire.sym} 1110 0 0 0 {name=l49 lab=sp0}
C {devices/lab_wire.sym} 1110 200 0 0 {name=l50 lab=sn0}
C {devices/lab_wire.sym} 1300 100 0 0 {name=l51 lab=en0}
C {devices/lab_wire.sym} 1110 -360 0 0 {name=l52 lab=sp1}
C {devices/lab_wire.sym} 1110 -160 0 0 {name=l53 lab=sn1}
C {devices/lab_wire.sym} 1300 -260 0 0 {name=l54 lab=en1}
C {devices/lab_wire.sym} 1110 -720 0 0 {name=l55 lab=sp2}
C {devices/lab_wire.sym} 1110 -520 0 0 {name=l56 lab=sn2}
C {devices/lab_wire.sym} 1300 -620 0 0 {name=l57 lab=en2}
T {quad: commutes on 0.4 V of LO
2 fingers of 12 um: gate RC near 12 ps} -450 -521 0 0 0.2 0.2 {}
T {quad, as MQ1} -150 -508 0 1 0.2 0.2 {}
T {quad, as MQ1} 150 -508 0 0 0.2 0.2 {}
T {quad, as MQ1} 450 -508 0 1 0.2 0.2 {}
T {RF pair: gm Rp above 5
8 fingers of 12.5 um: gate RC near 13 ps} -290 -321 0 0 0.2 0.2 {}
T {RF pair, as MR1} 290 -308 0 1 0.2 0.2 {}
T {250x the diode for the ss_hot range, 2x Lmin
15 fingers of 50 um: DC device, the finger count sets every bench's simulation cost} 10 -92 0 0 0.2 0.2 {}
T {ib near 0.8 V at 20 uA} -230 -92 0 1 0.2 0.2 {}
T {feedback coupling: 0.8 of the tank swing
reaches the RF gates} -625 -798 0 0 0.2 0.2 {}
T {bias, far above 1/wC} -625 -198 0 0 0.2 0.2 {}
T {feedback coupling, as CFP} 655 -358 0 0 0.2 0.2 {}
T {bias, far above 1/wC} 655 -198 0 0 0.2 0.2 {}
T {LO coupling} -1132 -468 0 1 0.2 0.2 {}
T {LO coupling} -1052 -368 0 1 0.2 0.2 {}
T {bias, far above 1/wC} -905 -398 0 0 0.2 0.2 {}
T {bias, far above 1/wC} -825 -298 0 0 0.2 0.2 {}
T {fixed tank cap: centres codes 0 and 1 on their bands at ss_hot, extracted} 575 -885 0 0 0.2 0.2 {}
T {trim bit 2: steps centre codes at ss_hot} 1365 -718 0 0 0.2 0.2 {}
T {trim bit 2: steps centre codes at ss_hot} 1365 -540 0 0 0.2 0.2 {}
T {Ron 22 ohm per 40 um: branch Q near 20
2 fingers of 16 um: fewer devices extracted} 1360 -681 0 0 0.2 0.2 {}
T {switch node DC path} 965 -710 0 0 0.2 0.2 {}
T {switch node DC path} 965 -540 0 0 0.2 0.2 {}
T {inverter pull-up} 1180 -704 0 0 0.2 0.2 {}
T {inverter: bit 1 opens the switch} 1140 -538 0 0 0.2 0.2 {}
T {trim bit 1: steps centre codes at ss_hot} 1365 -358 0 0 0.2 0.2 {}
T {trim bit 1: steps centre codes at ss_hot} 1365 -180 0 0 0.2 0.2 {}
T {Ron 22 ohm per 40 um: branch Q near 20
one 18 um finger: fewer devices extracted} 1360 -321 0 0 0.2 0.2 {}
T {switch node DC path} 965 -350 0 0 0.2 0.2 {}
T {switch node DC path} 965 -180 0 0 0.2 0.2 {}
T {inverter pull-up} 1180 -344 0 0 0.2 0.2 {}
T {inverter: bit 1 opens the switch} 1140 -178 0 0 0.2 0.2 {}
T {trim bit 0: steps centre codes at ss_hot} 1365 2 0 0 0.2 0.2 {}
T {trim bit 0: steps centre codes at ss_hot} 1365 180 0 0 0.2 0.2 {}
T {Ron 22 ohm per 40 um: branch Q near 20
one 13 um finger: fewer devices extracted} 1360 39 0 0 0.2 0.2 {}
T {switch node DC path} 965 10 0 0 0.2 0.2 {}
T {switch node DC path} 965 180 0 0 0.2 0.2 {}
T {inverter pull-up} 1180 16 0 0 0.2 0.2 {}
T {inverter: bit 1 opens the switch} 1140 182 0 0 0.2 0.2 {}
C {devices/ipin.sym} -2460 110 0 0 {name=p160 lab=pchg}
N -2500 220 -2300 220 {}
N -2300 220 -2100 220 {}
N -2100 220 -1140 220 {}
N -1140 220 -960 220 {}
N -960 220 -220 220 {}
N -220 220 0 220 {}
N -220 -90 -220 220 {}
N 0 -90 0 220 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -2100 -310 0 0 {name=RD1 L=2.98 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -2100 -190 0 0 {name=RD2 L=3.62 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -2100 10 0 0 {name=RD3 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -2100 -340 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -2120 -310 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} -2120 -190 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} -2120 10 0 0 {name=l39 lab=vss}
C {devices/lab_wire.sym} -2040 -250 0 0 {name=l47 lab=vblo}
C {devices/lab_wire.sym} -2040 -40 0 0 {name=l48 lab=vbrf}
N -2100 -280 -2100 -250 {}
N -2100 -250 -2100 -220 {}
N -2100 -160 -2100 -40 {}
N -2100 -40 -2100 -20 {}
N -2100 40 -2100 220 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -1900 -220 0 0 {name=RFL L=650.31 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1920 -220 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1640 -220 0 0 {name=MSL L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X body=vblo
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1660 -220 0 0 {name=l59 lab=pchgb}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1400 -160 0 0 {name=CFL1 model=cap_mim_m3_1 W=18 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1220 -160 0 0 {name=CFL2 model=cap_mim_m3_1 W=18 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1400 -130 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} -1220 -130 0 0 {name=l63 lab=vss}
C {devices/lab_wire.sym} -1000 -190 0 0 {name=l61 lab=flt_lo}
N -2100 -250 -1900 -250 {}
N -1900 -250 -1620 -250 {}
N -1900 -190 -1620 -190 {}
N -1620 -190 -1400 -190 {}
N -1400 -190 -1220 -190 {}
N -1220 -190 -920 -190 {}
N -920 -190 -840 -190 {}
N -920 -400 -920 -190 {}
N -840 -300 -840 -190 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -1900 -10 0 0 {name=RFR L=650.31 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1920 -10 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} -1640 -10 0 0 {name=MSRN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1660 -10 0 0 {name=l65 lab=pchg}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1360 -10 0 0 {name=MSRP L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X body=vbrf
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1380 -10 0 0 {name=l67 lab=pchgb}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1140 50 0 0 {name=CFR1 model=cap_mim_m3_1 W=18 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -960 50 0 0 {name=CFR2 model=cap_mim_m3_1 W=18 L=30 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} -760 20 0 0 {name=l69 lab=flt_rf}
C {devices/lab_pin.sym} 640 -160 0 1 {name=l2 lab=flt_rf}
N -2100 -40 -1900 -40 {}
N -1900 -40 -1620 -40 {}
N -1620 -40 -1340 -40 {}
N -1900 20 -1620 20 {}
N -1620 20 -1340 20 {}
N -1340 20 -1140 20 {}
N -1140 20 -960 20 {}
N -960 20 -640 20 {}
N -640 -200 -640 20 {}
N -1140 80 -1140 220 {}
N -960 80 -960 220 {}
C {sky130_fd_pr/pfet3_01v8.sym} -2320 60 0 0 {name=MIPC L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -2320 160 0 0 {name=MINC L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -2300 30 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} -2220 110 0 1 {name=l73 lab=pchgb}
N -2300 90 -2300 110 {}
N -2300 110 -2300 130 {}
N -2300 110 -2220 110 {}
N -2340 60 -2340 110 {}
N -2340 110 -2340 160 {}
N -2460 110 -2340 110 {}
N -2300 190 -2300 220 {}
T {quad gates at 1.45 V} -2085 -278 0 0 0.2 0.2 {}
T {bias divider: 91 uA, so the taps pre-charge
the filters within 250 ns at ss, -40 C} -2085 -158 0 0 0.2 0.2 {}
T {RF gates at 1.0 V} -2085 42 0 0 0.2 0.2 {}
T {filter: 100 kHz with CFL1 and CFL2, no DC current
20 segments of 32.6 um under its plates} -1885 -178 0 0 0.2 0.2 {}
T {bypass while pchg is high, pfet alone: the tap sits
0.35 V below vdd. Low threshold, body on the tap:
the bypass still conducts at ss, 1.71 V, -40 C} -1625 -338 0 0 0.2 0.2 {}
T {filter, 1.1 pF each
18 x 30 um over RFL} -1385 -128 0 0 0.2 0.2 {}
T {filter: 100 kHz with CFR1 and CFR2, no DC current
20 segments of 32.6 um under its plates} -1885 32 0 0 0.2 0.2 {}
T {bypass while pchg is high
helps MSRP at the fast corners} -1625 -88 0 0 0.2 0.2 {}
T {bypass: low threshold, body on the tap,
so it conducts at mid-rail at ss, 1.71 V, -40 C} -1345 -98 0 0 0.2 0.2 {}
T {filter, 1.1 pF each
18 x 30 um over RFR} -1125 112 0 0 0.2 0.2 {}
T {pchg inverter for the bypass pfets} -2305 192 0 0 0.2 0.2 {}
