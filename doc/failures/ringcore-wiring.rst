Drawn ring core too slow at ss
==============================

The first drawn core places the four stages in a row, with eight node tracks on met2 that span
the whole array in the gap between the pfet and nfet rows. Every node reaches its stage's
devices and the next stage's gates through full-height met1 straps, and its band bank and copies
sit in a column above (p nodes) or below (n nodes) on a met4 strap. The extracted layout is
clean in both DRC decks and matches in LVS, but every ring node carries 25.8 to 27.5 fF of
wiring, against the 3 fF that the schematic assumed. About 13 fF of that couples to other ring
nodes (neighbouring tracks at 0.34 um spacing over 31 um, and the p and n straps of a stage),
7 fF goes to the rails and the vss shields, and about 2.8 fF each goes to the starved rails and
to the band bank's bottom plates.

A copy of the ring tuning deck cut down to band 0 (not committed) gives at ss 1031 MHz at
vctrl = 1.25 V for the schematic and 646 MHz for the extracted core, 0.63 of it. The core bench
(core.f_high_mhz, extracted, ss) reads 649 MHz against its bound of 800 MHz.

Not fixed yet. The floor plan must shorten what each node touches rather than the devices: the
tracks have to go, because their length is four stage pitches whatever the spacing. A 2x2
placement of the stages, turned by 90 degrees from one to the next, joins each stage's outputs
to the next stage's inputs at their shared edge and keeps every node's wiring the same by
rotation. The p and n straps of a stage must also be kept apart.
