Ring, vtoi, pump and bias at the crossings
==========================================

The ring's block decks were run once at the four crossings that the ranges allow, outside CI, on
the schematic (transistor netlists with junction areas and estimated wire loads). Each figure
below comes from one of these runs. The commands are the block-deck runner's:

.. code-block:: sh

   python3 -m analysis.spicerun benches/ring_tune.spice --corner CROSSING
   python3 -m analysis.spicerun benches/ring_start.spice --corner CROSSING
   python3 -m analysis.spicerun benches/cp_pump.spice --corner CROSSING
   python3 -m analysis.spicerun benches/cp_track.spice --corner CROSSING
   python3 -m analysis.spicerun benches/bias_tb.spice --corner CROSSING

with CROSSING one of ss_cold (ss at -40 C, 1.71 V), ff_hot (ff at 125 C, 1.71 V), ss_rc (ss with
res and cap low) and ff_rc (ff with res and cap high), all with the decks' default settings. The
loop gain takes Icp from the pump deck's static currents at the balance vctrl, and R from the
kit's res_high_po_1p41 at the same corner.

Tuning
------

Frequencies in MHz from ring_tune, at vctrl 0.45 V, vmid and 1.25 V.

========  ======  ===============  ==============  ==============  ==============
Crossing  vmid V  band 0           band 3          band 7          Worst overlap
========  ======  ===============  ==============  ==============  ==============
ss_cold   0.807   501, 811, 1069   288, 484, 661   187, 319, 442   76%
ff_hot    0.808   712, 1108, 1404  486, 773, 1004  343, 548, 722   74%
ss_rc     0.801   640, 937, 1127   443, 668, 821   311, 479, 597   57%
ff_rc     0.900   533, 1035, 1362  303, 597, 803   197, 387, 525   107%
========  ======  ===============  ==============  ==============  ==============

Every crossing reaches below 600 MHz and above 800 MHz.

Balance and loop gain
---------------------

The band is the one whose vmid frequency is nearest N times 100 MHz. The product is
Icp R KVCO / N as a fraction of the budget's 28 uA, 10 kOhm, 250 MHz/V over 8.

========  ===  ====  =========  ==========  ======  =======  ==============
Crossing  N    Band  Balance V  KVCO MHz/V  Icp uA  Product  Ceiling ratio
========  ===  ====  =========  ==========  ======  =======  ==============
ss_cold   6    2     0.884      518         9.99    1.08     1.80
ss_cold   7    1     0.880      589         9.95    1.05     1.78
ss_cold   8    0     0.800      747         9.04    1.06     1.86
ff_hot    6    6     0.827      517         11.35   1.02     1.80
ff_hot    7    4     0.812      603         11.14   1.00     1.80
ff_hot    8    3     0.845      632         11.60   0.95     1.73
ss_rc     6    4     0.795      454         11.05   0.86     1.62
ss_rc     7    3     0.871      412         12.11   0.73     1.53
ss_rc     8    1     0.755      606         10.49   0.81     1.62
ff_rc     6    3     0.906      614         10.14   1.32     2.57
ff_rc     7    2     0.904      711         10.12   1.31     2.52
ff_rc     8    1     0.869      838         9.73    1.30     2.54
========  ===  ====  =========  ==========  ======  =======  ==============

The lowest ceiling ratio is at ss_rc, where the low resistor raises the starving current and the
search picks a slower band. The products of the four crossings span 0.73 to 1.32, the same span as
over tt, ss, ff and the crossings together.

Start, pump and bias
--------------------

========  =====  ================  =================  ==================  ==========  =====
Crossing  Start  Pump mismatch %   Lock charge fC     Tracking step fC    Bias Icp    vmid
========  =====  ================  =================  ==================  ==========  =====
ss_cold   yes    1.04              -2.71 to -1.57     0.27 up, 0.37 down  6.90 uA     0.806
ff_hot    yes    2.22              -0.14 to 0.26      0.35 up, 0.50 down  15.09 uA    0.808
ss_rc     yes    2.69              -2.02 to -1.13     0.39 up, 0.43 down  15.96 uA    0.801
ff_rc     yes    0.88              -0.19 to 0.14      0.35 up, 0.30 down  6.94 uA     0.900
========  =====  ================  =================  ==================  ==========  =====

