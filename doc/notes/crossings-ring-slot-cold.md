# Ring bench slot at ss, 1.71 V, −40 °C

On the extracted ring the ring bench stops at the ss_cold crossing (run of 73deb60): at code 15
and vctrl 0.4 V it finds no two o0 crossings in the last 0.3 of the slot. Each slot lasts 2.6
periods of an estimated slowest period that grows 12 % a code, and the bench measures in its
last 0.3 slot, which holds 0.78 of that estimate. The extracted ring's slowest band at that
crossing runs slower than this allows, and at ss the margin was already small (range_low
277.8 MHz against about 305 MHz where a worst-phase window is one period long).

The case is listed in `signoff/pending`. The mend is a longer slot for the slow half of the codes
(codes 8 to 15), about 12 % more CPU time for the ring bench, or a window that starts at the
first crossing after settling.

With the split tuning path the same stop is seen at ss itself (1.71 V, 125 °C): the ring bench on
the drawn ring with split sources stops at code 15 with vctrl at 0.63 V, where the slowest band
runs near 290 MHz, below the roughly 305 MHz that a window of 0.3 slot holds at worst phase. An
extraction of the same ring that differs by under 0.5 % in every slot passed by phase alone, with
range_low 268.9 MHz. The mend is still the bench's slot.
