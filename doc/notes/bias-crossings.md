# bias: output currents held at the corner crossings

**Seen.** At the four crossings the bias block's outputs ran 30 to 60 % off their 10 uA (table
below), and the pump's cp_current read 31.5, 43.3, 59.2 and 35.3 % (row at most 10 %). At the
locked corners it read 2.8 to 7.1 %.

**Cause.** The old core was a beta multiplier in moderate inversion, whose current goes as
R^-1.37 and rises 55 % from -40 to 125 C (ss, resistors high: 6.90 against 10.68 uA). The
locked corners pair high resistors with 125 C and low resistors with -40 C, so the two drifts
cancelled there and added at the crossings. No choice of resistor repairs a current of the form
V/R. Every kit resistor moves 10 % (n-diffusion) to 15 % (poly) with the resistor corner, and
two crossings (ss at 125 C, ff at -40 C) differ from a locked corner in the resistor corner
alone. At ss and 125 C the kit's n-diffusion reads 2848 against 2330 ohm and high_po 8055
against 6053 ohm.

**Fix.** The outputs now follow a current that depends on a resistor ratio, not on a resistor.

1. A weak-inversion beta multiplier (mn1a, mn2a, K = 8) sets I1 = n UT ln8 / R1 (about 1.5 uA).
2. I1 flows through R2 between the gates of a strong-inversion pair (mn1b, 1 unit, and mn2b,
   4 units, diode). The gate offset V0 = n UT ln8 R2/R1 (0.18 V at tt) is free of the resistor
   corner, and so is I2 = 2 beta V0^2, because VT cancels between the two gates.
3. beta falls with the mobility (about T^-1.5) while V0^2 rises as T^2. R1 is 75 % n-diffusion
   and 25 % high_po and R2 is high_po, so R2/R1 falls by 0.68e-3/K and holds the product within
   -3 and +8 % of its 27 C value from -40 to 125 C. The share is a compromise. More n-diffusion
   flattens the drift but lets the resistor corner back in, because n-diffusion moves 10 % and
   high_po 14 % with it (at 90 % ss_rclow fell 12 % below the old tt value, at 60 % ss rose
   11 % above it).
4. mp6b copies 6 x I2 into the old output diode (16/4 um), and the five outputs copy it 1:1 as
   before, so the outputs' compliance is unchanged.

The ports, the en-low state and the outputs' sizes are kept. You get the figures below from a
bias-alone deck with each output in its block's receiving device (the real cp, v2i's 2/2 um
PMOS diode, gilbert's 10/1 um) and from `signoff sim ... --samples 0` for the benches.

## Output currents

Output current in uA, before and after (ib_cp into the pump, ib_v2i into v2i's diode, ib_gil
into gilbert's diode):

| Corner | ib_cp before | ib_cp after | ib_v2i before | ib_v2i after | ib_gil before | ib_gil after |
|---|---|---|---|---|---|---|
| tt | 9.78 | 9.95 | 9.60 | 9.75 | 9.83 | 10.00 |
| ss | 10.68 | 10.77 | 10.22 | 10.30 | 10.74 | 10.83 |
| ff | 9.53 | 9.55 | 9.39 | 9.41 | 9.57 | 9.60 |
| ss_cold | 6.90 | 9.42 | 6.76 | 9.01 | 6.94 | 9.51 |
| ff_hot | 14.38 | 9.90 | 12.86 | 9.65 | 14.46 | 9.93 |
| ss_rclow | 15.89 | 9.53 | 12.57 | 9.24 | 16.00 | 9.55 |
| ff_rchigh | 6.55 | 10.79 | 6.47 | 10.65 | 6.58 | 10.88 |

After the change ib_gil lies within -4.9 and +8.8 % of 10 uA at all seven corners, and within
+1.7 % of the old value at tt. The bias draws 33.6 uW at tt (before 36.7 uW) and at most
35.9 uW at the seven corners (before 55.8 uW at ss_rclow). With en low it draws at most 9.9 nA
(ff_hot, before 1.5 nA), mostly the junctions of the larger cores, and each output leaks at most
0.34 nA (before 0.33 nA).

The supply moves the output by +-2.6 % over 1.71 to 1.89 V at tt (before +-1 %). Most of it is
V0, which moves by +-0.9 % (+-1.8 % of the output) with I1 in the weak-inversion core. Doubling
the lengths in that core did not reduce it.

## Benches

cp bench (row limits: cp_current 10 %, cp_mismatch 2 %, cp_ratio 3 %):

| Corner | cp_current before | after | cp_mismatch before | after | cp_ratio before | after |
|---|---|---|---|---|---|---|
| tt | 2.76 | 1.13 | 1.09 | 0.87 | 1.19 | 0.92 |
| ss | 7.05 | 7.98 | 1.10 | 1.12 | 0.86 | 0.88 |
| ff | 5.92 | 5.67 | 1.91 | 1.53 | 2.07 | 1.53 |
| ss_cold | 31.54 | 6.37 | 1.10 | 1.12 | 0.86 | 0.88 |
| ff_hot | 43.26 | 2.53 | 1.78 | 1.29 | 2.15 | 1.57 |
| ss_rclow | 59.16 | 5.54 | 2.38 | 1.11 | 2.21 | 0.93 |
| ff_rchigh | 35.33 | 7.78 | 1.45 | 1.66 | 1.60 | 1.84 |

cp_off stays at 1.33 to 1.60 nA. The mismatch at ss_rclow went with the current, as
crossings-cp-mismatch.md expected.

v2i bench (row tuning_monotonic at least 1 uA/V):

| Corner | v2i_slope_min before (uA/V) | after | itune_mid before (uA) | after |
|---|---|---|---|---|
| tt | 79.3 | 94.6 | 705.9 | 710.6 |
| ss, ss_cold | 64.9 | 64.2 | 635.8 | 663.1 |
| ff | 11.8 | 23.0 | 788.9 | 728.5 |
| ff_hot | 63.3 | 94.0 | 639.4 | 601.8 |
| ss_rclow | 42.3 | 66.2 | 707.3 | 666.0 |
| ff_rchigh | 0 | 156.3 | 605.2 | 706.8 |

The v2i bench sweeps -40, 27 and 125 C at each corner's supply, so ss and ss_cold give the same
figures. The flat top at ff_rchigh (crossings-v2i-top-flat.md) is gone: ib_v2i there rose from
6.5 to 10.7 uA.

Ring bench, bottom of the range and the 500 MHz lock point (rows range_low at most 500 MHz,
lock_500_inside 12.5 to 87.5 %):

| Corner | f_low_mhz before | after | pos_500_pct before | after | pos_800_pct before | after |
|---|---|---|---|---|---|---|
| tt | 389.3 | 391.9 | 48.3 | 48.0 | 43.0 | 42.8 |
| ss | 319.6 | 320.6 | 38.2 | 37.9 | 17.1 | 16.2 |
| ff | 482.1 | 482.5 | 4.67 | 4.58 | 46.1 | 46.0 |
| ss_cold | no figure | 297.2 | no figure | 27.1 | no figure | 7.7 |
| ff_hot | 533.3 | 462.1 | -21.0 | 13.6 | 47.4 | 40.0 |
| ss_rclow | 439.8 | 372.4 | 35.5 | 47.3 | 37.6 | 48.2 |
| ff_rchigh | 355.8 | 405.6 | 47.6 | 41.7 | 38.0 | 37.1 |

At ff_hot the bottom of the range and the 500 MHz point now meet their rows. At ss_cold the ring
bench now runs to the end, and shows band_overlap 5.0 % (row at least 10 %) and pos_800_pct
7.7 % (row at least 12.5 %). Both belong to the band order at ss_cold (crossings-ring-bands.md).
At ff, f_low and pos_500 move by 0.4 MHz and 0.09 points on rows that are already open
(range_low_schematic, lock_500_inside).

The gilbert bench's tail current gil_ua now reads 40.4 to 46.1 uA at the seven corners (before
28.2 to 66.1 uA), and kpd_ua_deg 0.27 to 0.38 uA/deg (row at least 0.08).

