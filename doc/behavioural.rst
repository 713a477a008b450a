Behavioural loop
================

``loopsizer.behavioural`` is a numpy model of the fully differential modulator, built from the coefficients that ``loopsizer.conversion`` gives. ``loopsizer.spectrum`` turns its bit stream into SNDR. The model answers the questions that the circuit can't answer cheaply: which NTF to use, how much gain, bandwidth and output current each op-amp needs, and how the loop behaves with mismatch, jitter, overload and power-up.

The circuit that is modelled
----------------------------

Each integrator is an active-RC integrator, and each half of it is simulated as its own half circuit. The virtual ground g of a half collects the currents of its resistors, and they all flow into the integrating capacitor, so C dvc/dt equals the sum of the resistor currents, where vc = g - o is the capacitor's voltage and o the op-amp output.

.. list-table::
   :header-rows: 1
   :widths: 20 60 20

   * - Half circuit
     - Resistors into the virtual ground
     - Capacitor
   * - first integrator
     - input (r1) from vdd/2 + vdd u/2, main DAC (r1) from a rail, pull-up to vdd, resonator from the other half of the second integrator
     - C1 = T/(k1 r1)
   * - second integrator
     - r2 from the same half of the first integrator, pull-up to vdd
     - C2 = T/(k2 r2)

The DAC is cross-connected and switches between the rails, so for a decision v the first half sees vdd(1 - v)/2 and the second vdd(1 + v)/2. The pull-ups raise the virtual grounds as the op-amp bench does (Vx = 0.6 vdd for the first integrator with r1 = 50 kOhm and 100 kOhm pull-ups). With matched parts and ideal op-amps the differential mode reduces exactly to the CT loop of ``doc/conversion.rst``, with x1 = -(o1a - o1b)/vdd and x2 = (o2a - o2b)/vdd. With mismatch, the common-mode current of the rail DACs, which is large, turns into a differential error, which is what §4-2.4 of "On Analysis of Continuous-Time Sigma-Delta ADC with Practical Considerations" found to dominate.

Each op-amp has one of three differential models:

* ideal, where both virtual grounds are equal,
* static gain A0, where the virtual-ground difference is (vca - vcb)/(1 + A0),
* one pole, where do_d/dt = -wu (ga - gb) - (wu/A0) o_d with wu = 2 pi GBW.

Each integrator has its own CM loop (R12), which pulls the output common mode to vdd/2 with a first-order response of ``cmfb_hz`` (20 MHz by default, near the measured CMFB loop of the op-amp). With ``cmfb_hz = None`` the loop is removed and each half's virtual ground is pinned at Vx, so nothing stops the output common mode from drifting.

The summer adds a0 u + a1 x1 + a2 x2 - kb v_kb in units of the DAC level, through its closed-loop pole wp when that is finite. The comparator samples the summer just before each rising clock edge and adds its offset. The half-delay latch passes the decision to both DACs half a period later. In the unit-delay variant the main DAC takes it a whole period later. Before the first decision both DACs sit at mid-rail.

Time steps
----------

The input tone is carried by two extra states (a cosine and a sine), so every linear part, the tone included, is discretised exactly by the matrix exponential. The sampling edge and the DAC edge cut each period into two halves. For each half period the model computes the states at every fine step (64 a period by default) from one precomputed map of the half period's start. Where no op-amp output leaves the clip levels and no output current exceeds its limit, the half period is taken as one exact step. Only a case that reaches a limit is stepped one fine step at a time, with the current limit and the clip applied after each step. The fine steps therefore set how finely the limits are looked at, not the accuracy of the linear parts.

Non-idealities
--------------

Every non-ideality has its own parameter, and the default of each is off.

