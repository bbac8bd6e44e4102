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
window, extracted) at 1081 / 891 / 1295 MHz at tt / ss / ff. The table below is from the CI run
(`.ci/run` on a clean clone) of commit 237c578, where `signoff/avequad.toml` ended in SIGNOFF
OPEN. Every bench that holds the ring simulated the extracted ring (Magic's extraction, parallel
fingers merged); the other blocks are schematics with `cw*` wire-load estimates. The ring rows
are therefore extracted figures, the model rows come from the loop model (model bench) on the
extracted ring's measured curves, and the loop rows from the loop bench's two runs (lock error:
settling run; spur, jitter, power, model agreement: transistor run). Random jitter is an
estimate from the ring's impulse sensitivity function and `.noise`, counted from each source's
tabulated spectrum with every res_xhigh_po body's thermal noise added. The flow rows come from
the logic's routed netlist (flow bench). The datasheet ("Avequad quadrature clock generator",
section Performance) gives every row by corner, and every row not met is in `signoff/pending`
with its figure and reason.

| row | limit | tt | ss | ff | run | status |
|---|---|---|---|---|---|---|
| range_low (MHz) | ≤ 500 | 293 | 269 | 332 | ring bench, extracted | met |
| range_high (MHz) | ≥ 800 | 1081 | 894 | 1286 | ring bench, extracted | met |
| band_overlap (%) | ≥ 10 | 77 | 52 | 86 | ring bench, extracted | met |
| lock_typical, lock (ps) | ≤ 50 | 31.1 | 47.7 | 13.9 | loop bench, settling run | met |
| ref_spur (dBc) | ≤ −35 | −68.2 | −68.0 | −57.5 | loop bench, transistor run | met |
| det_jitter (ps pk-pk) | ≤ 15 | 1.55 | 1.54 | 2.94 | loop bench, transistor run | met |
| power (mW) | ≤ 12 at tt | 10.07 | | | loop bench, transistor run, every block | met |
| model_agreement (%) | ≤ 20 | 5.5 | 34.0 | 37.3 | loop bench against the model | missed at ss and ff |
| phase_margin (deg) | ≥ 55 | 60.3 … 61.6 | 62.8 … 64.0 | 61.6 … 61.7 | model, in lock | met |
| bandwidth (MHz) | 3.6 … 4.4 at tt | 3.98 … 4.34 | 3.18 … 3.47 | | model, in lock | met |
| cold_lock (µs) | ≤ 20 | 6.1 | 8.9 | 5.8 | model with the logic | met |
| random_jitter (ps rms) | ≤ 10 | 5.18 | 4.34 | 5.34 | model, estimate | met |
| quadrature (deg), both bands | ±4 | −0.06 … −0.04 | −0.01 … 0.00 | −0.42 … −0.02 | quad bench | met |
| quadrature_mismatch (deg) | ±4 | −1.76 … 1.61 | | | quad bench, 10 samples | met |
| quad_trim_removed (%) | ≥ 75 | 106 | 81 | 106 | quadtrim bench | met |
| duty_i, duty_q (%) | 47 … 53 | 49.7 … 49.8 | 50.0 … 50.1 | 49.7 … 49.8 | buffer bench | met |
| drift_margin (V), band kept from −40 to 125 °C | ≥ 0 | 0.34 | 0.29 | 0.37 | drift bench, extracted | met |
| pump_lock_edge (fC) | ≤ 20 | 5.0 | 2.5 | 4.0 | cplock bench | met |
| pump_net_charge (fC) | ≤ 5 | 2.72 | 4.42 | 3.60 | pumpq bench | met |
| pump_power (mW) | ≤ 0.5 at tt | 0.738 | | | pfd bench | missed |
| v2i_lock_step (ppm) | ≤ 2000 | 5864 | 4247 | 6808 | v2ilock bench | missed |
| preset_top_level (mV) | ≤ 5 | 0.14 | 21.1 | 20.3 | preset bench | missed at ss and ff |
| logic_bench (failures), reset_known | 0 | 0 | | | logic bench, Icarus reset test | met |
| flow_setup, flow_hold (ns) | ≥ 0 | | 0.106, 0.215 | 2.09, 0.121 | flow bench, routed netlist, at the flow's ss and ff Liberty corners | met |
| flow_routed (violations) | 0 | 0 | | | flow bench, routed netlist | met |

