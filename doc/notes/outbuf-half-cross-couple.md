# outbuf: duty cycle off by 2.2 % with a half-strength cross-coupled pair

**Symptom.** First cut of `spice/outbuf.sp` (two mirrored self-biased differential stages, an
inverter behind each, a cross-coupled inverter pair of half the inverters' strength between them,
then a single inverter chain to the 50 fF pin): 52.2 % duty at 800 MHz, 51.4 % at 500 MHz, tt,
from a bench differential source whose taps cross at mid-supply, and 52.3 % with taps that cross at
0.47 V (kit inv_1 drivers with slow rise). Scratch transient at tt, ngspice.

**Cause.** The self-biased stage's output rises more slowly than it falls: 35 ps more at a
mid-supply input crossing, 73-100 ps at a low one (the NMOS pair is nearly off there). A
half-strength cross-coupled pair took out only half of it (36 ps left at the inverter outputs),
and the single chain to the pin carried the rest, plus 7 ps of its own, into the duty: 27 ps of a
1.25 ns period.

**Fix.** Cross-coupled pair c/d as strong as the inverters that drive it (then the two stages'
opposite skews cancel at the crossing: < 13 ps at c at every corner and input common mode), a
second, half-strength pair on the next inverters (e/f) with a dummy inverter on d, and a P = 2N
driver. Bench-source result after the fix: duty error -3.8 to +1.1 ps (|error| < 0.4 % at 800 MHz)
at tt, ss and ff, for crossings at 0.9 V and at 0.5 V; power 0.38 mW at 800 MHz, tt.
