PFD reset pulse short at ff
===========================

The reset gate and its inverter were sized for 160 to 190 ps at tt. With the pump's switch gates
as load (``blocks_delays``, schematic), the pulse was 129.9 ps at ff and ff_rc and 143.3 ps at
ff_hot, under the 150 ps floor of the PFD's budget, while ``pfd_tb`` gave 151.4 ps at ff.

Two causes added up. The reset gate pulled up through one series pair with ref_state at the rail.
When the reference led, as it does by some tens of ps in ``blocks_delays`` at ff, the middle node
was already charged as the divided edge arrived. With the pair's order swapped the same run gave
143.7 ps. Also, ``pfd_tb`` with its coincident edges reads longer than the pump deck, and its
269.2 ps at ss_cold was already 2.07 times the pump-loaded 129.9 ps at ff. Narrowing the reset
inverter alone to 0.55 um gave 154.2 ps at ff under the pump's load but 312.1 ps at ss_cold in the
zero-offset copy of ``pfd_tb`` run on its own.

The pull-up is now two half-width pairs in opposite order, so the pulse no longer depends on which
flop sets first, and the reset inverter's nfet is narrowed from 1.68 to 0.7 um. The pulse is now
151.6 to 278.2 ps under the pump's load and 164.9 to 298.0 ps in ``pfd_tb`` at zero offset, over
the seven corners, with little room at either end. The dead zone stays under 5 ps. Over the whole
offset sweep of ``pfd_tb`` the shortest pulse is 149.3 ps (ff, div 200 ps early).
