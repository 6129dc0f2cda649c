samp_trim range short of the falling lock point at ss
=====================================================

Once the band plates start at their running level, the ring no longer speeds up during the
sampler offset deck, and its falling lock point at ss moves later against the pulse. In the loop
bench's samp_trim look-up (offset deck, ss, N = 8, band 0, width code 4, schematic) the sampled
crossing of stage 3 sat 220 to 223 ps ahead of the pulse end over the last search cycles, against
259 to 267 ps with the plates started at ground, where the search had ended on code 24 (both
before the samp window).

The search now ends on code 31 with every decision calling for a later samp. Before the samp
window of the pulse generator, at code 31 samp led the pulse centre by 103 ps and the sampled
crossing came 83 ps after samp, while the decisions flipped with the crossing 61 to 66 ps after
samp (the same deck with the plates at ground). With the window and the lighter samp ramp the
search still ends on code 31, where samp leads the pulse centre by 90 ps and the crossing comes
64 to 65 ps after samp. At tt the decisions flip with the crossing 50 to 54 ps after samp, at code
14. The logic counts a search that ends on an end code as a failed injection attempt, so at ss
the part would fall back to PLL mode at N = 8.

The loop bench runs its ss corner at the end code and prints samp_trim_in_range = 0. Its
injection run started 1000 ppm fast and settled about 20 ps early before each pulse, where the
decisions still read 'fast', so tracking moved vc1 towards the balance. Tracking can only come to
rest where the decisions balance at code 31, with the ring early by about as much.

Not fixed. The offset deck's tables of the samplers' balance over corners and N were taken with
the plates started at ground, so their spread must be measured again with the plates preset
before the samp range is sized.
