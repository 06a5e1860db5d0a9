v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {devices/iopin.sym} 20 -1300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 20 260 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 2380 180 0 0 {name=p3 lab=vtune}
C {devices/ipin.sym} 3120 -410 0 0 {name=p4 lab=band3}
C {devices/ipin.sym} 3820 -410 0 0 {name=p5 lab=band2}
C {devices/ipin.sym} 4520 -410 0 0 {name=p6 lab=band1}
C {devices/ipin.sym} 5220 -410 0 0 {name=p7 lab=band0}
C {devices/opin.sym} 6900 -760 0 0 {name=p8 lab=outp}
C {devices/opin.sym} 6900 -60 0 0 {name=p9 lab=outn}
C {devices/ipin.sym} 40 -420 0 0 {name=p10 lab=ib}
C {devices/ipin.sym} 40 -1060 0 0 {name=p11 lab=pchg}
C {sky130_fd_pr/pfet3_01v8.sym} 180 -1120 0 0 {name=MIPC L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 180 -1000 0 0 {name=MINC L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_wire.sym} 240 -1060 0 1 {name=l13 sig_type=std_logic lab=pchgb}
C {devices/lab_pin.sym} 200 -970 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -330 0 0 {name=RBC W=1 L=42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 -330 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 220 60 0 1 {name=MNB L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_wire.sym} 200 -100 0 1 {name=l18 sig_type=std_logic lab=ibd}
C {sky130_fd_pr/pfet3_01v8.sym} 380 -1120 0 0 {name=MPD L=0.5 W=200 nf=20 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 380 -960 0 0 {name=MPDC L=1 W=30 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X body=ydrain
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 380 -420 0 0 {name=MNMC L=0.5 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 380 60 0 0 {name=MNM L=1 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_wire.sym} 400 -1040 0 1 {name=l23 sig_type=std_logic lab=ydrain}
C {devices/lab_wire.sym} 400 -640 0 1 {name=l24 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/pfet3_01v8.sym} 580 -1120 0 0 {name=MPD2 L=0.5 W=195 nf=20 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 600 -1000 0 0 {name=RLS W=2 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 580 -420 0 0 {name=MNMC2 L=0.5 W=75 nf=8 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 580 60 0 0 {name=MNM2 L=1 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -1000 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 780 -1120 0 0 {name=MPG L=0.5 W=975 nf=98 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 780 -980 0 0 {name=MPGC L=0.5 W=975 nf=98 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 800 -860 0 0 {name=RL0 W=3 L=5.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 800 -740 0 0 {name=RL1 W=6 L=2.9 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 800 -620 0 0 {name=RL2 W=3 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -560 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 800 -940 0 0 {name=l36 sig_type=std_logic lab=vb_raw}
C {devices/lab_wire.sym} 800 -820 0 0 {name=l37 sig_type=std_logic lab=va_raw}
C {devices/lab_wire.sym} 700 -680 0 0 {name=l38 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -770 0 0 {name=RF0 L=120 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 -770 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -650 0 0 {name=CF0 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 -770 0 0 {name=MNC0 L=0.15 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1080 -770 0 1 {name=l43 sig_type=std_logic lab=pchg}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 -770 0 0 {name=MPC0 L=0.15 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 -770 0 1 {name=l45 sig_type=std_logic lab=pchgb}
C {devices/lab_wire.sym} 1060 -740 0 0 {name=l46 sig_type=std_logic lab=flt_va}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -890 0 0 {name=RF1 L=120 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 -890 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -770 0 0 {name=CF1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 -890 0 0 {name=MNC1 L=0.15 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 -890 0 1 {name=l51 sig_type=std_logic lab=pchg}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 -890 0 0 {name=MPC1 L=0.15 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -890 0 1 {name=l53 sig_type=std_logic lab=pchgb}
C {devices/lab_wire.sym} 1460 -860 0 0 {name=l54 sig_type=std_logic lab=flt_vb}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 -890 0 0 {name=RF2 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1780 -890 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -770 0 0 {name=CF2 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 -890 0 0 {name=MNC2 L=0.15 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 -890 0 1 {name=l59 sig_type=std_logic lab=pchg}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 -890 0 0 {name=MPC2 L=0.15 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 -890 0 1 {name=l61 sig_type=std_logic lab=pchgb}
C {devices/lab_wire.sym} 1860 -860 0 0 {name=l62 sig_type=std_logic lab=flt_bank}
C {sky130_fd_pr/res_high_po_0p35.sym} 2150 -1150 0 0 {name=RF3 L=733 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2130 -1150 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 -1030 0 0 {name=CF3 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2250 -1150 0 0 {name=MPC3 L=0.15 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2230 -1150 0 1 {name=l67 sig_type=std_logic lab=pchgb}
C {devices/lab_wire.sym} 2210 -1120 0 0 {name=l68 sig_type=std_logic lab=flt_vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -730 0 0 {name=CC0P model=cap_mim_m3_1 W=10.02 L=10.02 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2500 -580 0 0 {name=RG0P W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet3_01v8.sym} 2600 -660 0 0 {name=MV0P L=0.5 W=6.2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X body=vtune
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2660 -630 0 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 -580 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2500 -680 0 1 {name=l74 sig_type=std_logic lab=gate0p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -90 2 1 {name=CC0N model=cap_mim_m3_1 W=10.02 L=10.02 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2500 -240 2 1 {name=RG0N W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet3_01v8.sym} 2600 -160 2 1 {name=MV0N L=0.5 W=6.2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X body=vtune
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2660 -190 0 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 -240 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2500 -140 0 1 {name=l80 sig_type=std_logic lab=gate0n}
C {devices/lab_pin.sym} 2450 -410 0 1 {name=l81 sig_type=std_logic lab=flt_va}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -730 0 0 {name=CC1P model=cap_mim_m3_1 W=21.16 L=21.16 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2800 -580 0 0 {name=RG1P W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet3_01v8.sym} 2900 -660 0 0 {name=MV1P L=0.5 W=15.8 nf=2 mult=4 model=pfet_01v8 spiceprefix=X body=vtune
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 -630 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 -580 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2800 -680 0 1 {name=l87 sig_type=std_logic lab=gate1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -90 2 1 {name=CC1N model=cap_mim_m3_1 W=21.16 L=21.16 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2800 -240 2 1 {name=RG1N W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet3_01v8.sym} 2900 -160 2 1 {name=MV1N L=0.5 W=15.8 nf=2 mult=4 model=pfet_01v8 spiceprefix=X body=vtune
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 -190 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 -240 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2800 -140 0 1 {name=l93 sig_type=std_logic lab=gate1n}
C {devices/lab_pin.sym} 2750 -410 0 1 {name=l94 sig_type=std_logic lab=flt_vb}
C {devices/lab_wire.sym} 2440 180 0 0 {name=l95 sig_type=std_logic lab=vtune}
C {sky130_fd_pr/pfet3_01v8.sym} 5300 -480 0 0 {name=MI0P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=flt_vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 5300 -340 0 0 {name=MI0N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5320 -510 0 0 {name=l98 sig_type=std_logic lab=flt_vdd}
C {devices/lab_pin.sym} 5320 -310 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 5440 -680 0 0 {name=MJ0P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 5440 -560 0 0 {name=MJ0N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5460 -710 0 0 {name=l102 sig_type=std_logic lab=flt_bank}
C {devices/lab_pin.sym} 5460 -530 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 5700 -410 0 0 {name=MS0 L=0.15 W=30 nf=3 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5820 -730 0 0 {name=CB0P model=cap_mim_m3_1 W=4.74 L=4.74 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5820 -90 2 1 {name=CB0N model=cap_mim_m3_1 W=4.74 L=4.74 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 5580 -670 0 0 {name=RB0P W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 5580 -150 2 1 {name=RB0N W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5560 -670 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5560 -150 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 5520 -410 0 0 {name=l111 sig_type=std_logic lab=band0_b}
C {devices/lab_wire.sym} 5520 -620 0 0 {name=l112 sig_type=std_logic lab=band0_f}
C {devices/lab_wire.sym} 5780 -700 0 0 {name=l113 sig_type=std_logic lab=bank0p}
C {devices/lab_wire.sym} 5780 -120 0 0 {name=l114 sig_type=std_logic lab=bank0n}
C {sky130_fd_pr/pfet3_01v8.sym} 4600 -480 0 0 {name=MI1P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=flt_vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 4600 -340 0 0 {name=MI1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4620 -510 0 0 {name=l117 sig_type=std_logic lab=flt_vdd}
C {devices/lab_pin.sym} 4620 -310 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 4740 -680 0 0 {name=MJ1P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 4740 -560 0 0 {name=MJ1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4760 -710 0 0 {name=l121 sig_type=std_logic lab=flt_bank}
C {devices/lab_pin.sym} 4760 -530 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 5000 -410 0 0 {name=MS1 L=0.15 W=54 nf=6 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5120 -730 0 0 {name=CB1P model=cap_mim_m3_1 W=6.7 L=6.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5120 -90 2 1 {name=CB1N model=cap_mim_m3_1 W=6.7 L=6.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 4880 -670 0 0 {name=RB1P W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4880 -150 2 1 {name=RB1N W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4860 -670 0 1 {name=l128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4860 -150 0 1 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 4820 -410 0 0 {name=l130 sig_type=std_logic lab=band1_b}
C {devices/lab_wire.sym} 4820 -620 0 0 {name=l131 sig_type=std_logic lab=band1_f}
C {devices/lab_wire.sym} 5080 -700 0 0 {name=l132 sig_type=std_logic lab=bank1p}
C {devices/lab_wire.sym} 5080 -120 0 0 {name=l133 sig_type=std_logic lab=bank1n}
C {sky130_fd_pr/pfet3_01v8.sym} 3900 -480 0 0 {name=MI2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=flt_vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 3900 -340 0 0 {name=MI2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3920 -510 0 0 {name=l136 sig_type=std_logic lab=flt_vdd}
C {devices/lab_pin.sym} 3920 -310 0 0 {name=l137 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 4040 -680 0 0 {name=MJ2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 4040 -560 0 0 {name=MJ2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4060 -710 0 0 {name=l140 sig_type=std_logic lab=flt_bank}
C {devices/lab_pin.sym} 4060 -530 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 4300 -410 0 0 {name=MS2 L=0.15 W=106 nf=12 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4420 -730 0 0 {name=CB2P model=cap_mim_m3_1 W=9.48 L=9.48 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4420 -90 2 1 {name=CB2N model=cap_mim_m3_1 W=9.48 L=9.48 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 4180 -670 0 0 {name=RB2P W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4180 -150 2 1 {name=RB2N W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4160 -670 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4160 -150 0 1 {name=l148 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 4120 -410 0 0 {name=l149 sig_type=std_logic lab=band2_b}
C {devices/lab_wire.sym} 4120 -620 0 0 {name=l150 sig_type=std_logic lab=band2_f}
C {devices/lab_wire.sym} 4380 -700 0 0 {name=l151 sig_type=std_logic lab=bank2p}
C {devices/lab_wire.sym} 4380 -120 0 0 {name=l152 sig_type=std_logic lab=bank2n}
C {sky130_fd_pr/pfet3_01v8.sym} 3200 -480 0 0 {name=MI3P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=flt_vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 3200 -340 0 0 {name=MI3N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 -510 0 0 {name=l155 sig_type=std_logic lab=flt_vdd}
C {devices/lab_pin.sym} 3220 -310 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 3340 -680 0 0 {name=MJ3P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 3340 -560 0 0 {name=MJ3N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3360 -710 0 0 {name=l159 sig_type=std_logic lab=flt_bank}
C {devices/lab_pin.sym} 3360 -530 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 3600 -410 0 0 {name=MS3 L=0.15 W=212 nf=24 mult=1 model=nfet_01v8 spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3720 -730 0 0 {name=CB3P model=cap_mim_m3_1 W=13.4 L=13.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3720 -90 2 1 {name=CB3N model=cap_mim_m3_1 W=13.4 L=13.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3480 -670 0 0 {name=RB3P W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3480 -150 2 1 {name=RB3N W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3460 -670 0 1 {name=l166 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3460 -150 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 3420 -410 0 0 {name=l168 sig_type=std_logic lab=band3_b}
C {devices/lab_wire.sym} 3420 -620 0 0 {name=l169 sig_type=std_logic lab=band3_f}
C {devices/lab_wire.sym} 3680 -700 0 0 {name=l170 sig_type=std_logic lab=bank3p}
C {devices/lab_wire.sym} 3680 -120 0 0 {name=l171 sig_type=std_logic lab=bank3n}
C {sky130_fd_pr/pfet3_01v8.sym} 6230 -1100 0 0 {name=MPT L=0.5 W=4800 nf=240 mult=1 model=pfet_01v8 spiceprefix=X body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6210 -1100 0 1 {name=l173 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 6140 -900 0 1 {name=MP1 L=0.35 W=150 nf=30 mult=1 model=pfet_01v8_lvt spiceprefix=X body=tail
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 6360 -900 0 0 {name=MP2 L=0.35 W=150 nf=30 mult=1 model=pfet_01v8_lvt spiceprefix=X body=tail
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 6140 100 0 1 {name=MN1 L=0.15 W=135 nf=18 mult=1 model=nfet_01v8_lvt spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 6360 100 0 0 {name=MN2 L=0.15 W=135 nf=18 mult=1 model=nfet_01v8_lvt spiceprefix=X body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_wire.sym} 6310 -980 0 0 {name=l178 sig_type=std_logic lab=tail}
C {devices/capa.sym} 6700 -730 0 0 {name=CWP m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 6700 -30 0 0 {name=CWN m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 6700 -700 0 0 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6700 0 0 0 {name=l182 sig_type=std_logic lab=vss}
N 20 -1300 200 -1300 {}
N 200 -1300 400 -1300 {}
N 400 -1300 600 -1300 {}
N 600 -1300 800 -1300 {}
N 800 -1300 2150 -1300 {}
N 2150 -1300 2270 -1300 {}
N 2270 -1300 6250 -1300 {}
N 6250 -1300 6600 -1300 {}
N 20 260 200 260 {}
N 200 260 400 260 {}
N 400 260 600 260 {}
N 600 260 800 260 {}
N 800 260 1000 260 {}
N 1000 260 1400 260 {}
N 1400 260 1800 260 {}
N 1800 260 2150 260 {}
N 2150 260 6120 260 {}
N 6120 260 6380 260 {}
N 6380 260 6600 260 {}
N 2500 -760 2800 -760 {}
N 2800 -760 3720 -760 {}
N 3720 -760 4420 -760 {}
N 4420 -760 5120 -760 {}
N 5120 -760 5820 -760 {}
N 5820 -760 6120 -760 {}
N 6120 -760 6340 -760 {}
N 6340 -760 6700 -760 {}
N 6700 -760 6900 -760 {}
N 2500 -60 2800 -60 {}
N 2800 -60 3720 -60 {}
N 3720 -60 4420 -60 {}
N 4420 -60 5120 -60 {}
N 5120 -60 5820 -60 {}
N 5820 -60 6160 -60 {}
N 6160 -60 6380 -60 {}
N 6380 -60 6700 -60 {}
N 6700 -60 6900 -60 {}
N 200 -1300 200 -1150 {}
N 160 -1120 160 -1060 {}
N 160 -1060 160 -1000 {}
N 40 -1060 160 -1060 {}
N 200 -1090 200 -1060 {}
N 200 -1060 200 -1030 {}
N 200 -1060 240 -1060 {}
N 40 -420 200 -420 {}
N 200 -420 200 -360 {}
N 200 -420 300 -420 {}
N 200 -300 200 -100 {}
N 200 -100 200 0 {}
N 200 0 200 30 {}
N 240 0 240 60 {}
N 200 0 240 0 {}
N 200 90 200 260 {}
N 400 -1300 400 -1150 {}
N 400 -1090 400 -1040 {}
N 400 -1040 400 -990 {}
N 400 -930 400 -800 {}
N 400 -800 400 -640 {}
N 400 -640 400 -450 {}
N 320 -1120 360 -1120 {}
N 320 -1120 320 -800 {}
N 320 -800 400 -800 {}
N 300 -420 360 -420 {}
N 400 -390 400 30 {}
N 240 60 300 60 {}
N 300 60 360 60 {}
N 400 90 400 260 {}
N 600 -1300 600 -1150 {}
N 540 -1120 560 -1120 {}
N 540 -1120 540 -1060 {}
N 540 -1060 600 -1060 {}
N 600 -1090 600 -1060 {}
N 600 -1060 600 -1030 {}
N 600 -970 600 -920 {}
N 600 -920 600 -450 {}
N 300 -480 300 -420 {}
N 300 -480 540 -480 {}
N 540 -480 540 -420 {}
N 540 -420 560 -420 {}
N 600 -390 600 30 {}
N 300 60 300 130 {}
N 300 130 540 130 {}
N 540 60 540 130 {}
N 540 60 560 60 {}
N 600 90 600 260 {}
N 800 -1300 800 -1150 {}
N 700 -1120 760 -1120 {}
N 700 -1120 700 -1060 {}
N 600 -1060 700 -1060 {}
N 800 -1090 800 -1010 {}
N 700 -980 760 -980 {}
N 700 -980 700 -920 {}
N 600 -920 700 -920 {}
N 800 -950 800 -940 {}
N 800 -940 800 -920 {}
N 800 -920 800 -890 {}
N 800 -830 800 -820 {}
N 800 -820 800 -800 {}
N 800 -800 800 -770 {}
N 800 -710 800 -680 {}
N 800 -680 800 -650 {}
N 800 -590 800 260 {}
N 780 -860 780 -740 {}
N 780 -740 780 -620 {}
N 780 -620 780 -560 {}
N 340 -680 700 -680 {}
N 700 -680 800 -680 {}
N 340 -960 340 -680 {}
N 340 -960 360 -960 {}
N 1000 -740 1000 -680 {}
N 1000 -620 1000 260 {}
N 800 -800 1000 -800 {}
N 1000 -800 1120 -800 {}
N 1120 -800 1220 -800 {}
N 1000 -740 1060 -740 {}
N 1060 -740 1120 -740 {}
N 1120 -740 1220 -740 {}
N 1400 -860 1400 -800 {}
N 1400 -740 1400 260 {}
N 800 -920 1400 -920 {}
N 1400 -920 1520 -920 {}
N 1520 -920 1620 -920 {}
N 1400 -860 1460 -860 {}
N 1460 -860 1520 -860 {}
N 1520 -860 1620 -860 {}
N 1800 -860 1800 -800 {}
N 1800 -740 1800 260 {}
N 1620 -920 1800 -920 {}
N 1800 -920 1920 -920 {}
N 1920 -920 2020 -920 {}
N 1800 -860 1860 -860 {}
N 1860 -860 1920 -860 {}
N 1920 -860 2020 -860 {}
N 2150 -1120 2150 -1060 {}
N 2150 -1000 2150 260 {}
N 2150 -1300 2150 -1180 {}
N 2270 -1300 2270 -1180 {}
N 2150 -1120 2210 -1120 {}
N 2210 -1120 2270 -1120 {}
N 2500 -700 2500 -680 {}
N 2500 -680 2500 -660 {}
N 2500 -660 2500 -610 {}
N 2500 -660 2580 -660 {}
N 2620 -690 2620 -630 {}
N 2620 -630 2660 -630 {}
N 2500 -160 2500 -140 {}
N 2500 -140 2500 -120 {}
N 2500 -210 2500 -160 {}
N 2500 -160 2580 -160 {}
N 2620 -190 2620 -130 {}
N 2620 -190 2660 -190 {}
N 2500 -550 2500 -410 {}
N 2500 -410 2500 -270 {}
N 2450 -410 2500 -410 {}
N 2800 -700 2800 -680 {}
N 2800 -680 2800 -660 {}
N 2800 -660 2800 -610 {}
N 2800 -660 2880 -660 {}
N 2920 -690 2920 -630 {}
N 2920 -630 2960 -630 {}
N 2800 -160 2800 -140 {}
N 2800 -140 2800 -120 {}
N 2800 -210 2800 -160 {}
N 2800 -160 2880 -160 {}
N 2920 -190 2920 -130 {}
N 2920 -190 2960 -190 {}
N 2800 -550 2800 -410 {}
N 2800 -410 2800 -270 {}
N 2750 -410 2800 -410 {}
N 2380 180 2440 180 {}
N 5280 -480 5280 -410 {}
N 5280 -410 5280 -340 {}
N 5220 -410 5280 -410 {}
N 5320 -450 5320 -410 {}
N 5320 -410 5320 -370 {}
N 5420 -680 5420 -560 {}
N 5420 -560 5420 -410 {}
N 5460 -650 5460 -620 {}
N 5460 -620 5460 -590 {}
N 5320 -410 5420 -410 {}
N 5420 -410 5520 -410 {}
N 5520 -410 5680 -410 {}
N 5580 -700 5720 -700 {}
N 5720 -700 5780 -700 {}
N 5780 -700 5820 -700 {}
N 5720 -700 5720 -440 {}
N 5580 -120 5720 -120 {}
N 5720 -120 5780 -120 {}
N 5780 -120 5820 -120 {}
N 5720 -380 5720 -120 {}
N 5580 -640 5580 -620 {}
N 5580 -620 5580 -180 {}
N 5460 -620 5520 -620 {}
N 5520 -620 5580 -620 {}
N 4580 -480 4580 -410 {}
N 4580 -410 4580 -340 {}
N 4520 -410 4580 -410 {}
N 4620 -450 4620 -410 {}
N 4620 -410 4620 -370 {}
N 4720 -680 4720 -560 {}
N 4720 -560 4720 -410 {}
N 4760 -650 4760 -620 {}
N 4760 -620 4760 -590 {}
N 4620 -410 4720 -410 {}
N 4720 -410 4820 -410 {}
N 4820 -410 4980 -410 {}
N 4880 -700 5020 -700 {}
N 5020 -700 5080 -700 {}
N 5080 -700 5120 -700 {}
N 5020 -700 5020 -440 {}
N 4880 -120 5020 -120 {}
N 5020 -120 5080 -120 {}
N 5080 -120 5120 -120 {}
N 5020 -380 5020 -120 {}
N 4880 -640 4880 -620 {}
N 4880 -620 4880 -180 {}
N 4760 -620 4820 -620 {}
N 4820 -620 4880 -620 {}
N 3880 -480 3880 -410 {}
N 3880 -410 3880 -340 {}
N 3820 -410 3880 -410 {}
N 3920 -450 3920 -410 {}
N 3920 -410 3920 -370 {}
N 4020 -680 4020 -560 {}
N 4020 -560 4020 -410 {}
N 4060 -650 4060 -620 {}
N 4060 -620 4060 -590 {}
N 3920 -410 4020 -410 {}
N 4020 -410 4120 -410 {}
N 4120 -410 4280 -410 {}
N 4180 -700 4320 -700 {}
N 4320 -700 4380 -700 {}
N 4380 -700 4420 -700 {}
N 4320 -700 4320 -440 {}
N 4180 -120 4320 -120 {}
N 4320 -120 4380 -120 {}
N 4380 -120 4420 -120 {}
N 4320 -380 4320 -120 {}
N 4180 -640 4180 -620 {}
N 4180 -620 4180 -180 {}
N 4060 -620 4120 -620 {}
N 4120 -620 4180 -620 {}
N 3180 -480 3180 -410 {}
N 3180 -410 3180 -340 {}
N 3120 -410 3180 -410 {}
N 3220 -450 3220 -410 {}
N 3220 -410 3220 -370 {}
N 3320 -680 3320 -560 {}
N 3320 -560 3320 -410 {}
N 3360 -650 3360 -620 {}
N 3360 -620 3360 -590 {}
N 3220 -410 3320 -410 {}
N 3320 -410 3420 -410 {}
N 3420 -410 3580 -410 {}
N 3480 -700 3620 -700 {}
N 3620 -700 3680 -700 {}
N 3680 -700 3720 -700 {}
N 3620 -700 3620 -440 {}
N 3480 -120 3620 -120 {}
N 3620 -120 3680 -120 {}
N 3680 -120 3720 -120 {}
N 3620 -380 3620 -120 {}
N 3480 -640 3480 -620 {}
N 3480 -620 3480 -180 {}
N 3360 -620 3420 -620 {}
N 3420 -620 3480 -620 {}
N 6250 -1300 6250 -1130 {}
N 6120 -980 6120 -930 {}
N 6120 -980 6250 -980 {}
N 6250 -980 6310 -980 {}
N 6310 -980 6380 -980 {}
N 6380 -980 6380 -930 {}
N 6250 -1070 6250 -980 {}
N 6120 -870 6120 -760 {}
N 6120 -760 6120 70 {}
N 6380 -870 6380 -60 {}
N 6380 -60 6380 70 {}
N 6160 -900 6160 -60 {}
N 6160 -60 6160 100 {}
N 6340 -900 6340 -760 {}
N 6340 -760 6340 100 {}
N 6120 130 6120 260 {}
N 6380 130 6380 260 {}
T {inverts pchg for the pfet precharge switches} 215 -1010 0 0 0.16 0.16 {}
T {sets the cascode gates 0.3 V above the diode} 215 -330 0 0 0.16 0.16 {}
T {input diode, ib from the bias cell} 90 120 0 0 0.16 0.16 {}
T {tail reference, 1/24 of MPT} 425 -1160 0 0 0.16 0.16 {}
T {holds the MPD drain near the tail drain} 425 -995 0 0 0.16 0.16 {}
T {cascode, keeps MNM Vds fixed} 425 -455 0 0 0.16 0.16 {}
T {5x the diode, 100 uA, short L for a fast start} 425 25 0 0 0.16 0.16 {}
T {generator reference} 625 -1160 0 0 0.16 0.16 {}
T {gate drop that sets MPG Vds} 625 -1030 0 0 0.16 0.16 {}
T {cascode} 625 -455 0 0 0.16 0.16 {}
T {10x the diode} 625 25 0 0 0.16 0.16 {}
T {generator, 5x MPD2, cascoded by MPGC} 825 -1160 0 0 0.16 0.16 {}
T {ladder: vb_raw, va_raw and vcas in proportion to ib} 825 -1010 0 0 0.16 0.16 {}
T {flt_va, 100 kHz, 10 pF against the gates' charge} 1045 -1030 0 0 0.16 0.16 {}
T {precharge switches, on while pchg is high, 20 um
so each node follows the rising ladder within a few ns} 1045 -1000 0 0 0.16 0.16 {}
T {flt_vb, 100 kHz, 10 pF against the gates' charge} 1445 -1030 0 0 0.16 0.16 {}
T {flt_bank, 100 kHz, 7 pF so that a bank bit
charging its nodes moves it by 50 mV or less} 1845 -1030 0 0 0.16 0.16 {}
T {flt_vdd, supply of the switch drivers} 2195 -1250 0 0 0.16 0.16 {}
T {couples section 0 to the tank, small for a sharp C-V} 2515 -735 0 0 0.16 0.16 {}
T {section 0, gate near 0.65 V covers the low window} 2635 -665 0 0 0.16 0.16 {}
T {gate bias from flt_va} 2515 -560 0 0 0.16 0.16 {}
T {matches CC0P} 2515 -80 0 0 0.16 0.16 {}
T {matches MV0P} 2635 -165 0 0 0.16 0.16 {}
T {matches RG0P} 2515 -245 0 0 0.16 0.16 {}
T {couples section 1, large for a wide C-V} 2815 -735 0 0 0.16 0.16 {}
T {section 1, gate near 1.25 V covers the high window} 2935 -665 0 0 0.16 0.16 {}
T {gate bias from flt_vb} 2815 -560 0 0 0.16 0.16 {}
T {matches CC1P} 2815 -80 0 0 0.16 0.16 {}
T {matches MV1P} 2935 -165 0 0 0.16 0.16 {}
T {matches RG1P} 2815 -245 0 0 0.16 0.16 {}
T {varactor wells on vtune (body), source and drain on vss} 2360 230 0 0 0.16 0.16 {}
T {bit 0, 1x the unit} 5835 -735 0 0 0.16 0.16 {}
T {matches CB0P} 5835 -80 0 0 0.16 0.16 {}
T {switch, Q 30 at 4.3 GHz} 5725 -365 0 0 0.16 0.16 {}
T {gate drive from flt_vdd} 5325 -280 0 0 0.16 0.16 {}
T {off level from flt_bank} 5465 -730 0 0 0.16 0.16 {}
T {holds the switch nodes} 5595 -660 0 0 0.16 0.16 {}
T {matches RB0P} 5595 -145 0 0 0.16 0.16 {}
T {bit 1, 2x the unit} 5135 -735 0 0 0.16 0.16 {}
T {matches CB1P} 5135 -80 0 0 0.16 0.16 {}
T {switch, Q 30 at 4.3 GHz} 5025 -365 0 0 0.16 0.16 {}
T {gate drive from flt_vdd} 4625 -280 0 0 0.16 0.16 {}
T {off level from flt_bank} 4765 -730 0 0 0.16 0.16 {}
T {holds the switch nodes} 4895 -660 0 0 0.16 0.16 {}
T {matches RB1P} 4895 -145 0 0 0.16 0.16 {}
T {bit 2, 4x the unit} 4435 -735 0 0 0.16 0.16 {}
T {matches CB2P} 4435 -80 0 0 0.16 0.16 {}
T {switch, Q 30 at 4.3 GHz} 4325 -365 0 0 0.16 0.16 {}
T {gate drive from flt_vdd} 3925 -280 0 0 0.16 0.16 {}
T {off level from flt_bank} 4065 -730 0 0 0.16 0.16 {}
T {holds the switch nodes} 4195 -660 0 0 0.16 0.16 {}
T {matches RB2P} 4195 -145 0 0 0.16 0.16 {}
T {bit 3, 8x the unit} 3735 -735 0 0 0.16 0.16 {}
T {matches CB3P} 3735 -80 0 0 0.16 0.16 {}
T {switch, Q 30 at 4.3 GHz} 3625 -365 0 0 0.16 0.16 {}
T {gate drive from flt_vdd} 3225 -280 0 0 0.16 0.16 {}
T {off level from flt_bank} 3365 -730 0 0 0.16 0.16 {}
T {holds the switch nodes} 3495 -660 0 0 0.16 0.16 {}
T {matches RB3P} 3495 -145 0 0 0.16 0.16 {}
T {tail, wide so it stays saturated at ss, 1.71 V, -40 C} 6265 -1150 0 0 0.16 0.16 {}
T {lvt, Lmin of the bin, body on tail} 6145 -835 0 0 0.16 0.16 {}
T {matches MP1} 6385 -835 0 0 0.16 0.16 {}
T {lvt, gm for start-up at ss_hot} 6145 165 0 0 0.16 0.16 {}
T {matches MN1} 6385 165 0 0 0.16 0.16 {}
T {wire load estimate} 6715 -675 0 0 0.16 0.16 {}
T {wire load estimate} 6715 25 0 0 0.16 0.16 {}
