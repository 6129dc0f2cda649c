Local runs without the sign-off start-up settings
=================================================

The sign-off tool starts ngspice with a start-up file of its own (one thread, HSPICE compatibility
through ngbehavior=hsa, ten digits, no model check). Runs outside it, from `make` or a bench's
module, started without these settings, so they drew other mismatch samples from the same seed:
the ring bench's tt sample 1 put vmid at 0.8498 V, against 0.8569 V from the same header and
netlist in CI. With the tool's settings in the run's start-up folder the nine copied CI samples
repeated their CI printout to the last digit.

The deck runner and the loop bench now give every run outside sign-off the same settings from
build/spiceinit, and keep the tool's own file inside it. Figures in the crossing notes that were
made before this change ran without them.
