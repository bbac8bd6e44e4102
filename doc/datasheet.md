# Avequad datasheet table

Generated: the table that `signoff run signoff/avequad.toml` wrote (build/signoff/avequad/spec/table.md) in the CI run (.ci/run, clean clone) of commit 5a208bb, copied here unchanged. Every figure is from the schematic with wire-load estimates; nothing is drawn or extracted yet. The loop rows name their run in README.md (lock error: settling run; spur, jitter, power: transistor run). Rows not met are in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency reached: slowest band, control at the low end of its window | at most 500 | 482.12 | MHz | ff | 319.57 | 482.12 | met on the schematic |
| Highest frequency reached: fastest band, control at the high end of its window | at least 800 | 964.13 | MHz | ss | 964.13 | 1529.5 | met on the schematic |
| Overlap of each pair of adjacent bands, as a share of the narrower band's span | at least 10 | 38.341 | % | ss | 38.341 | 84.229 | met on the schematic |
| Transistor loop reaches and holds lock: largest reference-to-feedback edge error over the last 20 reference cycles | at most 50 | 3.741 | ps | tt | 3.741 | 3.741 | met on the schematic |
| Transistor loop reaches and holds lock at every corner | at most 50 | 11.02 | ps | ff | 2.764 | 11.02 | met on the schematic |
| Reference spur of I at 800 MHz, locked (transistor loop) | at most -35 | -54.41 | dBc | ss | -62.11 | -54.41 | met on the schematic |
| Deterministic jitter of I, peak to peak, at 800 MHz, locked (transistor loop) | at most 15 | 88.92 | ps | ff | 42.3 | 88.92 | missed on the schematic |
| Supply power locked at 800 MHz, buffers and quadrature correction included (transistor loop) | at most 12 | 8.77 | mW | tt | 8.77 | 8.77 | met on the schematic |
| Model against transistors on the response to a phase step: larger error of peak and of settling time | at most 20 |  | % |  |  |  | not measured |
| I-to-Q phase minus 90 degrees at the ring taps after correction, no trim code | at least -4, at most 4 | 0.2986 | deg | ff | -0.0242 | 0.2986 | met on the schematic |
| The same under mismatch, every sample | at least -4, at most 4 | -1.265 | deg | tt sample 7 | -1.265 | 0.625 | met on the schematic |
| Duty cycle of I at its 50 fF load, no trim | at least 47, at most 53 | 49.643 | % | ff | 49.643 | 50.037 | met on the schematic |
| Duty cycle of Q at its 50 fF load, no trim | at least 47, at most 53 | 49.65 | % | tt | 49.65 | 50.021 | met on the schematic |
| Duty cycle of I under mismatch, every sample | at least 47, at most 53 | 48.79 | % | tt sample 10 | 48.79 | 50.232 | met on the schematic |
| Duty cycle of Q under mismatch, every sample | at least 47, at most 53 | 48.983 | % | tt sample 8 | 48.983 | 50.78 | met on the schematic |
| Random jitter of I, rms, 10 kHz to 40 MHz at 800 MHz: an estimate from the impulse sensitivity function and .noise (model) | at most 10 |  | ps |  |  |  | not measured |
| Cold lock from reset, band search included, worst over N = 5 to 8 (model around the logic) | at most 20 |  | us |  |  |  | not measured |
| Phase margin of the main loop, reference sampling delay included, each N = 5 to 8 (model) | at least 55 |  | deg |  |  |  | not measured |
| Unity-gain bandwidth of the main loop, each N = 5 to 8 (model) | at least 3.6, at most 4.4 |  | MHz |  |  |  | not measured |
| Failed checks of the self-checking logic bench, calibration failure case included | at most 0 |  | checks |  |  |  | not measured |
| Outputs that are unknown after reset (Icarus) | at most 0 |  | outputs |  |  |  | not measured |
| Worst setup slack of the routed logic, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing violations of the logic after the stock flow | at most 0 |  | violations |  |  |  | not measured |
| Quadrature error at the output pins, after the buffers | at least -4, at most 4 | -0.049 | deg | ff | -0.049 | 0.0433 | met on the schematic (stretch) |
| Quadrature error within 1 degree | at least -1, at most 1 | 0.2986 | deg | ff | -0.0242 | 0.2986 | met on the schematic (stretch) |
| Deterministic jitter within 5 ps | at most 5 | 88.92 | ps | ff | 42.3 | 88.92 | missed on the schematic (stretch) |
| Random jitter within 3 ps rms | at most 3 |  | ps |  |  |  | not measured (stretch) |
| Power within 8 mW | at most 8 | 8.77 | mW | tt | 8.77 | 8.77 | missed on the schematic (stretch) |
| Cold lock within 5 us | at most 5 |  | us |  |  |  | not measured (stretch) |
| Bandwidth within 10% of 4 MHz at every corner | at least 3.6, at most 4.4 |  | MHz |  |  |  | not measured (stretch) |
| Schematic with wire loads: code 0 at vdd - 0.4 V reaches 880 MHz at ss (margin for the extracted ring) | at least 880 | 964.13 | MHz | ss | 964.13 | 964.13 | met on the schematic |
| Schematic with wire loads: code 15 at 0.4 V reaches down to 455 MHz at ff (margin for the extracted ring) | at most 455 | 482.12 | MHz | ff | 482.12 | 482.12 | missed on the schematic |
| 800 MHz lock point (the slowest band reaching 800 MHz at vdd/2) inside the inner 75 % of the control window | at least 12.5, at most 87.5 | 17.072 | % | ss | 17.072 | 46.098 | met on the schematic |
| 500 MHz lock point (the slowest band reaching 500 MHz at vdd/2) inside the inner 75 % of the control window | at least 12.5, at most 87.5 | 4.6664 | % | ff | 4.6664 | 48.286 | missed on the schematic |
| Tuning gain at the 800 MHz lock point: near the 250 MHz/V the loop filter is designed for, never above 450 | at least 125, at most 450 | 424.74 | MHz/V | ff | 232.56 | 424.74 | met on the schematic |
| Tuning gain over each outer half of the window, every band: positive (review D5) | at least 1 | 13.635 | MHz/V | ss | 13.635 | 81.105 | met on the schematic |
| Ring started from its common-mode latch state with no kick oscillates: differential swing 15-20 ns after the start, worse of two runs (review D4) | at least 1 | 1.7205 | V | ss | 1.7205 | 1.9053 | met on the schematic |
| Tuning current rises at both window ends at -40, 27 and 125 C, both bias outputs (review D5) | at least 1 | 11.75 | uA/V | ff | 11.75 | 79.343 | met on the schematic |
| Band chosen at -40 C / 1.89 V still reaches 800 and 500 MHz inside the window at 125 C / 1.71 V, and the reverse | at least 0 | -2.711 | V | tt | -2.711 | -1.929 | missed on the schematic |
| Charge pump: largest \|Iup - Idn\| / mean over vctrl 0.4 ... vdd - 0.4 V, at the corner's temperature and at -40 and 125 C (real bias) | at most 2 | 1.9133 | % | ff | 1.0911 | 1.9133 | met on the schematic |
| Charge pump: largest deviation of Iup or Idn from 100 uA over the window at the corner (real bias current included) | at most 10 | 7.0507 | % | ss | 2.756 | 7.0507 | met on the schematic |
| Charge pump: largest deviation of Iup or Idn from 10 x its reference current over the window, corner and -40 / 125 C (the pump's own accuracy) | at most 3 | 2.0681 | % | ff | 0.85742 | 2.0681 | met on the schematic |
| Charge pump with en low (up and dn on): largest current into vctrl over the window, corner and -40 / 125 C | at most 20 | 1.6048 | nA | ff | 1.3317 | 1.6048 | met on the schematic |
| Preset (D2): worst time from preset high to within 5 mV of vdd/2, vctrl and C1 from 0 V and from vdd, in reference cycles | at most 150 | 111.84 | cycles | ss | 60.766 | 111.84 | met on the schematic |
| Preset divider power while preset is high | at most 0.2 | 0.19219 | mW | ff | 0.11172 | 0.19219 | met on the schematic |
| lpf supply current with preset low: leakage only (a divider left on would draw ~80 uA) | at most 100 | 7.4158 | nA | ss | 0.014395 | 7.4158 | met on the schematic |
| Review case: cp_en low, preset high, fb at 80 MHz against ref 100 MHz through the pfd: largest \|vctrl - vdd/2\| from 0.3 to 0.4 us | at most 5 | 4.4806 | mV | ff | 3.0997 | 4.4806 | met on the schematic |
| PFD minimum reset pulse (narrower of up and dn at zero phase error): long enough for the pump to switch fully (no dead zone), short for noise | at least 0.15, at most 1 | 0.32659 | ns | ff | 0.32659 | 0.63668 | met on the schematic |
| PFD: largest \|(up width - dn width) - phase error\| at 0, +-0.1, +-0.5 ns | at most 30 | 22.19 | ps | tt | 21.294 | 22.19 | met on the schematic |
| PFD: up is the wider pulse when ref leads, dn when fb leads (+-0.1, +-0.5 ns) | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| PFD: late is low at a 0.1 ns edge error (either sign) | at most 0 | 0 | flag | tt | 0 | 0 | met on the schematic |
| PFD: late is high at a 0.5 ns edge error (either sign) | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| PFD: each steering pair of the cp turns its out switch on before its dummy turns off and off before its dummy turns on (upb leads up, dn leads dnb, both edges), so the pair's common-node charge never reaches vctrl | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| Pump driven by the pfd at zero edge error: largest net charge a reference cycle into vctrl over the window (0.4 V to vdd - 0.4 V); 5 fC at 100 uA is a 50 ps static phase offset | at most 5 | 3.98 | fC | ff | 2.0739 | 3.98 | met on the schematic |
| pfd + cp supply power at 100 MHz, zero phase error | at most 0.5 | 0.31257 | mW | tt | 0.31257 | 0.31257 | met on the schematic |
| Divider: cases (N = 5...8 at N x 100 MHz and N x 115 MHz) whose input cycles per fb cycle differ from N in any of 5 fb cycles, or with too few fb edges | at most 0 | 0 | cases | tt | 0 | 0 | met on the schematic |
| Divider: highest input frequency (grid 900...1300 MHz) at which every N = 5...8 counts right, and every lower grid point too; the ring's top is about 1.1 GHz at ff | at least 1000 | 1300 | MHz | tt | 1300 | 1300 | met on the schematic |
| Divider supply power at N = 8, 800 MHz (div alone; div_dummy printed as dummy_power_mw) | at most 2.1 | 1.9014 | mW | tt | 1.9014 | 1.9014 | met on the schematic |
| Share of a known tap load's quadrature shift (stages 1-2, then 3-4) that the correction removes, the worse of the two; a dead loop gives ~0, a reversed one < 0 | at least 75 |  | % |  |  |  | not measured |
| The known load on stages 1-2 delays Q (error rises) with the correction off: the case bites, with its sign | at least 0.5 | 0.4196 | deg | ff | 0.4196 | 0.7601 | missed on the schematic |
| The known load on stages 3-4 advances Q (error falls; printed negated) with the correction off: the case bites, with its sign | at least 0.5 | 0.3985 | deg | ff | 0.3985 | 0.7863 | missed on the schematic |
| Detector null (Ioutn = Ioutp) minus 90 degrees, I and Q at 800 MHz from bench sources through kit inverters | at least -1, at most 1 | -0.040854 | deg | ss | -0.040854 | -0.015327 | met on the schematic |
| Detector gain d(Ioutn - Ioutp)/dphi: positive (outn sinks more as Q lags more), at least ~0.35 of the ideal 0.22 uA/deg | at least 0.08 | 0.30845 | uA/deg | tt | 0.30845 | 0.32396 | met on the schematic |
| The detector's null under mismatch, every sample, within the plan's 2-degree detector-offset budget (architecture section 9); the integrator's load match is judged by the quad bench | at least -2, at most 2 | -1.1183 | deg | tt sample 8 | -1.1183 | 0.92799 | met on the schematic |
| Supply power of the I buffer at the 800 MHz band into its 50 fF pin (budget 0.6 mW each) | at most 0.6 | 0.5026 | mW | tt | 0.5026 | 0.5026 | met on the schematic |
| Supply power of the Q buffer at the 800 MHz band into its 50 fF pin (budget 0.6 mW each) | at most 0.6 | 0.5028 | mW | tt | 0.5028 | 0.5028 | met on the schematic |
| Delay of the Q buffer minus the I buffer's, tap crossing to pin, both bands (3.5 ps = 1 degree at 800 MHz): the instances, their loads and the edges of the taps o0 and o90 must match | at least -3.5, at most 3.5 | 0.3702 | ps | ff | -0.0523 | 0.3702 | met on the schematic |
| The same under mismatch, every sample (3.5 ps = 1 degree at 800 MHz) | at least -3.5, at most 3.5 | -15.604 | ps | tt sample 5 | -15.604 | 1.2564 | missed on the schematic (stretch) |
| Transistor run started in lock (every block on transistors, N = 8): fb cycles whose count of ring cycles differs from 8 | at most 0 | 0 | cycles | tt | 0 | 0 | met on the schematic |
| Transistor run started in lock: cycles whose charge on C1 has the wrong sign for the edge error (errors under 20 ps not judged) | at most 0 | 3 | cycles | ss | 2 | 3 | missed on the schematic |
