Tracking steps unequal at a lower current
=========================================

The gate drivers of the tracking pump were sized apart to cancel the steering pairs' edge charge at
3.5 uA. At Icp/8, about 1.3 uA at vctrl 0.85 V, the delayed down gate gave 0.28 fC against 0.35 fC
up at tt, and at vctrl 0.45 V the down step carried 0.05 fC of the wrong sign.

The down gate is back at unit size and the up gate keeps its stretch. At tt the steps are now
0.33 fC each at vctrl 0.85 V. They still part towards the ends of the window (0.18 fC up against
0.03 fC down at 0.45 V, 0.54 against 0.59 fC at 1.25 V) and with corner (0.30 against 0.38 fC at
0.85 V at ss, -40 C). Every balance found lies between 0.75 and 0.94 V, so tracking works where the
steps are closest. This stays open.
