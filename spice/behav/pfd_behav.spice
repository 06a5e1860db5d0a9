* Tristate PFD with lock sampling, behavioural

.subckt pfd_behav vdd vss ref fb up upb dn dnb wide_pulse
ain [ref fb vdd] [r f one] bh_adc
aup one r NULL rst q_up q_upb bh_dff
adn one f NULL rst q_dn q_dnb bh_dff
* reset after 150 ps with both high
arst [q_up q_dn] rst rst_and
.model rst_and d_and(rise_delay=150p fall_delay=20p)
* ref 300 ps late samples up, ref samples dn 150 ps late
aref_late r r_late late300
.model late300 d_buffer(rise_delay=300p fall_delay=300p)
adn_late q_dn dn_late late150
.model late150 d_buffer(rise_delay=150p fall_delay=150p)
awup q_up r_late NULL NULL w_up w_upb bh_dff
awdn dn_late r NULL NULL w_dn w_dnb bh_dff
awide [w_up w_dn] wide wide_or
.model wide_or d_or(rise_delay=1p fall_delay=1p)
aout [q_up q_upb q_dn q_dnb wide] [up upb dn dnb wide_pulse] bh_dac
.ends pfd_behav
