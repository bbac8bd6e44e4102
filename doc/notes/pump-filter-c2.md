# Filter: a kit C2 on a stronger pump

Review M3 (design review, "Review of the two-path tuning path") found that the loop filter has no
C2 of its own: `spice/lpf.sp` holds R (17.3 kΩ) and C1 (19.7 pF), and the second pole comes from
the v2i's gate capacitance on vctrl (0.24 to 0.29 pF, moving with vctrl and corner) and about
0.05 pF of switches. The specification asks for a passive second-order filter of kit resistors
and capacitors. At Icp = 100 µA there is no room for a capacitor: R·C2 must stay near 5 ns for a
pole near 8·fc. This note holds the proposal that a fresh reviewer read before any circuit
changed, then the record of the change.

## Proposal

### Loop
- The crossover stays where it is: fc = Icp·R·Kf / (2π·N) with Kf the fast path's gain at the
  800 MHz lock point (118 / 68 / 136 MHz/V at tt / ss / ff). Icp·R stays at 1.73 V.
- Icp from 100 to 250 µA, R from 17.3 to 6.9 kΩ (res_high_po_0p69), C1 from 19.7 to 49 pF (the
  zero stays at 1/(2π·R·C1) ≈ 0.47 MHz, fc/8.5).
- C2: about 0.45 pF of cap_mim_m3_1 on vctrl, beside the v2i's gates, so that the total on vctrl
  is about 0.75 pF and the pole 1/(2π·R·C2) sits near 31 MHz (8·fc at N = 8, tt). The MIM carries
  most of the pole's capacitance and the gates' movement with vctrl and corner moves the pole by
  about a tenth of what it does today.
- The model keeps taking R, C1 and C2 from the filter's AC deck (`lpf_figures`) and the v2i's
  capacitance from the ring deck, so C2 is counted once as MIM and once as gate.

### Pump
- Ten fingers of 25 µA each (the ten-finger steering structure and the lock switching at the
  sources stay): the unit finger's widths go up 2.5 times at the same lengths, so each device
  keeps its overdrive and its headroom, and the cascodes and out switches scale with them.
- The references: the pump's `ib` input stays at 10 µA from the bias block, and the two
  self-biased references are fed at 25 µA from a 1:2.5 copy inside cp, so each output finger
  copies its reference 1:1 as today. The alternative, a 1:25 copy of the 10 µA reference into
  each finger, would raise the reference's noise at the output by 2.5² in power.
- Longer source devices (L 0.5 → 1 µm, W doubled) in the references and the fingers: their
  flicker falls as 1/(W·L) at the same current density. Their extra drain capacitance sits below
  the cascodes, away from the steering nodes pc and nc.
- The dum follower and its holding capacitor are sized for 2.5 times the one-sided charge
  (250 fC in a 1 ns pulse).
- Acquisition ratio: 3 of the 10 fingers stay on vctrl while `lock` is low, so `cp_acq_ratio`
  stays 0.30 against Kf/Kt of 0.29 to 0.31.