========================  ============================  ==============================================================
Parameter                 Default                       Effect
========================  ============================  ==============================================================
``opamps[i].dc_gain``     inf                           finite DC gain (eq. 3-9 of the thesis)
``opamps[i].gbw_hz``      inf                           one-pole op-amp, which gives eq. 3-12 and 3-13
``opamps[i].source_a``    inf                           largest current the output stage can source
``opamps[i].sink_a``      inf                           largest current it can sink; a DAC edge that asks for more slews the integrator (R21)
``clip``                  off                           op-amp outputs held in [``clip_margin``, vdd - ``clip_margin``] at each case's vdd (R9)
``cmfb_hz``               20 MHz                        CM loop of each integrator, or none
``loop.summer_wt``        from the conversion           summer's closed-loop pole wp T
``jitter_s``              0                             rms timing error of every DAC edge, as the charge of eq. 3-14
``noise_density``         0                             white input-referred noise, V/sqrt(Hz), differential
``r_mismatch``            0                             relative sigma of every resistor (the thesis uses 1 %)
``c_mismatch``            0                             relative sigma of every capacitor (the thesis uses 0.2 %)
``Case.rc_scale``         1                             one factor on every RC product
``Case.offset``           0                             comparator offset, in units of the DAC level at the summer
``Case.vdd``              1.8 V                         supply of the corner, which sets the DAC levels and the clip levels
========================  ============================  ==============================================================

Every random number comes from the case's own seed, in a fixed order: the resistor and capacitor draws first, then one jitter and one noise draw for each half period. A case therefore gives the same result in any batch. A late DAC edge keeps the old level for its delay, so it adds the charge (d_old - d_new) delay / R to the first integrator (eq. 3-14), and with a finite summer pole it moves the summer by the same rule.

Cases run as one batch. ``behavioural.batch`` builds them from columns of equal length, for example every tone bin at one amplitude and seed. Malformed parameters stop with one ``ModelError`` that names the parameter. That covers a zero or negative gain, bandwidth, RC scale or supply, a NaN, a DAC pulse of neither form, an empty batch and columns of unequal length.

``simulate`` returns the bit stream and the summer output at each sample, the four op-amp outputs at each sample, the lowest and highest value of each output over the record (from every fine step), the largest source and sink current of each output, the charge that current limits kept from each capacitor, and how many half periods were stepped finely.

The spectrum
------------

``loopsizer.spectrum`` takes a coherent record. The tone lies on an odd bin, so the 4096 samples after 256 settling samples hold a whole number of its periods. The record is weighted by a Hann window, the signal is its bin and the two neighbours, and noise and distortion are summed from bin 3 to the band edge, bin N/(2 OSR) = 32. Full scale is a sine whose peak equals the DAC level. One 4096-point record scatters with the tone's bin and phase (by 0.6 to 1.7 dB between bins in the proofs below), so every study reports the spread over the fixed list of 14 odd tone bins, 3 to 29. Every odd bin whose neighbours stay inside bins 2 to 32 is on the list, and the list was fixed before any result was seen. The benches use bin 9, the highest on the list whose third harmonic still lies in the band.

Proofs
------

The proofs are tests in ``make test``. The figures below come from ``studies/behavioural_proofs/run.py`` (``studies/behavioural_proofs/results.txt``) and from the tests' own messages, as named.

Ideal loop against the bound
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With NTF (1 - 1/z)^2 the loop's output is v = NTF (w + e), where w is the input's contribution at the quantiser and e = v - y its error, so the in-band noise of v is the NTF applied to e. ``test_behavioural_proofs.py`` runs the ideal double-integrator loop at -10 dBFS on the 14 tone bins and takes the power mean of their in-band noise (R10). It compares that mean with sigma_e^2 pi^4 / (5 OSR^5), with sigma_e^2 the variance of e in the same runs, and with the NTF applied to the measured spectrum of e.

====================================  ==========================
Figure                                Value (phase 0)
====================================  ==========================
sigma_e^2                             0.4318
formula, over the estimator's bins    1.571e-8 of full scale
measured power mean                   1.481e-8 (-78.3 dBFS)
measured / formula                    0.943, tolerance +-0.31
measured / NTF applied to e           1.0002, tolerance +-0.0072
====================================  ==========================

Each tolerance is three standard errors of a 14-run power mean. The spread of the per-run ratio was measured over 8 input phases (0.38 against the formula, 0.0089 against the shaped error), and the study prints it. The formula assumes a white error, and a 1-bit error is not white, so it holds only to that spread. The shaped error holds to 0.2 %.

The bound 6.02 N + 1.76 - 12.9 + 50 log10(OSR) gives 85.2 dB for N = 1 and OSR 64 with a full scale of twice the DAC level, which the formula assumes, and 79.2 dB with a full scale equal to the DAC level, which is ours. The test prints both.

Second simulation
~~~~~~~~~~~~~~~~~

