# Loop: the settling run's oscillator followed vctrl at once (review L8)

**Seen.** The settling run's behavioural oscillator took f(vctrl) without delay, and nothing on
vctrl stood for the v2i's input. The transistor tuning path does lag: the model bench's vctrl
step at the lock point reads a first-order lag of 4.7 ns at tt, 5.8 ns at ss and 3.8 ns at ff,
and the v2i loads vctrl with 80 to 96 fF, 40 to 60 % of the present C2 (191 fF at tt). The filter
was sized for 2.2 ns.

**Cause.** The v2i's mirrors and the ring's starved-source gates form a slow node behind vctrl;
the first settling run left out both that node and the v2i's gate capacitance.

**Fix.** The settling run now drives its oscillator from vctrl through a first-order lag of the
corner's measured lag_s and puts the measured c_v2i_f on vctrl, both from the model bench's
block_params at the corner (benches/loop.py). The bench prints the phase they cost at the
crossover from the measured R, C1, C2, Icp and the band's gain at the lock point: 10.2 deg at
5.4 MHz (tt), 9.4 deg at 4.1 MHz (ss) and 7.4 deg at 4.8 MHz (ff). The settling run still locks
at every corner with them.
