# Model: a phase-step file without noise keys was refused (fixed)

**Found (reading the bench against the model's reader).** `benches/model.py` writes the parameter
file with `noise=False` for the loop bench, which needs only the phase step (`avequad_model PARAMS
--step ...`): the six noise keys (`ring_sphi_a`, `ring_sphi_b`, `cp_noise_a2_hz`, `cp_flicker_a2`,
`ref_jitter_s2_hz`, `div_jitter_s2_hz`) are left out. The model's first reader required every key
in every mode, so it would have stopped with "missing key 'ring_sphi_a'" on a file whose step run
needs none of them.

**Fix.** The noise keys are read as a group: all six or none. A file with some but not all of them
still fails in every mode. A file with none runs `--step` and `--cold`, while the figures
(`pm_deg`, `bw_mhz`, `lock_us`, `rj_ps`) and `--noise` stop with "no noise keys", so `rj_ps` is
never printed without its inputs. `tests/test_model.py` holds both cases.
