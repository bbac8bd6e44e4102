# Avequad quadrature clock generator

## Design

Avequad gives the clock and strobe timing of a DRAM PHY from a 100 MHz reference. An integer-N
charge-pump PLL multiplies the reference by N = 5 to 8, so both outputs run at 500 to 800 MHz.
I (`clk_i`) clocks the data, and Q (`clk_q`) runs 90° behind I to place the strobe at the eye
centre. Avequad is specified on SKY130 at 1.8 V ±5 % from −40 to 125 °C, with 50 fF on each
output. The IP has two parts, which you connect pin to pin. The analog macro `avequad`
(`spice/avequad.sp`) holds the loop, the quadrature correction and the output buffers. The
control logic `avequad_ctrl` (`rtl/`) runs on the reference, starts the loop, picks the ring's
band, watches lock and gives you a small register port.

In the main loop a phase-frequency detector compares the reference with the divided clock `fb`
and drives a cascoded charge pump into a passive second-order filter of kit resistors and
capacitors. The filter voltage vctrl sets, through a V-to-I converter, the current of the
starved inverters in a four-stage differential ring. Each starved source is split into a fast
third and a slow two thirds. The slow part follows vctrl through a filter with a pole near
20 kHz, which keeps the tuning path's own noise out of the ring above it. The fast part carries
the loop in lock, so the loop filter is sized on that fast gain. Each ring stage is a fast inverter in
parallel with a current-starved inverter, and every ring node carries switched MIM capacitors
that select one of 16 bands. The ring's four taps (o0, o45, o90, o135) lie 45° apart, and a CML
divider clocked from o45 closes the loop. The specification asks for a 4 MHz loop bandwidth with
at least 55° of phase margin.

I is taken at o0 and Q at o90, ahead of the output buffers. A Gilbert multiplying phase detector
on these two taps gives a mean output current of zero when Q lags I by exactly 90°. A transistor
integrator turns that current into two trim currents, which raise the starved current of stages
1 and 2 and lower that of stages 3 and 4 by the same amount, or the reverse. Q is two stages
after I, so faster stages 1 and 2 bring Q earlier. The trim moves the ring's frequency only
slightly, and the main loop absorbs the change. The correction runs whenever the loop acquires
or holds lock, and there is no trim code to set.

Each band covers only part of the range, so the logic calibrates the band at every start. With
the pump off and vctrl preset to the middle of its window (vmid), it searches the 16 band codes
by counting `fb` edges over 64 reference cycles, and keeps the slowest band that still runs
fast enough at vmid. The lock point then lies in the lower half of the control window, where the
tuning curve is steeper. The logic then releases the preset, turns on the pump and the
quadrature loop and waits for lock. Calibration fails (`cal_fail`) only when the target is
beyond the end bands, when the ring does not start, or when lock does not come in time.

## Pins

The analog macro `avequad` has these pins:

| Pin | Dir | Domain | Function |
|---|---|---|---|
| `vdd`, `vss` | supply | | 1.8 V supply and ground |
| `ref` | in | reference | 100 MHz CMOS reference, the same clock as the logic's `clk_ref` |
| `b0` to `b3` | in | `clk_ref` | Band code from `band[3:0]`, 0 the fastest band, 15 the slowest |
| `ld0` to `ld2` | in | `clk_ref` | Divider load value N − 1 from `ld[2:0]` |
| `bias_en` | in | static | Enables bias, v2i, divider and its dummy, and the detector |
| `ring_en` | in | `clk_ref` | Ring enable. Low holds the ring in its start state, except at ss, 1.71 V, 125 °C, where the ring keeps running |
| `cp_en` | in | `clk_ref` | Charge pump enable. Low holds the out switches off |
| `quad_en` | in | `clk_ref` | Releases the quadrature integrator. Low shorts it |
| `lock` | in | `clk_ref` | From the logic's `lock`. High switches in the slow path's filter and the pump's full current |
| `preset` | in | `clk_ref` | Drives vctrl and the filter's C1 to vmid |
| `preset_top` | in | `clk_ref` | With `preset`, moves the preset level to the window top |
| `preset_bottom` | in | `clk_ref` | With `preset`, moves the preset level to the window bottom |
| `clk_i` | out | N × `ref` | I clock, CMOS, into a 50 fF load |
| `clk_q` | out | N × `ref` | Q clock, CMOS, 90° after I, into a 50 fF load |
| `fb` | out | ring / N | Divided ring clock, CMOS, to the logic's `fb` |
| `late` | out | async | High for a reference cycle with a large edge error, to the logic |
| `vctrl` | analog | | Loop control voltage, for observation only |

Leave `vctrl` unconnected in use, because any capacitance on it adds to the filter.

The control logic `avequad_ctrl` has these ports towards your system:

| Port | Dir | Width | Domain | Function |
|---|---|---|---|---|
| `clk_ref` | in | 1 | | 100 MHz reference, the clock of the logic |
| `rst_n` | in | 1 | async | Reset, active low, released through a synchroniser |
| `reg_addr` | in | 4 | `clk_ref` | Register address |
| `reg_wdata` | in | 8 | `clk_ref` | Write data |
| `reg_we` | in | 1 | `clk_ref` | Write enable, sampled on the rising edge of `clk_ref` |
| `reg_rdata` | out | 8 | comb. | Register at `reg_addr`, combinational |
| `lock` | out | 1 | `clk_ref` | Loop locked. Falls without a reference edge if `clk_ref` stops |
| `lol` | out | 1 | `clk_ref` | Loss of lock, sticky until a restart |
| `cal_fail` | out | 1 | `clk_ref` | Calibration failure, the target cannot be reached |

Every other port of the logic connects to the macro pin of the same name (`band[3:0]` to `b0`
to `b3`, `ld[2:0]` to `ld0` to `ld2`). The logic holds `bias_en` high. Every control output
except `ld` and `bias_en` comes straight from a flip-flop, so the analog controls never glitch.

## Operation

### Power-up and calibration

Apply the supply and the reference, and hold `rst_n` low for at least 20 µs after vdd reaches its
final value, then release it. The hold is needed because after a slow supply ramp at the slow
corner and −40 °C the bias can take several microseconds to start (see Bias). A sequence started
before then runs the wait, the band search and the reach count on a collapsed bias, with the
divider, the v2i and the pump far below their currents, so the counts and the band come out wrong
and `cal_fail` can follow.

The logic comes out of reset at N = 8 with every feature on (CTRL reads 0x87) and starts by itself.
You need the register port only to choose another N or to change the defaults. To start at another
N, write CTRL as early as the first `clk_ref` edge after the release (0x57, 0x67 or 0x77 for N = 5,
6 or 7). Such a write is kept. The sequencer starts on the third `clk_ref` edge after the release
and counts in reference cycles of 10 ns:

1. Reset. While `rst_n` is low, or while CTRL.enable is 0, `ring_en` is low, the pump is off,
   the preset is on and the integrator is shorted. The band is 8 after reset. The bias runs and
   starts by its own start-up circuit. At tt, at ff and at ss with −40 °C, `ring_en` low holds the
   ring in its start state. At ss (1.71 V, 125 °C) `ring_en` low does not stop the ring, so
   `clk_i`, `clk_q` and `fb` keep toggling while the logic is in reset or CTRL.enable is 0.
2. Wait. `ring_en` rises and the logic waits 150 cycles (1.5 µs) with the preset on, so that
   vctrl settles at vmid from any start. Every entry to the search begins with this wait.
3. Band search. Each step applies a trial code, waits 8 cycles and counts `fb` edges over a
   64-cycle window. A count of 65 or more means the ring is fast at vmid, and the code's bit is
   kept. Four binary steps run from code 8, and then the code one slower than the result is
   counted if it has no count yet. The slowest code that counted 65 or more is chosen, and
   code 0 if none did. The threshold is 65 rather than 64 because a 64-cycle window can read a
   true 63.2 as 64.
4. Reach count. When the search ends at code 0 or 15, the logic waits 150 cycles with the preset
   at the window top (code 0) or bottom (code 15) and counts once more. A count below 64 at code
   0, or above 64 at code 15, raises `cal_fail`.
5. Acquisition. The preset is released, the pump is enabled and, when CTRL.quad_allow is set,
   the quadrature integrator is released. The detector pulls the loop in within the band.
6. Lock. `lock` rises after 64 consecutive cycles with `late` low. If it has not risen 800
   cycles (8 µs) after acquisition starts, `cal_fail` rises.

A count of 0 means the ring is not oscillating. The logic then pulls `ring_en` low for 4 cycles
to kick the ring and repeats the step, at most twice for a step. A third count of 0 raises
`cal_fail`. After `cal_fail` the logic turns the pump and the quadrature loop off, holds vctrl
at vmid with the preset and keeps the ring running until you restart it. Every interval of the
sequence is listed in the document "Avequad control logic", section Timing.

