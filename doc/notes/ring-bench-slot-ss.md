# Ring bench: slots too short at ss after the split

On the drawn ring with split sources the ring bench at ss stopped at code 6 with vctrl at 0.4 V:
"no two crossings in the slot". The slot lasted 2.6 periods of the group's slowest code as
estimated, and the crossings were read over its last 0.3, about 2.15 ns for codes 0 to 7. The
split left the static curve 2 to 3 % lower at the window bottom, so code 6 there ran at a period
near 2.3 ns, longer than the window. The former ring had passed only by the crossings' phase.

Fix: slots of 3.0 periods, read over their last 0.4 (after 0.6 slot of settling, still about
two periods). The window then holds over 1.4 of the slowest expected period. The ring bench at
ss then gave range_low 268 MHz on the proxy of the split, and every ring row at ss in the CI run
of 7072063 (extracted ring).
