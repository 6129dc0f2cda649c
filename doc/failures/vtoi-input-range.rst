vtoi input outside the pair's range
===================================

A vtoi whose current is vctrl over a resistor needs an amplifier that reads vctrl from 0.45 to
1.25 V at 1.71 V. On the kit's models an lvt nfet needs a gate-source voltage of about 0.64 V at
20 uA at ss and -40 C, so an nfet pair loses its tail at the low end. A pfet needs 0.7 to 1.3 V
(0.6 to 0.9 V as lvt), so a pfet pair cannot reach 1.25 V. The first cut's degenerated lvt device
had the same limit at the low end, which is why it carried a floor current.

The amplifier now has a native pair (nfet_03v3_nvt, -0.03 to 0.16 V at 20 uA over the corners) in
a folded cascode whose fold nodes sit one replica drop below vdd. It holds its sense node within
5 mV of vctrl from 0.3 to 1.4 V at tt, ss, ff and both temperature crossings. The pump's reference
amplifier and its dump follower use the same cell.