A cold start passes these points, counted in reference cycles from the rise of `ring_en`:

| Point | Cycles | Time |
|---|---|---|
| Wait at vmid ends, first trial code applied | 150 | 1.5 µs |
| Four search steps done | 446 | 4.46 µs |
| Neighbour count done, when the search needs it | 520 | 5.2 µs |
| Reach count done, at code 0 or 15 only | about 220 more | about 2.2 µs more |
| `lock` rises | pull-in, then 64 cycles with `late` low | see below |
| `cal_fail` rises if `lock` has not | 800 after acquisition starts | 8 µs |

The loop model runs this sequence around the RTL from reset at each N = 5 to 8 and from six
starting states (vctrl at either rail, the divider at three points of its count). The slowest
of these locks in 5.98 µs at tt, 8.67 µs at ss and 5.76 µs at ff, against the specification's
20 µs (model bench in the CI runs of 72d39fa and 42dd660, on the block simulations at each corner). At ss the
ring needs its fastest band for N = 8, so that start includes the reach count.

### Lock and loss of lock

In lock the logic keeps counting 64-cycle windows. Lock is lost when `late` is high in 8 of the
last 16 cycles, or when a window count falls outside 62 to 66. `lock` then falls, and `lol`
rises and stays high. With CTRL.auto_relock set, the logic returns to the wait of step 2 and
searches again. With it clear, the loop keeps running in its band with `lock` low until you
restart it. To restart, write CTRL with enable 0 and then with enable 1 (0x86, then 0x87 at the
reset settings). The restart clears `lol`, `cal_fail` and `ref_lost`.

If `clk_ref` stops, a watchdog clocked by `fb` sees it after 8 `fb` cycles and pulls `lock` low
and `lol` high without any reference edge. When the reference returns, `lol` and STATUS.ref_lost
are set (both sticky), and the logic searches again when auto-relock is set.

### Changing N and forcing a band

A CTRL write that changes N clears `lock`, `cal_fail` and every stored count and restarts at the
wait, whatever auto-relock says. `ld` follows N at once, and the divider loads it at its next
terminal count. A write that changes force_band restarts in the same way. With force_band set,
the logic skips the search, waits 150 cycles and acquires in the band written to BAND. The
800-cycle lock limit still applies. A write to BAND while force_band is set changes the band at
once.

### Registers

Registers are 8 bits wide. A write takes effect on the rising edge of `clk_ref` with `reg_we`
high, and `reg_rdata` shows the register at `reg_addr` at once.

| Address | Name | Access | Contents |
|---|---|---|---|
| 0x0 | CTRL | RW | Enable, auto-relock, quadrature, forced band, N |
| 0x1 | BAND | RW | Write the forced band [3:0], read the band in use [3:0] |
| 0x2 | STATUS | RO | Lock and failure flags |
| 0x3 | FCOUNT | RO | `fb` edges in the last 64-cycle window |
| 0x4 | BADWRITE | W1C | [0] set by a refused write, cleared by writing 1 to bit 0 |

CTRL resets to 0x87:

| Bits | Field | Reset | Function |
|---|---|---|---|
| [0] | enable | 1 | 0 holds the reset state. Setting it from 0 restarts and clears sticky flags |
| [1] | auto_relock | 1 | Search again after a loss of lock |
| [2] | quad_allow | 1 | `quad_en` follows the sequence only when set |
| [3] | force_band | 0 | Use BAND's written value and skip the search |
| [7:4] | N | 8 | Multiplication factor, 5 to 8 (`ld` = N − 1) |

STATUS:

| Bit | Field | Meaning |
|---|---|---|
| [0] | lock | Same as the `lock` port |
| [1] | lol | Lock was lost (sticky) |
| [2] | cal_fail | Same as the `cal_fail` port |
| [3] | ref_lost | The reference stopped (sticky) |
| [4] | searching | Wait, search or reach count in progress |

A write is refused whole, and sets BADWRITE, when it writes CTRL with N outside 5 to 8, or
writes STATUS, FCOUNT or an address from 0x5 to 0xF. The register keeps its old value. Reads of
0x5 to 0xF return 0. In lock FCOUNT reads 64, and in general the ring runs at about
FCOUNT × N × 100 MHz / 64.

## Blocks

Each block is one SPICE subcircuit in `spice/`. Figures in this section are design estimates
written beside the devices in each netlist, at tt unless stated. They are not simulation
results, which are given under Performance.

### Bias

`bias` gives five sink currents of 10 µA (`ib_cp`, `ib_v2i`, `ib_div`, `ib_gil`, `ib_int`), one
for each block that needs one. Each receiver takes its current through its own PMOS diode from
vdd. A weak-inversion beta multiplier sets a core current n·UT·ln 8 / R1 of about 1.5 µA. That
current across a second resistor R2 sets a gate offset V0 = n·UT·ln 8 · R2/R1 of about 0.18 V
on a strong-inversion 1:4 pair. The pair's current 2β·V0² then depends on a resistor ratio and
not on the threshold or the resistor corner. R1 is three quarters n-diffusion and one quarter
high-resistance poly, so R2/R1 falls with temperature and offsets the drift of the mobility. Six
copies of the pair's current feed the output diode, which the five outputs mirror 1:1. A
start-up device senses the output diode's gate and pulls the cores' PMOS gates down until that
gate rises. The gate can rise far enough to release the start-up device while both cores still run
at a small fraction of their current. This happens after a slow supply ramp at ss and −40 °C, and
the outputs then stay far below 10 µA until the start-up node's weak pull-up kicks the cores
again, several microseconds later. The hold of `rst_n` under Power-up and calibration covers this
case. `bias_en` low turns the block off.

### V-to-I converter (v2i)

`v2i` turns vctrl into the tuning current of the ring's starved inverters and adds the
quadrature trim. It has two cores of the same circuit, a slow core at the reference current and a
fast core at twice it. In each core three transconductors share the control window from 0.4 V to vdd − 0.4 V. A
PMOS device degenerated by a kit resistor sets the slope over the lower half of the window and
fades out as vctrl rises. An NMOS device with its own source resistor takes over from about
0.6 V. A second NMOS device, whose source is lifted about 0.4 V by a copy of `ib`, adds slope
from about 1.0 V, where the ring's gain per microampere falls. Their currents are summed against
fixed copies of `ib`, so the tuning current rises with vctrl over the whole window, and its
fixed floor sets the bottom of each band. The slow core's current reaches all four stages as the
gate pair `vbps` and `vbns`, each through 10 MΩ of high-resistance poly into the ring's gates,
which gives a pole near 20 kHz. The fast core's current, plus each half's trim current (`itr12`
or `itr34`), reaches each half of the ring as `vbp12` and `vbn12` for stages 1 and 2 and `vbp34`
and `vbn34` for stages 3 and 4, at copy ratios of 4 and 8 rather than 24, so that each mirror's
noise is small at the ring. The fast core's fixed currents take `ib` through a filter of its own.
While `lock` is low both filters are bypassed by transmission gates: the band search and the
acquisition then run on the whole static gain, and the slow line is settled when `lock` rises.
When the gates open, their channel charge lands on the filtered lines: the v2ilock bench reads a
step of the tuning current of 5864 / 4247 / 6808 ppm at tt / ss / ff (schematic, ring held at
0 V), against the row `v2i_lock_step` of 2000 ppm, which is missed and listed in
`signoff/pending` (design note "v2i: the lock edge steps the tuning current by 0.4 to 0.7 %").
In lock the fast path carries about a third of the gain (0.32 at tt). With `bias_en` low every
mirror is off and the ring's starved path is cut.

### Ring oscillator (ring)

`ring` has four differential stages, after the ring of inverters in parallel with
current-controlled inverters in "A 200-MHz CMOS Phase-Locked Loop with Dual Phase Detectors",
section III-A. Each side of a stage drives its output through a fast inverter, which sets the
floor of a band, and a current-starved inverter biased by the v2i. A cross-coupled inverter pair
on the stage's outputs makes the common-mode latch state unstable, so the ring cannot stay in it.
The last stage is twisted, so each tap lags the one before by 45°. Each starved source is a fast device (16/0.3 µm PMOS, 8/0.3 µm NMOS)
and a slow device (32/0.3 and 16/0.3 µm) with their drains together. The fast devices of stages
1 and 2 run on `vbp12` and `vbn12`, those of stages 3 and 4 on `vbp34` and `vbn34`, and every
slow device on `vbps` and `vbns`.

