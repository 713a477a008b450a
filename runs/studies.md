# Cost of the studies

Each study ran on this machine (8 cores) from the default specification at revision 40d96c0, beside the other two, with one thread per worker process. None runs in CI. CI runs a reduced form of each in `tests/test_ntf.py`, `tests/test_requirements.py` and `tests/test_robustness.py`.

| Study | Command | Workers | Wall time | Work |
|---|---|---|---|---|
| NTF choice | `python3 studies/ntf/run.py` | 3 | 411 s | 12 180 cases of 4352 periods, 1115 s of simulation summed over the batches |
| op-amp requirements | `python3 studies/requirements/run.py` | 3 | 85 s | five searches, SNDR confirmations, sink-limit runs |
| Monte Carlo, jitter, power-up, overload | `python3 studies/robustness/run.py` | 2 | 309 s | 584 s of processor time |
| behavioural proofs | `python3 studies/behavioural_proofs/run.py` | 1 | about 150 s | at 8e0e5bf |
| folded cascode against the two-stage op-amp | `python3 studies/folded_cascode/run.py` | 2 | 23 s | four ngspice runs at tt, 40 s of processor time, at 21c5b2b with an earlier sizing; rerun at 92f4663 on the committed sizing |

`loopsizer design` runs `loopsizer.requirements.compute` and the datasheet's batch on every build, about 40 s together (`make netlist` at 40d96c0).
