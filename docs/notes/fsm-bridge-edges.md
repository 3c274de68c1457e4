# Transient stalls at an FSM output event

On one mismatch sample at typ the whole-channel transient stopped with "Timestep too small" at
1.714 ms, the moment done and chop_en rise. The FSM's outputs entered the analog through XSPICE
dac_bridges with 1 ns edges, and the time step collapsed on that edge.

Fix: the bridges' edges are 20 ns. The kit's buffers after them still give the lines their own
edges. The same sample then runs through and gives the same decisions up to that point.
