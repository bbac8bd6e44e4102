# Avequad blocks

The design of each block, for the datasheet.

### Divider (div, div_dummy)

The divider is a synchronous 3-bit loadable down-counter of differential CML flip-flops, clocked
from tap o45. It divides by N = 5 to 8 and loads N − 1 from `ld[2:0]` (binary, static CMOS levels)
at its terminal count. The top bit is a toggle, and the two low bits are held Johnson-coded, so
each low-bit next state is a single wire and any start state reaches the terminal count within 8
cycles. The terminal count is registered, a retiming flop on the same clock gives one clean pulse
of one input cycle, and a rail-to-rail CML-to-CMOS stage makes `fb`. The CML levels are stacked
(data, select, clock) and set by kit poly resistors on currents that go as 1/R, so they hold over
the corners. `div_dummy` is the divider's clock-input pair on o135, biased like the divider's, so
that o45 and o135 see the same load. With `en` low every tail is off. The divider counts right at
N × 100 MHz and on a 900 to 1300 MHz grid at tt, ss and ff, and takes 1.9 mW at tt, 800 MHz
(div bench, schematic).

### Quadrature detector (gilbert)

Two double-balanced NMOS multipliers share their outputs. One has I on its lower pair and Q on
its switching quad, the other the reverse, so each tap sees the same load and the delay difference
between the two paths cancels. Both taps swing nearly rail to rail, so every pair switches at the
differential crossing of its input, and the output current averages Itail × (1 − 2φ/π) for a Q
lag φ. The null at 90° therefore does not depend on the taps' duty cycles. Output cascodes keep
the switching nodes' recharge current off the integrator. The gain is 0.31 to 0.32 µA a degree at
tt, ss and ff (gilbert bench), and the null's spread under mismatch is about 0.6° sigma (10
samples at tt), set mostly by the switches' threshold mismatch
(doc/notes/gilbert-null-mismatch.md). See "A 200-MHz CMOS Phase-Locked Loop with Dual Phase
Detectors", section III-B, for the technique.

### Integrator and trim steering (integ)

Matched PMOS loads source the detector's two currents, and their difference integrates on
grounded MIM capacitors at `outp` and `outn`. A common-mode loop of two degenerated NMOS pairs
against a kit-resistor reference (0.6 vdd) sets the loads. An lvt NMOS pair on the integrator
outputs steers ±ΔI, and 10:3 PMOS mirrors source itr12 = Ic + 0.3ΔI and itr34 = Ic − 0.3ΔI into
the v2i, limited to ±15 % of the v2i's half current at vmid. When Q lags by more than 90°, itr12
rises and itr34 falls, so stages 1 and 2 speed up. With `en` (`quad_en`) low a transmission gate
shorts the integrator and the trim sits centred. The integrator has no resistor across it, but
the loads' and the detector's output conductance (about 0.55 µS) limit the quadrature loop's DC
gain (doc/notes/integ-loop-leak.md). It takes about 0.23 mW at tt.

### Output buffer (outbuf)

Each output (`clk_i` on o0, `clk_q` on o90) has a differential-to-CMOS buffer driving the 50 fF pin.
Two complementary self-biased differential stages (after Bazes, "Two novel fully complementary
self-biased CMOS differential amplifiers") switch at the taps' differential crossing for any
input common mode, so the taps' single-ended duty does not reach the output. The two stages have
their output branches on opposite inputs, so both inputs see the same load (about 5.5 fF at tt).
Two inverter pairs, each with a cross-coupled pair between them, remove the stages' rise and fall
skew, and the second pair's dummy side loads the first as the driver does. Sizes are set by
mismatch more than speed: the buffer's own duty error is about 4.4 ps sigma at tt (8 seeds,
doc/notes/outbuf-mismatch.md). It takes 0.48 mW at tt, 800 MHz (buffer bench, schematic).
### Bias (bias)

The bias block's outputs follow a resistor ratio rather than a resistor, so they hold over the
process corners and temperature together. A weak-inversion beta multiplier sets a current
n·UT·ln 8 / R1 of about 1.5 µA. That current through a second resistor R2 sets the gate offset of a
strong-inversion 1:4 pair, V0 = n·UT·ln 8 · R2/R1 (0.18 V at tt), whose current 2β·V0² no longer
depends on the threshold or on the resistor corner. R1 is three quarters n-diffusion and one
quarter high-resistance poly, so the ratio R2/R1 falls with temperature and offsets the
mobility's drift. The pair's current is copied into the output diode, and five NMOS mirror outputs
(`ib_cp`, `ib_v2i`, `ib_div`, `ib_gil`, `ib_int`) each sink 10 µA; every receiver ties its `ib`
input to a diode-connected PMOS from vdd. The outputs lie within −4.9 and +8.8 % of 10 µA at tt,
ss, ff and the four corner crossings, and move ±2.6 % over 1.71 to 1.89 V (bias-alone deck,
schematic). A start-up device senses the output diode and injects current until both cores run;
the outputs settle 0.6 to 0.7 µs after `en` rises. When `en` is low, the block is off. It draws
34 µW at tt.

### V-to-I converter (v2i)

The v2i converts vctrl into the tuning current of the ring's starved inverters and biases the two
halves of the ring. A PMOS transconductor degenerated by a kit resistor sets the slope over the
lower half of the control window and fades out as vctrl rises. An NMOS transconductor takes over
from about 0.6 V, and a second one, whose source resistor is lifted by a current copied from `ib`,
adds slope from about 1.0 V, where the ring's gain per microampere falls. The summed current is
subtracted from fixed copies of `ib`, so the tuning current rises over the whole window from 0.4 V
to vdd − 0.4 V at every corner and temperature. Each half of the ring receives the tuning current
plus its trim current (`itr12` or `itr34`, from the integrator) as the gate voltages `vbp12`,
`vbn12` or `vbp34`, `vbn34`, and the ring's starved sources carry 24 times that half current. When
`en` is low every mirror is off and the ring's starved path is cut. The block draws about 0.65 mW
at tt with vctrl at vdd/2.

### Ring oscillator (ring)

The ring has four differential stages. Each stage drives its two outputs through a fast inverter,
which sets the floor of a band, a current-starved inverter biased by the v2i (`vbp12`, `vbn12` for
stages 1 and 2, `vbp34`, `vbn34` for stages 3 and 4), and a cross-coupled inverter pair, which makes
the common-mode latch state unstable. The last stage is twisted, so each tap lags the previous one
by 45°. I is taken at o0 and Q at o90. Every output node carries a bank of MIM capacitors switched
by `b0` to `b3` in 1:2:4:8 units, so code 0 is the fastest band and code 15 the slowest. Within a
band the frequency rises over the whole control window, and the upper half of the window gives at
least 0.65 of the lower half's gain. The gain at a lock point is nearly proportional to the lock
frequency (Kv/f is about 0.30/V at ss, 0.49/V at tt and 0.53/V at ff for lock frequencies from 500
to 800 MHz), so the loop's bandwidth is the same for every N. While `en` is low, o0p is held low and
o0n high by one series-gated kick pair, balanced by a dummy pair on o90, and the ring starts from
that state when `en` rises. The ring draws about 4.4 mW at tt at the 800 MHz lock point.
