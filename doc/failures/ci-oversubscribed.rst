CPU time of CI inflated by more runs than cores
===============================================

The sign-off tool runs one bench a core, and the blocks and loop benches each ran two ngspice
processes side by side, so CI held up to about 14 runs on eight cores. Each run then took far
more CPU time than the same run alone. The offset deck at tt (N = 8, one folder copied 14 times)
took 70 CPU s alone, 85 s a copy with 8 copies at once and 119 s a copy with 14 at once. The CI
run of c256a48 took 150.0 CPU minutes in all, and in it the loop's injection runs and the offset
decks took 30 to 120% more CPU time than the same runs outside CI on a less loaded machine.

The blocks and loop benches now run one ngspice at a time under sign-off (`--jobs 1` in their
commands), so the runs never outnumber the cores. Outside sign-off both still default to two. The
next CI runs took 139 and 131 CPU minutes, with the same figures, and 22 and 21 minutes of wall
time against 21 before.
