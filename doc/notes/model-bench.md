# Model bench: block simulations

**Pump sweep one point short.** The DC sweep of vctrl from 0.4 V to vdd - 0.4 V in six steps
stopped after six points: the last step's sum came out a hair above the stop and ngspice dropped
it. The stop is now a tenth of a step past the top.

**Net charge run too long for the budget.** pumpq's method (aligned edges, 165 ns, charge over the
last three cycles) took 25 s of the bench's CPU. Its length comes from the operating point: a
state flip-flop set there leaves the pump's dum follower carrying the pump current, and after the
first edges clear it the follower needs about 100 ns to return. Held reset through the operating
point (`.ic` on the PFD's reset net), the flip-flops start at rest and the charge a cycle is
within 1 % of its settled value from the fourth cycle on (tt: -0.092 fC against -0.0935 fC after
150 ns). The run now lasts 65 ns and takes the fourth to sixth cycles.

**Lock point 1 % fast.** At tt the vctrl that the five-point curve gives for 800 MHz (0.793 V)
runs the ring at 809 MHz. The points themselves are right (a single slot at 0.793 V reads
809 MHz, as the ISF run does); the tuning curve is concave, so straight lines between its points
lie below it. The ISF run is at the lock point within that 1 %. A model that interpolates the
curves should not do so linearly between five points where it needs the frequency to better
than 1 %.

**Noise fit of an off device.** A path of o0p's devices that is off at a bias point carries
about 1e-32 A²/Hz, which does not follow S + K/f, and the two-part fit gave a negative K. The fit
now drops a part that comes out negative and refits the other.

**Slots too short at ss.** With every slot 2 slowest periods long, less 5 % a level up the
window, an ss slot at vdd - 0.4 V held two crossings after its settling time, not the three of a
whole cycle, and the bench stopped. Above the window bottom the ss periods are 0.71 to 0.78 of the
slowest estimate, not 0.8 or less. Each slot is now 2.1 expected periods of its level (0.92 of the
estimate at the bottom, 0.82 above), of which 1.6 are measured.

**Late threshold not bracketed at ss.** Three channels at 200, 250 and 300 ps bracketed late's
threshold at tt (275 ps) and ff (225 ps), but at ss late stayed low at 300 ps. Five channels cost
0.8 CPU-min. The threshold is now bisected over 150 ... 500 ps in four one-channel runs (22 ps
resolution, 0.2 CPU-min): 314 ps at ss.

**Reference noise had no operating point at ss.** .noise on the PFD with its reference input at
the switching point of its first inverter failed gmin and source stepping at ss and fell into
ngspice's pseudo-transient start: the flip-flops' clock sits half way there. The reference's
timing noise now comes from a copy of the PFD's input stage (its two kit inverters and wire
loads, an inv_1 for the flip-flop's clock pin), and the divider's from a copy of div's output
stage, each driven at its switching point.

**Timing noise read at the output overstated the divider tenfold.** Divided by the output's
slew, the output noise of div's output stage at its static switching point carries the stage's
whole DC gain, which an edge passing through in 150 ps never sees (2.9e-30 s²/Hz at 1 MHz, 4 ps
rms in the loop's band). Each source's noise is now referred to its input and divided by the
input edge's slew (the ring-clocked latch output for the divider, the 100 ps reference edge),
and averaged over 10 kHz ... 4 MHz into one white figure: 2e-33 s²/Hz at tt.

**Ring noise set by its tuning path, not its stages.** With only the ring's own devices (ISF and
.noise at eight bias points of the cycle) the free-running ring at 800 MHz comes to
S_phi = 40/f² + 4.6e7/f³ rad²/Hz at tt (v2i and ring of 74d5be1). Its tuning path adds about a
thousand times that: referred to vctrl, bias, v2i and integ's centre current come to 500 nV/√Hz
white and 1.6e-7 V²/f at tt (815 nV/√Hz at ss), which through Kv (405 MHz/V at the lock point)
give 4.1e4/f² + 2.6e10/f³, and the model's random jitter rises from about 3 ps to 28 ps at tt
and 38 ps at ss. The cause is the v2i's low transconductance (about 65 µA/V) against the
standing currents it folds (I0 = 96.5 µA, IF = 80 µA, each a copy of the bias block's 10 µA):
their noise stays while the signal current is small, and the ring's starved sources copy it
24 times into every stage at once, where no stage averages it out. At 1 MHz the largest
contributors are the bias block's core devices (xmn1, xmp3, xmp4), the v2i's xmn34 (flicker) and
its NMOS diodes. The bench adds this term to ring_sphi. The fix belongs to the bias and v2i
(less standing current and quieter references for the same window, or a filter on vbp and vbn
weighed against the tuning path's lag).

**Too few time steps at ff after the ring's redesign.** With the ring and v2i of 74d5be1, code 0
reaches 1616 MHz at vdd - 0.4 V at ff, and the sweep's 12.5 ps step gave it 49.5 steps a cycle;
the bench stopped, as it must. The steps are now 11 ps for codes 0-7 and 17 ps for codes 8-15
(50 a cycle up to 1.8 and 1.17 GHz).

**Two-path fit left 2.3 % up to 2 MHz.** Fitted from 100 Hz to 2 MHz, H0 (ρ + (1 − ρ) / (1 +
j2πfτ)) missed the transconductance from vctrl to stage 4's starved sources by 2.3 % of H0 at tt
(extracted ring, the block simulations of a model-bench run). The fast path's own delay, about
6 ns (4.7° at 1.6 MHz, 13° at 6.3 MHz), is not part of that form. The model carries this delay
as lag_s, which the bench measures on the ring. The fit now stops at 0.5 MHz, where it leaves
0.5 % and gives ρ and τ within 0.2 % of the wider fit (ρ 0.320, τ 8.44 µs), and it fails above
1 %.