### Figures expected
- Pump in-band jitter (model's split by source): about 3.0 ps at tt today; a white or flicker
  current noise that scales with the current and the device area gives 3.0/√2.5 ≈ 1.9 ps.
- R's noise falls with R (4kTR), so the filter's share falls too.
- Power: the pump's steered current rises from 100 to 250 µA, about +0.3 mW, with the references
  at 25 µA about +0.1 mW: the whole IP at about 10.1 mW at tt (9.64 today). The project's row
  `pump_power` (the plan's budget of 0.5 mW for pfd and cp, 0.32 mW today) is then missed, at
  about 0.7 mW; the row is kept, and stays listed as missed with this reason.
- Spur: the ripple on vctrl from the pump's net charge at zero error scales with Icp but R falls
  by the same factor, so the ripple's phase modulation stays about where it is (−66 dBc at tt).
- Area: 49 pF of stacked m3_1 and m3_2 MIM at about 4 fF/µm² is 12 250 µm² (for example 6 stacked
  pairs of 45 × 45 µm), 2.5 times today's C1.

### Rows that must hold
`phase_margin` ≥ 58° at every N, corner and window end; `bandwidth` 3.6 to 4.4 MHz at tt at every
N; `ref_spur`, `det_jitter`, `power` (aim at 10.2 mW at most); the pump's own rows at 250 µA
(`cp_mismatch`, `cp_current`, `cp_ratio`, `cp_acq_ratio`, `cp_off`, `cp_en_off`,
`pump_net_charge`, `pump_lock_edge`); `preset_time` (the preset now charges 49 pF); the model's
`kv_fast_design` window, which follows Icp·R.

## As built

A fresh review of the proposal (design review, "Review of the filter's C2 proposal", P1 to P11)
came before any circuit changed. What was built differs from the proposal as follows.

### Pump
- **References.** The PMOS reference stays at 10 µA from `ib` and is built of two 4 µm fingers;
  an output finger is five of them (25 µA), and the PMOS copy that feeds the NMOS reference is one
  output finger. The proposal's separate 1:2.5 copy of `ib` is not needed: with the NMOS
  reference fed from the PMOS one, the noise of the bias block and of the PMOS reference moves
  Iup and Idn alike and cancels while both are on (P1). The NMOS reference and the ten NMOS
  sources are 13/1 µm, four times the area a plain 2.5x scaling gives, because the NMOS
  reference's flicker, ten times over, is 80 to 90 % of the noise of Iup - Idn. The PMOS sources
  stay at L 0.5 µm.
- **Headroom (P5).** rp is unchanged (the PMOS reference runs at 10 µA as before), rn is 8.1 kΩ.
  The lock switches are 40 and 15 µm and the acquisition gates 10/20 µm. Always-on switches at
  the lock switches' current density sit in the references and in the three always-on fingers:
  without them the seven locked fingers' sources saw 15 mV less than the reference's, and
  cp_ratio read 3.0 % at ff.
- **Steering gates (P4).** The proposal kept the or2_1 and and2_1 cells. Every or2 and and2, of
  size 1, 2 or 4 and in every mix, left the pump's net charge at zero error between 5 and 15 fC
  somewhere in the window at some corner: an or2 turns its PMOS on late, because its internal
  nor drives the output stage, and the PMOS out switch then turned on 80 to 130 ps after the NMOS
  one. Each gate is now a nor2_2 or nand2_2 followed by an inv_4. The PMOS and NMOS out switches
  turn on and off within 25 ps of each other (decks of the pumpq bench's kind, by hand on
  commit fab40a4). Their inputs load the pfd's outputs differently, and pfd_width reads 28.3 ps
  at tt against 23.7 before, inside its 30 ps.
- **en (P11).** A cp_en step deck showed that cutting the sources' gate lines, as before, left Idn
  at half its value 50 ns after en rose, because the 1 µm NMOS sources put about 1.2 pF on their
  line. The gate lines now stay live and en only parks the out switches; two small switches hold
  pc and nc at dum while en is low, since otherwise a parked out switch saw the whole supply and
  leaked up to 1.8 µA into vctrl (cp_off at ff). In the same static deck (one pump with up on,
  one with dn on, cp_en stepped at 20 ns; by hand at tt and ss on commit fab40a4, schematic) Iup
  is within 2 % 19 to 24 ns after en rises and Idn is at 79 % after 20 ns and within 2 % after
  90 to 120 ns; the former pump's Idn was at 50 % and 84 % after 20 and 50 ns. In this deck
  dum takes the whole up current once en rises, which a pump driven by the pfd does not see.
- **Follower (P7).** Tails of 50 µA, not 25, on 4 pF of two stacked MIM pairs: 25 µA tails left
  the lock edge's kick at 29 fC at tt. dum's recovery after the lock edge sets that kick.

### Filter
- R is 6.50 kΩ, C1 52.6 pF (16 stacked pairs of 28.5 µm, the kit's limit is 30 µm, P9) and C2 a
  13 µm square of cap_mim_m3_1, about 0.36 pF with its bottom plate on vss. With R 6.92 kΩ, C1
  49.4 pF and C2 0.47 pF (the first build) the model put the bandwidth at 4.57 MHz at tt for the
  one cold start of six that locks N = 5 in band 7 (fast gain 86 MHz/V), and the phase margin at
  57.7 deg (model bench at tt, schematic). Icp·R is therefore 1.62 V, not 1.73 V.
- The model's filter deck carries the pump, enabled and idle, on vctrl (P10): C2 reads 0.45 pF
  at tt, which holds the MIM, the preset's switches, and the pump's switches and follower inputs.
  The proposal's claim that the gates move the pole about a tenth as much as before was wrong:
  their ±0.025 pF in about 0.7 pF on vctrl is ±4 %, against ±8 % before.

### Preset (P2)
A resistive divider settles C1 no faster than its power allows: with 49 pF the same divider
needed about 213 cycles at ss, and one stiff enough for 150 cycles draws about 0.25 mW at ff. The
preset is now two parts.
- **vmid**: a 58 kΩ divider sets vmid, and two source followers on C1 (an lvt NMOS pull-up and an
  lvt PMOS pull-down, 25/0.5 and 50/0.5 µm) are biased from replicas whose sources sit on vmid.
  At C1 = vmid both carry about 10 µA and their currents cancel; away from it one of them turns
  on hard. The replicas' bias is about 1.5 µA from a resistor. The followers' peak current from
  a rail start is about 1.6 mA at ff.
- **Top and bottom**: the former nine-unit divider, on only while `preset_top` or
  `preset_bottom` is high, with its transmission gates as before, and one helper transistor for
  the far rail each (an lvt NMOS with its gate on vdd for the top, an lvt PMOS with its gate on
  vss for the bottom). Each helper stops 0.1 to 0.3 V short of its level and leaks under 1.5 mV
  of level error there.
WAIT_CYCLES stays at 150 and no preset row changed.

### Figures
Schematic, `signoff sim signoff/avequad.toml BENCH --corner C --samples 0`. Before: the benches
on commit 4da3676; after: the pump's benches on commit fab40a4 (the pump has not changed since),
the preset, cpen and model benches on commit 81d7ba1. Rows marked with * are listed in
`signoff/pending`.

| Row | Limit | Before tt / ss / ff | After tt / ss / ff |
|---|---|---|---|
| cp_mismatch (%) | ≤ 2 | 0.82 / 1.19 / 1.49 | 1.10 / 1.03 / 1.39 |
| cp_current (%) | ≤ 10 | 1.52 / 7.47 / 5.94 | 1.10 / 8.10 / 5.54 |
| cp_ratio (%) | ≤ 3 | 1.35 / 1.42 / 2.41 | 0.88 / 0.74 / 1.53 |
| cp_acq_ratio | 0.28 … 0.32 | 0.302 / 0.302 / 0.304 | 0.300 / 0.300 / 0.302 |
| cp_off (nA) | ≤ 20 | 0.33 / 0.34 / 0.25 | 0.15 / 0.14 / 0.21 |
| cp_en_off (mV) | ≤ 5 | 0.15 / 0.28 / 0.84 | 0.67 / 0.84 / 1.06 |
| pump_net_charge (fC) | ≤ 5 | 1.46 / 2.28 / 2.17 | 4.59 / 7.39* / 5.03* |
| pump_lock_edge (fC) | ≤ 20 | 4.60 / 7.02 / 3.23 | 19.1 / 29.9* / 14.4 |
| pump_power (mW) | ≤ 0.5 at tt | 0.324 | 0.730* |
| pfd_width (ps) | ≤ 30 | 23.7 / 23.7 / 23.3 | 28.3 / 28.7 / 28.1 |
| pfd_reset (ns) | 0.15 … 1 | 0.451 / 0.639 / 0.330 | 0.444 / 0.632 / 0.323 |
| preset_time (cycles) | ≤ 150 | 65.6 / 85.8 / 47.3 | 51.3 / 74.1 / 33.2 |
| preset_top_time (cycles) | ≤ 150 | 47.7 / 62.1 / 35.9 | 96.6 / 121.5 / 72.9 |
| preset_bottom_time (cycles) | ≤ 150 | 45.8 / 60.4 / 34.1 | 91.3 / 115.6 / 68.6 |
| preset_mid_level (mV) | ≤ 5 | 0.15 / 0.32 / 0.84 | 0.53 / 0.65 / 1.00 |
| preset_top_level (mV) | ≤ 5 | 0.02 / 20.2* / 20.3* | 0.14 / 21.1* / 20.3* |
| preset_bottom_level (mV) | ≤ 5 | 0.27 / 19.6* / 18.7* | 0.45 / 21.4* / 18.6* |
| preset_power (mW) | ≤ 0.2 | 0.147 / 0.113 / 0.192 | 0.082 / 0.064 / 0.106 |
| preset_off (nA) | ≤ 100 | 0.94 / 26.6 / 0.18 | 1.35 / 43.1 / 0.25 |

The model bench (schematic; before: at tt on commit 4da3676, at ss and ff from the CI run of
fc19dec; after: on commit 81d7ba1):

| Figure | Row | Before tt / ss / ff | After tt / ss / ff |
|---|---|---|---|
| phase_margin, each N (deg) | ≥ 55 (aim 58) | 59.6…60.1 / 61.5…62.8 / 59.6…59.7 | 60.3…61.6 / 62.7…63.9 / 61.5…61.6 |
| phase margin at the window ends (deg) | | 61.4 / – / – | 62.4 / 63.2 / 60.9 |
| bandwidth, each N (MHz) | 3.6 … 4.4 at tt | 4.16…4.30 / 3.32…3.63 / – | 3.98…4.34 / 3.17…3.47 / 3.89…3.93 |
| random_jitter (ps) | ≤ 10 | 5.67 / 4.88 / 5.72 | 4.93 / 4.03 / 5.06 |
| the pump's line of it (ps) | aim ≤ 1.9 | 3.07 (2.75 counted as Iup − Idn) / – / – | 1.05 / 1.07 / 0.92 |
| cold_lock (µs) | ≤ 20 | 5.91 / 8.87 / 5.78 | 6.07 / 8.91 / 5.79 |
| kv_fast_design (MHz/V) | 110 … 132 at tt | 123.95 | 123.95 |

The pump's line "before, counted as Iup − Idn" is the model bench at tt on the circuits of commit
4da3676 with the measurement of commit 7663567. Its noise is still fitted as S + K/f: the
difference's spectrum rises above the fit by up to 1.6 times between 100 kHz and 1 MHz, where
the fit of one side alone had read 3.5 times low. The noise of Iup − Idn at tt, vctrl 0.9 V, by
device (a `.noise` deck of the bias block and one pump, both sides on, by hand on commit fab40a4):
the NMOS reference's source 82 % at 10 kHz and 100 kHz and 75 % at 1 MHz, the PMOS copy feeding
it 8 to 15 %, the ten NMOS sources 8 % together; the bias block and the PMOS reference cancel.
Against the current the noise is 0.48 ppm/√Hz at 100 kHz, against 1.38 before (the same deck on
the circuits of commit 4da3676, where the NMOS reference's source was 88 %).

The loop bench at tt on commit 81d7ba1 (schematic blocks, extracted ring), before from the CI
run of fc19dec:

| Row | Limit | Before | After |
|---|---|---|---|
| lock (ps) | ≤ 50 | 14.6 | 20.8 |
| ref_spur (dBc) | ≤ −35 | −66.4 | −69.9 |
| det_jitter (ps pk-pk) | ≤ 15 | 0.85 | 0.74 |
| power (mW) | ≤ 12, aim 10.2 | 9.64 | 10.06 |
| model_agreement (%) | ≤ 20 | 4.2 | 2.1 |
| loop_count, loop_sign (cycles) | 0 | 0, 0 | 0, 0 |

The settling run's static offset over its last 20 cycles is −13.7 ps. The bench took 12.0 min
and 21.4 CPU-min.

## Lock edge and net charge at 250 µA

### Lock edge
**Seen.** The cplock bench read 19.1 / 29.9 / 14.4 fC at tt / ss / ff, over its 20 fC row at ss.
In a deck of the cplock kind at ss, `dum` rose 26 mV after the edge and took about 50 ns to return,
and each cycle's charge into vctrl followed it at about 0.3 fC/mV.

**Cause.** While `lock` was low the seven locked fingers' sources sat at `dum` through
transmission gates, and their cascodes' sources floated near cut-off. When `lock` rose, ps7 and
ns7 swung by 0.45 and 0.52 V and pcs and ncs by about 0.47 V. Through the devices' capacitance
this kicked `ib` by +0.16 V and `vnc` by −0.18 V, and `vpg` and `vng` by 17 and 36 mV. The bias
lines took 40 ns to return, and the up and down currents moved apart while they did, so `dum`
was pushed away from vctrl. The follower is not what limits the recovery.

**Fix.** While `lock` is low the seven fingers now run through replica cascodes into `dum` (a
140 µm PMOS and seven 13 µm NMOS copies, each behind a lock switch equal to the real one). The
sources then sit at the same voltage in both states. A first build, with the real switches on
`lockb` and `lock`, switched the NMOS side one inverter delay before the PMOS side. At ss the
charge that fills pcs then landed inside the reset pulse and put −24 fC into vctrl in the edge's
cycle. Both sides now switch on one pair of phases. `lockb` comes through the inverter and
`lockp` through an always-on transmission gate of the same size, so the charge that fills pcs and
the charge that empties ncs cancel.

### Net charge at zero error
The net charge a cycle stays over its row at ss and ff, at three quarters of the window. At the
end of each pulse the 30 µm PMOS out gate rises in about 76 ps and the 7.5 µm NMOS gate falls in
26 ps (ss). The common node pc floats for about 200 ps until the dummy turns on, and it rises
0.29 V, which keeps the PMOS switch conducting after the NMOS one is off. That is about +8 fC of
the 6.4 fC total at ss, three quarters of the window. The changes tried are below. The figures
are for the middle, three quarters and top of the window at ss, from decks of the pumpq kind
with one channel, by hand on commit 64e2947, schematic.

| Change | Middle | Three quarters | Top |
|---|---|---|---|
| As built | 3.4 | 6.4 | 0.5 |
| inv_8 on all four switch gates | 0.9 | 1.8 | −5.9 |
| inv_8 on the two PMOS switch gates alone | 1.2 | 2.0 | −5.7 |
| Make-before-break at both edges, three-stage out gates | 1.4 | 0.4 | −7.6 |
| Dummy gate from the out request and its delayed copy | −1.2 | 2.8 | −3.0 |
| The same with a nor2_4 up gate | | 13.8 | |
| lvt NMOS out and dummy switches | 1.8 | 5.6 | 0.1 |

The dummy-gate change reads −4.6 fC at a quarter of the window at ff and −7.6 at its top, and inv_8
on the PMOS gates alone reads −9.5 at the top at ff. Each
change that removes the turn-off charge at three quarters moves as much charge at the window's
top, where the PMOS cascode is in triode and the turn-on charge of the out switch is no longer
given back. The spread over the window stays at 6 to 9 fC, so no single timing trim meets the
row at every corner.

### Net charge at the window's top
**Cause.** Decks of the same kind on commit 09a39c4 (by hand, schematic) found two faults at the
top, vctrl = vdd − 0.4 V. At ss the PMOS source took 0.24 V and the out switch 54 mV, which left
the cascode 87 mV with up on, so it ran in triode. At ff the follower let `dum` sit 78 mV below
vctrl. Its NMOS pair's PMOS mirror loads need 1.14 V at −40 °C, so `a1` sat at 0.75 V, just over
the pair's tail at 0.72 V, and the pair ran in triode. Each up pulse then raised pc by that
offset and gave the charge back into `dum`, about −9 fC a cycle. At three quarters of the window
the offset was 17 mV.

**Fix.** The mirror loads are lvt devices, which puts `a1` at 1.37 V at ff. `dum` then stays
within 14 mV of vctrl at the top and within 18 mV over the window at every corner. rp is 28 µm
(about 14 kΩ at tt) instead of 36, so the source's Vsd at ss drops to about 0.23 V and the cascode
gains that headroom. With the top mended, inv_8 on the two PMOS steering gates takes the
turn-off charge out across the whole window. The table gives the attempts, each as the largest
net charge over the five points of the window, from one-channel decks of the pumpq kind on
commit 09a39c4 (by hand, schematic). A shorter rp of 22 µm read 4.21 / 4.22 fC at ss / ff but put
cp_mismatch at 1.84 % at ff, since the source nears triode at −40 °C.

| Change | Middle at ss | Three quarters at ss | Top at ss | Worst at ff |
|---|---|---|---|---|
| rp 22 µm | 3.9 | 7.2 | 5.1 | |
| rp 22 µm, inv_8 on the PMOS gates | 1.9 | 2.1 | −2.5 | −8.7 at the top (pumpq bench) |
| 60 µm PMOS out and dummy switches | 4.5 | 9.8 | 10.7 | |
| rp 22 µm, inv_8 on the PMOS gates, lvt loads | 4.2 | 4.1 | 0.7 | 4.2 |
| rp 36 µm, inv_8 on the PMOS gates, lvt loads | 4.4 | 4.6 | −0.3 | 4.4 |
| rp 28 µm, inv_8 on the PMOS gates, lvt loads (built) | 4.4 | 4.4 | 0.5 | |

The pumpq bench now reads 2.72 / 4.42 / 3.60 fC at tt / ss / ff (signoff sim runs on commit
809f8f0, schematic), all positive near the middle of the window, so the static offset is a lead of
up of at most about 18 ps. The before figures are from the runs on commit 64e2947 in the
table above.

| Row | Limit | Before tt / ss / ff | After tt / ss / ff |
|---|---|---|---|
| cp_mismatch (%) | ≤ 2 | 1.14 / 1.04 / 1.39 | 1.15 / 0.97 / 1.57 |
| cp_current (%) | ≤ 10 | 1.10 / 8.10 / 5.54 | 1.09 / 8.29 / 5.58 |
| cp_ratio (%) | ≤ 3 | 0.88 / 0.74 / 1.33 | 0.90 / 0.70 / 1.39 |
| cp_acq_ratio | 0.28 … 0.32 | 0.300 / 0.300 / 0.301 | 0.300 / 0.300 / 0.301 |
| cp_off (nA) | ≤ 20 | 0.15 / 0.14 / 0.21 | 0.16 / 0.15 / 0.27 |
| cp_en_off (mV) | ≤ 5 | 0.67 / 0.84 / 1.06 | 0.67 / 0.84 / 1.06 |
| pump_net_charge (fC) | ≤ 5 | 4.75 / 7.52* / 5.20* | 2.72 / 4.42 / 3.60 |
| pump_lock_edge (fC) | ≤ 20 | 2.93 / 2.02 / 3.24 | 4.99 / 2.48 / 4.02 |
| pump_power (mW) | ≤ 0.5 at tt | 0.730* | 0.738* |
| pfd_width (ps) | ≤ 30 | 28.3 / 28.7 / 28.1 | 27.8 / 28.2 / 27.6 |
| pfd_reset (ns) | 0.15 … 1 | 0.444 / 0.632 / 0.323 | 0.444 / 0.632 / 0.323 |

### Power
The pfd bench reads 0.730 mW at tt (on commit 64e2947, schematic). A hand count at 1.8 V from the currents the pump is built
for gives Icp 0.450 mW, since 250 µA flows from vdd to vss through `dum` all the time. The
follower's two 50 µA tails take 0.180 mW, the PMOS copy feeding the NMOS reference 0.045 mW and
`ib` 0.018 mW. The remaining 0.037 mW is the switching of the pfd and the steering gates. Icp
alone takes 90 % of the 0.5 mW budget, so the row is out of reach at 250 µA. Follower tails of
25 µA would give 0.64 mW and kept the lock edge at 4.9 / 3.9 / 4.8 fC (decks of the cplock kind,
by hand on commit 64e2947). They were not adopted, because they halve the follower's slew on
`dum` and the row stays missed.

### Figures
Schematic, `signoff sim signoff/avequad.toml BENCH --corner C --samples 0`. Before: the runs on
commit fab40a4. After: the runs on commit 64e2947. Rows marked with * are listed in
`signoff/pending`.

| Row | Limit | Before tt / ss / ff | After tt / ss / ff |
|---|---|---|---|
| cp_mismatch (%) | ≤ 2 | 1.10 / 1.03 / 1.39 | 1.14 / 1.04 / 1.39 |
| cp_current (%) | ≤ 10 | 1.10 / 8.10 / 5.54 | 1.10 / 8.10 / 5.54 |
| cp_ratio (%) | ≤ 3 | 0.88 / 0.74 / 1.53 | 0.88 / 0.74 / 1.33 |
| cp_acq_ratio | 0.28 … 0.32 | 0.300 / 0.300 / 0.302 | 0.300 / 0.300 / 0.301 |
| cp_off (nA) | ≤ 20 | 0.15 / 0.14 / 0.21 | 0.15 / 0.14 / 0.21 |
| cp_en_off (mV) | ≤ 5 | 0.67 / 0.84 / 1.06 | 0.67 / 0.84 / 1.06 |
| pump_net_charge (fC) | ≤ 5 | 4.59 / 7.39* / 5.03* | 4.75 / 7.52* / 5.20* |
| pump_lock_edge (fC) | ≤ 20 | 19.1 / 29.9* / 14.4 | 2.93 / 2.02 / 3.24 |
| pump_power (mW) | ≤ 0.5 at tt | 0.730* | 0.730* |
| pfd_width (ps) | ≤ 30 | 28.3 / 28.7 / 28.1 | 28.3 / 28.7 / 28.1 |
| pfd_reset (ns) | 0.15 … 1 | 0.444 / 0.632 / 0.323 | 0.444 / 0.632 / 0.323 |

## In the CI run of 773442e

Both branches were merged on main and the whole `.ci/run` was run on a clean clone (schematic
blocks, extracted ring). The pump's rows read as in the table above. The model bench counts the
pump's noise as Iup − Idn with both sides on, from its table (no fit).

| Row | Limit | CI run of 2fde328 (100 µA) tt / ss / ff | CI run of 773442e (250 µA, C2) tt / ss / ff |
|---|---|---|---|
| phase_margin, each N (deg) | ≥ 55 | 59.5…60.0 / 61.5…62.8 / 59.6…59.7 | 60.2…61.6 / 62.7…63.9 / 61.5…61.6 |
| bandwidth, each N (MHz) | 3.6 … 4.4 at tt | 4.16…4.29 | 3.98…4.34 |
| random_jitter (ps) | ≤ 10 | 7.66 / 7.30 / 7.49 | 5.18 / 4.38 / 5.30 |
| the pump's line of it at tt (ps) | aim ≤ 1.9 | 5.9 (the noisier side alone) | 1.39 (Iup − Idn) |
| cold_lock (µs) | ≤ 20 | 5.9 / 8.9 / 5.8 | 6.07 / 8.91 / 5.79 |
| lock (ps) | ≤ 50 | 14.7 / 37.7 / 4.5 | 19.4 / 43.5 / 8.0 |
| ref_spur (dBc) | ≤ −35 | −66.3 / −67.2 / −55.6 | −75.4 / −67.8 / −64.9 |
| det_jitter (ps pk-pk) | ≤ 15 | 1.01 / 1.28 / 3.29 | 1.34 / 1.26 / 2.91 |
| power at tt (mW) | ≤ 12, aim 10.2 | 9.64 | 10.06 |
| model_agreement (%) | ≤ 20 | 4.0 / 15.4 / 14.3 | 8.6 / 37.5* / 36.7* |

The lock error at ss, 43.5 ps, is within 6.5 ps of its row. It follows the pump's net charge at
zero error (7.5 fC at ss, 30 ps of offset at 250 µA) and the PFD's up pulse, 28.7 ps wider than
dn, which review M4 leaves open. model_agreement is missed at ss and ff on the new
pump (design note "Model against transistors", section "On the 250 µA pump and the filter's
C2").

## In the CI run of 237c578

After the net charge was mended (section "Net charge at the window's top"), the whole `.ci/run`
on a clean clone read, at tt / ss / ff: pump_net_charge 2.72 / 4.42 / 3.60 fC, pump_lock_edge
4.99 / 2.48 / 4.02 fC, pump_power 0.738 mW at tt (still listed in `signoff/pending`),
phase_margin 60.3 to 64.0 deg, random_jitter 5.18 / 4.34 / 5.34 ps, lock 31.1 / 47.7 / 13.9 ps,
ref_spur −68.2 / −68.0 / −57.5 dBc, det_jitter 1.55 / 1.54 / 2.94 ps and power 10.07 mW at tt.
The lock error at ss is now within 2.3 ps of its row, although the pump's net charge fell: the
static offset there also holds the PFD's up pulse, 28.2 ps wider than dn, which review M4 leaves
open. model_agreement reads 5.5 / 34.0 / 37.3 %.

