Sampler offset and beta decks ran at the default reltol
=======================================================

The sampler offset deck and the injection beta deck set ``option method=trap reltol=1e-4`` at the
top of their control section and then reloaded the circuit with ``alterparam`` and ``reset``
before every transient. A reset drops the options that the control section has set, so every run
of both decks, and every figure they have printed, came from ngspice's default reltol of 1e-3.

We found it while replacing the resets by ``alter`` to save the 3 s that each reload of the kit
models costs. The first count of the offset deck, the only one without a reset before it, then
ran 600 ppm faster than the others. At tt (CI run folder of the blocks bench, schematic blocks
with the ring core extracted from the drawn layout, N = 8, band 1, vctrl 0.801546 V) one count
read 800.007 MHz at the default reltol and 800.506 MHz with reltol 1e-4 in force, which also took
twice the Newton iterations (16250 against 8245).

Both decks now state the default, set no reltol, and change their sources by ``alter``, so every
run has the setting that made the recorded figures. Note that the balance look-up's 20 ppm
target is finer than the 600 ppm (about 0.7 mV of vctrl) that the count moves between the two
settings. The injected run shares the count's setting and step sizes, so the search sees the same
simulated ring that the count found balanced.

The offset deck at tt, N = 8 (same folder and cells) put the balance at these codes:

=====================================  =======  ===========  =======
run                                    reltol   balance (V)  code
=====================================  =======  ===========  =======
CI run, resets before every run        1e-3     0.801555     16.5
same deck on this machine              1e-3     0.801546     17.5
alter, look-up opened at 0.8164 V      1e-4     0.800796     18.5
alter, look-up opened at 0.81638 V     1e-3     0.801559     16.5
=====================================  =======  ===========  =======

The run with reltol 1e-4 cost 150 CPU s against 78 s for the last one, on a machine shared with
other runs.

The ring tracking deck (ringcore_track_tb), which runs outside CI for the notes on tracking at the
crossings, sets reltol 1e-4 the same way before its resets, so its figures in those notes were
also made at the default. It is not changed, because it is not run again until those crossings
are (crossings-track on the pending list).
