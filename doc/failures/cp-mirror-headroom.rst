Up source out of headroom at 1.25 V
===================================

With the pump current following vctrl, the up source carries its largest current where it has the
least headroom. At ss with res and cap low, vctrl 1.25 V and 1.71 V, the 1/4 um pfet units ran at
0.73 uA each, needed about 0.4 V across them and gave 3.8% less than the down side static, 6.2%
pulsed.

Every pfet mirror unit of the pump is now 2/4 um. The worst pulsed mismatch over the corners and
crossings is 2.7%, at the same point.
