* Miller divide-by-2, behavioural

.subckt miller_core_behav vdd vss lop lon outp outn trim2 trim1 trim0 ib pchg
bdiff diff vss v = 0.9 + v(lop, lon)
aclk [diff] [clk] bh_adc
aone [vdd] [one] bh_adc
atff one clk NULL NULL q qb bh_tff
adac [q qb] [qa qba] bh_dac
boutp outp vss v = 1.8 - 0.4 + 0.4 * v(qa) / 1.8
boutn outn vss v = 1.8 - 0.4 + 0.4 * v(qba) / 1.8
rib ib vss 30k
.ends miller_core_behav
