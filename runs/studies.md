# Cost of the studies

The first three studies ran on this machine (8 cores) from the default specification and the passives of `sizing/sky130/passives.toml` at revision 131ecde (R1 104.6 kOhm), one after another, with one thread per worker process, while sign-off runs shared the machine, so their times are on the high side; the requirements study ran again after the sign-off record of that revision was written, since it reads the signed-off figures from it. None runs in CI. CI runs a reduced form of each in `tests/test_ntf.py`, `tests/test_requirements.py` and `tests/test_robustness.py`.

| Study | Command | Workers | Wall time | Work |
|---|---|---|---|---|
| NTF choice | `python3 studies/ntf/run.py` | 3 | 425 s (364 s alone at 48b5878) | 12 558 cases of 4352 periods, 1161 s of simulation summed over the batches |
| op-amp requirements | `python3 studies/requirements/run.py` | 3 | 57 s (33 s alone at 48b5878) | five searches and the joint step, SNDR confirmations, sink-limit runs |
| Monte Carlo, jitter, power-up, overload | `python3 studies/robustness/run.py` | 2 | 384 s (270 s alone at 48b5878) | 576 s of processor time |
| behavioural proofs | `python3 studies/behavioural_proofs/run.py` | 1 | about 150 s | at 8e0e5bf |
| folded cascode against the two-stage op-amp | `python3 studies/folded_cascode/run.py` | 2 | 23 s | four ngspice runs at tt, 40 s of processor time, at 21c5b2b with an earlier sizing; rerun at 92f4663 on the committed sizing |
| op-amps' share of the noise power | `python3 studies/noise_share/run.py` | 2 processes of 2 sizer workers | 633 s | four shares, each iterated to agreement, at 2fd86b8 with nothing else running |

`loopsizer design` runs `loopsizer.requirements.compute` and the datasheet's batch on every build, about 40 s together (`make netlist` at 40d96c0).
