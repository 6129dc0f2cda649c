Pump ratios off by 10 to 15 percent
===================================

Mirror devices of different widths fell into different bins of the kit's models, so the 28 uA and
3.5 uA ratios came out 10 to 15% off.

Every mirror device is one repeated unit (pfet 1/4, nfet 0.5/8).
