WISKA output buffer swing into 100 fF per side

* device under test
xdut vdd vss inp inn outp outn ib outbuf

* supply, and the bias cell with pd low from the start
vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss vss b_vco b_mil b_cml b_c2c b_cp ib b_pchg bias
xlvco b_vco b_vco vss vss sky130_fd_pr__nfet_01v8 W=4 L=1
xlmil b_mil b_mil vss vss sky130_fd_pr__nfet_01v8 W=4 L=1
xlcml b_cml b_cml vss vss sky130_fd_pr__nfet_01v8 W=4 L=1
xlc2c b_c2c b_c2c vss vss sky130_fd_pr__nfet_01v8 W=4 L=1
xlcp b_cp b_cp vss vss sky130_fd_pr__nfet_01v8 W=4 L=1

* tank stand-in: 4.9 GHz, 1 V differential peak at 0.9 V, 150 ohm per side
vsp sp 0 sin(0.9 0.5 4.9g 0 0 0)
vsn sn 0 sin(0.9 0.5 4.9g 0 0 180)
rsp sp inp 150
rsn sn inn 150

* load
clp outp 0 100f
cln outn 0 100f

.options method=trap
.tran 4p 3n

.control
run

* smaller side, ten cycles after start-up
meas tran swing_p pp v(outp) from=1n to=3n
meas tran swing_n pp v(outn) from=1n to=3n
if swing_p lt swing_n
  let swing = 1000 * swing_p
else
  let swing = 1000 * swing_n
end
echo "swing_mv = $&swing"

* CPU time of this run
shell echo ngspice_cpu_ticks `cut -d" " -f14-15 /proc/$$/stat` `getconf CLK_TCK`
.endc
.end