The loop filter has its own C2, a 13 µm cap_mim_m3_1 on vctrl, on a 250 µA pump with R 6.5 kΩ
and C1 52.6 pF (design note "Filter: a kit C2 on a stronger pump"). Random jitter is counted from
each source's table, and the pump's noise as Iup − Idn with both sides on, where the noise
common to both cancels: the pump's share at tt is 1.39 ps, against 5.9 ps from the noisier side
alone in the CI run of 2fde328. The pump's lock edge is mended by replica cascodes, and its net
charge at zero error by lvt loads in the `dum` follower, a shorter PMOS source degeneration and
stronger PMOS steering gates. Its power stays over its row at tt, since the steered 250 µA alone
draws 0.45 mW. The static lock error at ss, 47.7 ps, is within 2.3 ps of its row. On the new
pump the model's step response departs from the transistor loop's at ss and ff (row
model_agreement, missed; design note "Model against transistors"). The slow filter's bypass
switches still step the tuning current by 0.4 to 0.7 % at the lock edge (row v2i_lock_step,
missed).

The CI run of 237c578 ended in SIGNOFF PASS for `signoff/ring.toml` and SIGNOFF OPEN for
`signoff/avequad.toml`, in 25.1 minutes and 159 CPU-min on the 8-core machine, over the 150
CPU-min aim and inside the 200 CPU-min ceiling, with the loop bench at 8.2, 7.6 and 9.0 minutes
at tt, ss and ff. The host's state moves these figures by up to 1.8 times (document "CPU
record"; `signoff/pending`, cpu-budget). `signoff run --release` refuses the IP while items are
open (datasheet, section Release). Only SIGNOFF PASS is signed off: the drawn ring is, and the
whole IP is not.

## How the loop bench runs

The whole loop on transistors costs about 10 ms of CPU a time step here (design note "Loop
bench: the whole transistor loop is too slow for 1.0 µs"). Most of its MOSFETs are in the PFD's
kit flip-flops and the CML divider, so a microsecond of it would take most of the
bench's 20 minutes. The loop bench (`benches/loop.py`) therefore takes the specification's
two-run form, and each figure names its run. First it simulates the blocks it needs at the
corner: the tuning curves of bands 0 to 3 at three control points (the 800 MHz band lies there),
the ring at the lock point with the real divider and `lock` high (the tuning path's lag, the
v2i's capacitance, the divider delay and the ring's frequency there), the pump, the filter, the
PFD and the preset. Pre-runs of the whole top, started from the preset that ring's frequency
gives with `lock` low (the slow lines' bypass closed, as in the product before lock), correct
the preset until I runs within 0.02 % of 800 MHz. The settling run (PFD, pump, filter and bias
on transistors, oscillator and divider behavioural behind the measured lag) runs beside the
pre-runs, starts with the reference on its computed feedback edge (the feedback path's own
delay leaves a first error of 40 to 110 ps), runs 1.2 µs and gives the drift of its last 20
cycles and, once that is within 2 ps, the lock error. Two transistor runs (every block on
transistors) start from the same state, raise `lock` through a flop clocked by the reference,
and hold six reference cycles (spur, deterministic jitter, power); then one steps the reference
100 ps ahead and the other does not, to the loop model's peak cycle plus five. The unstepped
run's edge error may drift by at most 3 ps over its record, and its largest value is the row
`lock_transistor`. The two runs' difference is the step response, which the loop model's runs
of the same step match or not (model agreement). The count of every feedback cycle and the sign
of the pump's charge are checked over the whole transistor run. The runs of the whole top take
60 time steps an 800 MHz cycle (20.8 ps) on ngspice's KLU solver with a charge tolerance of
3e-17 C, at which the pump's charge a cycle is resolved to a few percent (row
`pump_linearity`; design notes "Pump decks: the charge tolerance" and "Loop bench: the CI
budget", and the document "CPU record").

At that setting the pre-runs and the transistor runs take the bench to 16 to 20 minutes or more
a corner, past 60 % of its 20-minute time-out. The sign-off run therefore runs only the block
simulations and the settling run (rows `lock`, `lock_typical` and `settle_drift`). The
transistor runs' rows (`lock_transistor`, `lock_transistor_drift`, `ref_spur`, `det_jitter`,
`power`, `model_agreement`, `loop_count` and `loop_sign`) are listed in `signoff/pending` with
the figures of the whole bench, which you run outside sign-off with `make loop CORNER=tt` (or
`ss`, `ff`).

## Commands

Two commands set the project up and check it, and each builds and installs what it uses:

    make          # the main job, about 7 CPU-min: the model bench at tt (every block simulated,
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
