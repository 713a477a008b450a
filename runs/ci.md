# CI cost

`.ci/run` on a clean clone of commit 38d2362, 8 cores, with an empty HOME and a read-only copy of the shared lock beside the clone: 295 s wall time, exit 0. The 401 unit tests took 141 s. Of these, the behavioural model's tests (`tests/test_behavioural.py` and `tests/test_behavioural_proofs.py`) take about 50 s, the conversion's about 10 s, and the op-amp simulations about 75 s. The build of netlist, coefficients and layout took about 20 s, `signoff run signoff/ctdsm_sky130.toml` about 105 s (SIGNOFF OPEN, lock passed) and `signoff run signoff/opamp_crossings.toml` about 22 s (SIGNOFF PASS). The sign-off checks' own times are in `ctdsm_sky130_signoff.md` and `opamp_crossings_signoff.md`. Most of the sign-off time goes to the op-amp rows on the RC extraction (3 corners and 40 mismatch samples, then 4 crossings). The faults check took 23 s for its two faults: `feedforward_sign_flip` runs `make proof-conversion` (a few seconds) on a patched copy, and `tail_quarter_width` simulates the UGF row. Outside CI, the 81-crossing sweep of `make crossings` took 162 s (`opamp_crossings.md`), `studies/behavioural_proofs/run.py` about 2.5 minutes and `make bench-behavioural` about 20 s.
