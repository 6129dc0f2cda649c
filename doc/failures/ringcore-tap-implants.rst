Implants at the node blocks' tap ends
=====================================

The vdd tap under the kick pfets and the vss tap along each node block's top start at
x = 0.68 um in the block. Their implants, drawn as the boxes of the block's implant rows, started
at x = 0.675 um, so each tap's inner end was enclosed by 0.005 um where nsd.5a and psd.5a want
0.125 um: eight misses of each rule over the eight blocks. The sign-off's DRC passed the core,
because the kit's KLayout deck has no rule for this enclosure and Magic's deck did not report it.

The nsdm box of the vdd tap and the psdm box of the vss tap now start at x = 0.555 um.
`python3 -m analysis.implants build/ringcore.gds` checks both rules on the whole core and finds
no miss; pytest runs it (`tests/test_implants.py`) together with small drawn cases: a full
enclosure, an end 0.005 um short, a tap that runs out of its implant and a butting edge.
`signoff run signoff/ringcore.toml -j 1` on the redrawn core ended SIGNOFF PASS with the same
area, 5904 um2.
