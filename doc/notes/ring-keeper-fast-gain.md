# ring: the keepers moved the lock point down the fast gain (kv_fast_design)

**Seen.** With the bank keepers (ring-bank-keepers.md), kv_fast_design at tt fell from 125.06
to 103.29 MHz/V (row 110 to 132). Both figures come from the model bench with the extracted ring.
The first is from a checkout without the keepers. The second is from main and from signoff sim on
branch kvfast, which gives the same figure. The logic's lock point in band 1 moved from 0.7836
to 0.8573 V. Over the same move, the slope of the five-point tuning curve fell only 3 %, and
kv_fast_ratio changed from 0.3356 to 0.3381. The ring's start time (1.39 to 0.05 ns) and its
ISF figures (Γ_rms 1.109 to 0.443) changed too.

**Cause.** The lock point moved along a bend in the curve that the five points don't show.
Neither the ring's response to the step nor the measurement explains the drop.

The bench's ring deck from each run was rerun with vctrl moved and more nets saved (extracted
ring, tt, 20 mV step read over 15 ns). Each cell gives the step's gain and the ring's frequency
before the step:

| Ring | vctrl 0.7836 V | vctrl 0.8573 V |
|---|---|---|
| without keepers | 125.1 MHz/V, 804.8 MHz | 109.4 MHz/V, 830.8 MHz |
| with keepers | 120.0 MHz/V, 776.6 MHz | 103.3 MHz/V, 802.0 MHz |
| with keepers, gates at vdd (plates floating) | | 107.0 MHz/V, 806.6 MHz |

On the ring without keepers, the move alone costs 12.5 %. At a fixed vctrl the keepers cost 4 to
6 %, and almost all of that is the ring's lower frequency: Kv/f at a given vctrl differs by only
0.6 % and 2.2 %. The keepers don't slow the step's response either. The lag reads 5.33 and
5.32 ns, and the frequency after the step settles within 10 ns on both rings.

A fine static sweep, on the same decks with lock low, shows the bend. vctrl rises in 20 mV
stairs, each held 15 ns and read over its last 5 ns. A second sweep on the ring with keepers
holds each stair 30 ns and reads its last 8 ns. The tables give the local slope in MHz/V:

| Curve | at 0.7836 V | at 0.8573 V |
|---|---|---|
| without keepers, 15 ns stairs | 382.7 | 337.5 |
| with keepers, 15 ns stairs | 368.4 | 326.9 |
| with keepers, 30 ns stairs | 368.8 | 324.5 |
| the model's monotone cubic through the run's five points | 386.0 | 359.0 |

In all four cases in the first table, the step reads 0.316 to 0.327 of the local slope, where
kv_fast_ratio is 0.336 to 0.338. The bend comes from the v2i, because IP fades out above vdd/2.
In the split deck of each run, H0 per µA of the copied sources' current fell 14 %: 1305.2 µA/V
at 599.4 µA (p side) at 0.7836 V, and 1206.1 µA/V at 644.6 µA at 0.8573 V. The keepers slow band
1 by about 3.5 %, so 800 MHz needs 7.5 % more current and a higher vctrl. Band 1 gives 815.5 MHz
at vmid, just above the band rule's 812.5 MHz, so the logic keeps band 1 and the lock point sits
43 mV below vmid. Without the keepers band 1 gave 843.7 MHz at vmid.

The measurement holds up:
- **Creep.** With the keepers, the frequency is flat before the step: the no-kick deck drifts
  −0.03 MHz/µs from 75 to 97 ns. Without the keepers the floating plates still crept at
  +4.5 MHz/µs, which added about 4 MHz/V to the old 125 MHz/V.
- **Kicks.** Without the kicks the step reads 104.5 and 125.9 MHz/V, so the kicks move the
  reading by about 1 %.
- **Start figure.** With the keepers, the first cycles already run within 2 % of the reference
  window: the creep from the start is 793 to 802 MHz over 60 ns, against 783 to 805 MHz without
  keepers.
- **Γ figures.** The change in Γ is not the ring. q_max is taken from o0p's slope at the start of
  the kick with the largest |h|. That kick started on o0p's turn-over at −3.4 V/ns before the
  keepers and on its fall at −8.1 V/ns after them, while the peak |h| stayed at 3.45e12 and
  3.58e12 rad/C. The ring without keepers at 0.8573 V reads Γ_rms 31.1, its kick at
  −0.12 V/ns. This is a bench issue of its own.

**Fix.** Nothing changes on this branch. The keepers are already the minimum device, and the
band rule belongs to a later issue. Keep these figures in mind when you take that issue up:
- Band 1 meets the row only with the lock point at about 0.83 V or below. The same deck at
  0.828 V reads 110.3 MHz/V at 792.3 MHz, so band 1 would have to be about 8 MHz (1 %) faster
  there.
- Band 0 overshoots. At 0.7255 V, the five-point curve's 800 MHz point, the ring with keepers runs
  at 811.1 MHz with 135.1 MHz/V. So at tt no band of this ring meets the row.
- Don't raise the fast share to get 118 MHz/V at today's lock point. It would overshoot as soon
  as the lock point moves back down the curve.
- The model overstates the gain. Its curve gives 359 MHz/V at 0.8573 V, against the ring's local
  327 MHz/V. So the model's loop at tt runs on 121 MHz/V where the ring gives 103 to 104, and the
  bandwidth and phase margin rows at tt read that higher gain. The model binary of branch kvfast,
  run on that run's parameter file with kv_fast_ratio scaled to 0.2877 (103 MHz/V at N = 8),
  puts N = 8's crossover at 3.30 MHz instead of 3.85 MHz, under the bandwidth row's 3.6 MHz.
