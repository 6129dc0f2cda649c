Ring bench look-ups read a ring that was still settling
=======================================================

The first ring bench found the balance from windows of one reference period that began 7 ns after
the start, and stepped vctrl within one run from the first free-running point to the second and
then to the balance. The injected runs then drifted by 2 to 3 ps a reference edge.

Three transients were behind it:

- After the start, vtoi's sense node settles for about 10 ns at ss (0.7606 V at 5 ns, 0.7654 V at
  15 ns and after, schematic core, ss sample 2 of an earlier run). The ring ran 799.2 MHz from 5
  to 15 ns and 800.8 MHz from 15 ns on at one vctrl, so the balance was 2000 ppm off.
- After a step of 12.5 mV on vctrl the ring's period took about 15 ns to settle within 0.1 % at
  tt, with a time constant of about 3 ns and a long tail.
- A vctrl source stacked on vmid pulled vmid with every step, because the bias block's divider
  feeds vmid through tens of kOhm. vctrl stood 1.4 mV off 2.5 ns after a 0.24 V step and settled
  over 15 ns.

Each free-running point is now a run of its own, its window starts at 15 ns, and the second run
goes on into the injected part with only the small step from its own vctrl to the balance. vctrl
comes from its own source through 100 Ohm with the filter's 2.55 pF ripple capacitor.

Two more findings shaped the injected part. Started at an arbitrary phase, injection took more
than three reference edges to capture the ring, and at ss each later edge removed only about half
of the error left (small-signal beta about 0.5). The first injected edge is therefore placed so
that samp at code 16 falls on the sampled crossing, the lock point is taken from three edges on a
geometric approach, and the reference edges are moved by what is left. And a reference edge that
came 1 ns after the last free-running one ended gave a runt pulse and no samp, so the first
injected edge comes at least 5 ns after it.

The look-up still carries the curvature of the tuning curve, because the balance is a secant step
from a point up to 1 % away. A free-running run of 40 ns at the balance found by the bench, with
the same band, loads and samp events, ran 799.60 MHz at tt sample 1 (500 ppm low), 799.71 MHz at
ff sample 1 and 800.00 MHz at ss sample 1 (extracted ring core, sign-off seeds). One mV of vctrl
(about 500 ppm) moved quad_error_deg by 0.4 to 0.9 deg on tt and ff sample 1, so the figure holds
a look-up error of that size.

A binary search over the bands (three or four probes of 1.5 ns in place of the sweep of all
eight) was tried to save CPU time and dropped. Each probe follows a different band history, and the
floating plates of the bands switched off on the way shifted its frequency by several percent (band
0 at ss sample 1 read 754.5 MHz against 790.0 MHz in the sweep). The search picked other bands at tt
sample 1 and ff sample 3, and at ss the poorer first guess put the first free-running point 4 %
from the target, so that the secant step ended 1.6 to 3.2 mV low on all three samples and moved
quad_error_deg by up to 2.2 deg.

Since the band search measures the kept band over whole periods (note on the band search), the
second free-running point lands within 0.03 % of the target, and the secant step from it is short.
Copies of the bench's deck from sign-off sim runs (`signoff sim signoff/realock.toml ring`, samples
1 to 3 at ff and 1 to 2 at tt), with injection held off and stopped after the second run, put the
ring at the bench's balance at 799.958, 799.956 and 799.948 MHz at ff and 799.987 and 800.019 MHz
at tt, timed over two reference periods that each hold one samp event. That is within 65 ppm, or
about 0.1 mV of vctrl.