Each of the eight nodes carries a bank of 15 MIM units of 2.3 × 2.3 µm (about 12 fF each),
switched to vss by NMOS devices in groups of 1, 2, 4 and 8 under `b0` to `b3`. A bit at 1 adds
its capacitance, so code 0 is the fastest band and code 15 the slowest. While a bit is 0, a
0.42/0.15 µm PMOS keeper from the ring node to each of its units' bottom plates holds the plate
near the node's mean. A floating plate would charge through the switch's junction and move the
ring by about 0.3 % a microsecond. The keeper goes to the node rather than a rail because the
plate swings about ±0.75 V, which would forward-bias a junction on either rail. An opened plate
settles with a time constant of 1 to 5 ns at tt. The keepers and their wiring cost about 4 % of the top band (design
note "ring: keepers for the off units' bottom plates"). While `ring_en` is low a
kick pair (a 4/0.15 µm NMOS on o0p and an 8/0.15 µm PMOS on o0n) pulls o0p low and o0n high, and
the ring starts from that state when `ring_en` rises. At ss (1.71 V, 125 °C) the pair does not
hold o0p against stage 4, so the ring keeps running while `ring_en` is low and `clk_i`, `clk_q`
and `fb` keep toggling. It runs on when `ring_en` rises.
A matching dummy pair on o90 keeps the I and Q taps equally loaded. The taps' loads are also
balanced between the two halves of the ring. I (o0) and Q (o90) each carry an output buffer and
the detector (about 15 fF), and o45 and o135 carry the divider and its dummy (about 3 fF), so
each half holds one heavy and one light tap.

### Ring layout

![Drawn ring](plots/ring_layout.png)

The ring is drawn by `layout/ring.py` (`make layout` writes `build/layout/ring.gds`; the plot
comes from `make layout-plot`). The four stages sit at the corners of a square, each turned by
90° from the one before, and take their inputs on one edge and give their outputs on the
adjacent edge. Each tap's two wires therefore run straight along one side to the next stage,
and all four links have the same shape. The link into stage 1 carries the ring's twist. Each
link's two banks sit outward of its wires, with the MIM top plates on the ring node and the
bottom plates towards the switches, with the plates' keepers in a row of their own between each
bank and its switches. The band lines, vss, the bias lines and vdd run as rings
around the block, and the en inverter, the kick and its dummy sit in the centre.

Because stage 2's physical op output drives the o90n wire, the dummy kick is drawn as the
kick's mirror image, with its NMOS on o90n and its PMOS on o90p.

| Port | Layer | Place |
|---|---|---|
| vdd | met4 | outer ring |
| vss | met1 | ring over the switches' p-taps |
| b0 to b3 | met1 | rings outside vss (b3 innermost) |
| vbp12, vbn12 | met2, met1 | along the top and right sides |
| vbp34, vbn34 | met2, met1 | along the bottom and left sides |
| vbps, vbns | met2, met1 | closed rings between the vbn and vbp lines |
| o0p to o135n | met2 | middle of each tap's link wire |
| en | met2 | centre (reach it from above) |

The drawn ring covers 12 065 µm² (about 110 × 110 µm) and Magic extracts 1070 fF of wiring
capacitance in all (capacitance only). Each ring node carries 35 to 43 fF of it, of which about
4.5 fF is coupling to its own complement, and each starved source node 9 to 14 fF (per-net sums
of `signoff extract signoff/ring.toml ring` on the same layout). The area, the total wiring and
the checks named here come from `signoff run signoff/ring.toml` in the CI run of
commit 67fd34f, which also passed the kit's KLayout deck and Magic's full rules with no violation and
matched all 222 devices and 19 ports in LVS. That was the ring before the tuning path's split; the
split ring covers 12 688 µm² in the CI run of fc19dec, where `signoff/ring.toml` again ended in
SIGNOFF PASS. With the band bank's keepers the ring covers 14 242 µm², and Magic's 526 devices
merge into 182; in the CI runs of 72d39fa and 42dd660 `signoff/ring.toml` ended in SIGNOFF PASS, with DRC and
LVS passed, and gave the figures of the table below.

| Figure (extracted ring, code 0, vctrl at vdd − 0.4 V) | tt | ss | ff |
|---|---|---|---|
| Highest frequency, row `drawn_ring_top` (at least 800 MHz), CI runs of 72d39fa and 42dd660 | 1038 MHz | 856 MHz | 1243 MHz |
| Bare schematic, for comparison (`signoff sim` of the same bench with `--schematic`, not a CI run) | 1581 MHz | | |

The benches of `signoff/avequad.toml` simulate this extraction with each device's parallel
fingers written as one kit device of m = N (`layout/merge_parallel.py`, run by `make layout`):
134 devices where Magic writes 494, with Magic's nets and wire capacitors unchanged. On the ring
bench at tt (a `signoff sim` run, extracted) it gave the same range figures to four digits as
Magic's netlist had in the CI run of ee96b12, in under half the CPU time
(design note "Loop bench: the whole transistor loop is too slow for 1.0 µs").

The first drawing reached only 835 MHz at ss. Its tracks were cut to the columns they serve and
the op and on tracks were moved apart, which gained 8 % (design note "ring: the first drawn ring ran 36 % below its bare schematic").

### Phase-frequency detector (pfd)

`pfd` is built from kit standard cells. Inverters square `ref` and `fb`, and each clocks a reset
flip-flop with its D input high. When both are set, their NAND, delayed by about 150 ps, resets
them. Both outputs therefore reach full swing at zero phase error, and the detector has no dead
zone (the delayed reset of "A Simple Precharged CMOS Phase Frequency Detector", section III).
The pump's out-switch gates come from the flip-flops through inverters that load both equally.
Each dummy-switch gate is its out-switch gate, inverted and delayed through three inverters
(about 100 ps). Each steering pair in the pump therefore turns its out switch on before its
dummy turns off, and off before its dummy turns on, so the charge of the pair's common node goes
to the dummy branch and never to vctrl.

The PMOS out-switch gate takes an odd count of inversions from its flip-flop and the NMOS gate an
even count, so the two paths can't have the same stages. They are matched on what reaches vctrl
instead: the dn driver is an inv_4 and the last two stages of the up dummy chain are inv_4, so up
and dn keep the flip-flops' width and the two dummies turn off together. At zero error up and
dn then differ by 8.6 to 10.6 ps over tt, ss and ff (`pfd_width`, pfd bench, signoff sim on
b85544d, schematic), where they differed by about 28 ps before.

The `late` output flags a cycle with a large edge error. The XOR of the two flip-flop states is
caught by its own copy delayed by about 0.25 ns, so a wider pulse sets a catch flop. An output
flop samples the catch flop about 0.3 ns after both states are set and then clears it, so `late`
holds one value for each reference cycle. The logic uses it to detect lock.

### Charge pump (cp)

`cp` is a cascoded current-steering pump of about 250 µA each way, 25 times its `ib` current.
Self-biased cascoded diodes, each with a kit resistor that sets the drain voltage of its source
device, give the PMOS and NMOS references. The PMOS reference carries `ib` (10 µA) in two 4 µm
fingers, and each of the ten up sources is five such fingers (25 µA). The NMOS reference is fed
from the PMOS one through a copy of one output finger, so the noise of the bias block and of the
PMOS reference moves the up and down currents alike and cancels while both are on. The NMOS
reference and the ten down sources are 13/1 µm devices, long for low flicker. Each source feeds a
steering pair of an out switch into vctrl and an equal dummy switch into a node `dum`. A
unity-gain amplifier holds `dum` at vctrl, so the cascode's drain sees the same voltage whichever
switch conducts. The amplifier is an NMOS-pair and a PMOS-pair amplifier with 50 µA tails and
their outputs tied, so one of them works at each end of the control window. Two stacked MIM pairs
of about 4 pF keep `dum` within about 0.1 V during a one-sided pulse of 1 ns.

Each steering gate is a two-input kit gate and an inverter, an inv_8 on the 30 µm PMOS gates and
an inv_4 on the 7.5 µm NMOS gates, so the out switches of both sides turn off about together. The
out gate and the dummy gate of each pair pass the same kit cells, which keeps the detector's lead
of the out gate over the dummy gate. The amplifier's NMOS pair has lvt mirror loads, so it stays
in saturation up to the window's top and `dum` stays within 18 mV of vctrl. The pump's net charge
a cycle at zero edge error is 2.7 / 4.4 / 3.6 fC at tt / ss / ff at its worst over the window
(signoff sim runs of the pumpq bench on commit 809f8f0, schematic), a static offset of at most
18 ps.

