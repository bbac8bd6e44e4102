# outbuf: duty cycle spread of ±2 % under mismatch with small devices

**Symptom.** `buffer` bench (development form, bench differential source through kit inv_1 on the
taps) with 10 mismatch samples at tt: duty 46.5…53.8 % (I) and 46.6…55.2 % (Q), σ ≈ 2 %, against
49.9 % without mismatch. The buffer alone, from an ideal symmetric source: σ ≈ 11 ps of duty error
(0.9 % at 800 MHz) over 8 seeds.

**Cause.** The kit's Vth mismatch has a steep small-geometry term: σVth ≈ 44 mV for a 0.5/0.15 µm
NMOS, 36 mV for a 1.0/0.15 PMOS, against 20 mV at twice the width. The first-cut widths (pairs
0.5/1.26, tails 1.0/2.52, first inverters and the c/d latch 0.5/1.0 µm) made every rise and fall
current uncertain by ~10 %, and each such device moves the duty by (ΔI/I) × its delay. With
mismatch switched off device group by group (scratch runs, 8 seeds), the spread came from the tails
(which set the stage's rise and fall currents, ≈ 11 ps), the first inverters with the latch they
fight (≈ 11 ps and 6 ps); the input pairs (≈ 3 ps) and the drivers (≈ 2 ps) mattered little.
Larger inverters alone made it worse: the stage slowed under the load.

**Fix.** Tails 4× the pair (7.5/3.0 µm), pairs 1.9/0.75 µm, first inverters and latch 2.0/1.0 µm,
second inverters 3.0/1.5 µm. Buffer alone: σ ≈ 4.4 ps (0.35 % at 800 MHz, 8 seeds, tt); the input
load went from 3.7 to 5.5 fF a side and the power from 0.38 to 0.47 mW at 800 MHz, tt.

**Result on the ring.** `buffer` bench, 10 mismatch samples at tt (`signoff sim
signoff/avequad.toml buffer --corner tt`), schematic: duty 48.7…50.2 % (I, σ 0.39 %) and
49.0…50.5 % (Q, σ 0.39 %) over both bands. Left open: the delay difference between the I and Q
buffers under mismatch, −12.7…+2.8 ps (σ 3.7 ps, about 1° at 800 MHz), misses its stretch row
(±3.5 ps); halving it would take about four times the area of the delay-setting devices.
