Whole-deck operating point at ff
================================

At ff every whole-deck run of the loop bench on the drawn core spent about 130 CPU s before its
first time step. The operating point held all eight ring nodes at partly switched levels, and at
ff it failed dynamic and true gmin stepping and needed source stepping, twice. The three
free-running look-ups took 601 CPU s at ff in the CI run, against 196 and 229 s at ss and tt.
Outside CI, on the same deck, a 2 ps transient had not found its operating point after 3 CPU
minutes, and neither a larger DC iteration limit nor skipping the plain Newton step helped.

The operating point is found in 11 CPU s with only vctrl and the band plates held, but the ring
then rests in its equal-node state, and a short current pulse into stage 0 did not start it.
Holding stage 0 alone is enough. The stages after it then settle at the rails (p1 and n2 and p3
low, n1 and p2 and n3 high at every corner), and dynamic gmin stepping converges. The band plates
are preset from these levels, so that each plate still sits at its running share of its node.

On the ff PLL look-up this start took 68 CPU s for 41 ns, against about 200 s before. The ring ran
806.78 MHz over 8 to 18 ns against 806.66 MHz, and its settled period was 1236.19 ps against
1236.15 ps. With the plates preset from the old snapshot levels the settled period was 1236.49 ps,
because the stages after stage 0 start at the rails and their plates carried the wrong charge.
