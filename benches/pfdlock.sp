WISKA PFD and charge pump: mismatch, net charge in lock, wide_pulse

* static pump, one instance up only and one dn only
xup vdd vss vdd vss vss vdd vcp_up ib_up vdd vss cp
xdn vdd vss vss vdd vdd vss vcp_dn ib_dn vdd vss cp
* vcp_dn follows vcp_up through a 0 V source, so one sweep sets both
vcpup vcp_up 0 0.9
vcpdn vcp_dn vcp_up 0
xbup vdd vss vss bup_vco bup_mil bup_cml bup_c2c ib_up bup_ob bup_pchg bias
xbdn vdd vss vss bdn_vco bdn_mil bdn_cml bdn_c2c ib_dn bdn_ob bdn_pchg bias

* pfd into pump on their own supply, vcp held at mid-rail, fb late by skew
.param period=6.6667n skew=0
xpfd vddl vss ref fb up upb dn dnb wide_pulse pfd
xcp vddl vss up upb dn dnb vcp ib vddl vss cp
xbias vddl vss vss b_vco b_mil b_cml b_c2c ib b_ob b_pchg bias
vcp vcp 0 0.9
cwide wide_pulse 0 10f

* clocks through 200 ohm with 50 ps edges
vrefs refs 0 pulse(0 {vdd} 2n 50p 50p {period/2-50p} {period})
vfbs fbs 0 pulse(0 {vdd} {2n+skew} 50p 50p {period/2-50p} {period})
rref refs ref 200
rfb fbs fb 200

* supply
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vss vss 0 0

.options method=trap

.control
* up and dn currents over the control window
op
let supply = v(vdd)
let icp_op = (i(vcpup) - 2 * i(vcpdn)) / 2
set icp_mid = "$&icp_op"
let icp_mid_ua = icp_op * 1e6
echo icp_mid_ua = $&icp_mid_ua
let vlow = 0.4
let vhigh = supply - 0.4
dc vcpup $&vlow $&vhigh 0.05
let vstart = v(vcp_up)[0]
let nside = length(v(vcp_up))
let index = 0
let worst = 0
let ilow = 1
let mm_low = 1000
let mm_high = 1000
while index < nside
  let iup = i(vcpup)[index] - i(vcpdn)[index]
  let idn = -i(vcpdn)[index]
  let mm = abs(iup - idn) / ((iup + idn) / 2) * 100
  if mm > worst
    let worst = mm
  end
  let vnow = vstart + index * 0.05
  if abs(vnow - 0.6) < 0.01
    let mm_low = (iup - idn) / ((iup + idn) / 2) * 100
  end
  if abs(vnow - 1.2) < 0.01
    let mm_high = (iup - idn) / ((iup + idn) / 2) * 100
  end
  if iup < ilow
    let ilow = iup
  end
  if idn < ilow
    let ilow = idn
  end
  let index = index + 1
end
echo pump_mismatch_pct = $&worst
echo mismatch_low_end_pct = $&mm_low
echo mismatch_high_end_pct = $&mm_high
let icp_min_ua = ilow * 1e6
echo icp_min_ua = $&icp_min_ua

* net charge with both outputs pulsing in lock
tran 2p 28n
meas tran qnet integ i(vcp) from=14.667n to=28n
let offset_ps = qnet / 2 / $icp_mid * 1e12
echo lock_offset_ps = $&offset_ps
meas tran idd avg i(vddl) from=14.667n to=28n
let pump_pfd_mw = -idd * v(vddl)[0] * 1e3
echo pump_pfd_mw = $&pump_pfd_mw
meas tran up_width trig v(up) val=0.9 rise=1 td=22n targ v(up) val=0.9 fall=1 td=22n
meas tran dn_width trig v(dn) val=0.9 rise=1 td=22n targ v(dn) val=0.9 fall=1 td=22n
let min_pulse_ps = up_width * 1e12
echo up_width_ps = $&min_pulse_ps
let min_pulse_ps = dn_width * 1e12
echo dn_width_ps = $&min_pulse_ps
let reset_width_ps = up_width * 1e12
if dn_width > up_width
  let reset_width_ps = dn_width * 1e12
end
echo reset_width_ps = $&reset_width_ps
meas tran wide_in_lock find v(wide_pulse) at=27.5n
echo wide_in_lock_v = $&wide_in_lock

* wide_pulse with fb 300 ps late and 300 ps early
alterparam skew=300p
reset
tran 2p 28n
meas tran wide_late find v(wide_pulse) at=27.5n
echo wide_late_v = $&wide_late
alterparam skew=-300p
reset
tran 2p 28n
meas tran wide_early find v(wide_pulse) at=27.5n
echo wide_early_v = $&wide_early

* charge per cycle against phase error near lock
alterparam skew=20p
reset
tran 2p 28n
meas tran qlate integ i(vcp) from=14.667n to=28n
set q_late = "$&qlate"
alterparam skew=-20p
reset
tran 2p 28n
meas tran qearly integ i(vcp) from=14.667n to=28n
let gain_ua = ($q_late - qearly) / 2 / 40e-12 * 1e6
echo pump_gain_ua = $&gain_ua
let gain_ratio = ($q_late - qearly) / 2 / 40e-12 / $icp_mid
echo pump_gain_ratio = $&gain_ratio
shell echo ngspice_cpu_ticks `cut -d" " -f14-15 /proc/$$/stat` `getconf CLK_TCK`
.endc

.end
