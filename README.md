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

The ring is drawn (`layout/ring.py`), and its own configuration `signoff/ring.toml` ends in
SIGNOFF PASS: DRC and LVS clean, and the row `drawn_ring_top` (fastest band at the top of the
window, extracted) at 1038 / 856 / 1243 MHz at tt / ss / ff. The table below is from the CI run
(`.ci/run` on a clean clone) of commit 42dd660, where `signoff/avequad.toml` ended in SIGNOFF
OPEN. Every bench that holds the ring simulated the extracted ring (Magic's extraction, parallel
fingers merged); the other blocks are schematics with `cw*` wire-load estimates. The ring rows
are therefore extracted figures, the model rows come from the loop model (model bench) on the
extracted ring's measured curves, and the loop rows from the loop bench's settling run. The loop
bench's transistor runs (every block on transistors) are not part of the sign-off run (see "How
the loop bench runs"), so their rows read "not measured" there and are listed in
`signoff/pending`; the figures given for them are from `make loop` runs, each named. Random
jitter is an estimate from the ring's impulse sensitivity function and `.noise`, counted from
each source's tabulated spectrum with every res_xhigh_po body's thermal noise added. The flow
rows come from the logic's routed netlist (flow bench). The datasheet ("Avequad quadrature clock
generator", section Performance) gives every row by corner, and every row not met is in
`signoff/pending` with its figure and reason.

| row | limit | tt | ss | ff | run | status |
|---|---|---|---|---|---|---|
| range_low (MHz) | ≤ 500 | 288 | 267 | 328 | ring bench, extracted | met |
| range_high (MHz) | ≥ 800 | 1036 | 851 | 1234 | ring bench, extracted | met |
| band_overlap (%) | ≥ 10 | 79 | 54 | 87 | ring bench, extracted | met |
| lock_typical, lock (ps) | ≤ 50 | 2.8 | 15.9 | 11.5 | loop bench, settling run | met |
| settle_drift (ps), last 20 cycles | ≤ 2 | 0.39 | 1.29 | 0.20 | loop bench, settling run | met |
| lock_transistor_drift (ps) | ≤ 3 | 17.2 | 4.9 | 48.4 | `make loop`, signoff sim on f73611d (ff by hand) | missed, pending |
| ref_spur (dBc) | ≤ −35 | | | | loop bench, transistor run | not measured, pending |
| det_jitter (ps pk-pk) | ≤ 15 | | | | loop bench, transistor run | not measured, pending |
| power (mW) | ≤ 12 at tt | 10.19 | | | `make loop`, signoff sim on f73611d, every block | met there, pending |
| model_agreement (%) | ≤ 20 | | | | loop bench against the model | not measured, pending |
| phase_margin (deg) | ≥ 55 | 60.1 … 62.0 | 61.9 … 66.7 | 61.4 … 61.6 | model, in lock | met |
| bandwidth (MHz) | 3.6 … 4.4 at tt | 3.85 … 4.39 | 2.18 … 3.59 | 3.97 … 4.03 | model, in lock | met in the model; fails at tt, N = 8, with the ring's own gain (3.30 MHz, model rerun), pending |
| cold_lock (µs) | ≤ 20 | 6.0 | 8.7 | 5.8 | model with the logic | met |
| random_jitter (ps rms) | ≤ 10 | 4.91 | 4.06 | 5.12 | model, estimate | met |
| kv_fast_design (MHz/V) | 110 … 132 at tt | 103.3 | | | model bench | missed, pending |
| pump_linearity (%) | ≤ 15 | 9.57 | 9.13 | 15.16 | model bench, PFD and pump | missed at ff, pending |
| quadrature (deg), both bands | ±4 | −0.07 … −0.03 | −0.06 … −0.03 | −0.08 … −0.03 | quad bench | met |
| quadrature_mismatch (deg) | ±4 | −2.27 … 1.42 | | | quad bench, 10 samples | met |
| quad_trim_removed (%) | ≥ 75 | 122 | 87 | 118 | quadtrim bench, 10 ps steps | met |
| duty_i, duty_q (%) | 47 … 53 | 49.6 … 49.8 | 50.0 | 49.5 … 49.9 | buffer bench | met |
| drift_margin (V), band kept from −40 to 125 °C | ≥ 0 | 0.33 | 0.29 | 0.32 | drift bench, extracted | met |
| pfd_width (ps) | ≤ 30 | 10.0 | 10.6 | 8.6 | pfd bench | met |
| pump_lock_edge (fC) | ≤ 20 | 5.8 | 5.4 | 7.1 | cplock bench | met |
| pump_net_charge (fC) | ≤ 5 | 3.47 | 3.55 | 4.72 | pumpq bench | met |
| pump_power (mW) | ≤ 0.5 at tt | 0.744 | | | pfd bench | missed, pending |
| v2i_lock_step (ppm) | ≤ 2000 | 5828 | 4216 | 6770 | v2ilock bench | missed, pending |
| preset_top_level (mV) | ≤ 5 | 0.14 | 21.1 | 20.3 | preset bench | missed at ss and ff, pending |
| logic_bench (failures), reset_known | 0 | 0 | | | logic bench, Icarus reset test | met |
| flow_setup, flow_hold (ns) | ≥ 0 | 0.106, 0.121 | | | flow bench, routed netlist, worst of the flow's ss and ff Liberty corners | met |
| flow_routed (violations) | 0 | 0 | | | flow bench, routed netlist | met |

