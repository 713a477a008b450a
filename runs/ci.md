# CI cost

`.ci/run` on a clean clone of commit 6edafd2, 8 cores, with an empty HOME and a read-only copy of the shared lock beside the clone: 1271 s wall time (21 min), exit 0. Two sizer runs of up to two cores shared the machine for most of it, so the figures are on the high side.

| Step | Time |
|---|---|
| package check and the gm/ID tables (`make gmid`, 12 tables) | 28 s for the tables |
| `make design`: conversion, behavioural requirements, the op-amp sizer, the datasheet, both netlists and layouts | about 2 min |
| 796 unit tests (one expected failure) | 511 s |
| `signoff run signoff/ctdsm_sky130.toml`: SIGNOFF OPEN, lock and rebuilt (both netlists and the four sizing files) pass, DRC, LVS and extraction of both op-amps pass, faults 2 of 2 | spec 305 s, faults 56 s |
| `signoff run signoff/opamp_crossings.toml`: SIGNOFF PASS | spec 52 s |
| `signoff run signoff/summer_startup.toml`: SIGNOFF PASS | spec 88 s |
| `signoff run signoff/integrator_step.toml`: SIGNOFF OPEN, both rows pending | spec 83 s |
| `make sg13g2`: the SG13G2 op-amp's rows with `signoff sim` on its schematic | a few seconds |

The sign-off checks' own times are in `ctdsm_sky130_signoff.md`, `opamp_crossings_signoff.md`, `summer_startup_signoff.md` and `integrator_step_signoff.md`. The studies' costs are in `studies.md`. Outside CI, the 81-crossing sweep of both op-amps took 567 s on 8 cores (`opamp_crossings.md`), the SKY130 sizer about 75 s and the SG13G2 sizer several minutes, and `make bench-behavioural` about 20 s.
