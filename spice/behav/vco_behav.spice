* VCO, behavioural

* Frequency follows the band code and vtune: 1.5 % a band, +250 MHz/V about mid-rail.
* The phase integrates on cph in cycles, held at zero through the operating point.
.subckt vco_behav vdd vss vtune band3 band2 band1 band0 outp outn ib pchg f_band0=4.30e9 step=0.0147 kvco=250e6
bcode code vss v = (v(band3) > 0.9 ? 8 : 0) + (v(band2) > 0.9 ? 4 : 0) + (v(band1) > 0.9 ? 2 : 0) + (v(band0) > 0.9 ? 1 : 0)
bfreq freq vss v = f_band0 * pwr(1 + step, v(code)) + kvco * (v(vtune) - 0.9)
bphase vss phase i = (time > 0 ? v(freq) * 1e-9 : 0)
cphase phase vss 1e-9
rphase phase vss 1e15
bampl ampl vss v = 0.5 * min(max(v(vdd, vss) / 1.8, 0), 1)
boutp outp vss v = 0.9 + v(ampl) * sin(2 * pi * v(phase))
boutn outn vss v = 0.9 - v(ampl) * sin(2 * pi * v(phase))
* varactor share of C3
cvar vtune vss 0.5p
rib ib vss 30k
.ends vco_behav