While `lock` is low only 3 of the 10 fingers reach vctrl (75 µA), so that the loop's gain during
the acquisition on the whole static gain equals its gain in lock on the fast gain. The other 7 up
and 7 down fingers stay biased and are switched between their sources and cascodes. While `lock`
is low they run through replica cascodes into `dum`, where their currents cancel, so their
sources sit at the same voltage in both states. When `lock` rises they join their cascodes on one
pair of lock phases, so the bias lines see no step. The cplock bench's net charge at the lock edge
is 5.0 / 2.5 / 4.0 fC at tt / ss / ff (signoff sim runs of the cplock bench on commit 809f8f0,
schematic), a phase kick of 10 to 20 ps.
With `cp_en` low kit gates hold both out switches off and two small switches hold the steering
nodes at `dum`. The sources, references and amplifier stay on, so `dum` keeps following vctrl and
the pump's current is there as soon as `cp_en` rises. The pump and detector draw 0.74 mW at tt
(pfd bench on commit 809f8f0, schematic), of which Icp alone is 0.45 mW.

### Loop filter and preset (lpf)

`lpf` holds the loop filter and the preset. The filter is a resistor R in series with C1,
together in parallel with C2, from vctrl to vss, all kit devices. R is 6.50 kΩ of
high-resistance poly and C1 is 52.6 pF of 16 stacked MIM pairs (cap_mim_m3_1 under
cap_mim_m3_2), a zero near 0.47 MHz. C2 is a 13 µm square of cap_mim_m3_1, about 0.36 pF,
beside the v2i's gates (about 0.26 pF) and the pump's switches on vctrl; together they put the
extra pole near 7 times the crossover. R is sized on the fast path's gain at the 800 MHz lock
point (about 118 MHz/V at tt), so that Icp·R·Kf/(2π·N) is near 4 MHz in lock. The bandwidth and
phase-margin rows come from the loop model, which counts the reference sampling delay, the
tuning path's lag and the slow path's doublet. At tt, N = 8, the ring's fast gain at the lock
point is lower than this estimate, and the bandwidth row fails there (see Results by corner).

The preset drives C1 directly rather than through R, and vctrl follows through R.
`preset` alone selects vmid: a divider of two 29 kΩ resistors sets vmid, and two source
followers on C1, an NMOS pull-up and a PMOS pull-down, take C1 there. Each is biased from a
replica whose source sits on vmid, so at vmid both carry about 10 µA and their currents cancel,
and away from vmid one of them conducts strongly (up to about 1.6 mA from a rail at ff). With
`preset_top` or `preset_bottom` a string of nine identical units (about 22 kΩ in all, 0.15 mW
while on) with taps at 2/9 and 7/9 of vdd drives vctrl and C1 through transmission gates of
about 300 Ω, and a transistor with its gate on the far rail helps from that rail until it is
0.1 to 0.3 V short of the level. Never raise `preset_top` and `preset_bottom` together (the logic
never does). The taps are ratios of vdd, so the top and bottom levels are 0.4 V from the rails
only at 1.8 V. With `preset` low every part is off and the preset draws only leakage. From either
rail C1 settles within 5 mV of vmid in 51 / 74 / 33 reference cycles at tt / ss / ff and of the
top and bottom levels within 122 cycles, at 0.11 mW at most while on (signoff sim runs of the
preset bench on commit 81d7ba1, schematic).

### Divider (div, div_dummy)

`div` is a synchronous 3-bit loadable down-counter of differential CML latches with lvt switching
pairs, clocked from tap o45 through an input pair and a CML clock buffer. It divides by N = 5 to
8 and loads N − 1 from `ld0` to `ld2` (static CMOS levels) at its terminal count. The top bit
toggles, and the two low bits are kept Johnson-coded, so each low bit's next state is a single
wire and every start state reaches the terminal count within eight input cycles. The terminal
count is registered and then retimed by one more flop on the same clock. A CML-to-CMOS stage with
mirrored pull-up and pull-down swings rail to rail, and two kit inverters drive `fb`. Kit poly
shift resistors stack the CML levels, so the data, select and clock inputs of each latch sit at
their own levels. With `bias_en` low every tail is off and `fb` is held high.

`div_dummy` is the divider's clock-input pair, biased like the divider's and loaded with the gate
load of its clock buffer. It sits on tap o135, so o45 and o135 see the same load.

### Quadrature detector (gilbert)

`gilbert` holds two double-balanced NMOS multiplier cells with shared outputs. One cell has I on
its lower pair and Q on its switching quad, and the other the reverse, so I and Q see the same
load and the asymmetry between the two inputs of a cell cancels. The taps swing nearly rail to
rail, so every pair switches at the crossing of its input, and the mean output current is zero
when Q lags I by exactly 90°. This is the multiplying phase detector of "A 200-MHz CMOS
Phase-Locked Loop with Dual Phase Detectors", section III-B. Each cell's tail carries twice the
`ib` current, and the switches are short lvt devices. Output cascodes hold the switching nodes
at a fixed level, so the charge that recharges them at each crossing is not drawn from the
integrator. With `bias_en` low the tails and the cascodes are off.

### Integrator and trim steering (integ)

`integ` turns the detector's current into the trim. A matched pair of long PMOS loads sources
the detector's two output currents, and their difference integrates on a MIM capacitor from each
output (`outp`, `outn`) to vss. A common-mode loop sets the loads' gate node `cmg` so that the
outputs sit near 0.6 vdd. It compares each output with a kit-resistor reference in a degenerated
lvt NMOS pair and folds the sum back onto the loads' diode. Two 10 × 10 µm MIM capacitors from
the outputs to `cmg` carry that loop at high frequency. Above a few megahertz the loads' gates
then follow the output common mode directly, so the loop crosses over on one pole and settles in
about 30 ns rather than ringing after the ring starts (a schematic scratch run of bias, detector
and integrator, design note "integ: the common-mode loop rang for half a microsecond after the ring started"). For the differential signal `cmg` is a
quiet node, so each of these capacitors adds about 0.22 pF to its output's integrating
capacitance.

An lvt NMOS pair with its gates on the two outputs steers a 60 µA tail, and 10:3 PMOS mirrors
source the two sides into the v2i as `itr12` and `itr34`. Each is 9 µA at the centre and 0 or
18 µA at full steering, which moves each ring source by about ±72 µA through the fast lines.
The tail's gate takes the bias through a filter, since its noise is common to both halves. When Q lags I by more
than 90°, `itr12` rises and `itr34` falls, so stages 1 and 2 speed up. The quadrature loop's
time constant is near 0.2 µs. With `quad_en` low a transmission gate shorts the two outputs and
the trim sits at its centre. No resistor is placed across the integrator. Its DC gain is limited
by the output conductance of the loads and of the detector's cascodes.

### Output buffer (outbuf)

`outbuf` converts a differential tap into a CMOS clock on a 50 fF pin. One instance drives
`clk_i` from o0 and one drives `clk_q` from o90. Two complementary self-biased differential
stages (after "Two Novel Fully Complementary Self-Biased CMOS Differential Amplifiers") switch
at the tap's differential crossing, so the tap's single-ended duty cycle does not reach the pin.
The two stages have their output branches on opposite inputs, so both inputs carry the same
load, about 5.5 fF. Two inverter pairs follow, each with a cross-coupled pair between its two
sides that aligns their crossings, and the second pair's dummy side loads the first as the
driver does. The driver gives an edge of about 50 ps into 50 fF, and its PMOS is twice the NMOS
width so that rise and fall stay within 5 ps of each other over the corners. The buffer has no
enable and no bias current. The quadrature correction acts at the taps, so any delay difference
between the two buffers reaches the pins uncorrected. The two instances and their loads are
therefore kept identical.

## Control logic

`avequad_ctrl` is synthesisable SystemVerilog in `rtl/` (`rtl/files.f` lists the files, top
last). It runs on `clk_ref`, except for the Gray counter of the frequency counter and the
reference watchdog, which run on `fb`.

| Module | Function |
|---|---|
| `seq` | Sequencer: wait, search steps, kicks, acquisition, lock, loss of lock, failure |
| `band_search` | Binary search over the 16 band codes and the final choice |
| `freq_count` | Gray counter on `fb`, synchronised into `clk_ref`, 64-cycle window count |
| `lock_detect` | `late` through a two-flop synchroniser, lock and loss-of-lock rules |
| `ref_watch` | Watchdog in the `fb` domain that sees a stopped reference |
| `regs` | Register file |
| `reset_sync` | Reset release synchroniser, one for each clock domain |

The frequency counter adds the synchronised step of the Gray count (0 to 3) in each reference
cycle into an 8-bit window count, so counts far from 64 read correctly. Three signals enter the
`clk_ref` domain through two flip-flops each (the Gray count, the watchdog flag and `late`), and
the watchdog samples a 2-bit Gray counter of the reference. The release of `rst_n` passes a
two-flop synchroniser in each clock domain. The register file is reset straight from `rst_n`,
and its flip-flops change only on a write.

