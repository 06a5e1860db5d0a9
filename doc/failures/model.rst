Model design failures
=====================

Short oscillator points read high
---------------------------------

The first mid-rail points ran the oscillator for 8 ns at a fixed vtune and counted the last 3 ns,
as the loop bench's band pick does. Band 8 then read 4.8025 GHz at tt, and the same deck run to
40 ns settled near 4.789 GHz. The frequency falls by about 0.3 % over the first 30 ns, which fits
the varactor gates (AC-coupled and biased through res_high_po) settling with the tank's swing.

The bench now runs each point for 14 ns and counts the last 6 ns, which reads within about 0.2 %
of the settled value at a third of the cost of a 40 ns run. The rail sweeps start from a 12 ns
hold and ramp slowly, so they lag the settled curve by less than 30 mV of vtune.

Bandwidth over the whole control window
---------------------------------------

The first fit took every vtune of the control window at which a band meets the output range. At tt
band 9 meets 4.7008 GHz at vtune 0.40 V, where Kvco is only 98 MHz/V (37 % of its mid-rail value,
on the flat tail of the varactor's C-V), and the unity-gain frequency there is 1.16 MHz. The
greatest bandwidth in the window is 3.54 MHz at 300 MHz/V. Kvco varies by 3.1 to 1 over the
window, more than the 2.25 to 1 that the specification's 2.0 to 4.5 MHz leaves, so no pump current
fits the whole window.

After a calibration the loop never settles that low. A second fit took the architecture's landing
rule (within 1.6 % of a band's mid-rail frequency), which gave 2.26 to 3.48 MHz at tt but 0.75 MHz
at ff_cold, on band 5 at 0.50 V. The cold starts showed that the search never leaves band 5 there,
because at ff_cold the target ends between about 1.3 % below and 0.9 % above the band's mid-rail
frequency, inside the rule's 1.6 %. The rows are now judged where the cold starts of the
lock-time sweep settle, and the whole-window figures are printed beside them.

Bandwidth at ff_cold
--------------------

At ff_cold the least bandwidth where the cold starts settle is 1.43 MHz (row 6 needs 2.0), on band
6 at vtune 0.64 V with Kvco 139 MHz/V. Two causes add up:

- Kvco at ff_cold falls to half its mid-rail value within 0.3 V below mid-rail, where the search
  leaves the loop on some bands.
- The pump current does not follow res_high_po. It is 368 uA at ff_cold against 370 uA at tt,
  while R1 is 5.44 k against 6.49 k, so Icp R1 and the loop gain are 16 % below tt.

The model estimates that a pump current of V/R on res_high_po (Icp R1 equal to tt at every corner)
raises the least bandwidth at ff_cold to 1.68 MHz, and the same with 1.2 times the loop gain to
1.99 MHz while ss_hot reaches 4.25 MHz. These are model estimates, not transistor runs. A varactor
bias that holds Kvco at ff_cold above about 175 MHz/V down to 0.64 V would meet the row without
the narrow margin at ss_hot.

Start-up window at ss_hot
-------------------------

The start-up run first stopped 115 ns after pd release. At ss_hot the first feedback edge comes
about 80 ns after release, so only five edges followed it and the steady-clock measurement failed.
The run now stops 150 ns after release.