The quad, buffer and div benches at tt, ss and ff meet all their rows, with small moves: div's
power at tt reads 1.93 mW (before 1.90, row at most 2.1 mW), the buffer's delay skew at ff at
most 0.67 ps (before 0.37 ps, row 3.5 ps), and quad's error_deg at most 0.29 deg (before 0.30).

## Start-up

A transient from 0 V (supply ramp of 1 us with en following, of 100 us, and en rising 10 us
after a 1 us ramp) reaches the operating point at all seven corners. After en rises the
outputs reach 90 % in 0.57 to 0.70 us (the old core in the same deck: 0.80 to 1.04 us). With a
1 us supply ramp they reach 90 % at 0.82 to 0.93 us (before 1.13 to 1.24 us). In operation su
sits below 12 mV from -40 to 125 C at 1.71 and 1.89 V.

## Failures met on the way

**Current runaway in the beta core.** With the 1-unit device as the diode and the 4-unit device
at the lower gate, the outputs ran to 26 to 40 uA with g1 at 1.3 to 1.5 V. At equal currents
the device at the lower gate has the larger gm, so that loop's gain exceeds 1 and the current
rises until the PMOS mirror leaves saturation. The 4-unit device is now the diode at the lower
gate (loop gain below 1). In weak inversion the loop gain is above 1, which starts the core from
a small current.

**Process spread from narrow devices.** With 0.5 um units the beta core's current differed by
56 % between ss and ff at -40 C. The narrow-width shift of VT differs between a 0.5 um and a
2 um device and moves with the process corner. Both devices now use 2 um fingers (ss and ff at
125 C then differ by 4.5 %).

**Output mirror ratio.** A 2 um diode copied into one 8 um device gave 3.1 to 3.5 instead of 4.
mp6b now uses fingers of the diode's own width.

**Beta core at the edge of saturation.** PMOS mirrors of W/L = 0.5 put mn1b's drain at 0.41 V
at tt and 1.71 V. The PMOS mirrors are now 16/4 um (VSG 1.0 to 1.2 V), which puts it at 0.67 V
at tt and 0.47 V at ss_cold.

**Start-up device left on.** With msn on n1, which sits at 0.43 V in the weak-inversion core,
su rose to 0.58 V at ff, 1.89 V and 125 C and mst doubled I1. The cp bench read 20 uA of
reference at its 125 C point at ff_rchigh (cp_mismatch 3.9 %). This is the failure of
bias-startup-sense.md again. msn moved to g1 and then to no. On g1 the kick ended before the beta
core ran, and the outputs took up to 16 us to settle. On no it ends only once both cores run.

**v2i flat at ff.** The first sizing gave ib_v2i 1.3 % below the old value at ff and -40 C, and
v2i_slope_min fell from 11.8 to 0 uA/V there. The top of v2i's window needs ib above about
9.4 uA at that corner. The beta core's L went from 16.25 to 16 um (+1.6 % on every output).

## Open

The residual spread is the temperature drift's curvature (+8.1 % from 27 to 125 C, -2.7 % from
27 to -40 C at tt) and the supply coefficient above. At ss, cp_current moved from 7.05 to
7.98 % and the ring's pos_800_pct from 17.1 to 16.2 %, both inside their rows. Mismatch was not
simulated (`--samples 0`). The comment at the head of spice/bias.sp still describes the old core
and is being rewritten separately.
