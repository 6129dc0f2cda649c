Dump follower out of range at the window ends
=============================================

The lvt follower that holds the pump's dump node at vctrl lost its tail at vctrl 0.45 V (1 mV
across the tail device at ss, -40 C) and left the dump node 38 mV below vctrl at 1.25 V. Each
switch-over then shared the tail's charge with vctrl, and the pulsed up/down mismatch at the ends
was 2.8% at ss, -40 C.

The follower is now a copy of the native folded-cascode amplifier with a 1 pF dump capacitor. It
holds the dump node within 6 mV of vctrl at both ends. During a one-sided pulse train the node still
drifts on the capacitor, by about 75 mV in 5 ns at 15 uA.