`make rtl` lints the logic with Verilator (`-Wall`, no warning allowed) and runs a generic Yosys
synthesis. `make logic` runs the Icarus reset test, which reads every output after reset and
counts those that are unknown, and the self-checking logic bench, which closes the logic's loops
around the loop model at tt, ss and ff and prints a line for each case. The cases are listed in
the document "Avequad control logic", section Verification.

### Implementation

`make flow` takes the logic through the stock OpenROAD flow for sky130hd (`flow/flow.py`, with
`flow/config.mk` and `flow/constraint.sdc`), from the committed SystemVerilog. The flow repairs
and times two Liberty corners, ss at 1.60 V and −40 °C and ff at 1.95 V and −40 °C, with a 5 %
early and late derate. `clk_ref` is constrained at 10 ns. `fb` is constrained at 3.8 ns, the
ring's fastest band at ff (1315 MHz) divided by N = 5, because the band search can run the ring
in any band. The Gray counts, the watchdog flag and `late` reach their synchronisers within a
3.8 ns datapath bound with no hold check, `rst_n` has a 5 ns bound, and the watchdog's path to
`lock`, `lol` and `reg_rdata` is bounded by one reference period. The register inputs arrive
4 ns after `clk_ref` and `reg_rdata` must be valid 3 ns before the next edge, and the outputs
to the analog macro are given 1 ns.

In the CI run of 67fd34f (flow bench, `signoff/benches/flow.toml`) the routed logic holds 1380
cells on 11 447 µm² at 50.1 % utilisation, with no routing violations. The timing of the routed
netlist at each corner is:

| Corner | Worst setup slack (ns) | Worst hold slack (ns) |
|---|---|---|
| ss, 1.60 V, −40 °C | 0.106 | 0.215 |
| ff, 1.95 V, −40 °C | 2.093 | 0.121 |

The least setup slack lies on the reference watchdog, from its count of quiet fb cycles to
`ref_stopped` within one `fb` period at ss. The register read path from `reg_addr` to `reg_rdata`
has 0.30 ns. The rows `flow_setup`, `flow_hold` and `flow_routed` are met. The flow took 302.7
CPU-s on two cores.

## Loop model

The loop model (`model/`, C++17) runs the main loop event by event around the Verilated control
logic, so the logic it runs is the RTL you synthesise. Events are reference edges, feedback
edges, the detector's reset and its `late` check. Between events the filter, with the v2i's
capacitance on C2 and the lag of the tuning path, is solved exactly, and the ring's phase is
integrated from its tuning table, a monotone curve through five control levels in each band. Its
parameters come from block simulations made by the model bench (`benches/model.py`) at the same
corner: the tuning table, lag and v2i capacitance, the fast share of the tuning gain and the slow
line's time constant, the pump's up and down currents over the window, its leakage and its
current with `lock` low relative to `lock` high, R, C1 and C2, the detector's reset delay and
`late` threshold, the pump's net charge a cycle at zero error, the divider delay, the preset
levels and time constant, the ring's start time, and the noise terms. The quadrature loop is not
modelled.

The tuning path follows the logic's `lock` output. While `lock` is low (preset, band search,
acquisition and relock), the ring follows the lagged vctrl on the whole static gain Kt of its
tuning table, and the pump runs at `icp_acq_ratio` of its current. While `lock` is high, the pump
runs at its full current and the ring runs at f_band(v_s + ρ (v_f − v_s)). Here v_f is the lagged
vctrl, ρ is `kv_fast_ratio`, and v_s is the slow line, which follows v_f through a first-order
lag of `slow_tau_s` from the value v_f had when `lock` rose. The model bench fits ρ and
`slow_tau_s` to the AC transconductance from vctrl to one stage's starved sources (stage 4, side
a, with the fast and slow devices found in the simulated netlist) with `lock` high, and measures
`icp_acq_ratio` on the pump with `lock` low and high.

From one parameter file the model computes:

- Cold starts from reset at each N, from six starting states (vctrl at 0 or at vdd, the divider
  at three points of its count), with the lock time of the slowest and the lowest and highest
  vctrl while the pump runs with `lock` low (`acq_vctrl_min_v`, `acq_vctrl_max_v`).
- The loop linearised at each lock point, with its unity-gain bandwidth and phase margin, in lock
  on Kt (ρ + (1 − ρ) / (1 + s τ_s)) at the full pump current (`bw_mhz`, `pm_deg`) and in
  acquisition on Kt at `icp_acq_ratio` of it (`bw_acq_mhz`, `pm_acq_deg`). The reference
  sampling delay and the tuning lag are included. The same band is also evaluated in lock at the
  two ends of the control window (`pm_ends_deg`, `bw_ends_mhz`), where drift after lock can take
  the loop.
- The output phase noise by source (the ring's own devices, each group of its tuning path,
  reference, divider, pump, filter resistor) at 800 MHz and its integral from 10 kHz to 40 MHz.
  This is an estimate of random jitter from the ring's impulse sensitivity function and the
  devices' .noise. Each tuning-path group and the pump are given as tabulated spectra, which
  the model interpolates in log-log and integrates through the closed loop, because a group
  behind a filter does not follow a white-plus-flicker fit. ngspice's .noise leaves out the body
  of every res_xhigh_po resistor, so the model bench adds each body's 4kT/R through the transfer
  of 1 A driven across it (design note "Jitter counted from the tables").
- The response to a phase step, for the comparison with the transistor loop.

`make model` builds `build/model/avequad_model`. Run it as `avequad_model PARAMS` for the cold
starts, margins and jitter, or add `--step N BAND VCTRL0 LEAD_S CYCLES [OFFSET]`, `--noise
FILE` or `--cold N FILE` for a phase step (from lock, or with the ring OFFSET off frequency), the
noise table or the slowest cold start's record. A file for the phase step alone may carry only
some bands' curves and leave out `late_tau_s` and the presets (the loop bench writes such a
file); the cold starts refuse it.

## Performance

