# Model against transistors: the step comparison was misreferenced

**Seen.** On the same 100 ps reference step from lock, the larger error of peak and settling
time between the model and the transistor loop read 28.8 % at tt and 36.8 % at ss (row 20 %),
and 7.6 % at ff. The first edge error after the step read 95 ps at tt, although it cannot
depend on the loop: the ring's edge that clocks the feedback edge leaves the ring about 0.5 ns
before the stepped reference edge arrives.

**Cause.** The transistor run's locked stretch was still pulling in (tt: I +0.016 % off, edge
errors 5 4 1 −2 −3 −4 ps), and the bench took the step response as the edge errors less that
stretch's mean. The pull-in's own transient then rode on the step's answer, so the tail sat at
−20 to −24 ps at tt and −34 ps at ss. The model, started from the preset vctrl with the ring as
far off as the stretch, drifted in its own way.

**Fix.** The loop bench now runs the transistor top twice, side by side and from the same
state: the same deck and initial conditions, the same reference up to the step, one run with
the step (tr_stepped) and one without (tr_unstepped). The step response is the difference of
their edge errors, so a drift present in both cancels. The bench fails when the two runs have
different cycle counts, differ by more than 0.1 ps before the step, or when the stepped
reference does not lead by exactly the step. The locked stretch's figures (spur, deterministic
jitter, power) come from tr_unstepped, the pump-charge signs from tr_stepped and the counts
from both. The model is run twice in the same way, with and without the step, from the
transistor runs' band, vctrl and ring offset at the step, and differenced too. The second
transistor run costs 2.6 to 3.8 CPU-min a corner but no wall time of its own: the whole bench
took 11.9, 14.0 and 13.8 CPU-min and 8.5, 9.8 and 9.4 minutes at tt, ss and ff in the runs
below.

Note that the model's differenced answer does not depend on its start state: the preset vctrl
or the vctrl at the step, with the ring's offset or without it, moves model_error_pct by at
most 0.1 points at every corner. The whole change in the figure comes from the transistor
side.

## Figures

model_error_pct of the loop bench (transistor loop with the extracted ring and the other blocks
as schematics, against the model). "Before" is the CI run of 67fd34f. "After" is a run of the
loop bench with this change, outside CI
(`signoff sim signoff/avequad.toml loop --corner C --samples 0 --out build/k2_C`). The old
reference (tr_stepped less its locked mean, and the model undifferenced from the preset vctrl)
applied to the runs after gives 28.9, 36.6 and 7.5 % and the first errors in the table (tt
95 ps in the CI run as well), so the change in the figure is the reference's, not the
machine's.

| Corner | Before (%) | After (%) | First error, old reference (ps) | First error, differenced (ps) | Row |
|---|---|---|---|---|---|
| tt | 28.8 | 14.2 | 95 | 99.9 | met |
| ss | 36.8 | 27.9 | 94 | 100.1 | missed |
| ff | 7.6 | 33.6 | 95 | 100.0 | missed |

The first error now reads the step itself to within 0.1 ps. The ff figure of 7.6 % was met by
chance: the pull-in added about 5 ps to the transistor loop's undershoot, which brought it to
the model's.

| Corner | Transistor peak (ps) | Model peak (ps) | Transistor settling (cycles) | Model settling (cycles) |
|---|---|---|---|---|
| tt | 15.2 | 16.1 | 4.26 | 4.87 |
| ss | 12.0 | 15.3 | 5.69 | 6.25 |
| ff | 15.1 | 20.2 | 5.35 | 5.05 |

## Where the row is still missed

The differenced edge errors (ps) after the step, one a reference cycle, from the runs above.

