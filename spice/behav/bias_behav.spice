* Bias, ideal sources

.subckt bias_behav vdd vss pd ib_vco ib_mil ib_cml ib_c2c ib_cp ib_ob pchg
bvco vdd ib_vco i = (v(pd) > 0.9 ? 0 : 20u)
bmil vdd ib_mil i = (v(pd) > 0.9 ? 0 : 20u)
bcml vdd ib_cml i = (v(pd) > 0.9 ? 0 : 20u)
bc2c vdd ib_c2c i = (v(pd) > 0.9 ? 0 : 20u)
bcp vdd ib_cp i = (v(pd) > 0.9 ? 0 : 20u)
bob vdd ib_ob i = (v(pd) > 0.9 ? 0 : 20u)
bpchg pchg vss v = (v(pd) > 0.9 ? v(vdd, vss) : 0)
.ends bias_behav