The same test file holds the ideal CT model against ``pydsm.simulateDSM``. The prototypes are the double integrator and pydsm's own synthesizeNTF with an out-of-band gain of 1.5, with and without the optimised zero, each converted for the half-delay form. pydsm's NTF-form loop has a unit STF, so it is fed the input's own contribution at our quantiser filtered by the NTF of our exact DT equivalent. Both start from rest. Over 4352 samples on all 14 bins at -10 dBFS the bit streams agree on every sample, with an ideal summer and with wp T = 10 on the optimised prototype, so no pair parts. The smallest quantiser input met along the way was 8.2e-7. Fed the ideal-summer NTF instead, the wp T = 10 loop parts from pydsm at samples 332, 56 and 1141, so the test does see a wrong loop.

With the same plain tone fed to both, the 14-bin power means of SQNR agree within 1.5 dB at -10 dBFS (4 phases per bin):

==================  ======  ========  ========  ===========
Prototype           dBFS    ours      pydsm     difference
==================  ======  ========  ========  ===========
double integrator   -10     68.07     68.49     -0.42
double integrator   -3      70.43     70.02     +0.41
pydsm, no zero      -10     62.16     62.54     -0.38
pydsm, no zero      -3      68.85     68.33     +0.52
pydsm, opt. zero    -10     66.16     66.18     -0.02
pydsm, opt. zero    -3      72.83     72.75     +0.08
==================  ======  ========  ========  ===========

A single phase can differ by up to 1.7 dB at -10 dBFS and 2.1 dB at -3 dBFS, while the 8-phase means agree within 0.3 dB. The CT input path shifts the tone's phase at the quantiser, and the 1-bit sequence scatters with it, more so at -3 dBFS where the loop is nearer overload. The -3 dBFS comparison therefore only has a loose 3 dB limit.

Hand calculations
~~~~~~~~~~~~~~~~~

``tests/test_behavioural.py`` holds each non-ideality to a hand calculation at one point. Here G/C is the total conductance on one virtual ground over its capacitor, which takes the place of k fs in the thesis's equations.

=====================================  ======================================================  ===========================
Figure                                 Hand value                                              Model
=====================================  ======================================================  ===========================
gain error of finite GBW (eq. 3-13)    GBW/(GBW + G/C) = 0.8828 at 3 fs, 0.7152 at fs          0.8822, 0.7149
finite DC gain (eq. 3-9)               leaky integrator, A0 = 30 and 100                       within 5e-14 of it
jitter, 0.5 % of T (eq. 3-15)          mean((v[n] - v[n-1])^2) (sigma/T)^2 / OSR = 2.00e-6     1.99e-6
RC scale 1.2                           k1, k2 and g divided by 1.2 in the exact DT equivalent  1.7e-10 of the peak
charge lost at a sink limit of 5 uA    excess current 9 uA times T, 0.281 pC a period          0.281 pC
=====================================  ======================================================  ===========================

Each non-ideality alone
~~~~~~~~~~~~~~~~~~~~~~~

The same file switches each non-ideality on alone on the provisional loop at -3 dBFS and compares the 14-bin power mean with the ideal loop (noise 2.31e-8 of full scale, SNDR 73.4 dB). A DC gain of 30 raises the in-band noise 11 times and a GBW of fs 1.3 times, 0.5 % jitter 57 times, and a summer pole at wp T = 3 six times. Noise of 400 nV/sqrt(Hz) adds its hand value within 30 %. Clipping holds every output in 0.2 to 1.6 V and a sink limit of 28.8 uA holds the peak sink current at exactly that. Both cost more than 10 dB. A comparator offset of 0.05 changes a third of the bits but not the SNDR.

R and C mismatch of 1 % move SNDR and swing less than the scatter between runs. With the CM loop in place, the rail DACs' common-mode current through mismatched resistors gives a DC offset (7.6e-4 of the DAC level a period, below bin 3), and each integrator's mean RC error acts as a small RC scale. Nothing else in this linear model turns the mismatch into in-band error. The thesis's result in §4-2.4 is therefore not reproduced by this model, and the Monte Carlo of the next step will show whether it matters.

Without the CM loop, the same resistor draw drifts an output half into a clip level after 78 periods, and with the CM loop the outputs stay between 0.386 and 1.414 V (R12). The drift grows exponentially, not linearly, because the resonator feeds the second integrator's common mode back into the first with the same sign on both halves, which gives a growth time of 1/sqrt(g k2) = 35 periods.