| Cycle | ss transistor | ss model | ff transistor | ff model |
|---|---|---|---|---|
| 0 | 100.1 | 100.0 | 100.0 | 100.0 |
| 1 | 92.0 | 90.4 | 82.8 | 84.3 |
| 2 | 74.2 | 74.7 | 66.0 | 65.0 |
| 3 | 56.6 | 58.7 | 49.4 | 47.6 |
| 4 | 40.7 | 44.4 | 35.6 | 32.8 |
| 5 | 26.9 | 32.2 | 23.7 | 20.5 |
| 6 | 16.9 | 22.1 | 13.2 | 10.4 |
| 7 | 8.5 | 13.8 | 4.1 | 2.2 |
| 8 | 3.1 | 7.0 | −3.8 | −4.3 |
| 9 | −1.4 | 1.6 | −9.6 | −9.4 |
| 10 | −5.2 | −2.8 | −11.6 | −13.2 |
| 11 | −7.6 | −6.3 | −13.3 | −16.1 |
| 12 | −9.1 | −9.0 | −14.7 | −18.0 |
| 13 | −10.1 | −11.0 | −15.1 | −19.3 |
| 14 | −10.7 | −12.6 | −14.9 | −20.0 |
| 15 | −11.2 | −13.7 | −14.0 | −20.2 |
| 16 | −11.6 | −14.5 | −13.0 | −20.0 |
| 17 | −11.8 | −15.0 | −11.9 | −19.5 |
| 18 | −12.0 | −15.2 | −11.1 | −18.8 |
| 19 | −11.9 | −15.3 | −10.9 | −17.9 |
| 20 | −11.8 | −15.2 | −9.5 | −16.9 |
| 21 | −11.5 | −15.0 | −8.1 | −15.9 |

The first three cycles agree within 2 ps at both corners. At ss the model then falls behind by
up to 5 ps (cycles 4 to 8) and undershoots 3 ps deeper. At ff the model undershoots 5 ps deeper
and later (cycle 15 against 13). At ff the transistor loop's answer also bends between cycles 9
and 11. There the stepped run's edge errors read −14, −16 and −17 ps and its pump charge
−2.1, −2.2 and −2.3 fC, against 9.2 and 6.7 fC at 97 and 79 ps. The model's dynamics
are not changed yet. Its gain at the lock point and its tuning lag, both fitted from the block
simulations, remain the suspects.

## The model's dynamics at ss: three attempts (the second step of review K2)

After the differencing and the 34-cycle record, the CI run of 8d749a9 read 7.7, 31.5 and 7.2 %
at tt, ss and ff. At ss the transistor loop's undershoot still grows until cycle 21 and peaks
at 14.1 ps, against the model's 9.7 ps at cycle 20; the first ten cycles agree within 4 ps.
The model runs below are the model binary of bed3bef on the loop bench's parameter files and
the transistor step responses of that CI run (the loop bench's model step, run by hand with
keys changed); the transistor runs are that run's decks, changed as said, run outside CI with
the sign-off start-up file at ss.

| Attempt | tt (%) | ss (%) | ff (%) | Adopted |
|---|---|---|---|---|
| None (CI run of 8d749a9) | 7.7 | 31.5 | 7.2 | |
| 1. Fast gain at the lock point from the lag run | 3.2 | 29.1 | 3.8 | no |
| 2. A second pole on the fast path | not built | not built | not built | no |
| 3. The transistor answer's part odd in the step, at ss | | 9.7 | | no (analysis only) |

**1. Local gain.** The lag run (a 20 mV vctrl step on the running ring at the lock point)
reads 126, 68 and 142 MHz/V, where the model's curve slope times the fast share gives 118,
71 and 136 MHz/V at tt, ss and ff (ratios 1.067, 0.957 and 1.044). Scaling the fast share by
those ratios brings tt and ff closer but leaves ss missed, and at tt it makes the model's
first cycles faster still (85.3 ps after one cycle, against the transistor's 88.2 and the
model's 86.3 before). Not adopted: the row stays missed at ss, and the bandwidth and phase
margin rows would follow a gain taken from a one-sided 20 mV step.

**2. A second pole.** The split deck's AC sweep (the loop bench's split.sp at each corner,
rerun to 100 MHz) puts the fast share within 0.5 % of its value from 0.3 to 5 MHz (0.335,
0.334 and 0.338 of H0 at 1 MHz), and its phase at 5 MHz at -9.9, -11.7 and -8.9 degrees,
within 0.5 degree of the first-order lag that the model takes from lag_s (5.4, 6.3 and 4.7 ns).
The next pole sits above 10 MHz, where it moves the first cycle by well under a picosecond; it
can't move cycles 10 to 30, where the miss is. Not built.

**3. Linearity at ss.** Two more transistor runs from the same state, with the reference
stepped by -100 ps (lagging) and by +50 ps, differenced against the CI run's unstepped run:

