Ring speeds up while the off band capacitors charge
===================================================

Free running at tt in band 3 and vctrl 0.863 V, the ring with its own loads (ring look-up deck of
the loop bench, 200 ns) shortened its period from 1249.9 ps at 15 ns to 1248.9 ps at 190 ns, about
800 ppm, and was still speeding up. The bottom plate of each switched-off band capacitor floats on
its switch's drain. It follows the ring node through the capacitor, dips below ground on every
cycle and is pumped up by the switch, so its load on the ring falls slowly (band 2's plate on p0
swung from -0.46 to 1.14 V at 5 ns and from -0.34 to 1.27 V at 195 ns).

Not fixed in the ring core yet. The loop's look-ups and runs share the same start, so they agree at
the first loop edge, but the free-running frequency keeps moving during the runs. A bottom plate
held at a fixed voltage while its switch is off would remove the drift.
