Band search refused the end bands
=================================

The band search keeps the nearer of its last trial and the neighbour on the side of the error,
and it used to refuse that band when its count error was more than half the count step between
the two. Between neighbouring bands the target always lies inside that half step. At the end of
the bank it need not, and at the supply and temperature ends it did not.

The ring tuning deck on the extracted core (points=3, balance=0, run outside CI at each end)
gave these end bands at vmid:

=====================  ======  ==============  =========================  ========================
Conditions             Target  End band        Neighbour                  Reach over 0.45 to 1.25 V
=====================  ======  ==============  =========================  ========================
ss, 1.71 V, -40 C      800     band 0, 722.3   band 1, 633.0              up to 915.9
ff, 1.89 V, -40 C      600     band 7, 642.4   band 6, 659.7              down to 356.0
ff, 1.89 V, 125 C      600     band 7, 629.6   band 6, 652.0              down to 370.6
=====================  ======  ==============  =========================  ========================

Frequencies in MHz. At ss the end band sat 6.2 counts of 64 from the target against a step of
7.2 to its neighbour, and at ff 4.5 and 3.2 counts against steps of 1.9 and 2.3, because the
pairs that differ in band0 alone lie only 2 to 4 % apart at ff. The model's search on these
tables (blocks bench section "search at the ends") refused the band twice and ended in CAL_FAIL
in all three cases, with lock low and no clock at N times the reference. The same search passed
at ss with 125 C only on the count's rounding.

Cause
-----

The half-step rule judged the end bands by the band step, while their reach is set by vctrl.
Over the eleven tables run at tt, ss and ff and their supply and temperature ends, every band
tunes at least 20.8 % above and 35 % below its frequency at vmid.

Fix
---

A band that fails the half-step rule is counted for a second window, and it is kept when its
count over both windows lies within 13 of 128 (10.2 %) of the target. The search otherwise
repeats once and then ends in CAL_FAIL, as before. The limit sits between the ss end above (12.4
of 128) and the logic bench's reference 13 % above the fastest band on the nominal set (14.7),
which must still end in CAL_FAIL. A count over one window could not separate those two (6.2 and
7.4 of 64, each read one count either way). The second window costs 0.8 us, and only where the
half-step rule fails.

With the fix the model's search hands over to SAMP_CAL on every table above and at the other
ends of tt, ss and ff, with band 0 at vctrl 0.940 V at ss and -40 C for N = 8 and band 7 at 0.819
and 0.836 V at ff for N = 6. The blocks bench now runs this search on its four end tables at each
corner (row band_search_ends), and the logic's Icarus test keeps band 0 7 % slow after its second
window.

The second window's count feeds a registered comparison decided in the cycle after the window, as
the last trial's does. With the comparison in the same cycle the flow's repairs after global
routing added cells, and the detailed router, told not to look for pin access again, aborted on
one of them. The router now finds one access point a pin itself (note on the flow), and `make
flow` on the mended logic routed with no violation, with slacks of 0.193 ns (slow) and 0.110 ns
(fast) in 1710 cells and 189 CPU s.
