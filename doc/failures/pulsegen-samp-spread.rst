samp offset spreads wider than the trim
=======================================

With samp and the pulse edges on poly ramps of one kind, the samplers' uncalibrated balance still
moved over 25 codes at N = 6, 7 and 8 over the corners and crossings: from code 5.5 at ss_rc to
30.5 at ff_rc (offset deck, schematic). In time that is 84 ps, against a trim range of 80 ps at
ff and 112 ps at ss, so the range is 0.95 times the spread where at least 1.3 is wanted.

Two parts move against each other. The ring's own part, the sampled crossing's lead on the pulse
end plus the samplers' aperture, runs from 255 to 334 ps at N = 8 and rises about 15% from cold
to hot at either process corner, while it hardly follows the poly and MIM corners. The pulse
generator's lead is made of poly ramps, which move about 14% with the resistor and capacitor
corners, and of gate delays, which move about 35% with the transistor corners; the crossings set
one against the other. A fit of the measured leads over every corner gave no mix of the two that
spreads less than about 80 ps.

What was fixed on the way: the squarer of the late ramp was given more gain, so that its slow
ramp no longer added transistor spread to the pulse end, samp got one stage more so that the gate
delays after the ramps match, and a two-inverter delay ahead of the pulse ramps carries the share
of the lead that the fit gave to gate delay. That took the spread from 100 to 84 ps. Not fixed:
a range of 1.3 times the spread at steps of at most 4 ps needs steps that vary less than 16% over
the corners, or a sixth bit.

With the samp window (failure note on the spur) the balance moved by 3 to 8 codes, because the
samplers no longer slow the ring between samp and the pulse, and one fixed capacitor came off the
samp ramp to re-centre it. The offset deck then gave codes 3.5 to 20.5 over tt, ss and ff and
every N (a range 1.25 times the spread), but below code 0 at ss_rc and N = 8 and 28.5 at ff_rc,
so with the crossings the spread is still wider than the trim.
