<!-- timed command: make gmid (python3 -m loopsizer.gmid build --out build/gmid) -->
# gm/ID tables

`make gmid` writes one table per kit, device and corner to `build/gmid/<kit>_<polarity>_<corner>.pkl`, twelve in all. Every table comes from one batch ngspice process with `num_threads=1`, and at most six processes run at a time. Each process sets a length with `alterparam` and `reset`, sets the bulk, runs a nested `.dc` sweep of VGS (inner) and VDS (outer) and writes the plane to a binary raw file, for every length and VSB in turn. Python then converts the planes into the dictionary that `pygmid.Lookup` reads and pickles it.

## Build time

The whole build, timed on this machine (8 cores, Intel Xeon at 2.0 GHz, ngspice-45, pygmid 1.2.12), took 38 s of wall time and 153 s of user time, with 223 MB of peak memory. A single SKY130 device and corner takes 21 s alone, of which about 9 s is the first reading of the combined model library. A single SG13G2 one takes 9 s. The twelve tables take 235 MB.

## Grid

The full grid was kept, so nothing was reduced.

| Axis | SKY130 | SG13G2 |
|---|---|---|
| L (um) | 0.15, 0.24, 0.38, 0.61, 0.98, 1.57, 2.5, 4.0 | 0.13, 0.21, 0.35, 0.56, 0.92, 1.5, 2.45, 4.0 |
| VGS (V) | 0 to 1.8 in 5 mV steps (361 points) | 0 to 1.2 in 5 mV steps (241 points) |
| VDS (V) | 0 to 1.8 in 50 mV steps (37 points) | 0 to 1.2 in 50 mV steps (25 points) |
| VSB (V) | 0, 0.2, 0.4 | 0, 0.2, 0.4 |

The lengths are spaced geometrically from the kit minimum to 4 um and rounded to 10 nm, so each one can be drawn. For PMOS the sweeps run to negative VGS and VDS with the bulk at +VSB, and the tables hold magnitudes.

| Corner | SKY130 | SG13G2 |
|---|---|---|
| tt | tt at 27 C | mos_tt at 27 C |
| ss | ss at -40 C | mos_ss at -40 C |
| ff | ff at 125 C | mos_ff at 125 C |

The ss and ff corners are the coldest and hottest corners of `signoff/ctdsm_sky130.limits.toml` and `signoff/ctdsm_sg13g2.limits.toml`. The build fails if those are not an ss and an ff corner.

## Stored quantities

Every device is simulated as one finger 5 um wide, and every quantity is divided by 5, so the tables hold values per micrometre of width. The table's `W` is 1 and `WREF` is 5.

| Key | Unit | Source |
|---|---|---|
| ID | A/um | drain terminal current, `i(vd)` |
| GM, GDS, GMB | S/um | the model's own small-signal conductances |
| CGG | F/um | intrinsic cgg plus the gate overlaps |
| CGS, CGD | F/um | intrinsic part plus the matching overlap |
| CDB | F/um | drain junction plus the intrinsic drain-bulk part |
| FT | Hz | GM / (2 pi CGG) |
| STH | A²/Hz/um | 4 k T γ GM, with γ in `GAMMA` |
| SFL | A²/Hz/um at 1 Hz | K GM² / L, with K in `KFLICKER` (V² um²) and L in um, falling as 1 / f^AF with AF in `AFLICKER` |

The two kits report their capacitances differently. BSIM4 (SKY130) gives intrinsic capacitances as signed derivatives, so an off-diagonal term such as cgs is negative, and gives the overlaps (cgso, cgdo, cgbo) and junctions (capbd) apart. PSP (SG13G2) gives the off-diagonal terms as positive values, with the overlaps in cgsol and cgdol and the drain junction in cjd. We checked the sum for PSP against its own `fug`, which matches GM / (2 pi CGG) only with the overlaps included.

The noise densities come from one `.noise` run per device and corner, in the same ngspice process, at L = 1 um, VDS at half the supply and VSB = 0. Its VGS puts the device near gm/ID = 10 in tt (0.77 V and 1.17 V for the SKY130 NMOS and PMOS, 0.41 V and 0.53 V for SG13G2). A current-controlled source turns the drain current into the output voltage, so the output spectrum is the drain current noise. The run sweeps 1 kHz to 100 MHz at ten points a decade, and we fit the gate-referred density (the drain density over gm²) as white + K / f^AF.

- The flicker law K / f^AF is fitted by least squares on a log scale from 10 kHz to 1 MHz, with the white floor taken off. That range holds the modulator's band (bins 3 to 32 of 4096 at 32 MHz, 23.4 kHz to 250 kHz), so the law is right where the noise budget uses it. The table's K is the law's value at 1 Hz times the gate area, and a device of width W and length L then has a gate-referred flicker density of K / (W L f^AF).
- The thermal factor γ is the 100 MHz density, less the fitted flicker law, times gm / (4 k T). The floor and the law are refitted in turn until the floor settles. We stop at 100 MHz because the gate resistance's noise lifts the SG13G2 PMOS spectrum by a third at 1 GHz.

The build fails if the fitted density misses the simulated one by more than 2 % anywhere from 10 kHz to 1 MHz. Note that ngspice writes noise spectra in V/√Hz, so the values are squared before use.

The exponent matters for SKY130. Its NMOS flicker density falls as f^-0.84, so over the band the law carries about 6.1 times the power of the 1 Hz value read as K / f. A table holding only the 1 Hz value would understate the NMOS flicker in the band by that factor. The factors of the twelve tables from `make gmid` are these (K in V² um²).

