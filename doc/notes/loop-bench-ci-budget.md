# Loop bench: the CI budget

**Seen.** In a whole CI run of 8dac841 on a clean clone (8 cores), the loop bench passed its
20 minutes at tt and ff and took 19.8 minutes and 28 CPU-min at ss; the whole run took 294
CPU-min. At tt the bench spent 4.9 CPU-min on block simulations, 5.4 on three pre-runs with the
settling run beside them, and 10.9 on the two transistor runs (signoff sim of the loop bench at
tt on 4da3676, schematic blocks and extracted ring, 21.2 CPU-min in all).

**Cause.**
- The block simulations repeated the model bench's: the tuning curves of all 16 bands, and the
  ring's run at the lock point with the 20 ISF kicks at 100 steps a cycle, although the
  settling run and the model's phase step need only the lock band, the lag, the v2i's
  capacitance and the divider delay.
- The pre-runs started at the curve's vctrl for 800 MHz. The curve is swept with `lock` low,
  and the top runs with `lock` high and the real divider, 0.35 % faster at tt, so three or more
  pre-runs were needed. At ff, two presets 0.9 mV apart moved I by a quarter of what the curve
  predicts, and the secant through them sent the next preset 0.12 % past the target (five
  pre-runs in all).
- Every deck ran on ngspice's default sparse solver.

**Fix.**
- The bench sweeps bands 0 to 3 only (0 to 5 in the CI run of 2fde328). The logic's band for
  800 MHz lies there at every corner (0, 1 and 2 at ss, tt and ff), and the bench fails if the
  rule picks the slowest swept band, where a slower one might also hold the target. The model
  accepts a parameter file with some bands for its phase step alone, and refuses it for the
  cold starts.
- The ring's run at the lock point has no kicks and runs at 60 steps a cycle, the step of the
  whole top, in a thread of its own beside the tuning-path, pump, filter and PFD decks. The
  late threshold and the presets are not simulated: the model takes a file for the phase step
  alone without them. The ring's frequency at the curve's vctrl, read over the 8 cycles before
  57.5 ns where the pre-runs read I, moves the first preset. The top's static gain with `lock`
  high is about 1.1 (tt) to 1.3 (ff) times the chord of the curve swept with `lock` low, so
  the second pre-run usually lands within 0.02 %.
- A secant or quadratic preset correction is taken only when its slope is within a factor of 2
  of the curve's; otherwise the curve's slope is used.
- The stepped and unstepped runs no longer repeat the start. The last pre-run writes every
  node's voltage at 50 ns (ngspice's `wrnodev`); one run continues from it through the six
  locked cycles and writes a second snapshot 2 ns before the step's edge; the stepped and the
  unstepped run both continue from that one, so they start from exactly one state. Each run's
  waveform is the three pieces joined. On a 65 ns pre-run at tt, a run continued from a
  snapshot at 45 ns put the fb edges within 0.3 ps and I's edges within 0.9 ps of the
  uninterrupted run. The whole top steps 31 100 times at ff against 38 500 before.
- 50 steps an 800 MHz cycle in the whole top were tried and not adopted: at tt the step
  response grew a kink at cycle 13 and its peak read 16.4 against 9.3 ps (model_error_pct 38
  against 8 %), and I ran about 0.05 % slower than at 60 steps.
- The whole top, the settling run and the ring's sweeps run on KLU. On the pre-run deck at tt KLU
  gave the same fb edges to 0.1 ps in 47 against 65 CPU-s; on the quad, ring, PFD and pump
  benches it gave the same figures in 16 to 26 % less CPU time.

**Figures after** (`signoff sim signoff/avequad.toml loop --corner C --samples 0`, each beside
other runs on the 8-core machine, schematic blocks and extracted ring): at tt 7.3 min and 12.0
CPU-min (commit 82973a4), at ff 8.3 min and 13.6 CPU-min (commit edac9d5, with bands 0 to 5
and no late or preset decks). The CPU time of one bench moved by up to 15 % with the load
beside it; the CI run's own figures are in the document "CPU record".

