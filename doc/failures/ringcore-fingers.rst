Drawn ring core with too many devices
=====================================

The first drawn core split most devices into narrow fingers: the starving pfet into 16 fingers of
3.5 um, the starving nfet into 8, the 4x band switch into four of 1 um, and the kick devices, input
copies and injection switch likewise. Magic extracts every finger as a transistor of its own, so
the extracted core held 291 transistors where the schematic has 99, and every bench that simulates
the drawn core ran 1.6 to 3 times slower. The 3.5 um fingers also fell in another model bin than
the schematic's 14 um fingers, so layout and schematic were not the same transistors.

Every device now has the schematic's finger count. The starving pair's gates run along the arm (the
pfet as four fingers of 14 um, the nfet as two), and the kick devices, input copies, band switches and the
injection switch are single fingers, drawn with their gates along the row wherever a device is wider
than its row is tall. The delay inverters keep two fingers on one drain, which halves the junction on
each node, and the schematic now gives them nf=2 with the drawn junction areas. The extracted core
holds 131 transistors and 24 MIMs.

A single finger puts its whole drain on the node (one 4 um drain on the kick pfet copy where there
were two 1 um drains). With the starving pair redrawn the core bench read 892 MHz at ss, and the
single-finger kick devices, copies and injection switch took it to 846 MHz. The supply rows beside
the spine now reach their taps through a single contact instead of a first-metal strap, which took
0.2 fF per node back and the bench to 850 MHz.

The figures below come from the extracted layout. Devices and wiring per node are read from
`signoff extract`, the core bench figures from the full sign-off runs, and the CPU seconds
before the change from a `signoff sim` run at ss.

=============================  ========================  ===========================
Figure                         Before                    After
=============================  ========================  ===========================
Extracted transistors          291                       131
Wiring per node                10.4 to 11.1 fF           10.3 to 10.7 fF
core.f_high_mhz, tt / ss / ff  1103.8 / 878.9 / 1385.8   1070.9 / 850.1 / 1333.0
Core bench CPU at ss           10.3 s                    7.1 and 8.5 s (two runs)
=============================  ========================  ===========================
