* Loop filter, ideal parts

.subckt loop_filter_behav vcp vtune vss
r1 vcp zero 6.5k
c1 zero vss 60p
c2 vcp vss 0.5p
r3 vcp vtune 1k
c3 vtune vss 0.5p
.ends loop_filter_behav
