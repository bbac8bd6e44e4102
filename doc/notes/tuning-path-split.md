# Tuning path: a fast and a slow path from vctrl

Review K1 (design review, "Review of the loop on the drawn ring") traced 99 % of the random
jitter to the tuning path: about 460 nV/√Hz referred to vctrl (model bench at tt in the CI run of
d3c5d85, extracted ring), copied into all 16 starved sources through a static Kv of about
400 MHz/V at the 800 MHz lock point (ring_sphi_a 3.4e4 rad²·Hz; the ring's own devices 36). This
note holds the proposal that was read by a fresh reviewer before any circuit changed, and then
the record of each attempt with its split by source.

## Proposal

### Ring
- Each starved source is split into a fast device and a slow device of the same length, drains
  together: PMOS 48/0.3 µm into 16/0.3 (fast, gate vbp12 or vbp34) and 32/0.3 (slow, gate vbps);
  NMOS 24/0.3 into 8/0.3 (fast, vbn12 or vbn34) and 16/0.3 (slow, vbns). The total width and the
  current density stay, so with both lines at today's density the static curve is today's.
- The slow lines are common to all four stages; the quadrature trim acts only on the fast lines
  of each half.
- Ports: `ring vdd vss en vbp12 vbn12 vbp34 vbn34 vbps vbns b0 b1 b2 b3 o0p … o135n`.
- Balance (K4): the model bench of the CI run of d3c5d85 printed Γ_dc −0.008 against Γ_rms 0.463
  at tt (the −0.152 of the review was the ring of bb15fb5); Γ_dc is printed at every corner and
  the pull-up and pull-down are rebalanced only where |Γ_dc| exceeds 0.05.
- `layout/ring.py` draws the split and the two new gate lines; `signoff/ring.toml` stays
  SIGNOFF PASS.

### v2i: two cores
- Slow core: today's core (I0, IF, the two NMOS and the PMOS transconductors, the d1 and x
  mirrors) at today's currents, so the slow line follows the same curve. Its output `it` goes to
  one slow PMOS diode (2/0.3, carrying `it`: the ring's 32/0.3 is 16 times it, 2/3 of today's
  24·it) and, through a 1:1 PMOS copy, one slow NMOS diode (1/0.3, 16/0.3 in the ring).
- Slow filter: each slow diode reaches its line through R_a + R_b (kit xhigh_po) with a MIM
  capacitor to its own rail, the ring's gates in parallel:
  - locked (`lock` high): τ = (R_a + R_b)·C ≈ 8 µs, a pole near 20 kHz; the slow path's noise
    above it falls as (f/20 kHz)²;
  - acquisition and relock (`lock` low, `preset` low): R_b is bypassed, τ = R_a·C ≈ 0.5 µs, so
    the slow path follows within the acquisition while its doublet (pole about 0.3 MHz, zero
    about 1 MHz) takes only a few degrees at the 4 MHz crossover;
  - preset and band search (`preset` high): both are bypassed, so the search counts on the whole
    static gain at vmid and the slow line starts the acquisition at vmid's level.
  The acquisition phase is needed because the fast path alone cannot reach the lock point: at
  ss, N = 5 the band rule leaves 800 MHz·5/8 up to 47 MHz below vmid's frequency, 0.9 V of
  vctrl on the fast gain alone.
- Fast core: a copy of today's core at twice its currents and widths (same curve shape), its x
  node copied 1:1 into each half's fast PMOS diode (4/0.3, 2·it: the ring's 16/0.3 is 4 times it)
  and, through a 1:1 copy, the half's fast NMOS diode (2/0.3; 8/0.3 in the ring). The copy ratio
  falls from 24 to 4, so each fast-path device's noise at the ring falls by 36 in power while the
  fast gain falls by 3 and its core's current doubles.
