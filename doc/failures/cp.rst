Charge pump design failures
===========================

Replica amplifier input range
-----------------------------

A single differential pair cannot follow vcp over the control window of 0.40 V to vdd - 0.40 V. With
pfet_01v8 near 1 V of threshold, a pfet_01v8 pair stops at a common mode of about 0.4 V, and an
nfet_01v8 pair over a pfet_01v8 mirror needs about 0.85 V and loses its load headroom above about
1.05 V. The amplifier was changed to an nfet_01v8_lvt pair with pfet_01v8_lvt loads in parallel with
a pfet_01v8_lvt pair with nfet loads, both driving the dump node. The dump node then follows vcp
within 25 mV at 0.4 V and 45 mV at 1.3 V at tt.

Loop filter C3 counted twice
----------------------------

The first filter carried 0.5 pF of MIM on vtune, on the assumption that the varactors add about
0.5 pF. The vco bench then measured 0.65 to 1.07 pF on vtune while oscillating, so the total would
have reached 1.6 pF against the 1.0 pF that the phase margin allows (design review DR-3). The MIM
part of C3 was removed, and the varactors alone now form C3.
