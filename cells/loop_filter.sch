v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vcp}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vtune}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1 L=18.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=vcp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=zero}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {R1 6.49 k at tt} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=33 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l4 lab=zero}
C {devices/lab_pin.sym} 300 30 0 1 {name=l5 lab=vss}
T {C1 60.5 pF at tt, 33 plates of 30 x 30 um} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l6 lab=vcp}
C {devices/lab_pin.sym} 600 30 0 1 {name=l7 lab=vss}
T {C2 0.50 pF at tt} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R3 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l8 lab=vcp}
C {devices/lab_pin.sym} 900 30 0 1 {name=l9 lab=vtune}
C {devices/lab_pin.sym} 880 0 0 0 {name=l10 lab=vss}
T {R3 1.00 k at tt} 940 40 0 0 0.2 0.2 {}
T {no C3 of its own: the VCO varactors put 0.65 to 1.07 pF on vtune, the whole C3} 1200 0 0 0 0.2 0.2 {}
