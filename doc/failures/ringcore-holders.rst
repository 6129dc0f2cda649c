Holders and copies on the drawn ring core
=========================================

The redrawn core failed its checks four times, each time in new wiring.

- Extraction found the kick inverter's pfet gate on a net of its own on n0. Its gate is now led
  on poly to a first-metal riser at the block's right edge, and the poly runner started at
  x = 5.0 um while the gate ended at 4.37 um. The runner now starts on the gate.
- DRC in both decks refused the complement cell. The vhold stack's li pad left a 0.065 um notch
  against the diode's gate strap (li.3), and the first licon of the n-tap sat 0.085 um from the
  tap's end (licon.7 and li.5, which want 0.12 and 0.08 um). The stack moved down to y = 1.0 um
  in the cell and the licons start 0.205 um in.
- After the hold level grew to twelve nfet fingers, the cell was rearranged with the nfet along
  its bottom. The vhold riser on first metal then stood 0.135 um from a drain contact's pad
  above the drains' strap (m1.2). The strap is now 0.4 um wide and covers the pads.
- When the buffer copies moved to two-finger rows of their own, DRC refused two spots. The gate
  bar's poly contact stood 0.21 um from the pfet's diffusion, where Magic wants 0.235 um next to
  p implant (licon.9 with psdm.5a), and the second-metal pad on the nfet copy's drain left a
  0.025 um gap to the dummy run below it (m2.2). The contact moved 0.035 um out and the drop
  to the run is now as wide as the pad.

With the first two fixed the whole sign-off run passed, but with little margin. In band 0 every switch is
off and every holder is on, so each bottom plate reaches vhold through the holder's channel. The
first holders were 0.42/4 um, whose channel resistance of some tens of kOhm is not far from the
reactance of a few fF of plate parasitics at 800 MHz, and whose gate adds to the plate, so the
plates loaded the nodes again. The holders are now 0.42/1 um.

=============================================  ======================
Core bench at ss, extracted layout, band 0      core.f_high_mhz
=============================================  ======================
Holders of 0.42/4 um                            815.5
Same netlist with the 24 holders deleted        898.4
Holders of 0.42/1 um                            891.2
=============================================  ======================

The first and last figures come from full sign-off runs, the last with the hold level drawn as
the core's schematic now gives it, the second from `python3 -m analysis.core` on the first run's
netlist and ss header with the holder lines removed. The short holders also let all three sit
in one row over their plates, where the long ones needed a second row and a tab of third metal up
from the 1x plate.

Holders too long for the start at ss
------------------------------------

With 0.42/1 um holders the drawn core did not start from the equal-node state in band 0 at 1.25 V
at ss: the blocks bench's start deck, run on the extracted core outside CI, left p0 - n0 swinging
by 0.04 mV 30 ns after the kick's release, while band 7 at 0.45 V started. With the holders' gates
tied off the same deck started (3.48 V of swing), so the holders' loss was what held the ring. The
same deck with the holders' length edited in the extracted netlist started at 0.5 um (3.39 V) and
stayed still at 2 and 3 um. A holder of about 12 kOhm keeps the off plate nearer a plain
capacitor, and the ring deck at ss put band 0's ceiling at 899 MHz against 889 MHz with 1 um.
The holders are now 0.42/0.5 um, drawn 0.5 um further right so that their sources stay where the
vhold bar starts; a first try that kept the drains in place put the bar's end 0.05 um from its
mirror across the diagonal (li.3, m1.2, m2.2). core_f_high at ss is 873 MHz on the redrawn core.
