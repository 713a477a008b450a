# CI cost

`.ci/run` on a clean clone of commit cf7fa32, 8 cores, with an empty HOME and a read-only copy of the shared lock beside the clone: 462 s wall time, exit 0. The 644 unit tests took 208 s: the op-amp simulations about 75 s, the behavioural model's tests about 50 s, the study tests (`test_ntf.py`, `test_requirements.py`, `test_robustness.py`) about 35 s, the datasheet's about 50 s, the conversion's about 10 s and the gm/ID tests, with one SG13G2 `.op`, about 3 s. The remaining time went to the package check, the build (`make design`, which now also runs the requirements and the datasheet, about 40 s of it in `make netlist` at 40d96c0) and the two sign-off runs: `signoff/ctdsm_sky130.toml` ended in SIGNOFF OPEN with the lock passed and its faults check taking 63 s, and `signoff/opamp_crossings.toml` in SIGNOFF PASS. The sign-off checks' own times are in `ctdsm_sky130_signoff.md` and `opamp_crossings_signoff.md`. The studies' costs are in `studies.md`. Outside CI, the 81-crossing sweep of `make crossings` took 162 s (`opamp_crossings.md`) and `make bench-behavioural` about 20 s.
