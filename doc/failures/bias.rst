Bias design failures
====================

Core resistor too long
----------------------

The first core resistor (res_high_po, 1 um by 22 um, about 7.5 k) gave 12.6 uA in each output at
tt instead of 20 uA. The current of a beta multiplier goes as the inverse square of its
resistor, so the length was cut to 17 um (about 5.8 k), which gives 19.8 uA.

One core for every output
-------------------------

The plan asks for constant-gm currents for the Miller core and the CML stages and V/R currents
for the pump, the VCO tail and the output buffer, so that the pump current times R1 tracks the
filter's own resistor. The first cut draws all six outputs from the one beta-multiplier core. Its
current goes as 1/(mu R^2) rather than V/R, so Icp x R1 moves with the resistor corner. This
departs from the plan until a V/R branch is added, and the model will have to carry the loop gain
that it gives at each corner.
