* Charge pump, behavioural

* up sources and dn sinks 380 uA while en is high; preset pulls vcp to mid-rail.
.subckt cp_behav vdd vss up upb dn dnb vcp ib en preset icp=380u
bpump vss vcp i = icp * (v(en) > 0.9 ? 1 : 0) * ((v(up) > 0.9 ? 1 : 0) - (v(dn) > 0.9 ? 1 : 0))
bhold vcp vss i = (v(preset) > 0.9 ? 1 : 0) * (v(vcp) - 0.5 * v(vdd)) / 1k
rib ib vss 30k
.ends cp_behav