| Step | Peak after the first zero crossing, per 100 ps of step (ps) | Settling (cycles) |
|---|---|---|
| +100 ps (CI run) | 14.1 | 6.53 |
| +50 ps | 12.2 | 6.70 |
| -100 ps | 7.2 | 7.30 |
| Part odd in the step, (+100 less -100) / 2 | 10.5 | 6.91 |
| Model | 9.7 | 6.23 |

The transistor loop at ss is not linear at this step size: the part even in the step
((+100 plus -100) / 2) reads -3.6 ps from cycle 20 to 26, and scales as the step squared:
per 100 ps, the +50 ps run reads the odd part plus half the even part (10.5 + 1.8 against
12.2 ps).
The odd part against the model gives 9.7 % (peak 10.5 against 9.7 ps, settling 6.91 against
6.23 cycles). The model's linear dynamics match; the miss is the transistor loop's
second-order term. Where it comes from is not settled:
- The tuning path is not it. A single vctrl spike of +36 and -36 mV (6 ns decay, the size the
  pump puts on C2 at a 100 ps step) on the running ring at the lock point (the loop bench's ISF
  deck at ss, without kicks) moves the phase by 19.3 ps odd 40 ns after it, and by at most
  0.6 ps even within 140 ns.
- The pump's charge a cycle against the edge error, over the four runs, falls from 0.100 fC/ps
  to 0.088 fC/ps where fb leads by more than 60 ps. That makes the lagging step's answer
  shallower, but the +100 ps run stays within -57 to +65 ps, where the slope is even.
- Halving the time step (120 a ring cycle; both runs) moves the +100 ps answer by up to 4 ps in
  cycles 5 to 9 and by 0.4 ps at the peak. The runs at the finer step also start about 70 ps
  further from the locked offset, since the ring's start differs, so they are not a clean
  check of the step alone.

The loop bench is not changed: measuring the odd part alone would take a third transistor run a
corner (about 4.5 CPU-min, past the CI budget) and would drop a behaviour of the transistor
loop from the comparison. The row stays pending at ss with these attempts. The next one is a
pump charge table over edge errors of both signs, taken from the PFD deck, in the model.

After the pump's lock-edge steering (design note "Pump: the lock edge kicked vctrl by 44 to 78
fC") and the 28-cycle record, the CI run of fc19dec reads 4.2, 30.4 and 15.6 % at tt, ss and
ff: the transistor loop peaks at 9.8, 13.9 and 11.1 ps against the model's 10.1, 9.7 and 12.8
ps. The pump's change moved the ff figure from 7.2 % but keeps it inside the row.

## Fourth attempt: the pump's charge table

The model was given the PFD and pump's charge a reference cycle against the edge error as a
table of 13 points from -300 to +300 ps, taken at the corner in one run of the model bench's
PFD deck (six cycles at zero error, then two cycles at each error, the pump's memory of earlier
cycles fitted out). At the PFD's reset the model added the table's departure from the straight
line of the pump's currents, so a straight table gave exactly the model before it. Two decks
were tried: vctrl held at the lock point by a source, and the pump driving the loop filter and
the v2i's input capacitance as in the loop. The attempt is on branch `pumptable` (commits
8a5e058 to 4a20596) and is reverted by 6483ec6.

Charge a cycle (fC) from the PFD deck, schematic PFD and pump. The ss rows come from the loop
bench at ss on commit f45d878 (held) and from the same deck run by hand with that run's
netlists (filter), the tt rows from the loop bench at tt on commit 4a20596 (filter) and by hand
(held).

| Edge error (ps) | -300 | -120 | -35 | -15 | 0 | 15 | 35 | 120 | 300 |
|---|---|---|---|---|---|---|---|---|---|
| ss, vctrl held | -30.37 | -12.43 | -3.47 | -1.46 | 0.29 | 1.95 | 4.11 | 13.29 | 30.30 |
| ss, on the filter | -27.62 | -11.43 | -2.97 | -0.96 | 0.04 | 1.53 | 3.50 | 11.92 | 27.74 |
| tt, vctrl held | -28.77 | -11.61 | -3.65 | -1.07 | -0.31 | 1.10 | 3.84 | 11.27 | 27.18 |
| tt, on the filter | -25.81 | -10.52 | -3.14 | -0.66 | -0.40 | 0.86 | 3.34 | 9.96 | 24.73 |