With ``fine = True`` every half period is stepped finely. On a case that never clips it gives the same bit stream as the default, and the outputs agree within 1e-9.

Speed
-----

``make bench-behavioural`` runs the 14 tone bins in batches of 1, 14 and 40 beside ``pydsm.simulateDSM`` on the same prototype and writes ``runs/behavioural_speed.md``. The model costs a fixed overhead of numpy calls per half period and a matrix product whose size grows with the batch, so its cost per case falls with the batch. In the run recorded there (the least of three runs each, at 778f26a), pydsm cost 1.16 us a period. The ideal model cost 11 times that at batch 40, and with every non-ideality on it cost 19 times, so the aim of 10 times is missed. The ratio scatters from run to run on this machine, mostly through pydsm's own short timing (1.2 to 1.8 us a period). Over the runs made at 778f26a and the two commits before it, the model with every non-ideality on cost 9 to 19 times pydsm and the ideal model 7 to 11 times. The one-pole op-amps and the summer widen every matrix, and the jitter and noise kicks add work each half period. At batch 1 the fixed overhead of numpy calls dominates (83 and 100 times). The run with every non-ideality on uses integrator gains of 0.4 and 0.3, so its outputs stay inside the clip levels and no half period has to be stepped finely. A loop that clips or slews on most edges is stepped one fine step at a time in Python, which is much slower, so the clipping and current-limit tests use 1024-point records.

The NTF study
-------------

``studies/ntf/run.py`` picks the prototype NTF (R1, R2, R15). It takes pydsm's synthesizeNTF at out-of-band gains of 1.3 to 2.5 in steps of 0.1, with and without the optimised zero pair, and converts each for the half-delay form with wp T = 10. Before judging, the integrator gains of each prototype are scaled for swing. An ideal run without clipping measures the largest excursion of each output around vdd/2 over the 14 bins and the three RC scales, and k1 and k2 are set so that it stays 0.1 V inside the 0.2 to 1.6 V window at every corner. The window is fixed in volts while the common mode is vdd/2, so the binding sides are 1.6 V at ff_hot and 0.2 V at ss_cold.

Each prototype is then judged at -3 dBFS on the 14 bins at RC scales 0.8, 1.0 and 1.2, at the three corners' supplies with clipping, and with the summer pole at wp T = 7, 10 and 13, while the coefficients stay converted for 10. A point counts with its worst bin, because sign-off sees one record a corner. A prototype is eligible when no output leaves the window or clips and its passives take at most 20 % of the 50 000 um^2 row. Eligible prototypes rank by their worst SNDR margin to the rows (68 dB at RC 1.0, 62 dB at RC 0.8 and 1.2, held at every corner).

Every run takes its resistors from ``sizing/sky130/passives.toml``, the file that the specification names, through ``passives.read`` and ``passives.behavioural_passives``. Those passives were drawn for the loop of the specification, whose T-network gives its resonator k1 r1 / g and no other. Every other prototype therefore keeps the file's resistors and arms, and its shunt is derived again for its own resonator. A prototype without the optimised zero has no T-network. The study refuses a passives file whose T-network is more than 1e-4 off the specification's resonator, because the model takes the resonator from the arms and the shunt, not from g, and such a file would quietly move the NTF zeros.

The passive area counts C1 and C2 as MIM at 2 fF/um^2, the file's input and DAC resistors (104.6 kOhm) and second-integrator resistor (168.1 kOhm), and the resonator resistor of an optimised zero as a T-network (R20) with the file's 147.3 kOhm arms a half and one resistor that joins the halves. All 26 prototypes take 1 969 to 3 501 um^2 this way. With a plain resonator resistor the optimised prototypes would take 9 848 to 27 413 um^2, and most would fail the 20 % share.

The pick is the out-of-band gain of 2.1 with the optimised zero, as before the passives were chosen, at the same gains. The model runs with ideal op-amps here, so the passives reach the loop only through the common mode, which the CM loops hold. Every worst bin and swing margin of the 26 prototypes repeats the run at the model's 50 kOhm passives (``studies/ntf/results.txt`` at 40d96c0), and only the areas change. Re-picking on passives that were chosen for the pick can't tell us much, so the study judges the specification's loop once more on exactly the file's values. Its worst bin over the summer-pole spread is the same at every corner, because nothing clips:

