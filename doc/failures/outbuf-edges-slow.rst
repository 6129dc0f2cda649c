Output buffer edges slow at 1.71 V
==================================

The spine driver was sized for a 51 ps rise and a 54 ps fall into 100 fF at tt, which leaves 6 to
9 ps to the 60 ps budget. At 1.71 V the slow process, or the fast one at 125 C, takes more than
that. In ``blocks_delays`` the edges at the spine are 64.4 ps rising and 69.9 ps falling at ss and
ss_rc, 67.1 ps rising at ss_cold and 61.9 ps falling at ff_hot. ``outbuf_tb`` gives 62.8 and
69.5 ps at ss and ss_rc, 66.2 ps rising at ss_cold and 61.8 ps falling at ff_hot.

The edges and the power budget of 1.6 mW for four buffers cannot both be met by this buffer.
At ff the four spines alone take 4 x 100 fF x (1.89 V)^2 x 800 MHz = 1.14 mW, which leaves
114 uW a buffer for everything else, or 40 fF switched at 1.89 V. Today a buffer takes 144 uW
besides its spine. In ``outbuf_tb`` at ff without the spine it takes 139 uW, and 21 uW with a
0.42 um stand-in for the driver, so the 6/18 um driver costs about 118 uW, close to 5 uW for
every um of gate width. After the first stage and the driver's crowbar current with the spine
on, the power leaves room for a driver of about 4.5/13.5 um.

The edges need much more. In sweeps of ``outbuf_tb`` the fall at ss comes under 60 ps only with
an nfet of about 8 um, and the rise at ss_cold only with a pfet of about 20 um, because the fixed
2/4 um first stage slows the driver's gate as it grows. The smallest mix found that meets every
edge is 8.5/21 um, about 1.6 times the gate width that the power allows.

Three attempts were run outside CI on ``outbuf_tb`` (schematic, corner's supply), with the ph0
edges of ``blocks_delays`` at ss and ff:

1. Driver rebalanced at today's gate width: nfet 7.5 um in one finger, pfet 16.5 um in four.
2. Driver widened with fewer pfet fingers: nfet 8.5 um in two fingers of 4.25 um, pfet 21 um in
   two fingers of 10.5 um. The narrow pfet fingers of the kit's model drive less per um, so two
   fingers gained about 1 ps on the rise against four at the same power.
3. Driver cut to the power: nfet 4.5 um in one finger, pfet 13.5 um in two.

=============  =============  ====  =============  ====  =============  ====
Corner         1, edges (ps)  mW    2, edges (ps)  mW    3, edges (ps)  mW
=============  =============  ====  =============  ====  =============  ====
tt             56.6 / 46.7    1.59  47.2 / 45.5    1.67  63.3 / 64.1    1.46
ss             67.9 / 59.7    1.46  57.9 / 58.1    1.53  74.3 / 84.1    1.34
ff             47.4 / 35.8    1.73  39.0 / 35.3    1.82  53.4 / 47.0    1.60
ss_cold        72.6 / 50.9    1.42  58.3 / 49.6    1.49  82.3 / 69.0    1.31
ff_hot         54.9 / 52.1    1.49  49.2 / 50.0    1.58  62.3 / 72.6    1.36
ss_rc          67.9 / 59.7    1.46  57.9 / 58.1    1.53  74.3 / 84.1    1.34
ff_rc          47.4 / 35.8    1.73  39.0 / 35.3    1.82  53.4 / 47.0    1.60
ph0 at ss      69.4 / 60.0          59.6 / 58.5          75.5 / 84.4
ph0 at ff      48.1 / 35.8          40.2 / 35.3          53.8 / 46.9
=============  =============  ====  =============  ====  =============  ====

Edges are rise / fall, 20 to 80 %, and mW is the power of four buffers (1.595 mW at ff for the
third). An lvt nfet in the driver saved about 0.02 mW at ff for the same edges. Each attempt took
14 to 16 CPU s, and the sweeps about 120 CPU s.

Not mended. Only the second attempt meets the edges, and it draws 1.67 mW at tt against 1.58 mW
today, so the driver stays at 6/18 um. Meeting both budgets needs another buffer topology or a
different split of the power budget.