The pump's currents are 107.4 µA at ss and 98.9 µA at tt. Far from zero the table bends as
expected: at ss the slope falls from about 0.11 fC/ps within ±70 ps to 0.09 to 0.10 fC/ps
beyond ±200 ps. Near zero it is not straight. Between -35 and +35 ps the slope at tt runs from
0.05 to 0.14 fC/ps with vctrl held and from 0.02 to 0.12 fC/ps on the filter. The slope dips
between -15 and 0 ps in both tt tables and in the ss table on the filter.

model_error_pct with each pump in the model, on the transistor step responses of the loop bench
runs at each corner (the figure of the bench where the run carried that table, the model's
step rerun by hand from the run's state otherwise):

| Model's pump | tt (%) | ss (%) | ff (%) |
|---|---|---|---|
| Straight, as before | 4.3 | 30.2 | 15.4 |
| Table, vctrl held | 55.9 | 33.6 (bench) | 6.7 |
| Table, pump on the filter | 110.5 (bench) | 15.6 | 26.6 (bench) |

The runs are `signoff sim signoff/avequad.toml loop --corner C --samples 0` at ss on commit
f45d878 and at tt and ff on commit 4a20596, outside CI (transistor loop with the extracted ring
and the other blocks as schematics). The ff table with vctrl held comes from the deck run by
hand with the ff run's netlists. The transistor step responses peak at 9.8, 13.9 and 11.1 ps
at tt, ss and ff, as in the CI run of fc19dec.

Not adopted: no table meets the row at every corner, and at tt the table breaks a row that the
straight pump meets. The dip near zero sets the model's tail, and the transistor loop's step
answer does not show it. What the loop bench can't settle:
- With the pump on the filter, the points near zero move by up to 0.5 fC between a 20 ps and a
  5 ps time step (tt). With vctrl held, the point at 300 ps moves by 0.08 % between 20 and
  10 ps (ss).
- With vctrl held, the pump carries 4 % of each change of its charge into the next cycles,
  decaying by 0.6 a cycle. On the filter that memory is gone, and the charge at +70 ps (7.0 fC
  at ss) matches the transistor loop's 6.9 fC at 69 ps, where the held deck reads 7.9 fC.
- The ss figure of 15.6 % holds only while the model locks at -2 ps, inside the dip. The
  transistor loop locks at -29 ps at ss (settling run and both transistor runs). The model
  moved there by 0.29 µA of extra leakage into vctrl reads 31 %. The transistor loop thus puts
  about 2.6 fC a cycle on vctrl outside the pump's pulses that no parameter of the model
  carries.

Note that in this deck a fb edge stepped by a PWL source stopped ngspice on "Timestep too
small" (ss, fb 70 ps ahead) until `minbreak` was set to 0.1 ps. The row stays pending.

## The transistor answer at ss moves with the loop bench's start

After the loop bench's changes for the CI budget (design note "Loop bench: the CI budget": KLU,
the pre-runs started from the ring's frequency with `lock` high, the stepped and unstepped runs
continued from one snapshot), the transistor step response at ss peaked at 8.4 ps in the CI run
of 4570c63 (6.9 ps in a run of the loop bench at ss on 80d3622, 13.9 ps in the CI run of
fc19dec), while the model's stayed at 9.7 ps. model_agreement read 4.0 / 15.4 / 14.3 % at tt /
ss / ff in that CI run, inside the row, and its pending row was removed. The model was not
changed: the transistor loop at ss locks near -30 ps, where its answer is not linear in the step
(the third attempt above), and its peak depends on the state the runs start from (the preset
within 0.02 %, the static offset, vctrl at the step). The row can therefore move across its limit
when the loop bench's start changes, although the model and the circuits do not.

## On the 250 µA pump and the filter's C2