| Corner | SKY130 NMOS K, AF, γ | SKY130 PMOS K, AF, γ | SG13G2 NMOS K, AF, γ | SG13G2 PMOS K, AF, γ |
|---|---|---|---|---|
| tt | 3.16e-10, 0.840, 2.10 | 1.88e-10, 1.000, 1.06 | 2.44e-10, 1.000, 0.80 | 6.99e-10, 1.001, 1.45 |
| ss | 2.75e-10, 0.840, 1.94 | 1.41e-10, 1.000, 0.86 | 1.74e-10, 1.000, 0.78 | 5.05e-10, 1.003, 1.40 |
| ff | 3.56e-10, 0.840, 2.26 | 2.56e-10, 1.000, 1.27 | 3.44e-10, 1.000, 0.82 | 1.11e-9, 1.001, 1.50 |

K and γ belong to the reference bias, and the SKY130 NMOS moves away from them at other lengths and currents, because its flicker model depends on bias and its model cards are binned by geometry. Single-device `.noise` runs in tt, fitted the same way, gave K = 2.2e-10 at L = 0.38 um and 10 uA in 10 um (gm/ID = 20, the integrator op-amp's pair), 2.4e-10 at L = 0.5 um and 20 uA in 20 um, and 2.6e-10 at L = 1 um and 10 uA in 10 um (gm/ID = 17). That is 0.70, 0.75 and 0.83 times the table's K, and γ was 1.60, 1.64 and 2.01 against 2.10. A run of the first integrator's `.noise` comparison in `tests/test_noise.py` with the pair's and the load's own K and γ put into the model gave 114.0 uV against 113.3 uV in tt. With the tables' factors the model gives 134.2 uV, 18 % high, so the test keeps that comparison as an expected failure.

The high γ of the SKY130 NMOS is the BSIM4 model's own answer (it uses tnoimod = 1 and a body resistor network). PSP reports its own densities (`sid`, `sfl`), so we checked the estimates of the earlier tables, which read K at 1 Hz, against them on SG13G2 tt at VDS = 0.6 V. These checks were not repeated with the fit, which moved the SG13G2 K by at most 3.5 % with AF between 1.000 and 1.003. STH is within 12 % of `sid` for gm/ID from 2.8 to 15 and 28 % high at gm/ID = 26. SFL lies between 0.79 and 1.22 times `sfl` for gm/ID from 5 to 15 and L of 0.56 um or more. It is 2 times `sfl` for the minimum-length NMOS at gm/ID = 10 and 5.6 times at gm/ID = 26, and 0.39 times for the PMOS at L = 0.92 um and gm/ID = 3.4. A sizer that leans on flicker noise should therefore check its result with a `.noise` run.

## Lookups

Every lookup goes through `pygmid.Lookup`, including its ratio-against-ratio mode. `Table.look_up` first checks that L, VGS, VDS and VSB lie inside the swept axes and, for a ratio argument such as GM_ID, that the value lies on the branch of the VGS curve that pygmid interpolates. A point outside raises `TableError` naming the axis, so nothing is extrapolated.

```python
from loopsizer.gmid import open_table

table = open_table("sky130", "nmos", "tt")                    # build/gmid/sky130_nmos_tt.pkl
table.look_up("GM_ID", L=0.98, VGS=0.7, VDS=0.9, VSB=0.2)        # 17.0
table.look_up("GM_CGG", GM_ID=10, L=0.15, VDS=0.9) / 6.2832     # ft in Hz, 3.6e10
table.look_up("ID_W", GM_ID=10, L=0.15, VDS=0.9)               # A/um, 2.8e-5
table.look_up("GM", L=5.0, VGS=0.7, VDS=0.9)                   # TableError: L = 5 is outside ...
```

A ratio argument needs a ratio output (`ID_W`, not `ID`), and its VDS and VSB must be single values.

## Kit models on this machine

SKY130 is read from `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` with section tt, ss or ff, as `src/loopsizer/spice.py` does. The library sets `scale=1.0u`, so W and L are given in micrometres. Its devices are still binned by geometry (the instance at L = 0.15 um picks `nshort_model.24`), so a new length needs `alterparam` and `reset`. Reading the library takes about 9 s, even for a single `.op`.

SG13G2 is read from `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib` with section `mos_tt`, `mos_ss` or `mos_ff`. Each section includes `sg13g2_moslv_mod.lib` by a relative path, which ngspice resolves beside the library. The devices are subcircuits around the PSP 103.6 Verilog-A model, so `psp103.osdi` must be loaded before the netlist is parsed. The kit's `.spiceinit` in `libs.tech/ngspice` does it with `osdi`, but ngspice reads a `.spiceinit` only from the working folder or the home folder, so our decks load `psp103.osdi` and `psp103_nqs.osdi` with `pre_osdi` in the control section instead. Without `psp103_nqs.osdi` the RF variants print "Unknown model type pspnqs103va" warnings. Lengths are given in metres there (`l={len*1u}`).

## Width

The tables describe a 5 um finger. gm/ID at a fixed bias depends on the finger width more than one might expect, so a device is best drawn as fingers near 5 um wide. At L = 1 um, VGS = 0.55 V, VDS = 0.6 V and VSB = 0.4 V on SG13G2 tt, NMOS gm/ID is 7.24 at 3 um, 7.03 at 5 um and 6.32 at 20 um, and PMOS gm/ID is 11.87, 11.91 and 13.20. At L = 0.98 um, VGS = 0.7 V, VDS = 0.9 V and VSB = 0.2 V on SKY130 tt, PMOS gm/ID is 24.5 at 2 um, 27.6 at 5 um and 28.2 at 20 um. At 5 um the tables agree with a separate `.op` to within 0.05 %, which is the simulator's own convergence tolerance.

The tables are Python pickles, as pygmid reads them, so they must only be loaded from our own build.
