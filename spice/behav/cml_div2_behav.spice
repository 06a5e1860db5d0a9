* CML divide-by-2, behavioural

.subckt cml_div2_behav vdd vss ckp ckn outp outn ib
bdiff diff vss v = 0.9 + v(ckp, ckn)
aclk [diff] [clk] bh_adc
aone [vdd] [one] bh_adc
atff one clk NULL NULL q qb bh_tff
adac [q qb] [qa qba] bh_dac
boutp outp vss v = 1.5 + 0.3 * (v(qa) / 1.8 - 0.5)
boutn outn vss v = 1.5 + 0.3 * (v(qba) / 1.8 - 0.5)
rib ib vss 30k
.ends cml_div2_behav
