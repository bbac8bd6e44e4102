# lpf: preset settled 2 mV below vdd/2 at ff, and cpen missed its 5 mV row there

Cause: the divider's top PMOS switch (40 um) had more on-resistance than the bottom NMOS switch
(16 um) at ff and -40 C, so vmid sat 2.1 mV below vdd/2; with the switch feedthrough ripple on C2
the cpen bench read 5.28 mV at ff (row: at most 5).

Fix: top switch 64 um (4x the NMOS). Final preset error now 0.8 mV ff, 0.2 mV tt, under 0.6 mV ss
(preset bench); cpen reads 3.4 / 3.1 / 4.0 mV at tt / ss / ff.
