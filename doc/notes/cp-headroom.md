# cp: up current fell 3-6 % at the top of the window (PMOS headroom)

Cause: at vctrl = vdd - 0.4 V (1.31 V at ss) the PMOS source (Vsd set by 10 uA x rp = 0.21 V), its
cascode and the steering switch (3 um, ~85 mV at 100 uA) did not fit in 0.4 V; the cascode left
saturation and Iup dropped 2.9 % at tt and 5.9 % at ss (mismatch -5.9 %). The first switches and the
cascode units were also small for the NMOS side at the bottom (+2 % at ss, 0.4 V).

Fix: PMOS steering switches 12 um (drop ~40 mV), PMOS cascode unit 8 um, rp 18 kOhm (Vsd ~ 0.18 V),
NMOS switches 3 um and NMOS cascode unit 5.2 um. Worst mismatch over the window and -40 / 125 C:
1.1 % tt, 1.1 % ss, 1.7 % ff (the last at 125 C, where the bias gives 147 uA).
