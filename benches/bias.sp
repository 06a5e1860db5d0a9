WISKA bias start-up and output currents

* load each output with a diode-connected nfet
xdut vdd vss pd ib_vco ib_mil ib_cml ib_c2c ib_cp ib_ob pchg bias
vsvco ib_vco dvco 0
vsmil ib_mil dmil 0
vscml ib_cml dcml 0
vsc2c ib_c2c dc2c 0
vscp ib_cp dcp 0
vsob ib_ob dob 0
xlvco dvco dvco vss vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2
xlmil dmil dmil vss vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2
xlcml dcml dcml vss vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2
xlc2c dc2c dc2c vss vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2
xlob dob dob vss vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2

* load pchg with the precharge switches of the oscillator and the Miller core
cpchg pchg vss 60f

* load ib_cp with the pump's own input diode
xlcp dcp dcp vss vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1

* hold a copy of the filter's R1 at 1 V
vr1 r1 0 1
xr1 r1 0 0 sky130_fd_pr__res_high_po W=1 L=18.8

* ramp the supply in 100 ns with pd high, release pd at 300 ns and raise it again at 1.5 us
vdd vdd 0 pwl(0 0 100n {vdd})
vss vss 0 0
vpd pd 0 pwl(0 0 100n {vdd} 300n {vdd} 300.1n 0 1.5u 0 1.51u {vdd})

.options method=trap
.tran 1n 2u

.control
run

* read the constant-gm outputs at 1.4 us
meas tran i_mil find i(vsmil) at=1.4u
meas tran i_cml find i(vscml) at=1.4u
meas tran i_c2c find i(vsc2c) at=1.4u
let ib_gm_min_ua = min(i_mil, min(i_cml, i_c2c)) * 1e6
let ib_gm_max_ua = max(i_mil, max(i_cml, i_c2c)) * 1e6
echo ib_gm_min_ua = $&ib_gm_min_ua
echo ib_gm_max_ua = $&ib_gm_max_ua

* read the V/R outputs of the oscillator tail and the output buffer
meas tran i_vco find i(vsvco) at=1.4u
meas tran i_ob find i(vsob) at=1.4u
let ib_vco_ua = i_vco * 1e6
let ib_ob_ua = i_ob * 1e6
echo ib_vco_ua = $&ib_vco_ua
echo ib_ob_ua = $&ib_ob_ua

* time ib_vco to within 2 % of its final value after pd falls
let target_vco = 0.98 * i_vco
meas tran vco_start_s when i(vsvco)=$&target_vco rise=1 from=300n
let ib_vco_start_ns = vco_start_s * 1e9 - 300
echo ib_vco_start_ns = $&ib_vco_start_ns

* read ib_cp and its product with R1
meas tran i_cp find i(vscp) at=1.4u
meas tran i_r1 find i(vr1) at=1.4u
let ib_cp_ua = i_cp * 1e6
echo ib_cp_ua = $&ib_cp_ua
let ib_cp_r1_mv = i_cp / (-i_r1) * 1e3
echo ib_cp_r1_mv = $&ib_cp_r1_mv

* time ib_cp to within 2 % of its final value after pd falls
let target = 0.98 * i_cp
meas tran startup_s when i(vscp)=$&target rise=1 from=300n
let startup_ns = startup_s * 1e9 - 300
echo startup_ns = $&startup_ns

* time pchg from the fall of pd to its own fall
meas tran pchg_on find v(pchg) at=250n
meas tran pchg_fall_s when v(pchg)='vdd/2' fall=1 from=300n
let pchg_high_v = pchg_on
echo pchg_high_v = $&pchg_high_v
let pchg_ns = pchg_fall_s * 1e9 - 300
echo pchg_ns = $&pchg_ns
meas tran pchg_low find v(pchg) at=1.4u
let pchg_low_v = pchg_low
echo pchg_low_v = $&pchg_low_v
meas tran pchg_back_s when v(pchg)='vdd/2' rise=1 from=1.5u
let pchg_back_ns = (pchg_back_s - 1.5e-6) * 1e9
echo pchg_back_ns = $&pchg_back_ns

* measure power with pd low and high
meas tran idd_on avg i(vdd) from=1.3u to=1.4u
meas tran idd_off avg i(vdd) from=1.9u to=2u
meas tran supply find v(vdd) at=1.4u
let bias_mw = -idd_on * supply * 1e3
echo bias_mw = $&bias_mw
let bias_off_na = -idd_off * 1e9
echo bias_off_na = $&bias_off_na
meas tran i_off find i(vscp) at=1.95u
let ib_off_na = i_off * 1e9
echo ib_off_na = $&ib_off_na

* report the CPU time of this run
shell echo ngspice_cpu_ticks `cut -d" " -f14-15 /proc/$$/stat` `getconf CLK_TCK`
.endc

.end
