<!-- timed command: taskset -c 0,1 make gmid (python3 -m loopsizer.gmid build --out build/gmid) -->
# gm/ID tables

`make gmid` writes one table per kit, device and corner to `build/gmid/<kit>_<polarity>_<corner>.pkl`, twelve in all. Every table comes from one batch ngspice process with `num_threads=1`, and at most six processes run at a time. Each process sets a length with `alterparam` and `reset`, sets the bulk, runs a nested `.dc` sweep of VGS (inner) and VDS (outer) and writes the plane to a binary raw file, for every length and VSB in turn. After the planes of each length it makes the three `.noise` runs of that length (see Noise factors). Python then converts the planes into the dictionary that `pygmid.Lookup` reads, adds the noise factors and pickles it.

## Build time

The whole build, timed with `rm build/gmid/.built` and `taskset -c 0,1 make gmid` on two cores of this machine (Intel Xeon at 2.0 GHz, ngspice-45, pygmid 1.2.12), took 70 s and 65 s of wall time in two runs (127 s and 119 s of user time), with at most 216 MB of peak memory. The build of the earlier tables, with one reference `.noise` run per table, took 67 s and 124 s in one run on the same two cores, so the noise runs at every length and density cost less than the spread between runs. A single SKY130 device and corner (`--kit sky130 --polarity nmos --corner tt`) takes 13 s alone on one core. The twelve tables take 246 MB.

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
| STH | A²/Hz/um | 4 k T γ GM, with γ from `GAMMA` at the point's own L and ID L / W |
| SFL | A²/Hz/um at 1 Hz | K GM² / L, with K from `KFLICKER` (V² um²) in the same way and L in um, falling as 1 / f^AF with AF from `AFLICKER` |
| NOISE_DENSITY | A | the drain current densities of the noise runs, as ID L / W |
| KFLICKER, AFLICKER, GAMMA | V² um², 1, 1 | the noise factors, one row per length of `L` and one column per density |
| NOISE_GM_ID | 1/V | gm/ID of each noise run, as a record of where it sat |

The two kits report their capacitances differently. BSIM4 (SKY130) gives intrinsic capacitances as signed derivatives, so an off-diagonal term such as cgs is negative, and gives the overlaps (cgso, cgdo, cgbo) and junctions (capbd) apart. PSP (SG13G2) gives the off-diagonal terms as positive values, with the overlaps in cgsol and cgdol and the drain junction in cjd. We checked the sum for PSP against its own `fug`, which matches GM / (2 pi CGG) only with the overlaps included.

## Noise factors

Each table holds the noise factors of `.noise` runs made in its own ngspice process, at every length of the grid and at three drain current densities, each with VDS at half the supply and VSB = 0. We give a density as ID L / W in A, because at a fixed ID L / W the gm/ID of a device hardly moves with its length. The three densities are 0.3, 1.5 and 7.5 uA. In tt they put the SKY130 NMOS at gm/ID of about 20, 15 and 8 and the SKY130 PMOS at about 15, 9 and 4, so the PMOS runs stop short of gm/ID = 20, which the SKY130 PMOS reaches only in deep weak inversion. The gate voltage of each run is read off a VGS sweep in 5 mV steps, by linear interpolation of log ID, and the build fails if a run's current misses its density by more than 1 %.

A current-controlled source turns the drain current into the output voltage, so the output spectrum is the drain current noise. The run sweeps 10 kHz to 1 MHz at ten points a decade, and we fit the gate-referred density (the drain density over gm²) as white + K / f^AF.

- The flicker law K / f^AF is fitted by least squares on a log scale to the model's own flicker part, which ngspice lists beside the device's other noise sources (`.1overf` in BSIM4, `_flicker` in PSP, which lists two sources of that name and gets their sum). The range holds the modulator's band (bins 3 to 32 of 4096 at 32 MHz, 23.4 kHz to 250 kHz), so the law is right where the noise budget uses it. The table's K is the law's value at 1 Hz times the gate area, and a device of width W and length L then has a gate-referred flicker density of K / (W L f^AF).
- The thermal factor γ is the mean of the rest of the density over the same range, times gm / (4 k T).

The build fails if white + K / f^AF misses the simulated density by more than 2 % anywhere from 10 kHz to 1 MHz. Note that ngspice writes noise spectra in V/√Hz, so the values are squared before use.

The white floor is taken inside the band on purpose. Above 10 MHz the induced gate noise of PSP lifts the SG13G2 density, and at the long SG13G2 gates and low currents the 100 MHz density exceeds the density at 1 MHz. In a one-off run at seven densities from 0.05 to 10 uA in SG13G2 tt, a fit of the whole spectrum with its floor read at 100 MHz, as the earlier tables did it, failed at 33 of the 56 points with L of 0.92 um or more.

