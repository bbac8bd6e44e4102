# cp: a third of the pump while lock is low, and the filter on the fast gain

**Cause.** With the tuning path split into a fast and a slow path, the loop runs on two gains.
While `lock` is low (preset, band search, acquisition, relock) the slow path is bypassed and the
ring follows vctrl with the whole static gain Kt. When `lock` rises the slow path is filtered near
20 kHz, and at the loop's crossover only the fast gain Kf is left. The model bench measures Kf at
the 800 MHz lock point from its vctrl step: 118, 68 and 136 MHz/V at tt, ss and ff, against a
static gain of 385, 233 and 440 MHz/V there (Kf/Kt 0.306, 0.292, 0.309). A pump and filter
sized for one gain would put the crossover about 3.3 times off in the other state.

**Design.** Icp stays at 100 µA in lock, so the pump's accuracy, its power and its rows are as
before, and R is raised for the fast gain. While `lock` is low, 7 of the pump's 10 output fingers
are switched off, so the acquisition loop (30 µA on Kt) has the same crossover as the locked loop
(100 µA on Kf) to within the ratio 0.30 / 0.31.

- The port list is `cp vdd vss en ib up upb dn dnb vctrl lock`.
- The up branch has a 3-finger and a 7-finger device for its source and for its cascode (8 µm
  fingers, as the 10-finger device had). The down branch keeps its ten separate unit copies
  ("cp: NMOS output mirror ran 12 % high"), copies 3 to 9 on the switched lines.
- The 7 fingers' source and cascode gates are taken from the en-gated lines through transmission
  gates and pulled to the rails while `lock` is low. The pull-offs are 0.42/1 µm. With 1/0.15 µm
  pull-offs, their leakage into the gate lines cut Icp in lock by 0.8 % at ff, 125 °C (cp_ratio
  2.35 % against 1.53 % before the change).
- The top connects the logic's `lock` to the pump. The cp, pumpq and pfd benches, the model
  bench's pump and PFD decks and the loop bench's settling run tie `lock` high. The preset and
  cpen benches and the model bench's preset deck tie it low.

The filter is sized on the fast gain for fc = Icp R Kf / (2π N) of about 4 MHz at tt:

| Part | Value at tt | Reason |
|---|---|---|
| R | 17.3 kΩ (high_po, l = 35.6 µm) | crossover 3.8 to 3.9 MHz for N = 5 to 8 |
| C1 | 19.7 pF (6 stacked MIM pairs) | zero at 0.47 MHz, fc / 8.5 |
| C2 | no capacitor | the v2i's gates (0.24 to 0.29 pF) and the switches (0.04 to 0.055 pF) put the second pole near 8 fc |

Before the change the filter was R 5.42 kΩ, C1 32.9 pF and C2 0.669 pF, sized on the static
gain. The smaller C1 shortens the preset (preset_time 85.8 cycles at ss, against 150).

## Figures

cp bench, schematic, this change (`signoff sim signoff/avequad.toml cp --samples 0` at each
corner). The acquisition ratio is I with `lock` low over I with `lock` high at vdd/2. The
currents are taken at the window's bottom, middle and top, and the worst of Iup and Idn at the
corner's own temperature, -40 °C and 125 °C is given.

| Figure | tt | ss | ff |
|---|---|---|---|
| cp_acq_ratio | 0.2995 | 0.2998 | 0.2980 |
| I with `lock` low, µA | 28.8 to 32.2 | 28.1 to 32.4 | 28.3 to 30.7 |
| cp_mismatch, % | 0.87 | 1.07 | 1.49 |
| cp_ratio, % | 0.92 | 0.88 | 1.48 |
| cp_current, % | 1.13 | 7.93 | 5.62 |
| cp_off, nA | 0.30 | 0.33 | 0.22 |

At tt the pumpq bench reads pump_net_charge 1.19 fC, the pfd bench reads pump_power 0.325 mW
and every pfd row as before, and the cpen bench reads 0.147 mV. The preset bench gives
preset_time 65.6, 85.8 and 47.3 cycles at tt, ss and ff. Its top and bottom levels still miss
at ss and ff by 20 mV, as listed in pending ("lpf: preset top and bottom levels 20 mV off their
targets at ss and ff").

The model bench (`signoff sim signoff/avequad.toml model --samples 0`, extracted ring, other
blocks schematic) still applies the pump current to the static curves. With this filter it
prints bw_mhz 9.0 to 11.4 and pm_deg 26 to 33 at every corner, so its bandwidth and
phase_margin rows fail until the model takes the fast gain in lock. The locked loop was
therefore checked with the loop model on each of those runs' parameter files, with icp_up_a and
icp_dn_a scaled by that run's Kf/Kt. At the lock points of the cold starts:

| N | tt bw, MHz | tt pm, deg | ss bw, MHz | ss pm, deg | ff bw, MHz | ff pm, deg |
|---|---|---|---|---|---|---|
| 5 | 3.83 | 61.7 | 3.20 | 63.8 | 3.80 | 61.0 |
| 6 | 3.91 | 61.4 | 3.24 | 63.7 | 3.77 | 61.1 |
| 7 | 3.81 | 61.8 | 3.07 | 64.4 | 3.74 to 3.79 | 61.1 |
| 8 | 3.93 | 61.3 | 2.93 | 65.0 | 3.69 to 3.76 | 61.2 |

With the pump's measured current with `lock` low on the static curves (the acquisition loop),
tt gives 3.73 to 3.85 MHz and 61.6 to 62.1 deg. These figures leave out the slow path's doublet
in lock (about 0.7 deg, "Review of the tuning-path split", TP6) and the pump's own capacitance
on vctrl. At the window's ends the margin stays above 60 deg at every corner. The ss crossover
stays below 3.6 MHz, as before the change.

The loop bench's settling run has a behavioural oscillator on the static curve. With the pump in
lock it runs at about 3.3 times the design gain until that oscillator follows the fast gain.

## Lock edge

When `lock` rises, the 7 fingers' gate lines come from the rails onto the mirrors' live gate
lines, and the charge they share throws both references off. A transient of two pumps with up
or dn held on at vdd/2 (tt, schematic, outside the benches) shows both currents near zero for 10
to 20 ns, Iup within 1 % of its final value 40 ns after the edge and Idn after 52 ns. At the
PFD's 0.45 ns pulses the unequal recovery adds roughly 45 fC to vctrl over the first few
reference cycles, about what the pump's enable adds ("Loop bench: the pump's enable moved a
locked start by 46 ps"). The cplock bench now measures this edge, and the fingers are steered
at their drains instead (doc/notes/cp-lock-edge.md).
