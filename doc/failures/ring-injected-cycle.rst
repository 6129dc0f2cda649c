Injected cycle moves ph0 or ph180 at the spine
==============================================

The ring bench (ring core, pulse generator, both samplers, the four buffers on 100 fF of spine,
bias and vtoi, schematic) runs injection at 800 MHz with vctrl at the balance and samp_trim on
the sampled crossing, and takes the worst of the 32 spacings in one reference period. Over 20
mismatch samples at tt quad_error_deg had a mean of 5.7 deg and a mean plus 3 sigma of 19.4 deg,
and at ss 5.8 and 18.0 deg, against the specification's 4 deg. In every sample the worst spacing
lies in the injected cycle, on the ph0 edge when injection holds the rising crossing of stage 0
and on the ph180 edge when it holds the falling one. Away from the injected cycle the spacings
stay within 2.5 deg at tt and 3.5 deg at ss (quiet_quad_error_deg).

During the pulse the injection switch shorts p0 to n0, so both nodes sit near mid-supply for most
of the 325 ps pulse (width code 4), around the crossing that injection holds. The buffer reads
one of them single-ended, and its trip point lies on that plateau. In the injected cycle the
differential crossing of stage 0 comes 30 to 37 deg early, the buffer on the held node takes 40
to 90 ps longer than in the other cycles, and what is left at the spine depends on where the
buffer's trip point sits on the plateau. Without mismatch the worst spacing was 5.5, 4.9 and
9.4 deg at tt, ss and ff with every other spacing within 0.25 deg (local runner, no mismatch), and
with mismatch it ranged from 1.3 to 19.5 deg. At ff the 20 samples gave a mean of 8.4 deg and a
mean plus 3 sigma of 23.9 deg. The plan's budget for the injected cycle holds only the correction of the error that
the ring builds up between pulses (1 deg for beta times delta), and the pulse's own effect at zero
error was not in it.

Not fixed, since it lies in the ring core, the pulse generator and the buffers. A narrower pulse
at N = 8 shortens the plateau at the cost of beta. Taking ph0 and ph180 from nodes that the pulse
does not hold, or injecting on a stage that drives no buffer, changes the architecture and needs
the review of the plan.