The exponent matters for SKY130. Its NMOS flicker density falls as f^-0.84, so over the band the law carries about 6.1 times the power of the 1 Hz value read as K / f. A table holding only the 1 Hz value would understate the NMOS flicker in the band by that factor. AF is 0.840 at every SKY130 NMOS run and 1.000 at every SKY130 PMOS and SG13G2 run. The SKY130 factors of the tables from `make gmid` are these, each cell giving K in 1e-10 V² um², γ and the run's gm/ID in parentheses.

SKY130 NMOS, tt at 27 C:

| L (um) | 0.3 uA | 1.5 uA | 7.5 uA |
|---:|---:|---:|---:|
| 0.15 | 1.44, 1.17 (18.9) | 1.64, 1.32 (14.3) | 1.27, 1.35 (7.4) |
| 0.24 | 1.84, 1.58 (20.5) | 1.67, 1.89 (15.4) | 1.58, 1.76 (7.6) |
| 0.38 | 2.30, 1.55 (20.4) | 2.21, 1.89 (15.1) | 2.36, 1.85 (7.6) |
| 0.61 | 2.64, 1.55 (20.4) | 2.58, 1.91 (15.0) | 3.00, 1.96 (7.7) |
| 0.98 | 2.80, 1.59 (20.6) | 2.75, 1.99 (15.1) | 3.38, 2.09 (7.8) |
| 1.57 | 2.80, 1.67 (21.1) | 2.64, 2.12 (15.7) | 3.60, 2.20 (8.0) |
| 2.5 | 2.86, 1.68 (21.3) | 2.65, 2.15 (15.8) | 3.77, 2.21 (8.0) |
| 4 | 2.93, 1.66 (21.3) | 2.72, 2.11 (15.6) | 3.90, 2.16 (7.9) |

SKY130 NMOS, ff at 125 C:

| L (um) | 0.3 uA | 1.5 uA | 7.5 uA |
|---:|---:|---:|---:|
| 0.15 | 1.27, 1.22 (14.9) | 1.66, 1.30 (11.5) | 1.64, 1.47 (6.2) |
| 0.24 | 2.23, 1.60 (16.3) | 1.81, 2.00 (13.1) | 1.67, 1.94 (6.8) |
| 0.38 | 2.66, 1.64 (16.5) | 2.33, 2.05 (12.8) | 2.55, 2.02 (6.6) |
| 0.61 | 3.07, 1.63 (16.6) | 2.76, 2.07 (12.7) | 3.26, 2.12 (6.5) |
| 0.98 | 3.35, 1.65 (16.7) | 3.00, 2.12 (12.8) | 3.63, 2.24 (6.6) |
| 1.57 | 3.47, 1.71 (16.7) | 2.98, 2.24 (13.0) | 3.71, 2.40 (6.7) |
| 2.5 | 3.55, 1.73 (16.7) | 3.01, 2.28 (12.9) | 3.89, 2.43 (6.6) |
| 4 | 3.60, 1.72 (16.8) | 3.08, 2.25 (12.8) | 4.13, 2.37 (6.5) |

SKY130 PMOS, tt at 27 C:

| L (um) | 0.3 uA | 1.5 uA | 7.5 uA |
|---:|---:|---:|---:|
| 0.15 | 0.46, 1.02 (13.0) | 0.49, 1.13 (7.7) | 0.41, 1.26 (3.3) |
| 0.24 | 0.68, 0.89 (13.9) | 0.77, 1.05 (8.6) | 0.84, 1.08 (3.7) |
| 0.38 | 0.95, 0.88 (14.5) | 1.12, 1.03 (8.8) | 1.41, 1.06 (3.9) |
| 0.61 | 1.32, 0.88 (14.7) | 1.55, 1.03 (9.0) | 2.05, 1.08 (4.0) |
| 0.98 | 1.74, 0.88 (14.7) | 1.96, 1.08 (9.0) | 2.37, 1.36 (4.1) |
| 1.57 | 1.86, 0.84 (14.9) | 2.15, 0.99 (9.0) | 3.17, 1.04 (4.1) |
| 2.5 | 2.03, 0.82 (14.8) | 2.28, 0.95 (8.9) | 3.49, 0.95 (4.1) |
| 4 | 2.21, 0.80 (14.7) | 2.38, 0.94 (8.9) | 3.56, 0.93 (4.1) |

SKY130 PMOS, ff at 125 C:

