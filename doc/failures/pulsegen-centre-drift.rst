Pulse centre moved with the trim code
=====================================

The centre of the pulse moved by 7 to 9 ps over the codes because the slow edges of the trim nodes
reached the output gate directly.

Each trim stage squares its edge before the gate, which brought the drift to 3 to 6 ps at tt.
