# Bring-up: the stand-in oscillator ran away

**Seen.** The first behavioural loop (phase-integrator VCO, divider by phase) drove vctrl to 4.3 V;
the divided clock gave 5 edges in 1 µs.

**Cause.** The stand-in integrated phase in cycles on a 1 F node: after 1 µs the node sits near
800, and ngspice's relative tolerance (1e-3 of the value) then allows almost a cycle of error per
step, so sin(2π·phase) was meaningless.

**Fix.** The stand-in is a two-integrator quadrature oscillator (x = cos θ, y = sin θ, amplitude
held at 1), whose states stay within ±1; the taps are cos(θ − k·45°). The all-stand-in loop then
locked from a 1 ns error to 3.8 ps (bring-up run at tt, behavioural).