With the pump at 250 µA and the filter's own C2 (design note "Filter: a kit C2 on a stronger
pump"), the loop bench on commit 1097c6d (signoff sim at each corner, schematic blocks,
extracted ring) reads model_agreement 13.0 / 36.7 / 31.7 % at tt / ss / ff. The transistor
loop's step response peaks at 9.0 / 7.2 / 9.9 ps against the model's 10.2 / 9.9 / 13.0 ps. It
falls more slowly than the model's over the first cycles (80.0 against 76.4 ps two cycles after
the step at ss) and undershoots less.

Two causes were ruled out on those runs:
- **The pump's gain.** The model rerun from the ss and ff parameter files with both currents
  scaled by 0.9 and 0.8 peaks at 10.6 and 11.5 ps (ss) and 13.9 and 14.9 ps (ff). A weaker pump
  deepens the model's undershoot, while the transistor loop's is shallower.
- **The pump's bend.** The charge a cycle of the stepped run less the unstepped one, against the
  edge error, stays within 0.23 to 0.25 fC/ps from 100 down to 20 ps at ss. At ff it falls from
  0.23 fC/ps at 40 ps to 0.19 fC/ps at 100 ps, which shortens the first cycles' correction
  there, but ss misses by more with no bend.

The row is listed again in `signoff/pending` at ss and ff, with these and the four attempts
above.

In the CI run of 237c578, after the pump's net charge at zero error was mended, the row reads 5.5
/ 34.0 / 37.3 %. The transistor loop's peak is 10.0 / 7.4 / 20.5 ps against the model's 10.2 /
9.9 / 12.8 ps. At ff the transistor peak moved from 9.5 ps (CI run of 773442e) to 20.5 ps, which
is another sign that the transistor answer depends on the state the runs start from.


## Fifth attempt: the slow line on the running ring

Review S3 read the model's deeper undershoot tail at ss and ff as a slow path that is too strong,
and traced it to kv_fast_ratio and slow_tau_s, which the model bench fits from an AC run with the
ring held on a bench supply at 0 V. The slow line was therefore measured once on the running ring
at ss and compared with that fit.

**What was run.** The hand script `benches/slowline.py` builds the model bench's loaded ring (bias,
v2i, the extracted ring with its tap loads and the real divider, lock high from the operating
point) at the lock point of a model bench run at ss (band 0, vctrl 0.7777 V), and runs it twice
side by side from the same state: once with a 10 mV vctrl step at 50 ns and once without, each 2.5
µs past the step at 50 time steps a ring cycle (trap, KLU, one thread, about 15 CPU-min a run). The
step response is the difference of the two runs, window by window (16 ring cycles), so the lines'
own drift from the ring's start cancels. Each slow line is fitted as a first-order lag behind its
diode node with a jump at the step (about 30 µV, coupled through capacitance), and the frequency as
a fast step plus a slow part that follows the lines' moves.

```
signoff sim signoff/avequad.toml model --corner ss --samples 0 --out build/base_ss
SPICE_USERINIT_DIR=build/base_ss/spice python3 benches/slowline.py build/base_ss/spec/model/ss \
    --code 0 --vctrl 0.7777 --vdd 1.71 --span 2.5e-6 --out build/slowtau_ss
```

