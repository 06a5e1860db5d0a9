* Output buffer, behavioural

.subckt outbuf_behav vdd vss inp inn outp outn ib
boutp outp vss v = 1.8 - 0.2 - 0.2 * tanh(4 * v(inp, inn))
boutn outn vss v = 1.8 - 0.2 + 0.2 * tanh(4 * v(inp, inn))
rib ib vss 30k
.ends outbuf_behav
