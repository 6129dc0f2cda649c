Drawn ring core too slow at ss
==============================

The first drawn core placed the four stages in a row, with eight node tracks on met2 that spanned
the whole array between the pfet and nfet rows. Each track was four stage pitches long whatever
its spacing, so every ring node carried 25.8 to 27.5 fF of wiring, about 13 fF of it to other ring
nodes. The core bench read 649 MHz at ss against its bound of 800 MHz (core.f_high_mhz, extracted
layout).

The stages are now four arms around an empty centre, each turned by 90 degrees from the last. A
stage's outputs leave its arm at the corner where the next arm takes its inputs, so each link is a
short L and only the last link crosses p and n. The p half takes the inner two fingers of one
four-finger delay pair and the n half the outer two, with the latch above it. Each node runs to a
block beside its driving arm that holds the kick devices, the input copy and the band switches
under the node's three MIMs. The two blocks of a pair are mirror images across the diagonal, and
their entries lie beyond both ports, so all eight node trees have the same length. Sources stay on
li, and nodes with a lighter input copy carry the buffer copy's gate bars as dummies.

In the extracted layout each node then had 10.4 to 11.1 fF of wiring, 1.1 fF of it to its partner
node and 3.0 fF to its own bottom plates. The core bench read 879 MHz at ss, 1104 MHz at tt and
1386 MHz at ff (full sign-off run, extracted layout, before the devices were redrawn with the
schematic's fingers).
