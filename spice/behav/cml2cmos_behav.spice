* CML-to-CMOS converter, behavioural

.subckt cml2cmos_behav vdd vss inp inn out ib
bdiff diff vss v = 0.9 + v(inp, inn)
ain [diff] [d] bh_adc
aout [d] [out] bh_dac
rib ib vss 30k
.ends cml2cmos_behav
