# Ring bench time step at ff, 1.71 V, 125 °C

The crossings run of bb15fb5 stopped the ring bench at ff_hot: the extracted ring's fastest band
reached 1.54 GHz at the top of the window, and the bench's 14 ps step for codes 0 to 7 gives 50
steps a cycle only up to 1.43 GHz, so the bench refused the slot (exit 1) and gave no figure.
The schematic ring, with its estimated wire loads, had topped out at 1.34 GHz there.

Fix: the step for codes 0 to 7 is 11 ps, which keeps 50 steps a cycle up to 1.82 GHz. The slow
half keeps its 22 ps.
