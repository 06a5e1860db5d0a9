* Divide-by-8, behavioural

.subckt tspc_div8_behav vdd vss clk out
ain [clk] [c0] bh_adc
aone [vdd] [one] bh_adc
ad1 one c0 NULL NULL q1 q1b bh_tff
ad2 one q1b NULL NULL q2 q2b bh_tff
ad3 one q2b NULL NULL q3 q3b bh_tff
aout [q3] [out] bh_dac
.ends tspc_div8_behav
