# Avequad

Avequad is a quadrature clock generator IP for the clock and strobe timing of a DRAM PHY, on
SKY130 at 1.8 V ± 5 % from −40 to 125 °C. An integer-N charge-pump PLL multiplies a 100 MHz
reference by N = 5…8 (500–800 MHz). A four-stage differential ring gives I, which clocks the data,
and Q, 90° later, which places the strobe at the eye centre. A Gilbert multiplying phase detector
senses I × Q at the ring's taps, ahead of the buffers; its natural null at 90° drives a transistor
integrator that trims the starved current of stages 1–2 against that of stages 3–4, and the main
loop absorbs the small frequency shift this causes.

## Block diagram

```
 ref ──►┌─────┐ up,dn ┌────┐  vctrl ┌─────┐ vbp/vbn12,34 ┌──────────────────────┐ o0 (I)  ┌────────┐
        │ pfd ├──────►│ cp ├───┬───►│ v2i ├─────────────►│ ring: 4 diff stages, ├───┬────►│ outbuf ├─► clk_i 50 fF
 fb ───►│     │ late  └────┘   │    └──▲──┘              │ 16 bands, b[3:0], en │o90(Q)  ├────────┤
  ▲     └─────┘                │ lpf   │ itr12, itr34    └──┬───────────────┬───┘───┼────►│ outbuf ├─► clk_q 50 fF
  │                            │R,C1,C2│                    │o45            │o135   │     └────────┘
  │                            │preset │    ┌───────┐  ┌────┴─────┐  ┌──────┴────┐  │
  │                            └───────┘    │ integ │◄─┤ gilbert  │◄─┼─ o0, o90  │  │
  │                                         └───────┘  └──────────┘  │ div_dummy │  │
  │                                      ┌─────┐ ckp,ckn = o45       └───────────┘  │
  └──────────────────────────────────────┤ div │◄────────────────────────────────────┘
                    fb (CMOS, ref/N)     └─────┘        bias ──► 10 µA to each block
```

Blocks (one hand-written SPICE subcircuit a file in `spice/`, the top in `spice/avequad.sp`):
bias (β-multiplier), v2i (complementary V-to-I), ring (fast ∥ current-starved inverters,
cross-coupled, 16 bands of cap_mim_m3_1), pfd (kit flip-flops), cp (cascoded current steering),
lpf (kit R and MIM, stiff preset), div and div_dummy (CML loadable down-counter), gilbert
(double-balanced multiplier), integ (differential integrator and trim pair), outbuf
(differential-to-CMOS).

## Results

Schematic figures (with `cw*` wire-load estimates; nothing is drawn or extracted yet). Rows of
the ring, quad and buffer benches come from the CI run (`.ci/run` on a clean clone) of commit
27cd9fe; the loop rows from `signoff sim signoff/avequad.toml loop --corner tt|ff` of the loop bench
as committed (its band sweep changed after that CI run). The full table of every row is
`doc/datasheet.md`; every row not met is in `signoff/pending` with its reason.

| row | limit | tt | ss | ff | run | status |
|---|---|---|---|---|---|---|
| range_low (MHz) | ≤ 500 | 389 | — | 481 | ring bench, schematic | no value at ss (operating point) |
| range_high (MHz) | ≥ 800 | 1206 | — | 1515 | ring bench, schematic | no value at ss |
| band_overlap (%) | ≥ 10 | 74 | — | 84 | ring bench, schematic | no value at ss |
| lock_typical / lock (ps) | ≤ 50 | 107 | — | 90 | loop bench, settling run (transistor PFD, pump, filter, bias; behavioural oscillator and divider) | missed: static phase offset from the PFD's output edges into the pump |
| ref_spur (dBc) | ≤ −35 | −45.3 | — | −29.3 | loop bench, transistor run, last 8 cycles | missed at ff |
| det_jitter (ps pk-pk) | ≤ 15 | 131 | — | 412 | loop bench, transistor run, last 8 cycles (still pulling in) | missed |
| power (mW) | ≤ 12 | 8.80 | | | loop bench, transistor run, every block | met |
| quadrature (deg) | ±4 | −0.05 / +0.09 | — | −0.02 / +0.10 | quad bench, 800 / 500 MHz bands | no value at ss |
| quadrature_mismatch (deg) | ±4 | −1.20 … +0.67 | | | quad bench, 10 samples at tt | met |
| duty_i, duty_q (%) | 47 … 53 | 49.5 … 49.8 | — | met | buffer bench | no value at ss |
| duty mismatch (%) | 47 … 53 | 48.7 … 50.6 | | | buffer bench, 10 samples at tt | met |
| random_jitter, cold_lock, phase_margin, bandwidth, model_agreement | | | | | model | not built yet |
| logic and flow rows | | | | | logic bench, flow | not built yet |

Random jitter is not given: ngspice's devices are silent in transient, and the estimate from the
ring's impulse sensitivity function and .noise comes with the model. The transistor run's jitter
above is deterministic jitter of a noiseless run, taken while the loop still pulls in.

The last whole `signoff run` (CI run of 27cd9fe) ended in SIGNOFF FAIL: the pending list did not
yet hold the rows it showed failing, and was completed from that run's report afterwards, so the
next run is meant to end in SIGNOFF OPEN. Nothing is signed off.

## How the loop bench runs

The whole loop on transistors costs about 35 ms a time step on this machine (some 630 MOSFETs),
so 1.0 µs at 200 steps an 800 MHz cycle would take well over 30 minutes a corner. The loop bench
(`benches/loop.py`) therefore takes the specification's two-run form, and each figure names its
run: ten reference cycles on transistors alone, every block, started in lock (count, sign of the
correction, spur, deterministic jitter, power), and a 1.0 µs settling run from a 1 ns phase error
with the PFD, pump, filter and bias on transistors and the oscillator and divider behavioural,
fitted to the bench's own ring sweep and divider delay at that corner (lock error). Random jitter
and phase noise are not simulated yet: they come with the model, as estimates from the ring's
impulse sensitivity function and .noise (ngspice's devices are silent in transient).

## Commands

    make          # the main job: the whole transistor loop at tt, with its figures
    make test     # everything: unit tests, then the whole sign-off run (signoff run signoff/avequad.toml)

Both install the Python packages they use. `make bringup REAL="bias osc div"` closes the loop with
behavioural stand-ins for the blocks not named (bring-up only; no sign-off row uses it).

## Sign-off

The project needs the sign-off tool `signoff` (installed on the machine; `signoff help`). It runs
the benches in `signoff/` at the typical, slow and fast corners of the locked limits
(`signoff/avequad.limits.toml`) and holds every figure to the specification. Its last line is the
verdict, and only **SIGNOFF PASS** is signed off. Until then every row not yet met, and every part
of the specification not yet built, stands in `signoff/pending` with its figure and reason, and
`signoff run` ends in SIGNOFF OPEN.

## Layout of the repository

`spice/` blocks and top · `benches/` ngspice decks and bench scripts (`benches/behavioural/`
bring-up stand-ins) · `tools/` measurements with their tests in `tests/` · `signoff/`
configuration, locked limits, pending list · `doc/` datasheet, design review, notes of design failures
(`doc/notes/`), the logic's rules, CPU record, plots (`doc/plots/`, made by `tools/plots.py`).
