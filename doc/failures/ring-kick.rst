Ring kick too weak to leave the common-mode state
=================================================

With a kick pair of n 1 um and p 2 um, the wave went round the ring during the kick and pulled n0
back, and the ring fell into the inverted common-mode state once the kick was released.

The kick devices are n 2 um and p 4 um, and copies of their junctions sit on every node to keep the
loads equal. The copies cost about 6% of the ring's speed, which vtoi current wins back.