=========  ===============  ===============  ============  =======================================
RC scale   SNDR, 50 kOhm    SNDR, chosen     margin        swing margin tt / ss_cold / ff_hot
=========  ===============  ===============  ============  =======================================
0.8        66.65 dB         66.65 dB         +4.65 dB      184 / 146 / 42 mV
1.0        71.65 dB         71.65 dB         +3.65 dB      418 / 356 / 299 mV
1.2        69.79 dB         69.79 dB         +7.79 dB      490 / 421 / 379 mV
=========  ===============  ===============  ============  =======================================

The swing margins are the same for both sets of passives. At RC 1.0 the worst bin is 72.97, 72.02 and 71.65 dB at wp T = 7, 10 and 13.

=====  ==========================  ===========  ============  ============
Rank   Prototype                   SNDR margin  Swing margin  Area (um^2)
=====  ==========================  ===========  ============  ============
1      2.1, optimised zero         +3.65 dB      42 mV        3 248
2      1.8, optimised zero         +2.87 dB      29 mV        3 010
3      1.6, optimised zero         +2.60 dB      17 mV        2 709
4      2.2, optimised zero         +2.11 dB      40 mV        3 316
5      2.3, optimised zero         +1.34 dB      51 mV        3 413
=====  ==========================  ===========  ============  ============

The first three lie within about 1 dB, which is inside the scatter of a worst-of-14 figure, so gains from 1.6 to 2.2 with the zero are about equal. Gains 1.9 and 2.0 scored higher than 1.8 but leave the window at RC 0.8, ff_hot and wp T = 7, because the slow summer pole adds up to 0.28 V of swing that the scaling did not see. Every prototype without the optimised zero misses a row, the best by 1.36 dB at RC 1.0. The gains of the pick are k1 = 0.1931 and k2 = 0.2336, which make C1 = 1.548 pF and C2 = 0.796 pF a half with the file's resistors. The resonator needs 5.87 MOhm a half, drawn as 147.3 kOhm arms and a 7.78 kOhm shunt joining the halves.

In the unit-delay form the same prototype reaches a peak NTF gain of 3.04 against 2.08, and misses the 62 dB row at RC 0.8 (60.94 dB) with its outputs leaving the window. The half-delay form stays.

SQNR of the specification's loop against amplitude at tt and wp T = 10, worst and median of the 14 bins:

=======  =============  =============  =============
dBFS     RC 0.8         RC 1.0         RC 1.2
=======  =============  =============  =============
-20      55.8 / 60.2    57.7 / 60.3    51.7 / 55.6
-10      68.3 / 69.9    66.0 / 70.0    62.6 / 66.9
-3       67.3 / 70.0    72.0 / 75.4    69.8 / 74.2
-2       66.8 / 72.2    68.5 / 76.2    70.3 / 73.7
-1       60.1 / 68.2    61.8 / 73.1    61.2 / 71.9
0        43.4 / 48.5    43.1 / 49.8    41.7 / 48.5
=======  =============  =============  =============

The overload amplitude is -1 dBFS at every RC scale, taken as the lowest level at which an output clips or the worst bin falls more than 6 dB below its peak. The last clean level, -2 dBFS, leaves only 1 dB above the -3 dBFS test level.

The whole study took 425 s on three worker processes (12 558 cases of 4352 periods) at revision 131ecde, with sign-off runs sharing the machine; 364 s alone at revision 48b5878. Its figures are in ``studies/ntf/results.txt``, and ``tests/test_ntf.py`` runs a reduced form in CI on the model's 50 kOhm passives, which its recorded figures were taken with.

SNDR budget
-----------

The budget starts from the worst bin of the specification's loop on the chosen passives at -3 dBFS, RC 1.0 and the nominal summer pole, 72.02 dB, and allots each loss below it.

=====================================  ==========  ==============================================================
Entry                                  Cost        Source
=====================================  ==========  ==============================================================
quantisation noise, worst bin          72.02 dB    ``studies/ntf/results.txt``, amplitude sweep at RC 1.0
thermal noise, 79.83 dB below signal   -0.67 dB    ``sizing/sky130/passives.toml``, ``[figures]``, 101.0 uV at ff_hot
DC gain of each op-amp                 -0.25 dB    allotment; ``studies/requirements/results.txt``
GBW of each op-amp and the summer      -0.25 dB    allotment; ``studies/requirements/results.txt``
summer pole at +-30 %                  -0.37 dB    71.65 against 72.02 dB, ``studies/ntf/results.txt``
jitter, 30 ps rms                      stretch     68.98 dB median, ``studies/robustness/results.txt``
mismatch and comparator offset         none seen   Monte Carlo, ``studies/robustness/results.txt``
left for extraction                    2.48 dB     to the 68 dB row
=====================================  ==========  ==============================================================

