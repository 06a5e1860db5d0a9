Bias design failures
====================

Core resistor too long
----------------------

The first core resistor (res_high_po, 1 um by 22 um, about 7.5 k) gave 12.6 uA in each output at
tt instead of 20 uA. The current of a beta multiplier goes as the inverse square of its
resistor, so the length was cut to 17 um (about 5.8 k), which gives 19.8 uA.
