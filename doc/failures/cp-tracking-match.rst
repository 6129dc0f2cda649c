Tracking charge unequal up and down
===================================

The tracking steps delivered 0.69 fC up against 0.80 to 1.06 fC down. Shifting the switch timing
by 40 ps moved the charge by less than 0.04 fC, so the error was not timing but a fixed edge charge
of about -0.24 fC on the up pair and +0.15 fC on the down pair.

The up and down gate drivers are sized apart to cancel it, for 0.86 fC up against 0.73 to 1.02 fC
down over vctrl. The match rests on gate edge delays and will move with corner.