The thermal entry is the in-band noise of the chosen passives and the sized op-amps at the hottest corner, 101.0 uV (``python3 -m loopsizer.passives report specs/ctdsm_sky130.toml`` on revision d94cbd9's files), which lies 79.83 dB below the -3 dBFS signal and so meets the 78 dB limit with 1.83 dB to spare. Added in power to the 72.02 dB of quantisation noise it costs 0.67 dB. The DC-gain and GBW entries are the allotments that the requirements below hold: both integrators' gains together cost 0.25 dB of in-band figure, and so do their GBWs together. Jitter at 30 ps belongs to the stretch row, so the budget does not carry it. The Monte Carlo spreads no wider than one record's own scatter.

Op-amp requirements
-------------------

``loopsizer.requirements`` finds, for each op-amp alone, the least DC gain and GBW that keep the in-band noise power gain of the loop's exact DT equivalent within 0.25 dB of the ideal loop's (R16). With both integrators at their single figures the losses add up (1.27 dB with every op-amp at its threshold), so the requirements raise both least gains by one common step and both least GBWs by one common factor until the two together hold 0.25 dB. The DT equivalent is read from the model's own maps, so the op-amp's gain, its pole, the summer pole and the CM loops are all in it. Each search bisects on a log scale over a 21-point grid, and the figure changed from fail to pass exactly once on every grid. The peak currents and swings come from ideal runs with clipping over the 14 bins. ``loopsizer design`` writes the results to ``build/<spec>/requirements.json``, and ``studies/requirements/run.py`` adds the SNDR confirmations and the current-limit runs. The study runs every figure on the passives of ``sizing/sky130/passives.toml``, and the design command its peaks and swings.

==============  ==============  ============  ===========================  ============================  ======================
Op-amp          Least DC gain   Least GBW     Peak source / sink, -3 dBFS  Peak source / sink, overload  Swing at -3 dBFS
==============  ==============  ============  ===========================  ============================  ======================
integrator 1    47.7 dB         227.5 MHz     16.9 / 22.6 uA (ff_hot)      18.6 / 24.3 uA (ff_hot)       0.575 to 1.277 V
integrator 2    40.2 dB         105.2 MHz     0.4 / 7.1 uA (ff_hot)        4.2 / 11.0 uA (ff_hot)        0.667 to 1.165 V
summer          50 dB floor     71.3 MHz      --                           --                            --
==============  ==============  ============  ===========================  ============================  ======================

The least gains and GBWs are the study's joint figures on the chosen passives (``studies/requirements/results.txt`` at revision 131ecde, R1 104.6 kOhm). The peaks and swings are those of ``build/ctdsm_sky130/requirements.json`` from the design command on the same passives, and the study's own compute gives the same values. ``requirements.json`` carries the same least gains and GBWs, because the design command runs the model on the passives of ``sizing/sky130/passives.toml`` with the T-network's arm on the first integrator's virtual ground. The arm raises the conductance on that virtual ground over C1, which the gain and GBW errors scale with, so the first integrator's figures lie above those of a loop with a plain resonator resistor (45.8 dB and 174.5 MHz on the model's default 50 kOhm passives); the second integrator's are unchanged.

Overload is taken at -1 dBFS, because at +3 dBFS the loop is unstable without clipping. With clipping at +3 dBFS the first op-amp must sink 26.8 uA and the second 24.1 uA at ff_hot. The summer's DC gain scales all its inputs alike, so it can't change a 1-bit decision, and the only floor given is the op-amp gain row of 50 dB. The in-band figure does not see the summer pole until the loop turns unstable at wp T = 1.15, so the summer's requirement is the ±30 % spread of the plan, wp T of at least 7, which is GBW = 7 fs x 2 / 2 pi = 71.3 MHz at a noise gain of 2.