Since the CI run of 237c578 (design review, "Review of the locked state (S1–S6)"): the band bank's
off units hold their bottom plates through keepers, the PFD's up and dn paths are matched
(`pfd_width` about 10 ps, was 28), every deck whose figure rests on the pump's charge runs at a
charge tolerance that resolves it (design note "Pump decks: the charge tolerance"), and the
settling run starts on its computed feedback edge and is read only once it has settled, so `lock`
now reads the static error (15.9 ps at ss, against 47.7 ps read on a tail before). The transistor
runs start near lock from their pre-runs (see "How the loop bench runs"). They then walk after the
lock edge (`lock_transistor_drift`), because the v2i's bypass switches step its slow lines
(`v2i_lock_step`), which the next issue (the mode change, review M1) takes up. The keepers slow
band 1 by about 3.5 %, so the band rule locks 800 MHz higher on the v2i's gain curve, where the
fast gain reads 103.3 MHz/V at tt (`kv_fast_design`, design note "ring: the keepers moved the lock
point down the fast gain"). The loop model reads 121 MHz/V there from its five-point curve, so its
bandwidth at tt is read on more gain than the ring has, and with the ring's own gain the row
`bandwidth` fails at tt, N = 8 (table above, and the model rerun in the same design note). The
quadtrim bench runs at 10 ps steps, since at 25 ps the detector's null moved with the ring's
frequency and read as a 62 % trim share at ff (design note "quadtrim at ff: the 25 ps step, not the
loop, moved the detector's null"). At ff the pump's charge table bends at its dn-heavy end
(`pump_linearity` 15.16 %), because the PMOS steering pair breaks before it makes; three attempts
are recorded in the design note "Pump: the charge table bends at the dn-heavy end at ff". The
pump's power stays over its row at tt, since the steered 250 µA alone draws 0.45 mW.

The CI run of 42dd660 ended in SIGNOFF PASS for `signoff/ring.toml` and SIGNOFF OPEN for
`signoff/avequad.toml`, in 32.8 minutes and 187 CPU-min on the 8-core machine of that run, over
the 150 CPU-min aim and inside the 200 CPU-min ceiling. The present machine runs the benches about
2 to 3 times slower, so `signoff/avequad.toml` triples every bench's time-out (`patience = 3`).
The CI run of 7b4e3a1 gave the same figures and verdicts there in 75.9 minutes and 469 CPU-min,
far over the ceiling (document "CPU record"; `signoff/pending`, cpu-budget).
`signoff run --release` refuses the IP while items are open (datasheet, section Release). Only
SIGNOFF PASS is signed off: the drawn ring is, and the whole IP is not.

## How the loop bench runs

The whole loop on transistors costs about 10 ms of CPU a time step here (design note "Loop bench:
the whole transistor loop is too slow for 1.0 µs"). Most of its MOSFETs are in the PFD's kit
flip-flops and the CML divider, so a microsecond of it would take most of the bench's 20 minutes.
The loop bench (`benches/loop.py`) therefore takes the specification's two-run form, and each
figure names its run. First it simulates the blocks it needs at the corner: the tuning curves of
bands 0 to 3 at three control points (the 800 MHz band lies there), the ring at the lock point with
the real divider and `lock` high (the tuning path's lag, the v2i's capacitance, the divider delay
and the ring's frequency there), the pump, the filter, the PFD and the preset. Pre-runs of the
whole top, started from the preset that ring's frequency gives with `lock` low (the slow lines'
bypass closed, as in the product before lock), correct the preset until I runs within 0.02 % of 800
MHz. The settling run (PFD, pump, filter and bias on transistors, oscillator and divider
behavioural behind the measured lag) runs beside the pre-runs, starts with the reference on its
computed feedback edge (the feedback path's own delay leaves a first error of 40 to 110 ps), runs
1.2 µs and gives the drift of its last 20 cycles and, once that is within 2 ps, the lock error. Two
transistor runs (every block on transistors) start near lock from the same state, with `lock`
raised on the first reference edge after 25 ns through a flop clocked by the reference, and hold
six reference cycles (spur, deterministic jitter, power); then one steps the reference 100 ps ahead
and the other does not, to the loop model's peak cycle plus five. The unstepped run's edge error
may drift by at most 3 ps over its record, and its largest value is the row `lock_transistor`. The
two runs' difference is the step response, which the loop model's runs of the same step match or
not (model agreement). Their figures are those of a loop started in lock. A transistor run started
from the preset at vmid, as the logic acquires, with `lock` raised by the logic's lock detector,
fails the 50 ps `lock` row at tt after the lock edge (`signoff/pending`, lock_transistor). The
count of every feedback cycle and the sign of the pump's charge are checked over the whole
transistor run. The runs of the whole top take 60 time steps an 800 MHz cycle (20.8 ps) on
ngspice's KLU solver with a charge tolerance of 3e-17 C, at which the pump's charge a cycle is
resolved to a few percent (row `pump_linearity`; design notes "Pump decks: the charge tolerance"
and "Loop bench: the CI budget", and the document "CPU record").

At that setting the pre-runs and the transistor runs take the bench to 16 to 20 minutes or more
a corner, past 60 % of its 20-minute time-out. The sign-off run therefore runs only the block
simulations and the settling run (rows `lock`, `lock_typical` and `settle_drift`). The
transistor runs' rows (`lock_transistor`, `lock_transistor_drift`, `ref_spur`, `det_jitter`,
`power`, `model_agreement`, `loop_count` and `loop_sign`) are listed in `signoff/pending` with
the figures of the whole bench, which you run outside sign-off with `make loop CORNER=tt` (or
`ss`, `ff`).

## Commands

Two commands set the project up and check it, and each builds and installs what it uses:

    make          # the main job, about 12 CPU-min here: the model bench at tt (every block simulated,
                  # then the loop model), printing bandwidth, phase margin, cold lock and jitter
    make test     # everything: logic, model and layout built, unit tests, then both sign-off runs

These run single parts or longer sweeps:

    make loop     # the whole loop bench at tt, transistor runs included (CORNER=ss or ff), about 30 CPU-min
    make layout   # the drawn ring, build/layout/ring.gds (layout/ring.py), and its extracted
                  # netlist with parallel fingers merged (layout/merge_parallel.py)
    make layout-plot  # its plot, doc/plots/ring_layout.png (needs $PYTHON_EXE with klayout)
    make flow     # the logic through the stock OpenROAD flow on sky130hd (flow/flow.py)
    make logic    # the logic bench around the model and the Icarus reset test
    make cases    # the model bench's ring tables for the logic bench (tests/cases/params_*.txt)
    make crossings  # each block's shortest bench at the corner crossings (doc/crossings.md)
    make mc       # 100 mismatch samples of the quad and buffer benches at tt (doc/mc.md)

They install the Python packages they use. `.ci/run` runs `make test` on a clean clone (the
main job's bench is one of the sign-off's runs, so CI does not run it a second time), and installs Icarus, Verilator, Yosys and g++ where they are missing. OpenROAD and its
flow scripts, Magic, netgen and ngspice come with the machine. `make bringup REAL="bias osc
div"` closes the loop with behavioural stand-ins for the blocks not named (bring-up only, no
sign-off row uses it).

## Sign-off

The project needs the sign-off tool `signoff` (installed on the machine; `signoff help`). `make
test` runs it on two configurations: `signoff/ring.toml` (the drawn ring: DRC, LVS, extraction
and its row `drawn_ring_top`) and `signoff/avequad.toml` (every bench at the typical, slow and
fast corners of the locked limits, the logic bench and the flow bench, with the extracted ring
in every bench that holds it: Magic's
extraction with each device's parallel fingers written as one kit device of m = N, which halves
the CPU time of those benches and keeps Magic's nets and wire capacitors). Each
run holds every figure to the specification and ends in its verdict line, and only **SIGNOFF
PASS** is signed off. Until then every row not yet met, and every part
of the specification not yet built, stands in `signoff/pending` with its figure and reason, and
`signoff run` ends in SIGNOFF OPEN.

## Layout of the repository

`spice/` blocks and top · `layout/` the ring's gdstk script and the finger merge of its
extraction · `rtl/` the control logic · `flow/` its OpenROAD flow script, configuration and
constraints · `tb/` its reset test and logic bench · `model/` the loop model around the Verilated logic · `benches/` ngspice decks and bench scripts
(`benches/behavioural/` bring-up stand-ins) · `tools/` measurements, with their tests in `tests/`
· `signoff/` configuration, locked limits, pending list · `doc/` datasheet, logic guide, design
review, notes of design failures (`doc/notes/`), corner crossings, mismatch spread, CPU record, plots
(`doc/plots/`, made by `tools/plots.py`, `tools/model_plots.py` and `tools/layout_plot.py`).