| At ss, band 0, 800 MHz | AC fit, ring held (model bench) | Running ring (hand script) |
|---|---|---|
| PMOS line (vbps) tau (µs) | 9.12 | 10.76 |
| NMOS line (vbns) tau (µs) | 12.32 | 12.15 |
| slow_tau_s, one pole for both lines (µs) | 10.88 | 11.71 |
| Fast share | 0.334 (current of the copied sources) | 0.28 to 0.30 (frequency) |
| Fast gain (MHz/V) | 78 (model at its lock point) | 63, 66 with the lines' jump (70 in the model bench's lag run) |
| Whole gain (MHz/V) | 233 (model's curve) | 209 to 225 |

The per-line time constants in the first column come from the model bench's split deck rerun by
hand with each line's transfer written out. The running value of slow_tau_s is the AC fit of the
same deck with each side's slow pole scaled by its line's running-to-held ratio. The frequency
alone does not fix the slow time constant: over 2.5 µs the rms residual of a fast step plus one
exponential stays within 1 % of its least from 6.6 to 24 µs, so the frequency is read against the
lines' measured moves. Since the two lines move alike, the frequency can't weigh one against the
other, and the share spans the PMOS line's shape (0.302) to the NMOS line's (0.279).

**Why the PMOS line differs.** With the ring's supply at 0 V the PMOS slow sources have their gate
0.57 V above source and well, so they are off, while in the running ring they conduct. An AC run at
10 kHz on one 32/0.3 µm slow source at ss gives a gate capacitance of 52 fF at the held bias
against 59 to 72 fF with the source at vdd and the drain between 1.0 and 1.65 V, which is 13 to 38
% more. The NMOS slow sources read 40 fF held and 34 to 39 fF with the drain between 0.05 and 0.7
V, and the line's own 0.29 pF MIM dilutes that change. A powered but stopped ring in the AC deck
was not tried: with no current in its stages the starved nodes would sit near the rail, where the
PMOS source reads 72 fF, more than the running line shows.

**What it means for the miss.** The model was rerun from the ss parameter file with the running
values (`avequad_model PARAMS --step 8 0 0.772 LEAD 34 0`, from the model's own lock point, with a
lead of 100 ps and of 0, differenced):

| Model's parameters | Peak (ps) | Mean error over cycles 15 to 27 (ps) |
|---|---|---|
| As fitted (share 0.334, tau 10.88 µs) | 9.37 | -8.97 |
| tau 11.71 µs | 9.31 | -8.92 |
| tau 9.79 µs (10 % short) | 9.45 | -9.06 |
| Share 0.30 | 10.19 | -9.59 |
| Share 0.28 | 10.78 | -9.83 |

A 10 % change of slow_tau_s moves the model's tail by less than 0.1 ps, against the 2 ps by which
it misses the transistor loop's at ss. The slow line's time constant is therefore not the cause.
The running ring's lower fast share deepens the model's tail further from the transistor loop's 7.4
ps, as the first attempt found with the lag run's gain. Neither parameter is changed. The model
bench's split deck keeps its AC fit, and its docstring now gives the measured bias (slow_tau_s
about 7 % short at ss). If the running value is wanted later, the same pair of runs cut to 600 ns
past the step gives both lines' time constants within 1 % of the 2.5 µs fit (the same waveforms,
refitted), for about 4 CPU-min a run at ss. At ff the same pair would first need the NMOS line's
drift (below) removed. In the unstepped run the PMOS line sits 4.8 mV off its diode after the
ring's start and closes only 0.9 mV of that in 2.5 µs, and the NMOS line moves from 0.8 to 1.2 mV
off its diode, so the transistor runs' slow lines do not start settled (review S1).

**At ff the pair of runs is not clean.** The same runs at ff (band 2, vctrl 0.8328 V, 1 µs past the
step, from a model bench run at ff; the split deck gives 8.24 and 8.34 µs for the held lines and
slow_tau_s 8.48 µs) do not give a first-order lag. The NMOS line's difference moves away from its
diode by up to 0.24 mV between 300 and 650 ns after the step, and the PMOS line's fitted time
constant falls from 18 to 7 µs as the record grows from 250 ns to 1 µs. The unstepped run shows
why: with vctrl fixed, the NMOS line climbs from 0.1 to 1.6 mV above its diode in 0.8 µs (1.9
mV/µs, away from its diode, which no RC lag does), and the PMOS line moves 0.2 mV further below its
diode, while the ring speeds up by 2.3 MHz/µs (0.28 %/µs). So at ff a current of the order of 1 nA
reaches the NMOS line from the running ring, and it differs between the stepped and the unstepped
run. The same deck run once with `lock` low (the bypass closed, the lines on their diodes) drifts
by 0.36 MHz/µs only, and runs 4.8 MHz slower than with `lock` high, where the PMOS line starts 5.8
mV below its diode after the ring's start. So at ff most of the ring's drift at fixed vctrl, and
part of its frequency, come from the slow lines while they are filtered. In that pair the starved
nodes' cycle means (xs4_sna, xs4_spa) hold within 1 mV, so the charge does not come from a drift of
the NMOS sources' drains. Its source was not found. The NMOS line's extracted coupling is mostly to
vss (53 fF), to vbps (13 fF) and to the fast NMOS lines (11 fF each), and the band bank's bottom
plates couple to it by about 0.8 fF in all. At ss the same drift is more than ten times slower
(0.12 mV/µs) and cancels in the difference, where the fits leave residuals below 1 µV.