Alone, the figures are 41.7 dB and 112.9 MHz for the first integrator and 34.1 dB and 52.2 MHz for the second, a step of 6.02 dB and a factor of 2.02 below the joint ones. SNDR runs over the 14 bins confirm each single point within 0.25 dB plus three standard errors of the per-bin difference (1.5 to 2.0 dB). Twenty dB less gain costs 6.3 and 8.2 dB, and a quarter of the summer pole costs 11.7 dB, so the runs can see a real loss. A quarter of either integrator's GBW costs nothing measurable. The in-band figure of GBW is almost all a static gain error, which a 1-bit quantiser absorbs, so it overstates the need, and it scales with k1.

Against the signed-off op-amps (``runs/ctdsm_sky130_signoff.md`` at revision 131ecde: 53.90 dB worst at ss_cold and 54.9 MHz worst at ff_hot, both the summer's, the worst of the three op-amps, which the study takes for both integrators), and the first integrator's class-A sink of 60 uA a side:

* the gain lies 12.2 dB above the single 41.7 dB figure and 6.2 dB above the joint 47.7 dB;
* the UGF is 0.49 of the single 112.9 MHz figure and 0.24 of the joint 227.5 MHz, so it fails the in-band rule, although SNDR runs see no cost (+0.01 +- 0.62 dB with both integrators at those figures, +0.02 +- 0.71 dB with the first alone);
* the sink holds. The loop needs 22.6 uA at ff_hot and 24.3 uA in overload, and the limited runs at 27.5, 30, 40 and 60 uA leave every bin as it is without a limit.

The current limit in the model discards the excess charge rather than letting the virtual ground move, so it does not show the output dip that R21 measured on transistors.

Monte Carlo, jitter, start-up and overload
------------------------------------------

``studies/robustness/run.py`` runs the specification's loop on the passives of ``sizing/sky130/passives.toml`` with clipping on. The T-network's two arms a half and its shunt are drawn in place of the plain resonator resistor. The study's distributions are Gaussian:

==================  ===========  ==========  ===========================================================
Draw                Mean         Sigma       Source
==================  ===========  ==========  ===========================================================
resistor            0            1 %         the thesis's figure, each resistor
capacitor           0            0.2 %       the thesis's figure, each capacitor
comparator offset   0            5 mV        provisional StrongARM figure, one DAC level = 0.9 V at the comparator
op-amp DC gain      60.41 dB     0.15 dB     the signed-off op-amp's 40 samples at tt, each op-amp
==================  ===========  ==========  ===========================================================

The comparator and gain spreads are provisional until the transistor-level draws of the comparator and the summer exist. Over 40 seeds at -3 dBFS on bin 9 the SNDR runs from 68.97 to 74.47 dB (5th percentile 70.46, median 72.22 dB; ``studies/robustness/results.txt`` at revision 131ecde, R1 104.6 kOhm). The nominal loop at 40 tone phases spreads from 69.35 to 75.78 dB, so the spread is the record's own. The worst seed (15) over all 14 bins has a median of 75.44 dB against 75.41 dB nominal, with single bins 3.1 dB below and 2.7 dB above. No seed clipped, and the in-band noise gain moved by at most 0.2 dB.

With 30 ps rms of jitter on the DAC edges the median over the 14 bins falls from 75.41 to 68.98 dB and the worst bin to 67.24 dB, so one bin of 14 misses the 68 dB stretch row. The rise agrees with eq. 3-14 applied to the runs' own DAC transitions (4.50e-8 against 4.98e-8).

From every node at 0 V with the clock running, the output common mode settles within 10 mV in 2 periods and the swing within 16 periods, and the SNDR after 256 periods is within 1 dB of a start from rest, averaged over 64 tone phases a bin. After 200 periods at +3 dBFS, where both integrators clip, the loop is back inside its swing band after at most 26 periods, and its SNDR is within 1 dB from the first record after the step. One 4096-point record scatters by 1 to 2 dB with the loop's trajectory, so these comparisons average 64 phases. The power-up here is the linear model's, and the transistor-level start-up of the summer (R14) is a separate matter.

The datasheet
-------------

``loopsizer design`` writes ``build/<spec>/datasheet.md``: the loop's coefficients and RC products, the SNDR against amplitude at each RC scale and the swing at each corner on the bench bin, the requirements, and four plots. ``make figures`` copies the plots into ``doc/figures``.

.. image:: figures/spectrum.png
.. image:: figures/sndr_vs_amplitude.png
.. image:: figures/integrator_swing.png
.. image:: figures/ntf.png
