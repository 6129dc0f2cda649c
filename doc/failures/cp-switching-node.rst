Charge pump switching node
==========================

With the off current dumped to the rails, the node between mirror and switches jumped by up to
0.4 V at each switch, giving +-10% effective mismatch and 6 to 8 fC a cycle when locked.

The dump node follows vctrl (or vc1 while tracking) through a small follower amplifier.