**After the 250 µA pump and the filter's C2** (design note "Filter: a kit C2 on a stronger
pump"), the settling run's deck of the loop bench at ff took 180 CPU-s against 145 on the
circuits before, run side by side on this machine: the pump has ten fingers with their steering
gates, and the filter its preset followers. The settling run's time step was tried at 50 and
100 ps on that deck. Its static offset read -24.1 and +4.3 ps against -5.5 ps at 25 ps, and the
transistor runs read -5.4 ps, so the 25 ps step stays. ngspice's device bypass (`.options
bypass=1`) on the same deck saved 10 % of its CPU time and moved the offset to +10.2 ps, so it is
not used either.

The block decks' tuning sweep (model bench and loop bench) runs at the ring bench's steps, 14 ps
for codes 0 to 7 and 22 ps for 8 to 15, instead of 11 and 17 ps. At first ngspice stopped on
"timestep too small" at a band bit's edge at tt and ss. With `minbreak=0.1p` the sweep runs at
every corner, in 3.08 against 3.82 CPU-min at tt (the same bands' decks run by hand on the model
bench's netlists of commit 1097c6d), and the curves moved by at most 0.03 % (905.04 against
905.30 MHz for band 0 at vdd/2).


## The settling run's oscillator, the first preset and the ring's run (checked, not adopted)

The loop bench took 9.8 min and 17.3 CPU-min at ff in `signoff sim signoff/avequad.toml loop
--corner ff --samples 0` on da4c572 (schematic blocks, extracted ring), beside one hand-run
settling deck for part of the time. Its figures were those of the CI run of da4c572. Three ways
to cut its time were tried on that run's decks by hand, one ngspice thread a deck and at most
three decks at once on the 8-core machine. None kept its figures, so the bench is unchanged.

**Phase-integrator oscillator.** The settling run's two coupled integrators (x, y) were replaced
by one phase node (dθ/dt = ω(veff), fb from sin(θ + φ) through the same tanh and kit inverters),
which trapezoidal integration follows exactly at any step. At 25 ps it gave the same figures as
the two integrators, so the 20 ppm frequency error of the pair does not set them. The maximum step
was then raised, ngspice's own step control taking the PFD and pump edges. The table gives the
static offset and lock_err_ps (settling decks of the CI run of da4c572, model oscillator,
schematic blocks).

| Oscillator | Maximum step | ff offset | ff lock_err_ps | ss offset | tt offset |
|---|---|---|---|---|---|
| two integrators | 25 ps (today's deck) | -9.8 ps | 13.9 | -40.3 ps | -19.8 ps |
| phase | 25 ps | -9.7 ps | 13.9 | -40.4 ps | -19.8 ps |
| two integrators | 50 ps | -27.3 ps | 27.5 | | |
| phase | 50 ps | -27.3 ps | 27.6 | | |
| two integrators | 100 ps | +0.8 ps | 8.6 | | |
| phase | 100 ps | -1.1 ps | 4.4 | | |
| phase, `chgtol=1e-16` | 100 ps | -8.3 ps | 13.2 | | |

The larger steps move the offset by the same amount with either oscillator, so the cause is in
the transistor part. ngspice's step control accepts a charge error up to its `chgtol` (10 fC) a
step, where the offset moves by 1 ps for each 0.24 fC of the pump's net charge a cycle at ff. A
`chgtol` of 0.1 fC brings the 100 ps run to -8.3 ps, still 1.5 ps off, for 126 CPU-s against
132 for the 25 ps deck (each beside two other decks), and `trtol=1` alone gave about -7.7 ps. The settling run keeps
its two integrators and its fixed 25 ps step.

**Ring at the lock point at a second vctrl.** A second run of that deck, without the step, 1 %
of 800 MHz below the curve's vctrl, costs 20 to 30 CPU-s. The secant through the two runs puts
the first preset at 0.7740, 0.7408 and 0.8024 V at tt, ss and ff. There the pre-runs of the CI run
of da4c572 read I about +0.022, +0.031 and +0.04 % off 800 MHz, against F_AIM of 0.02 %. The
ring's deck (no pump, PFD or filter) runs 0.02 to 0.04 % off the whole top at the same vctrl,
which is as large as the slope error the secant removes, so a second pre-run would still be
needed at ss and ff.

**An earlier vctrl step in the ring's run.** With the step at 62.5 ns instead of 97.4 ns the run
would be 30 % shorter, but at ff the lag read 5.02 against 4.60 ns and the fast gain 135.7
against 143.7 MHz/V, because the tuning path still creeps then.

**A pre-run stopped 1 ns after its first fb edge past 55 ns** (instead of at 65.5 ns) would save
about a tenth of each pre-run. Each `stop` and `resume` in ngspice moves the later time points,
though. With a stop at 55 ns, the clk_i edges after it moved by up to 1.2 ps and I's frequency
before the placement moved by 0.0015 % (tt). Stopping there is not used.
