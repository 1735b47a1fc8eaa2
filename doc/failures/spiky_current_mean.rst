Shutdown current read low from a fixed grid
===========================================

The first shutdown bench averaged the supply current with the benches' usual
period mean, which interpolates each clock period onto a grid of 201 points.
At tt it printed 0.035 uA. The supply current with en low is a train of
spikes of up to 78 uA and under a nanosecond wide at each clock edge, on a
floor of tens of nanoamperes, and most spikes fell between the grid points.
The trapezoidal integral over the simulator's own time points of the same
record gave 0.108 uA.

Cause. A fixed grid samples a current whose charge sits in narrow spikes, so
the mean depends on where the spikes fall. The period mean suits the output
currents, whose ripple is smooth and small.

Fix. ``sample_mean`` in ``cgmbias/measure.py`` integrates over the record's
own points, with the window's ends interpolated, and the shutdown current is
read with it. Its tests include a spike train whose mean is known.
