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

Schematic figures (with `cw*` wire-load estimates; nothing is drawn or extracted yet), from the
CI run (`.ci/run` on a clean clone) of commit 5a208bb. The full table of every row is
`doc/datasheet.md`; every row not met is in `signoff/pending` with its figure and reason.

| row | limit | tt | ss | ff | run | status |
|---|---|---|---|---|---|---|
| range_low (MHz) | ≤ 500 | 389 | 320 | 482 | ring bench | met |
| range_high (MHz) | ≥ 800 | 1220 | 964 | 1530 | ring bench | met |
| band_overlap (%) | ≥ 10 | 73 | 38 | 84 | ring bench | met |
| lock_typical, lock (ps) | ≤ 50 | 3.7 | 2.8 | 11.0 | loop bench, settling run | met |
| ref_spur (dBc) | ≤ −35 | −62.1 | −54.4 | −56.0 | loop bench, transistor run | met |
| det_jitter (ps pk-pk) | ≤ 15 | 42.3 | 78.9 | 88.9 | loop bench, transistor run | missed: the response to the run's starting step, not locked jitter |
| power (mW) | ≤ 12 | 8.77 | | | loop bench, transistor run, every block | met |
| quadrature (deg), 800 / 500 MHz bands | ±4 | −0.02 / 0.00 | −0.02 / 0.00 | 0.30 / −0.02 | quad bench | met |
| quadrature_mismatch (deg) | ±4 | −1.27 … +0.63 | | | quad bench, 10 samples at tt | met |
| duty_i, duty_q (%) | 47 … 53 | 49.6 … 49.8 | 50.0 | 49.6 … 49.7 | buffer bench | met |
| duty mismatch (%) | 47 … 53 | 48.8 … 50.8 | | | buffer bench, 10 samples at tt | met |
| random_jitter, cold_lock, phase_margin, bandwidth, model_agreement | | | | | model | not built yet |
| logic and flow rows | | | | | logic bench, flow | not built yet |

The settling run takes the lock error; the transistor run (every block on transistors, ten
reference cycles started in lock) takes the spur, the deterministic jitter and the power. Its
jitter figure is of a noiseless run that starts with the reference 50 ps ahead of fb, so its last
eight cycles still hold the loop's response to that step: it is not yet locked jitter (pending).
Random jitter is not given: ngspice's devices are silent in transient, and the estimate from the
ring's impulse sensitivity function and .noise comes with the model.

The band search takes the slowest band that reaches the target at vmid. The tuning curves are
concave (the upper half of each band's window gains a fifth to a half of its lower half), so this
places the lock point in the steeper, lower half; the nearest band put the tt and ss lock points
in the flat top, where the loop settled too slowly to lock within 1 µs. Flattening the curve is
open (`signoff/pending`, design review L2).

The CI run of 5a208bb ended in SIGNOFF OPEN (every failing item is in `signoff/pending`), in 27
minutes on the 8-core machine (`doc/cpu.rst`). Nothing is signed off.

## How the loop bench runs

The whole loop on transistors costs about 10 ms of CPU a time step here (most of its MOSFETs are
in the PFD's kit flip-flops and the CML divider), so a microsecond of it would take most of the
bench's 20 minutes. The loop bench (`benches/loop.py`) therefore takes the specification's
two-run form, and each figure names its run. First it simulates the blocks at the corner as the
model bench does (tuning curves, the tuning path's lag, pump, filter), and pre-runs of the whole
top correct the preset until I runs within 0.02 % of 800 MHz. The settling run (PFD, pump,
filter and bias on transistors, oscillator and divider behavioural behind the measured lag)
starts from a 1 ns phase error and gives the lock error. The transistor run (every block on
transistors) starts in lock, holds six reference cycles (spur, deterministic jitter, power),
then steps the reference 100 ps ahead for 22 cycles, and the loop model runs the same step
(model agreement). The count of every feedback cycle and the sign of the pump's charge are
checked over the whole transistor run.

## Commands

    make          # the main job: the loop bench at tt, with its figures
    make test     # everything: logic and model built, unit tests, then the whole sign-off run
    make logic    # the logic bench around the model and the Icarus reset test
    make cases    # the model bench's ring tables for the logic bench (tests/cases/params_*.txt)
    make crossings  # each block's shortest bench at the corner crossings (doc/crossings.md)

They install the Python packages they use; `.ci/run` also installs Icarus, Verilator, Yosys and
g++ where they are missing. `make bringup REAL="bias osc div"` closes the loop with behavioural
stand-ins for the blocks not named (bring-up only; no sign-off row uses it).

## Sign-off

The project needs the sign-off tool `signoff` (installed on the machine; `signoff help`). It runs
the benches in `signoff/` at the typical, slow and fast corners of the locked limits
(`signoff/avequad.limits.toml`) and holds every figure to the specification. Its last line is the
verdict, and only **SIGNOFF PASS** is signed off. Until then every row not yet met, and every part
of the specification not yet built, stands in `signoff/pending` with its figure and reason, and
`signoff run` ends in SIGNOFF OPEN.

## Layout of the repository

`spice/` blocks and top · `rtl/` the control logic · `tb/` its reset test and logic bench ·
`model/` the loop model around the Verilated logic · `benches/` ngspice decks and bench scripts
(`benches/behavioural/` bring-up stand-ins) · `tools/` measurements, with their tests in `tests/`
· `signoff/` configuration, locked limits, pending list · `doc/` datasheet, logic guide, design
review, notes of design failures (`doc/notes/`), corner crossings, CPU record, plots
(`doc/plots/`, made by `tools/plots.py` and `tools/model_plots.py`).
