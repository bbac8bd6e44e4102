# Avequad datasheet table

Generated: the table that `signoff run signoff/avequad.toml` wrote (build/signoff/avequad/spec/table.md) in the CI run (.ci/run, clean clone) of commit 27cd9fe, copied here unchanged. Every figure is from the schematic with wire-load estimates. The loop rows here are of the loop bench before its band sweep was held 24 ns a point; README.md gives the later loop runs. Rows not met are in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency reached: slowest band, control at the low end of its window | at most 500 |  | MHz |  |  |  | not measured |
| Highest frequency reached: fastest band, control at the high end of its window | at least 800 |  | MHz |  |  |  | not measured |
| Overlap of each pair of adjacent bands, as a share of the narrower band's span | at least 10 |  | % |  |  |  | not measured |
| Transistor loop reaches and holds lock: largest reference-to-feedback edge error over the last 20 reference cycles | at most 50 | 107.1 | ps | tt | 107.1 | 107.1 | missed on the schematic |
| Transistor loop reaches and holds lock at every corner | at most 50 |  | ps |  |  |  | not measured |
| Reference spur of I at 800 MHz, locked (transistor loop) | at most -35 |  | dBc |  |  |  | not measured |
| Deterministic jitter of I, peak to peak, at 800 MHz, locked (transistor loop) | at most 15 |  | ps |  |  |  | not measured |
| Supply power locked at 800 MHz, buffers and quadrature correction included (transistor loop) | at most 12 | 8.841 | mW | tt | 8.841 | 8.841 | met on the schematic |
| Model against transistors on the response to a phase step: larger error of peak and of settling time | at most 20 |  | % |  |  |  | not measured |
| I-to-Q phase minus 90 degrees at the ring taps after correction, no trim code | at least -4, at most 4 |  | deg |  |  |  | not measured |
| The same under mismatch, every sample | at least -4, at most 4 | -1.2022 | deg | tt sample 7 | -1.2022 | 0.6694 | met on the schematic |
| Duty cycle of I at its 50 fF load, no trim | at least 47, at most 53 |  | % |  |  |  | not measured |
| Duty cycle of Q at its 50 fF load, no trim | at least 47, at most 53 |  | % |  |  |  | not measured |
| Duty cycle of I under mismatch, every sample | at least 47, at most 53 | 48.744 | % | tt sample 10 | 48.744 | 50.222 | met on the schematic |
| Duty cycle of Q under mismatch, every sample | at least 47, at most 53 | 48.972 | % | tt sample 8 | 48.972 | 50.569 | met on the schematic |
| Random jitter of I, rms, 10 kHz to 40 MHz at 800 MHz: an estimate from the impulse sensitivity function and .noise (model) | at most 10 |  | ps |  |  |  | not measured |
| Cold lock from reset, band search included, worst over N = 5 to 8 (model around the logic) | at most 20 |  | us |  |  |  | not measured |
| Phase margin of the main loop, reference sampling delay included, each N = 5 to 8 (model) | at least 55 |  | deg |  |  |  | not measured |
| Unity-gain bandwidth of the main loop, each N = 5 to 8 (model) | at least 3.6, at most 4.4 |  | MHz |  |  |  | not measured |
| Failed checks of the self-checking logic bench, calibration failure case included | at most 0 |  | checks |  |  |  | not measured |
| Outputs that are unknown after reset (Icarus) | at most 0 |  | outputs |  |  |  | not measured |
| Worst setup slack of the routed logic, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing violations of the logic after the stock flow | at most 0 |  | violations |  |  |  | not measured |
| Quadrature error at the output pins, after the buffers | at least -4, at most 4 |  | deg |  |  |  | not measured (stretch) |
| Quadrature error within 1 degree | at least -1, at most 1 |  | deg |  |  |  | not measured (stretch) |
| Deterministic jitter within 5 ps | at most 5 |  | ps |  |  |  | not measured (stretch) |
| Random jitter within 3 ps rms | at most 3 |  | ps |  |  |  | not measured (stretch) |
| Power within 8 mW | at most 8 | 8.841 | mW | tt | 8.841 | 8.841 | missed on the schematic (stretch) |
| Cold lock within 5 us | at most 5 |  | us |  |  |  | not measured (stretch) |
| Bandwidth within 10% of 4 MHz at every corner | at least 3.6, at most 4.4 |  | MHz |  |  |  | not measured (stretch) |
| Schematic with wire loads: code 0 at vdd - 0.4 V reaches 880 MHz at ss (margin for the extracted ring) | at least 880 |  | MHz |  |  |  | not measured |
| Schematic with wire loads: code 15 at 0.4 V reaches down to 455 MHz at ff (margin for the extracted ring) | at most 455 | 481.45 | MHz | ff | 481.45 | 481.45 | missed on the schematic |
| 800 MHz lock point (band nearest at vdd/2) inside the inner 75 % of the control window | at least 12.5, at most 87.5 |  | % |  |  |  | not measured |
| 500 MHz lock point (band nearest at vdd/2) inside the inner 75 % of the control window | at least 12.5, at most 87.5 |  | % |  |  |  | not measured |
| Tuning gain at the 800 MHz lock point: near the 250 MHz/V the loop filter is designed for, never above 450 | at least 125, at most 450 |  | MHz/V |  |  |  | not measured |
| Tuning gain over each outer half of the window, every band: positive (review D5) | at least 1 |  | MHz/V |  |  |  | not measured |
| Ring started from its common-mode latch state with no kick oscillates: differential swing 15-20 ns after the start, worse of two runs (review D4) | at least 1 | 1.7205 | V | ss | 1.7205 | 1.9053 | met on the schematic |
| Tuning current rises at both window ends at -40, 27 and 125 C, both bias outputs (review D5) | at least 1 |  | uA/V |  |  |  | not measured |
| Band chosen at -40 C / 1.89 V still reaches 800 and 500 MHz inside the window at 125 C / 1.71 V, and the reverse | at least 0 |  | V |  |  |  | not measured |
| Charge pump: largest \|Iup - Idn\| / mean over vctrl 0.4 ... vdd - 0.4 V, at the corner's temperature and at -40 and 125 C (real bias) | at most 2 | 1.9133 | % | ff | 1.0911 | 1.9133 | met on the schematic |
| Charge pump: largest deviation of Iup or Idn from 100 uA over the window at the corner (real bias current included) | at most 10 | 7.0507 | % | ss | 2.756 | 7.0507 | met on the schematic |
| Charge pump: largest deviation of Iup or Idn from 10 x its reference current over the window, corner and -40 / 125 C (the pump's own accuracy) | at most 3 | 2.0681 | % | ff | 0.85742 | 2.0681 | met on the schematic |
| Charge pump with en low (up and dn on): largest current into vctrl over the window, corner and -40 / 125 C | at most 20 | 1.6048 | nA | ff | 1.3317 | 1.6048 | met on the schematic |
| Preset (D2): worst time from preset high to within 5 mV of vdd/2, vctrl and C1 from 0 V and from vdd, in reference cycles | at most 150 | 111.84 | cycles | ss | 60.766 | 111.84 | met on the schematic |
| Preset divider power while preset is high | at most 0.2 | 0.19219 | mW | ff | 0.11172 | 0.19219 | met on the schematic |
| lpf supply current with preset low: leakage only (a divider left on would draw ~80 uA) | at most 100 | 7.4158 | nA | ss | 0.014395 | 7.4158 | met on the schematic |
| Review case: cp_en low, preset high, fb at 80 MHz against ref 100 MHz through the pfd: largest \|vctrl - vdd/2\| after 0.3 us | at most 5 | 3.9931 | mV | ff | 3.0874 | 3.9931 | met on the schematic |
| PFD minimum reset pulse (narrower of up and dn at zero phase error): long enough for the pump to switch fully (no dead zone), short for noise | at least 0.15, at most 1 | 0.34765 | ns | ff | 0.34765 | 0.66257 | met on the schematic |
| PFD: largest \|(up width - dn width) - phase error\| at 0, +-0.1, +-0.5 ns | at most 30 | 17.601 | ps | ss | 13.504 | 17.601 | met on the schematic |
| PFD: up is the wider pulse when ref leads, dn when fb leads (+-0.1, +-0.5 ns) | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| PFD: late is low at a 0.1 ns edge error (either sign) | at most 0 | 0 | flag | tt | 0 | 0 | met on the schematic |
| PFD: late is high at a 0.5 ns edge error (either sign) | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| PFD: largest time between the crossings of up and upb (dn and dnb) at the cp's switches, both edges | at most 75 | 66.295 | ps | ss | 50.982 | 66.295 | met on the schematic |
| pfd + cp supply power at 100 MHz, zero phase error | at most 0.5 | 0.31486 | mW | tt | 0.31486 | 0.31486 | met on the schematic |
| Divider: cases (N = 5...8 at N x 100 MHz and N x 115 MHz) whose input cycles per fb cycle differ from N in any of 5 fb cycles, or with too few fb edges | at most 0 | 0 | cases | tt | 0 | 0 | met on the schematic |
| Divider: highest input frequency (grid 900...1300 MHz) at which every N = 5...8 counts right, and every lower grid point too; the ring's top is about 1.1 GHz at ff | at least 1000 | 1300 | MHz | tt | 1300 | 1300 | met on the schematic |
| Divider supply power at N = 8, 800 MHz (div alone; div_dummy printed as dummy_power_mw) | at most 2.1 | 1.9023 | mW | tt | 1.9023 | 1.9023 | met on the schematic |
| Share of a known tap load's quadrature shift (stages 1-2, then 3-4) that the correction removes, the worse of the two; a dead loop gives ~0, a reversed one < 0 | at least 75 |  | % |  |  |  | not measured |
| The known load on stages 1-2 delays Q (error rises) with the correction off: the case bites, with its sign | at least 0.5 |  | deg |  |  |  | not measured |
| The known load on stages 3-4 advances Q (error falls; printed negated) with the correction off: the case bites, with its sign | at least 0.5 |  | deg |  |  |  | not measured |
| Detector null (Ioutn = Ioutp) minus 90 degrees, I and Q at 800 MHz from bench sources through kit inverters | at least -1, at most 1 | -0.016499 | deg | ff | -0.016499 | -0.0073017 | met on the schematic |
| Detector gain d(Ioutn - Ioutp)/dphi: positive (outn sinks more as Q lags more), at least ~0.35 of the ideal 0.22 uA/deg | at least 0.08 | 0.30877 | uA/deg | tt | 0.30877 | 0.32126 | met on the schematic |
| The detector's null under mismatch, every sample, within the plan's 2-degree detector-offset budget (architecture section 9); the integrator's load match is judged by the quad bench | at least -2, at most 2 | -1.1086 | deg | tt sample 8 | -1.1086 | 0.9062 | met on the schematic |
| Supply power of the I buffer at the 800 MHz band into its 50 fF pin (budget 0.6 mW each) | at most 0.6 | 0.502 | mW | tt | 0.502 | 0.502 | met on the schematic |
| Supply power of the Q buffer at the 800 MHz band into its 50 fF pin (budget 0.6 mW each) | at most 0.6 | 0.5018 | mW | tt | 0.5018 | 0.5018 | met on the schematic |
| Delay of the Q buffer minus the I buffer's, tap crossing to pin, both bands (3.5 ps = 1 degree at 800 MHz): the instances, their loads and the edges of the taps o0 and o90 must match | at least -3.5, at most 3.5 |  | ps |  |  |  | not measured |
| The same under mismatch, every sample (3.5 ps = 1 degree at 800 MHz) | at least -3.5, at most 3.5 | -13.496 | ps | tt sample 5 | -13.496 | 2.678 | missed on the schematic (stretch) |
| Transistor run started in lock (every block on transistors, N = 8): fb cycles whose count of ring cycles differs from 8 | at most 0 |  | cycles |  |  |  | not measured |
| Transistor run started in lock: cycles whose charge on C1 has the wrong sign for the edge error (errors under 20 ps not judged) | at most 0 |  | cycles |  |  |  | not measured |
