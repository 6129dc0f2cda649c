Divider output edge too slow
============================

The kit buf_2 on div gave a 162 ps rising edge into 20 fF because of its small high-threshold
pfets. The divider now ends in its own two inverters (n 0.7/p 1, then n 1.5/p 4), which give 72 ps.
A first sizing of that pair (n 0.5/p 1, then n 1.5/p 3) gave 95 ps, too close to the limit.
