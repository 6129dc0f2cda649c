Bands off centre on the drawn ring core
=======================================

With the drawn core in every bench, each ring node carries about 11 fF of extracted wiring that
the schematic had estimated at 3 fF. At ss the fastest band ran at 662 MHz at vmid, so the search
kept band 0 with the 800 MHz target 17% above it, more than half the 15% step to band 1. The
model's cold start at ss with N = 8 then raised cal_fail and never locked (blocks bench, ss). The
fixed wiring also narrowed the span of the bands from 2.1 to 1.86 times.

vtoi's conversion resistor went from 17.6 to 13.1 kOhm, a third more ring current at the same
vctrl, which put band 0 at 770 MHz at vmid at ss. That left band 7 at 671 MHz at vmid at ff, too
fast for N = 6 by more than half a step, and the cold start at ff with N = 6 failed the same way.
The band capacitors were then drawn a fifth larger (10 fF unit), which widens the span again.

The figures above come from the ring tuning deck on the extracted core at vmid. With both
changes the same deck gives:

======  ====================  ====================  =====================
Corner  band 0 at vmid (MHz)  band 7 at vmid (MHz)  Search, N = 6 / 7 / 8
======  ====================  ====================  =====================
tt      969                   438                   4 / 2 / 1
ss      761                   323                   1 / 0 / 0
ff      1232                  599                   7 / 5 / 4
======  ====================  ====================  =====================

The blocks bench on the extracted core then met range_low, range_high, band_overlap,
pll_bandwidth, pll_phase_margin and lock_time at tt, ss and ff, with every cold start locked.
Ring power at the 800 MHz balance rose by about a fifth at tt (loop bench).
