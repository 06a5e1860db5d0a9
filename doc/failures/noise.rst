Phase-noise estimate failures
=============================

Miller divider still starting when the kicks began
--------------------------------------------------

The first kicked transient started its charge kicks 5 ns after the oscillator's initial condition.
The Miller divider only reaches full swing between 4 and 8 ns, so the amplitude taken from it for
the feedback path drive was 0.22 V instead of about 1 V, and its switching point was wrong. The
kicks now start at 8 ns, and the Miller output and the tank's bias points are read from the last
cycle of the run, after the last kick has died out.

ISF lost in the settling drift
------------------------------

The oscillator's period still drifts by 0.2 to 0.6 ps over a 40 ns run, and rings slowly,
because the amplitude and the varactor gate bias keep settling. A fit of one smooth spline and one
phase step per kick gave a residual of 11 fs at vtune 0.91 V, and the shifts moved by 50 to 90 fs
rms with the spacing of the spline's knots. The bench now runs the oscillator a second time without
kicks, with the same time steps up to the first kick, and takes each kick's shift from the
difference of the two runs' crossings. The drift cancels, and the shift left settling at the next
kick is 1 to 3 fs against shifts of up to 450 fs.

Operating points of the held feedback path
------------------------------------------

Holding a switching node with only its own drivers left the other latches of the TSPC divider and
the PFD free. Most operating points then needed gmin stepping, and the noise runs of the feedback
path took 34 s of CPU. Each node is now judged with the whole circuit held as it stands when the
node switches, less the stack, mirror and bias nodes between the node and its drivers. The
operating points converge directly, and the same runs take about 5 s.

Charging window of a switching node
-----------------------------------

The first estimate of a node's jitter integrated its noise current over the whole edge (swing over
slope). The crossing only depends on the charge that arrives before it, so the window is now half
of that, which lowers each node's white variance by 2 and its flicker timing noise by 4.
