PFD arm node emptied by its own discharge device
================================================

The compact PFD flip-flop holds an arm node. A long-channel weak device meant to discharge it
slowly shared so much channel charge with the node that it emptied it within 40 ps.

The arm node is now discharged from the reset signal. It floats on leakage alone while the clock is
high just after pfd_en rises, which must be checked at ff and hot.
