Output buffer stopped the simulation at ff
==========================================

The loop's first run at ff (-40 C, 1.89 V) stopped before its operating point. The spine driver's
nfet, 6 um in two fingers of 3 um at 0.15 um, falls in a bin of the kit's model whose u0 and Pclm
go negative at ff, at -40 C and at 125 C. A scan of every transistor size in the blocks at ff and
ss, at both temperature extremes, found no other. The driver is one finger of 6 um now.