| L (um) | 0.3 uA | 1.5 uA | 7.5 uA |
|---:|---:|---:|---:|
| 0.15 | 0.55, 1.16 (10.0) | 0.52, 1.29 (6.1) | 0.39, 1.60 (2.8) |
| 0.24 | 0.85, 0.91 (11.4) | 0.86, 1.10 (7.5) | 0.89, 1.18 (3.4) |
| 0.38 | 1.23, 0.88 (12.0) | 1.31, 1.07 (7.7) | 1.57, 1.15 (3.5) |
| 0.61 | 1.67, 0.88 (12.2) | 1.82, 1.06 (7.8) | 2.31, 1.16 (3.5) |
| 0.98 | 2.16, 0.89 (12.2) | 2.30, 1.13 (7.7) | 2.66, 1.59 (3.5) |
| 1.57 | 2.43, 0.84 (12.1) | 2.63, 1.02 (7.6) | 3.55, 1.19 (3.5) |
| 2.5 | 2.69, 0.81 (12.1) | 2.86, 0.97 (7.6) | 4.11, 1.05 (3.5) |
| 4 | 2.92, 0.80 (12.0) | 3.02, 0.96 (7.6) | 4.33, 1.02 (3.5) |

The SG13G2 factors span these ranges over the grid.

| Table | K (1e-10 V² um²) | γ | gm/ID of the runs |
|---|---:|---:|---:|
| SG13G2 NMOS tt | 0.67 to 2.67 | 0.67 to 0.85 | 7.1 to 24.8 |
| SG13G2 NMOS ss | 0.67 to 2.10 | 0.66 to 0.83 | 7.5 to 31.3 |
| SG13G2 NMOS ff | 0.80 to 3.56 | 0.68 to 0.89 | 6.3 to 18.6 |
| SG13G2 PMOS tt | 5.16 to 13.49 | 1.25 to 1.65 | 4.2 to 17.7 |
| SG13G2 PMOS ss | 4.06 to 10.62 | 1.27 to 1.67 | 4.5 to 20.9 |
| SG13G2 PMOS ff | 6.71 to 19.10 | 1.25 to 1.64 | 3.8 to 14.5 |

The SKY130 NMOS K grows threefold from the shortest to the longest gate and moves by up to 43 % with the current at one length, and its γ goes from about 1.6 at 0.3 uA to 2.2 and more at 7.5 uA. One pair of factors per table can't hold that, which is why the earlier tables, fitted at L = 1 um near gm/ID = 10, put the first integrator's noise 18 % above `.noise`. The model now reads each device at its own length and current. `noise.noise_factors` interpolates the logarithms of K, AF and γ linearly in log L and log (ID L / W) between the runs, and it fails for a device outside the runs' lengths or densities instead of extrapolating. STH and SFL of the table take the same factors at every point of the grid, interpolated in log density at the point's own length and held at the nearest run outside the runs' densities.

```python
from loopsizer import noise

noise.noise_factors("sky130", "nmos", "tt", 27, (10, 0.38), 10e-6)    # (2.28e-10, 0.84, 1.60), the integrator's pair
noise.noise_factors("sky130", "pmos", "ff", 125, (5, 0.98), 10e-6)    # (2.36e-10, 1.00, 1.19), its load
noise.noise_factors("sky130", "nmos", "tt", 27, (10, 5.0), 10e-6)     # NoiseError: L = 5 um is outside ...
```

The interpolation was checked once, with the same deck run at the geometric midpoints between the lengths and between the densities (a one-off run, not kept in the repository) on SKY130 tt and ff and SG13G2 tt. For L of 0.3 um and more, the interpolated factors differ from the runs by at most 8 % in K and 5.5 % in γ. Between the two shortest SKY130 lengths, where the model cards change bins, K differs by up to 29 % (NMOS ff, 7.5 uA).

With these factors, `test_integrator_against_noise` in `tests/test_noise.py` gives 115.7 uV against 113.3 uV of `.noise` in tt (1.021) and 125.7 uV against 122.6 uV in ff at 125 C (1.026), within its 10 %.

The high γ of the SKY130 NMOS is the BSIM4 model's own answer (it uses tnoimod = 1 and a body resistor network). PSP reports its own densities (`sid`, `sfl`), and an earlier version of these tables, which read K at 1 Hz from one run at L = 1 um, was checked against them on SG13G2 tt at VDS = 0.6 V. STH was within 12 % of `sid` for gm/ID from 2.8 to 15 and 28 % high at gm/ID = 26. SFL lay between 0.79 and 1.22 times `sfl` for gm/ID from 5 to 15 and L of 0.56 um or more. It was 2 times `sfl` for the minimum-length NMOS at gm/ID = 10 and 5.6 times at gm/ID = 26, and 0.39 times for the PMOS at L = 0.92 um and gm/ID = 3.4. These checks were not repeated with the factors per length and density.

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
