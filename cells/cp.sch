v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=up}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=upb}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=dn}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=dnb}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=vcp}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=ib}
C {devices/ipin.sym} -400 320 0 0 {name=p8 lab=en}
C {devices/ipin.sym} -400 360 0 0 {name=p9 lab=preset}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPENI L=0.15 W=1.95 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {control inverter} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNENI L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPPREI L=0.15 W=1.95 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 30 0 1 {name=l9 lab=presetb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=preset}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNPREI L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=presetb}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=preset}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNDIO L=2.0 W=10.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=ib}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=ib}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {ib diode at 20 to 31 uA (V/R), L 2: matching, yet the mirror gate charges within 100 ns} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNEN L=0.15 W=8.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vcp}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=en}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=dnout}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
T {series enable: opens the dn branch, mirrors stay biased} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNSINK L=2.0 W=190.0 nf=19 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l29 lab=nsink}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=ib}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l32 lab=vss}
T {dn source 19x ib: wide for 0.3 V headroom, L 2 for ro and a fast start} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNPB L=2.0 W=10.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 210 0 1 {name=l33 lab=pg}
C {devices/lab_pin.sym} -20 240 0 0 {name=l34 lab=ib}
C {devices/lab_pin.sym} 20 270 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l36 lab=vss}
T {feeds the pfet diode, same as ib diode} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 240 0 0 {name=MPDIO L=1.0 W=10.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 1 {name=l37 lab=pg}
C {devices/lab_pin.sym} 280 240 0 0 {name=l38 lab=pg}
C {devices/lab_pin.sym} 320 210 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 320 240 0 1 {name=l40 lab=vdd}
T {pfet diode, same current as the ib diode} 340 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 240 0 0 {name=MPEN L=0.15 W=40.0 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 270 0 1 {name=l41 lab=vcp}
C {devices/lab_pin.sym} 580 240 0 0 {name=l42 lab=enb}
C {devices/lab_pin.sym} 620 210 0 1 {name=l43 lab=upout}
C {devices/lab_pin.sym} 620 240 0 1 {name=l44 lab=vdd}
T {series enable: opens the up branch, 2x switch for low drop} 640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 240 0 0 {name=MPSRC L=1.0 W=193.8 nf=19 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 270 0 1 {name=l45 lab=psrc}
C {devices/lab_pin.sym} 880 240 0 0 {name=l46 lab=pg}
C {devices/lab_pin.sym} 920 210 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 920 240 0 1 {name=l48 lab=vdd}
T {up source 19.4x: 2 % over dn centres the lock offset between ss_hot and ff_cold, L 1 for a fast start} 940 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=MPSWO L=0.15 W=20.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l49 lab=upout}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l50 lab=upb}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l51 lab=psrc}
C {devices/lab_pin.sym} 1220 240 0 1 {name=l52 lab=vdd}
T {up switch: low drop at vcp 1.4 V} 1240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 240 0 0 {name=MPSWD L=0.15 W=20.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l53 lab=dump}
C {devices/lab_pin.sym} 1480 240 0 0 {name=l54 lab=up}
C {devices/lab_pin.sym} 1520 210 0 1 {name=l55 lab=psrc}
C {devices/lab_pin.sym} 1520 240 0 1 {name=l56 lab=vdd}
T {same as up switch} 1540 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 240 0 0 {name=MNSWO L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 210 0 1 {name=l57 lab=dnout}
C {devices/lab_pin.sym} 1780 240 0 0 {name=l58 lab=dn}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l59 lab=nsink}
C {devices/lab_pin.sym} 1820 240 0 1 {name=l60 lab=vss}
T {dn switch: low drop at vcp 0.4 V} 1840 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 240 0 0 {name=MNSWD L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l61 lab=dump}
C {devices/lab_pin.sym} 2080 240 0 0 {name=l62 lab=dnb}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l63 lab=nsink}
C {devices/lab_pin.sym} 2120 240 0 1 {name=l64 lab=vss}
T {same as dn switch} 2140 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNTAIL L=2.0 W=40.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 450 0 1 {name=l65 lab=ntail}
C {devices/lab_pin.sym} -20 480 0 0 {name=l66 lab=ib}
C {devices/lab_pin.sym} 20 510 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l68 lab=vss}
T {80 uA tail: gm high enough to hold dump within 20 mV of vcp} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 480 0 0 {name=MNIN1 L=1.0 W=32.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 450 0 1 {name=l69 lab=oa_n}
C {devices/lab_pin.sym} 280 480 0 0 {name=l70 lab=vcp}
C {devices/lab_pin.sym} 320 510 0 1 {name=l71 lab=ntail}
C {devices/lab_pin.sym} 320 480 0 1 {name=l72 lab=vss}
T {lvt pair: works down to vcp 0.6 V, 32 um2 for a low offset} 340 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 480 0 0 {name=MNIN2 L=1.0 W=32.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 450 0 1 {name=l73 lab=dump}
C {devices/lab_pin.sym} 580 480 0 0 {name=l74 lab=dump}
C {devices/lab_pin.sym} 620 510 0 1 {name=l75 lab=ntail}
C {devices/lab_pin.sym} 620 480 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 480 0 0 {name=MPLD1 L=0.5 W=16.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 510 0 1 {name=l77 lab=oa_n}
C {devices/lab_pin.sym} 880 480 0 0 {name=l78 lab=oa_n}
C {devices/lab_pin.sym} 920 450 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 920 480 0 1 {name=l80 lab=vdd}
T {lvt load: keeps the pair on up to vcp 1.5 V} 940 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 480 0 0 {name=MPLD2 L=0.5 W=16.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l81 lab=dump}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l82 lab=oa_n}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 480 0 0 {name=MPTAIL L=1.0 W=40.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 510 0 1 {name=l85 lab=ptail}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l86 lab=pg}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l88 lab=vdd}
T {80 uA tail, as the nfet pair} 1540 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 480 0 0 {name=MPIN1 L=1.0 W=64.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l89 lab=oa_p}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l90 lab=vcp}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l91 lab=ptail}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l92 lab=vdd}
T {lvt pair: works up to vcp 0.8 V, 64 um2 for a low offset} 1840 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 480 0 0 {name=MPIN2 L=1.0 W=64.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l93 lab=dump}
C {devices/lab_pin.sym} 2080 480 0 0 {name=l94 lab=dump}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l95 lab=ptail}
C {devices/lab_pin.sym} 2120 480 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MNLD1 L=0.5 W=8.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 690 0 1 {name=l97 lab=oa_p}
C {devices/lab_pin.sym} -20 720 0 0 {name=l98 lab=oa_p}
C {devices/lab_pin.sym} 20 750 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 720 0 1 {name=l100 lab=vss}
T {mirror load} 40 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 720 0 0 {name=MNLD2 L=0.5 W=8.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 690 0 1 {name=l101 lab=dump}
C {devices/lab_pin.sym} 280 720 0 0 {name=l102 lab=oa_p}
C {devices/lab_pin.sym} 320 750 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 320 720 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 720 0 0 {name=CDUMP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 690 0 1 {name=l105 lab=dump}
C {devices/lab_pin.sym} 600 750 0 1 {name=l106 lab=vss}
T {holds dump during one-sided pulses: 57 mV for 300 ps} 640 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 720 0 0 {name=MPPRE L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 750 0 1 {name=l107 lab=div_top}
C {devices/lab_pin.sym} 880 720 0 0 {name=l108 lab=presetb}
C {devices/lab_pin.sym} 920 690 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 920 720 0 1 {name=l110 lab=vdd}
T {divider off outside search} 940 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 720 0 0 {name=RPRE1 W=1 L=10.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 690 0 1 {name=l111 lab=div_top}
C {devices/lab_pin.sym} 1200 750 0 1 {name=l112 lab=mid}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l113 lab=vss}
T {28 squares with RPRE2, as the equal divider had, so C1 settles no slower} 1240 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 720 0 0 {name=RPRE2 W=1 L=17.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 690 0 1 {name=l114 lab=mid}
C {devices/lab_pin.sym} 1500 750 0 1 {name=l115 lab=div_bot}
C {devices/lab_pin.sym} 1480 720 0 0 {name=l116 lab=vss}
T {17.7 of 28 squares: 0.58 vdd with the switches, clear of the varactor knee} 1540 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 720 0 0 {name=MNPRE L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l117 lab=div_bot}
C {devices/lab_pin.sym} 1780 720 0 0 {name=l118 lab=preset}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 720 0 0 {name=MNTG L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 690 0 1 {name=l121 lab=vcp}
C {devices/lab_pin.sym} 2080 720 0 0 {name=l122 lab=preset}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l123 lab=mid}
C {devices/lab_pin.sym} 2120 720 0 1 {name=l124 lab=vss}
T {preset gate} 2140 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPTG L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 990 0 1 {name=l125 lab=vcp}
C {devices/lab_pin.sym} -20 960 0 0 {name=l126 lab=presetb}
C {devices/lab_pin.sym} 20 930 0 1 {name=l127 lab=mid}
C {devices/lab_pin.sym} 20 960 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MNPARKU L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l200 lab=upout}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l201 lab=enb}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l202 lab=dump}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l203 lab=vss}
T {parks the open up branch on dump, so it never floats} 2740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 240 0 0 {name=MNPARKD L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 210 0 1 {name=l204 lab=dnout}
C {devices/lab_pin.sym} 2680 240 0 0 {name=l205 lab=enb}
C {devices/lab_pin.sym} 2720 270 0 1 {name=l206 lab=dump}
C {devices/lab_pin.sym} 2720 240 0 1 {name=l207 lab=vss}
T {parks the open dn branch on dump} 2740 280 0 0 0.2 0.2 {}
