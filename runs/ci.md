# CI cost

`.ci/run` on a clean clone of commit 73a576d, 8 cores, with an empty HOME and a read-only copy of the shared lock beside the clone: 2273 s wall time (38 min), exit 0. Nothing else ran on the machine.

| Step | Time |
|---|---|
| package check, the gm/ID tables (`make gmid`, 12 tables) and `make design`: conversion, behavioural requirements, three rounds of the passives step with the sizer of the three op-amps, the datasheet, the netlists and the three layouts | about 300 s, 28 s of it the tables |
| 1327 unit tests (7 expected failures, each listed in `signoff/pending`) | 799 s |
| `signoff run signoff/ctdsm_sky130.toml`: SIGNOFF OPEN, lock and rebuilt (three netlists, the passives include and the seven sizing files) pass, DRC, LVS and extraction of the three op-amps pass, faults 3 of 3 | spec 740 s, faults 53 s |
| `signoff run signoff/opamp_crossings.toml`: SIGNOFF PASS | spec 141 s |
| `signoff run signoff/summer_startup.toml`: SIGNOFF PASS | spec 62 s |
| `signoff run signoff/integrator_step.toml`: SIGNOFF OPEN, both rows pending | spec 124 s |
| `make sg13g2`: the SG13G2 op-amps' rows with `signoff sim` on their schematics | a few seconds |

The sign-off checks' own times are in `ctdsm_sky130_signoff.md`, `opamp_crossings_signoff.md`, `summer_startup_signoff.md` and `integrator_step_signoff.md`, which were recorded at revision 131ecde while studies shared the machine, so their times are on the high side. The studies' costs are in `studies.md`. Outside CI, the 81-crossing sweep of the three op-amps took 1590 s on 8 cores (`opamp_crossings.md`), `make sizing` about 12 minutes for SKY130 (three rounds) and about 20 minutes for SG13G2 (six rounds) with both running at once, and `make bench-behavioural` about 20 s.
