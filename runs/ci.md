# CI cost

`.ci/run` on a clean clone of commit 738eb3e, 8 cores, with an empty HOME: 229 s wall time, exit 0. The unit tests took 76 s, the build of netlist and layout about 20 s, `signoff run signoff/ctdsm_sky130.toml` about 100 s (SIGNOFF OPEN) and `signoff run signoff/opamp_crossings.toml` about 22 s (SIGNOFF PASS). The sign-off checks' own times are in `ctdsm_sky130_signoff.md` and `opamp_crossings_signoff.md`. Most of the sign-off time goes to the op-amp rows on the RC extraction (3 corners and 40 mismatch samples, then 4 crossings). The lock check was N/A in that clone because no shared lock lay beside it. The 81-crossing sweep of `make crossings` stays outside CI and took 162 s (`opamp_crossings.md`).
