Calibration failed on a one-sided last count
============================================

The logic bench on the model, with the nominal parameter set (samp step 3 ps, decision noise
1 ps rms), failed a samp_trim search at its first attempt in about half of the cold starts. The
last step of the binary search always counts an odd code, so it lands up to one step (3 ps) from
the samplers' balance. At 1.5 ps or more from the balance, with 1 ps of noise, the 64 signs are
nearly all one way, and the rule that a one-sided last count fails the attempt rejects a search
that had found the right code. A search at N = 8 with the balance at code 21.6 read 60 of 64
early at code 22 and 0 of 64 at code 21, and failed three attempts in a row, so that case parked
in PLL_LOCKED. Each failed attempt costs about 8 us, and one is enough to take the cold start past
the specification's 20 us.

Offsets beyond the trim range already end the search on an end code, so the one-sided rule added
nothing there. The logic now fails a search only on an end code. On the same parameter set and
seeds, every cold start at N = 6, 7 and 8 then locked in one attempt.