The figures below come from the CI run (`.ci/run` on a clean clone) of commit 42dd660, in which
`signoff run signoff/avequad.toml` ended in SIGNOFF OPEN (everything that failed is listed in
`signoff/pending`) and `signoff run signoff/ring.toml` in SIGNOFF PASS. The ring in every bench
that holds it is the extracted ring (Magic's extraction of `layout/ring.py`, parallel fingers
merged, with the band bank's keepers), and the other blocks are schematics with estimated wire
loads. In the sign-off run the loop bench runs its block simulations and its settling run: the PFD,
pump, filter and bias on transistors, with the oscillator and divider behavioural and fitted to
their benches at the same corner, started on the computed feedback edge and read once its last 20
cycles hold within 2 ps (row `settle_drift`: 0.39 / 1.29 / 0.20 ps at tt / ss / ff in that run's
log). Its transistor runs, with every block on transistors, run outside sign-off under `make loop`
and take the bench past 60 % of its time-out at the charge tolerance that resolves the pump's
charge. Their rows (`ref_spur`, `det_jitter`, `power`, `model_agreement`, `lock_transistor` and the
counts) are therefore not measured in that run and are listed in `signoff/pending`, with the
figures of `make loop`: those runs still walk after the lock edge (17.2 / 4.9 / 48.4 ps at tt / ss
/ ff against 3 ps, signoff sim on the decks of f73611d and a hand run at ff, schematic blocks and
extracted ring), from the v2i's lock-edge step on its slow lines, which the next issue's mode
change takes up. Every figure given for the transistor runs comes from runs started in lock. They
start near lock from their pre-runs, whose preset puts I within 0.02 % of 800 MHz, and `lock` rises
on the first reference edge after 25 ns. A transistor run started from the preset at vmid, as the
logic acquires, with `lock` raised by the logic's lock detector, fails the 50 ps `lock` row at tt
after the lock edge. The model rows come from the loop model on the block simulations of the model
bench at the same corner. Rows not met are listed in `signoff/pending` with their reasons.

### Results by corner

The locked rows, each at tt, ss and ff, with the run and the netlist that gave it: first the
specification's rows, then the product's stretch rows, which gate nothing. The project's own rows
(presets, pump, divider, drift and the other block rows) are in the table of every row below.

<!-- results by corner: generated by tools/results_table.py; do not edit by hand -->
Figures of the CI run of 42dd660, least … greatest where a row has several values at a corner (each N, band or sample). Status is signoff's, and a stretch row gates nothing.

| Row | Limit | Unit | tt | ss | ff | Run | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| range_low | ≤ 500 | MHz | 288 | 266.6 | 327.8 | ring bench | extracted ring | met |
| range_high | ≥ 800 | MHz | 1036 | 850.9 | 1234 | ring bench | extracted ring | met |
| band_overlap | ≥ 10 | % | 78.65 | 53.79 | 86.52 | ring bench | extracted ring | met |
| lock_typical | ≤ 50 | ps | 2.782 |  |  | loop bench, settling run | schematic, oscillator fitted to the extracted ring | met |
| lock | ≤ 50 | ps | 2.782 | 15.93 | 11.51 | loop bench, settling run | schematic, oscillator fitted to the extracted ring | met |
| ref_spur | ≤ -35 | dBc |  |  |  | loop bench, transistor run | extracted ring, other blocks schematic | not measured, pending |
| det_jitter | ≤ 15 | ps |  |  |  | loop bench, transistor run | extracted ring, other blocks schematic | not measured, pending |
| power | ≤ 12 | mW |  |  |  | loop bench, transistor run | extracted ring, other blocks schematic | not measured, pending |
| model_agreement | ≤ 20 | % |  |  |  | loop bench, transistor run against the model | model against extracted ring, other blocks schematic | not measured, pending |
| quadrature | -4 … 4 | deg | -0.0727 … -0.0311 | -0.0585 … -0.0258 | -0.0764 … -0.0256 | quad bench | extracted ring, other blocks schematic | met |
| quadrature_mismatch | -4 … 4 | deg | -2.265 … 1.422 |  |  | quad bench, 10 mismatch samples | extracted ring, other blocks schematic | met |
| duty_i | 47 … 53 | % | 49.62 … 49.77 | 49.98 | 49.54 … 49.71 | buffer bench | extracted ring, other blocks schematic | met |
| duty_q | 47 … 53 | % | 49.71 … 49.83 | 50.04 … 50.05 | 49.79 … 49.85 | buffer bench | extracted ring, other blocks schematic | met |
| duty_i_mismatch | 47 … 53 | % | 49.01 … 50.29 |  |  | buffer bench, 10 mismatch samples | extracted ring, other blocks schematic | met |
| duty_q_mismatch | 47 … 53 | % | 49.61 … 50.35 |  |  | buffer bench, 10 mismatch samples | extracted ring, other blocks schematic | met |
| random_jitter | ≤ 10 | ps | 4.912 | 4.056 | 5.122 | model bench | model, an estimate from the ISF and .noise | met |
| cold_lock | ≤ 20 | us | 5.978 | 8.668 | 5.757 | model bench | model on block simulations | met |
| phase_margin | ≥ 55 | deg | 60.06 … 62.04 | 61.89 … 66.7 | 61.42 … 61.58 | model bench | model on block simulations | met |
| bandwidth | 3.6 … 4.4 | MHz | 3.849 … 4.392 |  |  | model bench | model on block simulations | met |
| logic_bench | ≤ 0 | checks | 0 |  |  | logic bench, Icarus reset test | RTL | met |
| reset_known | ≤ 0 | outputs | 0 |  |  | logic bench, Icarus reset test | RTL | met |
| flow_setup | ≥ 0 | ns | 0.1056 |  |  | flow bench | routed netlist | met |
| flow_hold | ≥ 0 | ns | 0.1212 |  |  | flow bench | routed netlist | met |
| flow_routed | ≤ 0 | violations | 0 |  |  | flow bench | routed netlist | met |
| quadrature_pins | -4 … 4 | deg | -0.185 … -0.1257 | -0.1099 … -0.0552 | -0.067 … -0.0373 | quad bench | extracted ring, other blocks schematic | met (stretch) |
| quadrature_tight | -1 … 1 | deg | -0.0727 … -0.0311 | -0.0585 … -0.0258 | -0.0764 … -0.0256 | quad bench | extracted ring, other blocks schematic | met (stretch) |
| det_jitter_tight | ≤ 5 | ps |  |  |  | loop bench, transistor run | extracted ring, other blocks schematic | not measured (stretch) |
| random_jitter_tight | ≤ 3 | ps | 4.912 | 4.056 | 5.122 | model bench | model, an estimate from the ISF and .noise | missed (stretch) |
| power_tight | ≤ 8 | mW |  |  |  | loop bench, transistor run | extracted ring, other blocks schematic | not measured (stretch) |
| cold_lock_fast | ≤ 5 | us | 5.978 | 8.668 | 5.757 | model bench | model on block simulations | missed (stretch) |
| bandwidth_corners | 3.6 … 4.4 | MHz | 3.849 … 4.392 | 2.179 … 3.587 | 3.965 … 4.031 | model bench | model on block simulations | missed (stretch) |
<!-- end of results by corner -->

The row `bandwidth` fails at tt, N = 8, with the ring's own gain, although the table gives it as
met. The loop model reads band 1's tuning curve from five points and runs at tt on 121 MHz/V of
fast gain at the 800 MHz lock point, where the ring gives 103.3 MHz/V (`kv_fast_design`). With
the ring's gain, N = 8's crossover falls to 3.30 MHz, under the row's 3.6 MHz (the model rerun on
the model bench's parameters at tt with the fast gain scaled to 103 MHz/V, design note "ring: the
keepers moved the lock point down the fast gain"). The 3.849 … 4.392 MHz above are therefore
model figures and not the row's. The miss is listed in `signoff/pending`, and its cause is the
fast gain at the band-1 lock point.

### Every row

Every row of the specification and of the project, as signoff judged it in the same run. The
table is the one that run wrote (`build/signoff/avequad/spec/table.md`), copied unchanged. Its
status column is signoff's own wording, which says "on the schematic" for any bench that holds a
schematic block. Its unity-gain bandwidth row is judged on the model's gain, and the row fails at
tt, N = 8, with the ring's own gain (see Results by corner).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency reached: slowest band, control at the low end of its window | at most 500 | 327.85 | MHz | ff | 266.6 | 327.85 | met on the schematic |
| Highest frequency reached: fastest band, control at the high end of its window | at least 800 | 850.92 | MHz | ss | 850.92 | 1234 | met on the schematic |
| Overlap of each pair of adjacent bands, as a share of the narrower band's span | at least 10 | 53.786 | % | ss | 53.786 | 86.524 | met on the schematic |
| Transistor loop reaches and holds lock: largest reference-to-feedback edge error over the last 20 reference cycles | at most 50 | 2.782 | ps | tt | 2.782 | 2.782 | met on the schematic |
| Transistor loop reaches and holds lock at every corner | at most 50 | 15.93 | ps | ss | 2.782 | 15.93 | met on the schematic |
| Reference spur of I at 800 MHz, locked (transistor loop) | at most -35 |  | dBc |  |  |  | not measured |
| Deterministic jitter of I, peak to peak, at 800 MHz, locked (transistor loop) | at most 15 |  | ps |  |  |  | not measured |
| Supply power locked at 800 MHz, buffers and quadrature correction included (transistor loop) | at most 12 |  | mW |  |  |  | not measured |
| Model against transistors on the response to a phase step: larger error of peak and of settling time | at most 20 |  | % |  |  |  | not measured |
| I-to-Q phase minus 90 degrees at the ring taps after correction, no trim code | at least -4, at most 4 | -0.0764 | deg | ff | -0.0764 | -0.0256 | met on the schematic |
| The same under mismatch, every sample | at least -4, at most 4 | -2.2648 | deg | tt sample 1 | -2.2648 | 1.422 | met on the schematic |
| Duty cycle of I at its 50 fF load, no trim | at least 47, at most 53 | 49.536 | % | ff | 49.536 | 49.983 | met on the schematic |
| Duty cycle of Q at its 50 fF load, no trim | at least 47, at most 53 | 49.706 | % | tt | 49.706 | 50.045 | met on the schematic |
| Duty cycle of I under mismatch, every sample | at least 47, at most 53 | 49.01 | % | tt sample 1 | 49.01 | 50.291 | met on the schematic |
| Duty cycle of Q under mismatch, every sample | at least 47, at most 53 | 49.611 | % | tt sample 6 | 49.611 | 50.353 | met on the schematic |
| Random jitter of I, rms, 10 kHz to 40 MHz at 800 MHz: an estimate from the impulse sensitivity function and .noise (model) | at most 10 | 5.122 | ps | ff | 4.056 | 5.122 | met on the schematic |
| Cold lock from reset, band search included, worst over N = 5 to 8 (model around the logic) | at most 20 | 8.668 | us | ss | 5.757 | 8.668 | met on the schematic |
| Phase margin of the main loop, reference sampling delay included, each N = 5 to 8 (model) | at least 55 | 60.06 | deg | tt | 60.06 | 66.7 | met on the schematic |
| Unity-gain bandwidth of the main loop, each N = 5 to 8 (model) | at least 3.6, at most 4.4 | 4.392 | MHz | tt | 3.849 | 4.392 | met on the schematic |
| Failed checks of the self-checking logic bench, calibration failure case included | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Outputs that are unknown after reset (Icarus) | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Worst setup slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 0.1056 | ns | tt | 0.1056 | 0.1056 | met |
| Worst hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 0.1212 | ns | tt | 0.1212 | 0.1212 | met |
| Routing violations of the logic after the stock flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Quadrature error at the output pins, after the buffers | at least -4, at most 4 | -0.185 | deg | tt | -0.185 | -0.0373 | met on the schematic (stretch) |
| Quadrature error within 1 degree | at least -1, at most 1 | -0.0764 | deg | ff | -0.0764 | -0.0256 | met on the schematic (stretch) |
| Deterministic jitter within 5 ps | at most 5 |  | ps |  |  |  | not measured (stretch) |
| Random jitter within 3 ps rms | at most 3 | 5.122 | ps | ff | 4.056 | 5.122 | missed on the schematic (stretch) |
| Power within 8 mW | at most 8 |  | mW |  |  |  | not measured (stretch) |
| Cold lock within 5 us | at most 5 | 8.668 | us | ss | 5.757 | 8.668 | missed on the schematic (stretch) |
| Bandwidth within 10% of 4 MHz at every corner | at least 3.6, at most 4.4 | 2.179 | MHz | ss | 2.179 | 4.392 | missed on the schematic (stretch) |
| 800 MHz lock point (the slowest band reaching 800 MHz at vdd/2) inside the inner 75 % of the control window | at least 12.5, at most 87.5 | 59.768 | % | ss | 45.049 | 59.768 | met on the schematic |
| 500 MHz lock point (the slowest band reaching 500 MHz at vdd/2) inside the inner 75 % of the control window | at least 12.5, at most 87.5 | 31.875 | % | ss | 31.875 | 45.521 | met on the schematic |
| Static tuning gain at the 800 MHz lock point (both paths), never above 450; the filter is sized on the fast gain (row kv_fast_design) | at least 125, at most 450 | 439.62 | MHz/V | ff | 158.45 | 439.62 | met on the schematic |
| Tuning gain over the upper half of the window at least half that over the lower half, every band | at least 0.5 | 0.64992 |  | ss | 0.64992 | 1.141 | met on the schematic |
| Tuning gain over each outer half of the window, every band: positive (review D5) | at least 1 | 64.101 | MHz/V | ss | 64.101 | 207.11 | met on the schematic |
| Ring started from its common-mode latch state with no kick oscillates: differential swing 15-20 ns after the start, worse of two runs (review D4) | at least 1 | 1.7208 | V | ss | 1.7208 | 1.9062 | met on the schematic |
| Tuning current rises at both window ends at -40, 27 and 125 C, both bias outputs (review D5) | at least 1 | 278.87 | uA/V | ss | 278.87 | 395.42 | met on the schematic |
| Band chosen at -40 C / 1.89 V still reaches 800 and 500 MHz inside the window at 125 C / 1.71 V, and the reverse | at least 0 | 0.294 | V | ss | 0.294 | 0.3338 | met on the schematic |
| v2i with the ring's gates, vctrl at vdd/2: largest relative step of the starved replicas' currents 0.2 and 1.0 us after lock rises | at most 2000 | 6769.9 | ppm | ff | 4215.6 | 6769.9 | missed on the schematic |
| Charge pump: largest \|Iup - Idn\| / mean over vctrl 0.4 ... vdd - 0.4 V, at the corner's temperature and at -40 and 125 C (real bias) | at most 2 | 1.5724 | % | ff | 0.96615 | 1.5724 | met on the schematic |
| Charge pump: largest deviation of Iup or Idn from 250 uA over the window at the corner (real bias current included) | at most 10 | 8.2873 | % | ss | 1.0884 | 8.2873 | met on the schematic |
| Charge pump: largest deviation of Iup or Idn from 25 x its reference current over the window, corner and -40 / 125 C (the pump's own accuracy) | at most 3 | 1.3911 | % | ff | 0.70417 | 1.3911 | met on the schematic |
| Charge pump: Iup and Idn with lock low over the same with lock high at vdd/2, at the corner and at -40 / 125 C | at least 0.28, at most 0.32 | 0.30059 |  | ff | 0.30022 | 0.30059 | met on the schematic |
| Charge pump with en low (up and dn on), lock high or low: largest current into vctrl over the window, corner and -40 / 125 C | at most 20 | 0.26709 | nA | ff | 0.14511 | 0.26709 | met on the schematic |
| Preset (D2): worst time from preset high to within 5 mV of vdd/2, vctrl and C1 from 0 V and from vdd, in reference cycles | at most 150 | 74.136 | cycles | ss | 33.222 | 74.136 | met on the schematic |
| Preset to the window's top (preset_top high): worst time to within 5 mV of the level reached, vctrl and C1 from 0 V and from vdd, in reference cycles | at most 150 | 121.46 | cycles | ss | 72.91 | 121.46 | met on the schematic |
| Preset to the window's bottom (preset_bottom high): worst time to within 5 mV of the level reached, vctrl and C1 from 0 V and from vdd, in reference cycles | at most 150 | 115.61 | cycles | ss | 68.581 | 115.61 | met on the schematic |
| Preset top level: largest \|level - (vdd - 0.4 V)\| on vctrl and C1, settled, from either start | at most 5 | 21.138 | mV | ss | 0.138 | 21.138 | missed on the schematic |
| Preset bottom level: largest \|level - 0.4 V\| on vctrl and C1, settled, from either start | at most 5 | 21.429 | mV | ss | 0.4517 | 21.429 | missed on the schematic |
| Preset mid level: largest \|level - vdd/2\| on vctrl and C1, settled, from either start | at most 5 | 1.0029 | mV | ff | 0.5268 | 1.0029 | met on the schematic |
| Preset power while preset is high, at the mid level (its divider and followers), settled | at most 0.2 | 0.10624 | mW | ff | 0.0638 | 0.10624 | met on the schematic |
| lpf supply current with preset low: leakage only (a divider left on would draw ~80 uA) | at most 100 | 43.119 | nA | ss | 0.24623 | 43.119 | met on the schematic |
| Review case: cp_en low, preset high, fb at 80 MHz against ref 100 MHz through the pfd: largest \|vctrl - vdd/2\| from 0.3 to 0.4 us | at most 5 | 1.0664 | mV | ff | 0.6674 | 1.0664 | met on the schematic |
| PFD minimum reset pulse (narrower of up and dn at zero phase error): long enough for the pump to switch fully (no dead zone), short for noise | at least 0.15, at most 1 | 0.34274 | ns | ff | 0.34274 | 0.64996 | met on the schematic |
| PFD: largest \|(up width - dn width) - phase error\| at 0, +-0.1, +-0.5 ns | at most 30 | 10.561 | ps | ss | 8.5692 | 10.561 | met on the schematic |
| PFD: up is the wider pulse when ref leads, dn when fb leads (+-0.1, +-0.5 ns) | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| PFD: late is low at a 0.1 ns edge error (either sign) | at most 0 | 0 | flag | tt | 0 | 0 | met on the schematic |
| PFD: late is high at a 0.5 ns edge error (either sign) | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| PFD: each steering pair of the cp turns its out switch on before its dummy turns off and off before its dummy turns on (upb leads up, dn leads dnb, both edges), so the pair's common-node charge never reaches vctrl | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| Pump driven by the pfd at zero edge error: largest net charge a reference cycle into vctrl over the window (0.4 V to vdd - 0.4 V); 5 fC at 250 uA is a 20 ps static phase offset | at most 5 | 4.719 | fC | ff | 3.47 | 4.719 | met on the schematic |
| Pump driven by the pfd at zero edge error, vctrl at vdd/2, lock rising inside the reset pulse: net charge into vctrl over ten reference cycles from the edge, less ten settled cycles | at most 20 | 7.0677 | fC | ff | 5.3583 | 7.0677 | met on the schematic |
| pfd + cp supply power at 100 MHz, zero phase error | at most 0.5 | 0.74368 | mW | tt | 0.74368 | 0.74368 | missed on the schematic |
| Divider: cases (N = 5...8 at N x 100 MHz and N x 115 MHz) whose input cycles per fb cycle differ from N in any of 5 fb cycles, or with too few fb edges | at most 0 | 0 | cases | tt | 0 | 0 | met on the schematic |
| Divider: highest input frequency (grid 900...1300 MHz) at which every N = 5...8 counts right, and every lower grid point too; the ring's top is about 1.1 GHz at ff | at least 1000 | 1300 | MHz | tt | 1300 | 1300 | met on the schematic |
| Divider supply power at N = 8, 800 MHz (div alone; div_dummy printed as dummy_power_mw) | at most 2.1 | 1.9308 | mW | tt | 1.9308 | 1.9308 | met on the schematic |
| Share of a known tap load's quadrature shift (stages 1-2, then 3-4) that the correction removes, the worse of the two; a dead loop gives ~0, a reversed one < 0 | at least 75 | 87.46 | % | ss | 87.46 | 122.29 | met on the schematic |
| The known load on stages 1-2 delays Q (error rises) with the correction off: the case bites, with its sign | at least 0.5 | 0.6621 | deg | ff | 0.6621 | 0.9799 | met on the schematic |
| The known load on stages 3-4 advances Q (error falls; printed negated) with the correction off: the case bites, with its sign | at least 0.5 | 0.6817 | deg | ff | 0.6817 | 0.988 | met on the schematic |
| Detector null (Ioutn = Ioutp) minus 90 degrees, I and Q at 800 MHz from bench sources through kit inverters | at least -1, at most 1 | -0.038784 | deg | ss | -0.038784 | -0.0067278 | met on the schematic |
| Detector gain d(Ioutn - Ioutp)/dphi: positive (outn sinks more as Q lags more), at least ~0.35 of the ideal 0.22 uA/deg | at least 0.08 | 0.31384 | uA/deg | tt | 0.31384 | 0.32483 | met on the schematic |
| The detector's null under mismatch, every sample, within the plan's 2-degree detector-offset budget (architecture section 9); the integrator's load match is judged by the quad bench | at least -2, at most 2 | 0.76676 | deg | tt sample 4 | -0.59054 | 0.76676 | met on the schematic |
| Supply power of the I buffer at the 800 MHz band into its 50 fF pin (budget 0.6 mW each) | at most 0.6 | 0.4964 | mW | tt | 0.4964 | 0.4964 | met on the schematic |
| Supply power of the Q buffer at the 800 MHz band into its 50 fF pin (budget 0.6 mW each) | at most 0.6 | 0.4961 | mW | tt | 0.4961 | 0.4961 | met on the schematic |
| Delay of the Q buffer minus the I buffer's, tap crossing to pin, both bands (3.5 ps = 1 degree at 800 MHz): the instances, their loads and the edges of the taps o0 and o90 must match | at least -3.5, at most 3.5 | -0.3644 | ps | tt | -0.3644 | 0.1161 | met on the schematic |
| The same under mismatch, every sample (3.5 ps = 1 degree at 800 MHz) | at least -3.5, at most 3.5 | 11.215 | ps | tt sample 9 | -8.6098 | 11.215 | missed on the schematic (stretch) |
| Both transistor runs started in lock (every block on transistors, N = 8), with and without the phase step: fb cycles whose count of ring cycles differs from 8 | at most 0 |  | cycles |  |  |  | not measured |
| Stepped transistor run, locked and after a 100 ps phase step: cycles whose pump charge over the pulse, C1 dv(vc1) + (C2 + the v2i's capacitance) dv(vctrl), has the wrong sign for the edge error (errors under 20 ps not judged) | at most 0 |  | cycles |  |  |  | not measured |
| Unstepped transistor run (every block on transistors, started with lock low and lock raised as the logic does): largest edge error over its whole record | at most 50 |  | ps |  |  |  | not measured |
| Unstepped transistor run: movement of the straight-line fit of its edge errors over its whole record | at most 3 |  | ps |  |  |  | not measured |
| Settling run: movement of the straight-line fit of its last 20 edge errors, the cycles the row lock reads | at most 2 | 1.288 | ps | ss | 0.1977 | 1.288 | met on the schematic |
| PFD and pump on the loop filter, charge a cycle at edge errors -40 to +40 ps in 4 ps steps at the loop bench's transient options: largest departure of a local slope over 8 ps from the table's least-squares slope | at most 15 | 15.16 | % | ff | 9.129 | 15.16 | missed on the schematic |
| Fast path's tuning gain at the 800 MHz lock point (a 20 mV vctrl step, 15 ns) within the range the loop filter is designed for at tt | at least 110, at most 132 | 103.29 | MHz/V | tt | 103.29 | 103.29 | missed on the schematic |

### Plots

The plots below are from the same run. The tuning curves are the ring bench's, every band at
the window's ends and middle. The lock transient is the loop bench's settling run at tt (the
sign-off run does not run the transistor runs). Phase noise by source and the cold lock are the loop model's at tt, on the
block parameters of the model bench (the phase noise is an estimate from the ring's impulse
sensitivity function and `.noise`).

![Tuning curves](plots/tuning_curves.png)

![Lock transient](plots/lock_transient.png)

![Phase noise by source](plots/model_phase_noise.png)

![Cold lock](plots/model_cold_lock.png)

### Mismatch

`make mc` runs the quad and buffer benches at tt with 100 mismatch samples each, outside CI. The
table is copied from the document "Mismatch spread", which that run of commit 3d5d3a9 wrote,
with the extracted ring and the other blocks as schematics. Signoff's seeds are fixed, so the first ten samples are the ones CI runs. Worst is the sample farthest from the
centre value, and the last column counts the samples outside the bound.

| Bench | Figure | Band (MHz) | Mean | Sigma | Worst | Bound | Samples outside |
|---|---|---|---|---|---|---|---|
| quad | I-to-Q phase minus 90° at the taps, correction on (deg) | 800 | 0.067 | 1.025 | 2.643 | -4 to 4 | 0 |
| quad | I-to-Q phase minus 90° at the taps, correction on (deg) | 500 | 0.097 | 0.752 | 2.361 | -4 to 4 | 0 |
| quad | The same at the output pins (deg) | 800 | -0.155 | 1.787 | 4.096 | -4 to 4 | 1 |
| quad | The same at the output pins (deg) | 500 | -0.059 | 1.347 | -3.391 | -4 to 4 | 0 |
| buffer | Duty cycle of I at its 50 fF load (%) | 800 | 49.668 | 0.455 | 48.639 | 47 to 53 | 0 |
| buffer | Duty cycle of I at its 50 fF load (%) | 500 | 49.790 | 0.366 | 48.819 | 47 to 53 | 0 |
| buffer | Duty cycle of Q at its 50 fF load (%) | 800 | 49.733 | 0.510 | 48.330 | 47 to 53 | 0 |
| buffer | Duty cycle of Q at its 50 fF load (%) | 500 | 49.871 | 0.408 | 48.733 | 47 to 53 | 0 |
| buffer | Q buffer delay minus I buffer delay (ps) | 800 | -0.957 | 4.371 | 10.182 | -3.5 to 3.5 | 50 |
| buffer | Q buffer delay minus I buffer delay (ps) | 500 | -1.151 | 5.645 | 12.517 | -3.5 to 3.5 | 54 |

The quadrature error at the ring taps, which the specification bounds, stays within 2.7° in
every sample. The pins add the buffers' own mismatch, and one sample reads 4.10° there (the
stretch row `quadrature_pins`). The Q-to-I buffer skew has a sigma of 4.4 to 5.6 ps and is the
project's stretch row `buffer_delay_match_mismatch`, which gates nothing and is listed in
`signoff/pending` as missed.

### Release

`signoff run --release` applies the release bars, under which an open item fails. It was last
run on a clean clone of commit 312f57e, with four cores, on an earlier design than the CI run
above, and was not run again since: that run already has open items (`signoff/pending`), which
the release bars refuse. It gave:

| Configuration | Last line | What it refused |
|---|---|---|
| `signoff/ring.toml` | SIGNOFF PASS ring: 6 passed; not applicable: lef, rebuilt, goals | nothing |
| `signoff/avequad.toml` | SIGNOFF FAIL avequad (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals | spec, 64 of 69 items passed: `model_agreement`, `random_jitter`, `preset_top_level`, `preset_bottom_level` and `quad_trim_removed`, each still open in `signoff/pending` |

The IP is therefore not released. The drawn ring is.

## Limitations

The ring is the only drawn block. Every bench that holds the ring simulates its extracted
netlist, while the other blocks are schematics with estimated wire loads on the nets between
them. The corner crossings in the document "Corner crossings" (run of bd6192e) simulated the
extracted ring, the two-path tuning path and the pump with its lock-edge steering. At
ss, 1.71 V, −40 °C the logic's band rule puts 500 MHz 4.7 % below the window of the band it
picks. The PFD's width error missed there too, and with its paths matched it reads 16.6 ps
against 30 ps (pfd bench at that crossing, signoff sim on b85544d, schematic). The preset's levels miss at all four crossings, and its
switches leak 653 nA at ff, 1.71 V, 125 °C. The v2i's lock-edge step misses at all four, as at
the sign-off corners. The buffer bench gives no figure at ss, 1.71 V, −40 °C (a band switch
inside its window) or at ff, 1.89 V, −40 °C (an ngspice overflow). The quad bench and its
mismatch samples run at 25 ps time steps, where the detector's null can move by a few tenths of a
degree with the ring's frequency, so the quadtrim bench runs at 10 ps (design note "quadtrim at
ff: the 25 ps step, not the loop, moved the detector's null"). Every row not met is listed in
`signoff/pending`.