Start is from the equal-node state with the kick held for 1 us, at band 0 and vctrl 1.25 V and at
band 7 and 0.45 V. The mismatch is the worst of the static and pulsed up/down currents over vctrl
0.45 to 1.25 V. The lock charge is the PFD-driven pump's net charge per cycle with no phase error,
over the same range. The tracking step is one gate of the pump at lowcur into the filter at vctrl
0.85 V, and its vctrl excursion stays under 6 uV, below the vc1 step, at every crossing. The pump
mismatch and lock charge columns come from cp_pump run again after the PFD's reset pulse was
lengthened (failure note on the short reset at ff). The longer pulse keeps both sides on 22 to
43 ps longer (``blocks_delays``), which took the lock charge at ss_cold from -1.52 to -0.73 fC to
the figures above, a static phase offset of about 0.3 ps at its Icp of about 9 uA. The other columns are from the earlier
runs.

Mended at the crossings
-----------------------

At ss_rc the pump's up source ran out of headroom at vctrl 1.25 V and the pulsed mismatch reached
6.2%. The pump's pfet mirror unit went from 1/4 to 2/4 um, and the figures above are after that
change. Nothing else failed.

CPU seconds
-----------

========  ==========  ==========  =======  ========  =======
Crossing  ring_tune   ring_start  cp_pump  cp_track  bias_tb
========  ==========  ==========  =======  ========  =======
ss_cold   73.7        8.5         43.9     4.8       1.3
ff_hot    40.0        7.3         46.4     3.6       2.1
ss_rc     38.0        18.8        47.2     3.8       1.8
ff_rc     43.2        8.5         50.3     4.0       1.8
========  ==========  ==========  =======  ========  =======

ring_tune takes longest at ss_cold, where every operating point needs source stepping to bring the
bias up.

Drawn core at the crossings
---------------------------

The core bench (band 0 with vtoi at vctrl 1.25 V, loaded as in the loop) was run once at each
crossing on the extracted netlist of the drawn core (`signoff extract`), outside CI, with the
block-deck runner's crossing headers. The fastest band reaches 800 MHz at every crossing. The
start deck (`benches/ring_start.spice`, kick held for 1 us and released) was run on the drawn core
at the crossings as well. The ring tuning, pump and bias decks above were not run again on it.

========  ====================  =================  =====
Crossing  f_high_mhz (1.25 V)   f_mid_mhz (vmid)   CPU s
========  ====================  =================  =====
ss_cold   951.0                 776.2              10.6
ff_hot    1262.5                1058.4             6.5
ss_rc     984.0                 859.4              7.0
ff_rc     1304.3                1030.2             9.4
========  ====================  =================  =====

The start deck on the drawn core first started the ring in both of its cases at ss_cold, ff_hot
and ff_rc. At ss_rc it read no swing after the kick's release with band 0 and vctrl at 1.25 V
(case 0). The same case with the deck's maximum step cut from 2 ns to 20 ps started the ring
(swing 3.49 V), so the miss came from the deck's 2 ns step, which damps the start from the
equal-node state, and not from the circuit. The deck now holds its step to 10 ps from the release
on. Run again on the extracted netlist of the CI run (blocks bench cells) with the crossing
headers, it starts the ring in both cases at every crossing:

========  ==================  ==================  =====
Crossing  Swing case 0 (V)    Swing case 1 (V)    CPU s
========  ==================  ==================  =====
ss_cold   3.53                3.45                51.7
ff_hot    3.44                3.40                43.0
ss_rc     3.48                3.44                27.5
ff_rc     3.82                3.80                12.0
========  ==================  ==================  =====

At tt, ss and ff the same runs took 5.6, 5.2 and 7.8 CPU s.
