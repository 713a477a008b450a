# CI cost

`.ci/run` on a clean clone of commit 956b1c1, 8 cores, with an empty HOME and a read-only copy of the shared lock beside the clone: 247 s wall time, exit 0. The 263 unit tests took 96 s, of which the conversion's tests (`tests/test_conversion*.py`) take about 10 s. The build of netlist, coefficients and layout took about 20 s, `signoff run signoff/ctdsm_sky130.toml` about 105 s (SIGNOFF OPEN, lock passed; 105 s again in `make record` at the same commit) and `signoff run signoff/opamp_crossings.toml` about 22 s (SIGNOFF PASS). The sign-off checks' own times are in `ctdsm_sky130_signoff.md` and `opamp_crossings_signoff.md`. Most of the sign-off time goes to the op-amp rows on the RC extraction (3 corners and 40 mismatch samples, then 4 crossings). The faults check took 25 s for its two faults: `feedforward_sign_flip` runs `make proof-conversion` (a few seconds) on a patched copy, and `tail_quarter_width` simulates the UGF row. The 81-crossing sweep of `make crossings` stays outside CI and took 162 s (`opamp_crossings.md`).
