Injection pulse at the wrong time when injection is switched on
===============================================================

Closing the loop on behavioural blocks showed a cut pulse on the injection switch at the reference
edge where the logic entered injection. The stand-in pulse generator gated its output with inj_en,
and inj_en rose about 0.2 ns after the refclk edge while that edge's pulse was forming. We first
moved inj_en to the falling edge of refclk.

The transistor pulse generator gates inj_en into the early edge instead, and holds that edge high
until about 1.5 ns after refclk falls. With inj_en rising at the falling edge it fired a full pulse
half a reference period late, which moved the ring by about 100 ps before the first real injection.
inj_en is registered on the rising edge again. It arrives about 0.4 ns after ref_in, ahead of the
early edge at about 0.7 ns, so the first pulse is whole and no pulse starts anywhere else.
