WISKA feedback converter and dividers

.param fin=1.2g fref=150meg

* devices under test
xc2c vdd vss inp inn clk ib cml2cmos
xdiv8 vdd vss clk fb tspc_div8
xcnt vdd vss fb clk_cnt tspc_div4
xlogic vdd vss ref_in clk_logic tspc_div4

* supply ramp and bias
* Ramp the supply: the TSPC stages have no reset and start from whatever it leaves.
vdd vdd 0 pwl(0 0 2n {vdd})
vss vss 0 0
xbias vdd vss vss b_vco b_mil b_cml ib b_cp b_ob b_pchg bias
xlvco b_vco b_vco vss vss sky130_fd_pr__nfet_01v8 W=4 L=1
xlmil b_mil b_mil vss vss sky130_fd_pr__nfet_01v8 W=4 L=1
xlcml b_cml b_cml vss vss sky130_fd_pr__nfet_01v8 W=4 L=1
xlcp b_cp b_cp vss vss sky130_fd_pr__nfet_01v8 W=4 L=1
xlob b_ob b_ob vss vss sky130_fd_pr__nfet_01v8 W=4 L=1

* CML divider stand-in: 350 mV peak-to-peak per side at 1.5 V, 500 ohm per side
vsp sp 0 sin(1.5 0.175 {fin} 0 0 0)
vsn sn 0 sin(1.5 0.175 {fin} 0 0 180)
rsp sp inp 500
rsn sn inn 500

* reference: 100 ps edges through 200 ohm
vref rs 0 pulse(0 {vdd} 1n 100p 100p {0.5/fref-100p} {1/fref})
rref rs ref_in 200

* pfd fb input and wire on the feedback clock
cfb fb 0 10f
xloadn vss fb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xloadp vdd fb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15

.options method=trap
.tran {0.02/fin} 160n

.control
run
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]

* one whole cycle of each clock after the ripple chain has settled
meas tran clk_rise when v(clk)=$&half rise=1 td=60n
meas tran clk_fall when v(clk)=$&half fall=1 td=$&clk_rise
meas tran clk_next when v(clk)=$&half rise=1 td=$&clk_fall
meas tran fb_rise when v(fb)=$&half rise=1 td=60n
meas tran fb_fall when v(fb)=$&half fall=1 td=$&fb_rise
meas tran fb_next when v(fb)=$&half rise=1 td=$&fb_fall
meas tran cnt_rise when v(clk_cnt)=$&half rise=1 td=60n
meas tran cnt_fall when v(clk_cnt)=$&half fall=1 td=$&cnt_rise
meas tran cnt_next when v(clk_cnt)=$&half rise=1 td=$&cnt_fall
meas tran ref_rise when v(ref_in)=$&half rise=1 td=60n
meas tran ref_next when v(ref_in)=$&half rise=2 td=60n
meas tran logic_rise when v(clk_logic)=$&half rise=1 td=60n
meas tran logic_fall when v(clk_logic)=$&half fall=1 td=$&logic_rise
meas tran logic_next when v(clk_logic)=$&half rise=1 td=$&logic_fall
meas tran supply avg i(vdd) from=60n to=160n

* ratios and duty cycles
let clk_period = clk_next - clk_rise
let fb_period = fb_next - fb_rise
let cnt_period = cnt_next - cnt_rise
let logic_period = logic_next - logic_rise
let ref_period = ref_next - ref_rise
let clk_duty = 100 * (clk_fall - clk_rise) / clk_period
let fb_ratio = fb_period / clk_period
let fb_duty = 100 * (fb_fall - fb_rise) / fb_period
let cnt_ratio = cnt_period / fb_period
let cnt_duty = 100 * (cnt_fall - cnt_rise) / cnt_period
let logic_ratio = logic_period / ref_period
let logic_duty = 100 * (logic_fall - logic_rise) / logic_period
let supply_ua = -1e6 * supply
echo "dividers.clk_duty_pct = $&clk_duty"
echo "dividers.fb_ratio = $&fb_ratio"
echo "dividers.fb_duty_pct = $&fb_duty"
echo "dividers.cnt_ratio = $&cnt_ratio"
echo "dividers.cnt_duty_pct = $&cnt_duty"
echo "dividers.logic_ratio = $&logic_ratio"
echo "dividers.logic_duty_pct = $&logic_duty"
echo "dividers.supply_ua = $&supply_ua"
.endc
.end
