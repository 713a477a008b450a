# CI cost

`.ci/run` on a clean clone of commit 59f6a54, 8 cores, with an empty HOME: 189 s wall time, exit 0. The unit tests took 56 s, the build of netlist and layout about 2 s and `signoff run signoff/ctdsm_sky130.toml` the rest, ending in SIGNOFF OPEN. The sign-off checks' own times are in `ctdsm_sky130_signoff.md`. Most of the sign-off time goes to the op-amp rows on the RC extraction (3 corners and 40 mismatch samples). The lock check was N/A in that clone because no shared lock lay beside it, and it passes where the lock is present.