- The bias input of both cores (the gates of I0, IF and the second transconductor's source) is
  filtered (RC near 20 kHz, bypassed while `preset` is high so that start-up keeps its time).
- Ports: `v2i vdd vss en ib vctrl itr12 itr34 vbp12 vbn12 vbp34 vbn34 vbps vbns preset lock`.
- Static gain: slow (2/3 of the width at today's density) plus fast (1/3 at today's density)
  is today's curve. Fast gain at the lock point about 1/3 of the static gain: about 130 MHz/V at
  tt at 800 MHz, the same Kv/f at every N as today.

### Trim (integ)
- The trim drives only the fast lines, one third of the width, at a copy ratio of 4 rather than
  24: for today's authority (±72 µA a ring PMOS source) each output steers 9 ± 9 µA (3 times
  today's 3 ± 3 µA) into itr12 and itr34 (copied ×2 into the fast PMOS diodes).
- The common part: the tail's gate line is filtered (RC, bypassed while en is low), and the
  output mirrors are long and at a high overdrive, so their noise current is small for their
  current. A source on itr12 or itr34 is counted through that half's share of Kv.

### Filter and pump
- Icp 250 µA (cp: 25 unit fingers of 10 µA), R ≈ 6.7 kΩ so that Icp·R·Kf/(2π·N) ≈ 4 MHz at tt,
  C1 for a zero near fc/5, C2 for a pole near 8·fc counting the two cores' gate capacitance on
  vctrl. The larger Icp also cuts the pump's in-band flicker (2.0e-15/f A² at 100 µA).
- The row on the filter's design window moves from the static gain to the fast gain.

### Top and logic
- `spice/avequad.sp` gets the port `lock` (the logic's `lock` output) and the nets vbps, vbns.
- The RTL is unchanged: `preset` and `lock` exist. The model takes the slow path's state from the
  controller's `preset` and `lock`, so the logic bench's cold starts and relocks run through the
  three time constants.

### Model and benches
- The model bench fits both paths from the AC response of one stage's fast and slow sources to
  vctrl (fast gain ratio, slow time constant in each state) and the fast gain from its lag step.
- The model: f = f_band(v_eff), v_eff = v_s + ρ·(v_f − v_s), v_f the lagged vctrl, v_s the slow
  line (first order, τ from the state), ρ = Kf/Kt.
- Noise: the tuning path's noise is referred to one stage's source current and taken through
  the fast gain; the split by block (bias, each core, half-bias diodes, slow filter, trim inputs,
  integ, pump, R, reference, divider) is printed at each corner.

### Budget (design target, a = f²·S_φ in rad²·Hz at the worst corner)
| Source | Estimate from today's split | Budget |
|---|---|---|
| Fast core | 1.3e4 × (1/3)² / 2 ≈ 700 | with the half diodes ≤ 1500 |
| Fast half diodes | 4.9e3 / 9 ≈ 540 | |
| Ring's own devices | 36 | ≤ 800 |
| Slow path after its filter | ≤ 3.4e4 × (2/3)² × (20 kHz / 1 MHz)² ≈ 6 | ≤ 150 |
| Trim | 1.3e3 / 3 ≈ 420, less with the quiet common part | ≤ 150 |
| Pump, R, reference, divider | pump ≈ 3 ps × (100/250)^½ ≈ 1.9 ps | ≤ 1.5 ps together |

## Review and changes to the proposal

The review (design review, "Review of the tuning-path split", TP1 to TP13) found that an
acquisition time constant of 0.5 µs lets vctrl leave the window, because the loop settles faster
than the slow line follows. The design therefore acquires on the whole static gain: while `lock`
is low the slow filter is bypassed and the pump runs at 3 of its 10 fingers (`cp_acq_ratio` 0.30),
so the loop's gain Icp·R·K is the same in both states. The three-level filter became one 10 MΩ
resistor a line with its bypass. Icp stays 100 µA (the pump's rows and power unchanged) and R
rose to 17.3 kΩ; C1 is 19.7 pF and the lpf has no C2 capacitor, the v2i's 0.26 pF of gates
taking its place.

## Attempts

The first two are estimates from a scratch .noise deck (bias, v2i, integ and the ring's gates,
one split source replicated, output referred to vctrl) integrated through an idealised 4 MHz
loop, which gave 41.8 ps for the former tuning path where the model bench gave 31.4 ps. The
third is the model bench.

| Attempt | Change | Noise at vctrl, 1 MHz / 4 MHz (nV/√Hz) | Random jitter |
|---|---|---|---|
| former path | one core, 24:1 copies, static gain 403 MHz/V | 936 / 462 | 31.4 ps at tt (model bench, CI run of d3c5d85) |
| 1 | split 1/3 fast, fast core at 2×, fast NMOS diodes 1/0.3 µm, tail filter bypassed while quad_en low | 701 / 410 | about 10.5 ps on the idealised loop (about 7.9 ps scaled to the model bench) |
| 2 | fast NMOS diodes 2/0.3 µm, fast core's NMOS mirrors and trim inputs at 4× gate area, tail filter always in | 392 / 287 | about 7.1 ps on the idealised loop (about 5.3 ps scaled) |
| 3 | 2, with trim inputs at 16× area, the slow filter as one 10 MΩ line bypassed while lock is low, the filter on the fast gain | see the split below | 5.54 ps at tt (model bench on commit 7072063, ring proxy of the split drawn from the former extraction) |

The flicker of the small NMOS diodes set most of the fast path's noise: a 1/0.3 µm diode put
329 nV/√Hz at vctrl at 1 MHz on its own. Its flicker, referred to its gate, falls with its area,
so the diode was doubled and the copy ratio halved.

## Split by source, attempt 3 (model bench at tt, a in rad²·Hz)

| Source | a | jitter (ps) | share |
|---|---|---|---|
| ring's own devices | 45 | 1.18 | 4.5 % |
| bias block | 0 | 0.06 | 0.0 % |
| v2i fast core | 432 | 3.37 | 36.9 % |
| v2i slow core | 0 | 0.05 | 0.0 % |
| slow filter | 0 | 0.02 | 0.0 % |
| half-bias chain (fast diodes) | 140 | 2.18 | 15.5 % |
| trim inputs | 113 | 1.61 | 8.4 % |
| integrator | 26 | 1.16 | 4.4 % |
| pump | | 3.03 | 30.0 % |
| resistor | | 0.29 | 0.3 % |
| reference, divider | | 0.02, 0.13 | 0.1 % |

Before the split, in the same model bench on the real devices (doc/notes/noise-real-devices.md),
the bias block gave 18.3 ps and the v2i core 20.1 ps at tt. Γ_dc read −0.097 against Γ_rms 0.567
at tt in this run, above the review's aim of 0.05 (K4).

The pump is now the largest single source; its reference's flicker (review TP5) is the next step.
The figures at ss and ff are those of the final CI run, in the datasheet.
