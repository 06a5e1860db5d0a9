* Divide-by-4, behavioural

.subckt tspc_div4_behav vdd vss clk out
ain [clk] [c0] bh_adc
aone [vdd] [one] bh_adc
ad1 one c0 NULL NULL q1 q1b bh_tff
ad2 one q1b NULL NULL q2 q2b bh_tff
aout [q2] [out] bh_dac
.ends tspc_div4_behav
