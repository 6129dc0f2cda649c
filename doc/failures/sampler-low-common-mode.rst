Sampler did not resolve at 0.6 V common mode
============================================

At 0.6 V the input pair carries about 8 uA, and the latch regenerated through it, so inputs of 1 to
10 mV had not resolved within 2 ns.

A delayed copy of samp now grounds the internal nodes through two 1 um nfets once the input pair
has set the sign, and 1 mV resolves in 0.61 ns. The delay comes from two kit inverters and must be
checked at the slow and fast corners.
