Injected cycle moves ph0 or ph180 at the spine
==============================================

The ring bench (ring core, pulse generator, both samplers, the four buffers on 100 fF of spine,
bias and vtoi) runs injection at 800 MHz with vctrl at the balance and samp_trim on the sampled
crossing, and takes the worst of the 32 spacings in one reference period. quad_error_deg over 20
mismatch samples a corner (`signoff sim signoff/realock.toml ring --samples 20`), in degrees:

=========================  ======  ====  =====  ================  ==========  =========
Ring core                  Corner  Mean  Sigma  Mean + 3 sigma    Quiet mean  Quiet max
=========================  ======  ====  =====  ================  ==========  =========
Extracted                  tt      8.4   4.6    22.3              2.0         3.1
Extracted                  ss      9.0   3.9    20.7              2.3         3.7
Extracted                  ff      9.7   4.7    23.7              1.7         2.6
Schematic, earlier bank    tt      5.7   4.6    19.4              1.4         2.5
Schematic, earlier bank    ss      5.8   4.1    18.0              1.7         3.5
Schematic, earlier bank    ff      8.4   5.2    23.9              1.3         2.0
=========================  ======  ====  =====  ================  ==========  =========

The extracted rows come from the drawn core with the band capacitors a fifth larger, the schematic
rows from the core before that change. The specification allows 4 deg. The quiet columns give the
same figure over the spacings more than one output period from the pulse (quiet_quad_error_deg).
The worst spacing lies in the injected cycle in 59 of the 60 extracted samples, on the ph0 edge
when injection holds the rising crossing of stage 0 (tt, ff) and on the ph180 edge when it holds
the falling one (ss). Without mismatch the schematic core gave 5.5, 4.9 and 9.4 deg at tt, ss and
ff with every other spacing within 0.25 deg.

During the pulse the injection switch shorts p0 to n0, so both nodes sit near mid-supply for most
of the 325 ps pulse (width code 4), around the crossing that injection holds. The buffer reads one
of them single-ended, and its trip point lies on that plateau. In the injected cycle the
differential crossing of stage 0 comes 25 to 38 deg early, the buffer on the held node takes 20 to
90 ps longer than in the other cycles, and what is left at the spine depends on where the buffer's
trip point sits on the plateau. The plan's budget for the injected cycle holds only the correction
of the error that the ring builds up between pulses (1 deg for beta times delta), and the pulse's
own effect at zero error was not in it.

Not fixed, since it lies in the ring core, the pulse generator, the buffers and the layout. A
narrower pulse at N = 8 shortens the plateau at the cost of beta. Taking ph0 and ph180 from nodes
that the pulse does not hold, or injecting on a stage that drives no buffer, changes the
architecture and needs the review of the plan.
