Ring bench band sweep read the wrong band
=========================================

The ring bench chose its band from a sweep of all eight bands in one run at vmid, 2 ns a band at
three times the bench's step (45 ps), each timed by the half periods of stage 0 in its last 1.5 ns.
The readings were up to 5 % off, about half a band step, because:

- the window held one to three half periods, so the duty cycle of the stage 0 difference went into
  the figure,
- it began 0.5 ns after the switch, while the ring and the plates of a bit just switched off were
  still moving,
- the 45 ps step runs the ring slow.

In the last CI run the bench chose bands 1 and 2 at tt and bands 2 to 5 at ff, and then judged the
quadrature row at that band and its vctrl.

We checked the readings against runs of one band each, started at vmid and timed over 15 to 25 ns
at 15 ps (extracted core, CI headers and netlists, outside sign-off). Frequencies in MHz:

=============  ====  ==========  =========  ===========
Sample         Band  Old sweep   Own run    New search
=============  ====  ==========  =========  ===========
tt sample 1    1                 867.7      870.3
tt sample 1    2     713.2       750.5      745.2
ss sample 1    0     790.0       799.4      798.6
ff sample 12   3                 873.2      869.0
ff sample 12   4                 785.7      787.1
ff sample 12   5     735.2       718.4
=============  ====  ==========  =========  ===========

The old sweep printed only the band it kept. Its choice at ff sample 12 (band 5) was wrong.

The deck now searches as the product does, for the band whose frequency at vmid is nearest N times
the reference. It starts from the band that the loop bench's look-up finds at the corner and steps
one band at a time towards the target until two neighbouring bands bracket it or an end band is
reached. It then keeps the nearer band. Every band is timed by whole periods of stage 0 over three
target periods at the bench's own 15 ps step, beginning 2 ns after its switch (4 ns after the
start for the first band). A band whose window holds fewer than two rising crossings stops the
run with an error. The start band sets only how many bands are measured. The search costs one
band at ss and two at tt and ff, about as much as the old sweep.

On the nine copied CI samples the new search keeps bands 2, 1 and 1 at tt (samples 1, 6 and 12),
0 at ss, and 4, 3 and 4 at ff. Mismatch moves a band by more than we assumed: band 1 at tt ran
813 to 870 MHz at vmid over the three samples, and band 4 at ff ran 744 to 805 MHz. tt sample 1
(band 1 at 870.3 MHz, band 2 at 745.2 MHz) and ff sample 6 (band 3 at 822.6 MHz, band 4 at
744.4 MHz) lie on the other side of the boundary by margins of 15 and 33 MHz, so the band
search of the part would keep those bands as well.

The first free-running point now starts from the measured frequency of the kept band, so it lands
within 1 % of the target (792.5 to 803.2 MHz, against 772 to 858 MHz before), and the second
within 0.3 %. Where the band did not change, balance_v moved by at most 0.1 mV, except at
tt sample 1 (0.9 mV) and ff sample 1 (0.6 mV), whose first points had been 2.7 % and 5.3 % off
before.
