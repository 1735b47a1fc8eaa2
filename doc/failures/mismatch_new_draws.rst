Mismatch margins shrank with new draws
======================================

In the clean-clone CI run of commit 97dabd3, the first with the en input, the
start-up under mismatch at ss_cold gave a worst gm error of -10.40% (low
range, sample 13) against -8.86% in the run of commit a0abf2b, and the sigma
of the difference between outputs 1 and 2 rose from 0.57% to 0.68%. The
margins fell from 6.14 to 4.60 points and from 0.43 to 0.32 points, by more
than a tenth.

Cause. ngspice draws each device's mismatch in the order in which it
instantiates the devices, with one seed a sample. The en input added devices
to the core pair, the clock generator and bias_dist, and bias_dist's parallel
units became mult devices, so every sample draws other values for the same
devices. The distribution did not move: in the low range the 20 samples have
a mean of -3.95% and a sigma of 2.21%, against a nominal -3.58% at ss_cold and
a sigma of 2.18% over the 200 samples of the Mismatch document. The worst
sample lies 2.9 sigmas below the mean. The high range has a mean of +2.72% and
a sigma of 1.48%. No seed failed to start.

Fix. None is needed for the design. To keep later changes of the clock
generator from moving the draws again, the top level instantiates the clock
generator after the analog blocks, so that their draws come first.
