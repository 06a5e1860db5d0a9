v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {devices/iopin.sym} -440 -200 0 1 {name=p0 lab=vcp}
C {devices/iopin.sym} 660 -100 0 0 {name=p1 lab=vtune}
C {devices/iopin.sym} -440 100 0 1 {name=p2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 -110 0 0 {name=R1 W=1 L=18.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 10 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=33 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 -110 0 0 {name=C2 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 240 -170 0 0 {name=R3 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
N -200 -140 -200 -200 {}
N -200 -80 -200 -40 {}
N -200 -40 -200 -20 {}
N -200 40 -200 100 {}
N -220 -110 -320 -110 {}
N -320 -110 -320 100 {}
N 20 -140 20 -200 {}
N 20 -80 20 100 {}
N 240 -140 240 -100 {}
N 240 -100 660 -100 {}
N 220 -170 200 -170 {}
N 200 -170 200 100 {}
N -440 -200 -200 -200 {}
N -200 -200 20 -200 {}
N 20 -200 240 -200 {}
N -440 100 -320 100 {}
N -320 100 -200 100 {}
N -200 100 20 100 {}
N 20 100 200 100 {}
C {devices/lab_wire.sym} -200 -40 0 0 {name=l1 lab=zero}
T {R1 6.49 k at tt} -185 -75 0 0 0.2 0.2 {}
T {C1 60.5 pF at tt, 33 plates of 30 x 30 um} -185 45 0 0 0.2 0.2 {}
T {C2 0.50 pF at tt} 35 -75 0 0 0.2 0.2 {}
T {R3 1.00 k at tt} 255 -135 0 0 0.2 0.2 {}
T {no C3 of its own: the VCO varactors put 0.65 to 1.07 pF on vtune, the whole C3} 255 -85 0 0 0.2 0.2 {}
