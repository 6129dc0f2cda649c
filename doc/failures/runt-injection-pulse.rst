Runt injection pulse when injection is switched on
================================================

Closing the loop on behavioural blocks showed a short pulse on the injection switch at the
reference edge where the logic entered injection. inj_en was registered on the rising edge of
refclk, so it rose about 0.1 ns after the edge, while the pulse generator was already forming that
edge's pulse. The cut pulse moved the ring by an amount that no earlier cycle predicted.

inj_en is now retimed to the falling edge of refclk, like trk_up and trk_dn, so it never changes
while a pulse is being formed.
