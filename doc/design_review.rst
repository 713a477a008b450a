Design review
=============

The plan was read by three reviewers before design work started, each hunting one kind of failure: ordinary operation, limits and mode changes, and budgets. A second reading of the plan later added R14 and R15, each checked by the shortest simulation or calculation that shows it. A review of the plan's steps 1 to 3 added R16 to R20, a measurement of a rough all-transistor loop added R21, and a review of steps 4 to 8 added R22 to R27. C1 was found by running the op-amp bench at crossings of the specification's ranges that the locked corners do not reach, and C2 by holding the common-mode loop bench to the closed form of a known loop. The table keeps each finding with the fix in the plan and what covers it now. A row that names a ``loopsizer:`` key is still open and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ideal 1-bit loop with NTF (1 - z^-1)^2 gives 66.7 to 77.6 dB SQNR at -3 dBFS over tone bins, not 85 dB, and the 85.2 dB bound assumes a full scale of twice the DAC level.
     - serious
     - The behavioural study picks the NTF (out-of-band gain 1.5 to 2, optimised zero). The SNDR budget starts from the measured SQNR. The bound is printed with its full scale.
     - The NTF study (``studies/ntf/run.py``, ``tests/test_ntf.py``) picked an out-of-band gain of 2.1 with the optimised zero, and the SNDR budget of ``doc/behavioural.rst`` starts from its measured 72.0 dB worst bin. ``tests/test_behavioural_proofs.py`` prints the bound with both full scales
   * - R2
     - At RC x 0.8 the ideal loop gives a median of about 61 dB against the 62 dB row, and the second integrator's swing grows about three times. The kit's passives reach RC 0.73 and 1.32.
     - serious
     - The NTF is judged at RC 0.8, 1.0 and 1.2 with clipping, and swing is scaled after. The ll and hh passives join the crossings outside CI.
     - The NTF study judges every prototype at RC 0.8, 1.0 and 1.2 with clipping at each corner's supply, and scales the gains for swing (pick: 66.65, 71.65 and 69.79 dB worst). The ll and hh passives in the modulator's crossings: ``loopsizer:review:R2``
   * - R3
     - At a noise gain of 3 to 6 and a 32 MHz UGF the summer's pole is near 0.3 fs, the kb step settles to 41 % and SNDR falls to 37 to 53 dB.
     - serious
     - The summer pole enters the model and the coefficient rule. Summing gains are scaled for a noise gain near 2, and the summer op-amp gets its own GBW of about 100 MHz.
     - The summer pole in the coefficient rule: ``tests/test_conversion.py`` and ``tests/test_conversion_pulse.py`` (``doc/conversion.rst``). In the model and its requirement (wp T of at least 7, 71.3 MHz at a noise gain of 2): ``doc/behavioural.rst``, ``tests/test_requirements.py``. The summing gains are scaled for a noise gain near 2 by the passives step (``doc/passives.rst``) and the summer op-amp is sized and laid out (``doc/opamp.rst``), short of its GBW: ``loopsizer:review:R3``
   * - R4
     - Eq. 3-16 is exact for NRZ feedback only at m = 1 and m = 0. At m = 0.5 the exact first sample is 0.875, where the equation gives 1.0.
     - serious
     - The conversion computes the exact modified z-transform for the DAC pulse and is never bent to the equation.
     - ``test_equation_3_16_is_exact_at_whole_periods``, ``test_equation_3_16_after_the_first_sample``, ``test_exact_first_sample`` and ``test_exact_numerator`` in ``tests/test_conversion.py``. ``doc/conversion.rst`` tabulates the first sample at m = 1, 0.75, 0.5, 0.25 and 0
   * - R5
     - The closed loop does not notice a latch on the wrong phase. The DAC edge moves from T/2 to about 0.05 T and SNDR even rises by 1 dB.
     - serious
     - Both views take the latch clock from one template line. A loop-timing test measures the sampling-to-DAC delay and a differential pulse test checks samples 1 to 3.
     - ``loopsizer:review:R5``
   * - R6
     - Nine tran runs take two waves on 8 cores and CI would take over 130 minutes.
     - serious
     - The extracted tran run is timed at ss_cold first and bench options are tuned on it. The 16384-point run stays outside CI and no fault names a tran row.
     - ``loopsizer:review:R6``. The op-amp's whole sign-off run is timed in ``runs/``
   * - R7
     - An opamp_ac bench with a feedback inductor puts the op-amp inputs at the CMFB level instead of the raised Vx. The tail then sees 89 mV, and above about 1.07 V the pair enters triode.
     - serious
     - The bench biases the inputs through the input, DAC and pull-up resistors with DC feedback on the differential mode only. Both window edges are checked at ss_cold.
     - ``benches/opamp_ac.sp`` (Vx = 0.972 V at ss_cold). ``tests/test_opamp_sim.py`` finds the ss_cold window from ``benches/opamp_vx.sp`` and holds the bench's Vx inside it. The sizer keeps tail, pair, load and driver 50 mV above their saturation voltages at every corner (``test_window_closes_below_and_above`` in ``tests/test_sizer.py``)
   * - R8
     - The wrong-phase latch fault is caught only in the mixed view if the latch is written twice.
     - serious
     - Merged with R5.
     - ``loopsizer:review:R8``
   * - R9
     - The swing window is fixed at 0.2 to 1.6 V while common mode and signal scale with vdd.
     - moderate
     - The behavioural swing check runs at each corner's vdd with the common mode at vdd/2.
     - The model clips at each case's supply, and the NTF study and ``loopsizer.requirements`` report every output's swing at each corner against the 0.2 to 1.6 V window with the common mode at vdd/2 (``studies/ntf/results.txt``, ``studies/requirements/results.txt``)
   * - R10
     - The ideal-loop noise proof at 1.5 dB on one 4096-point record passes or fails by chance.
     - moderate
     - The proof runs at -10 dBFS over 14 fixed tone bins with a tolerance from the estimator's spread.
     - ``test_ideal_loop_noise_against_the_bound`` and ``test_bound_formula_with_both_full_scales`` in ``tests/test_behavioural_proofs.py`` (``doc/behavioural.rst``)
   * - R11
     - The op-amp needs its load from the passives and the passives need the op-amp's noise.
     - moderate
     - Passives first with a fixed op-amp noise share, then op-amp sizing, repeated until no resistor moves by 2 %, failing after 10 rounds.
     - ``loopsizer.passives.iterate`` (``doc/passives.rst``). The stop after 10 rounds with nothing written: ``test_iteration_that_never_agrees_stops_after_ten_rounds`` and ``test_design_command_writes_nothing_when_the_rounds_do_not_agree`` in ``tests/test_passives.py``. ``make design`` agrees within 2 % on both kits (the rounds are in the [figures] table of ``sizing/<kit>/passives.toml``)
   * - R12
     - The half-by-half behavioural model has no common-mode loop, so a 1 % resistor draw drifts a half into a clip.
     - moderate
     - Each integrator model gets its CMFB loop.
     - ``test_r_mismatch_drifts_into_a_clip_level_without_the_cm_loop`` in ``tests/test_behavioural.py``: without the CM loop an output reaches a clip level after 78 periods, with it the outputs stay between 0.386 and 1.414 V
   * - R13
     - An analog configuration whose rows are all stretch can't pass signoff's spec check.
     - moderate
     - CI measures the SG13G2 rows with ``signoff sim`` on the schematic until its layout exists.
     - ``make sg13g2``, which CI runs after the SKY130 sign-off, renders the SG13G2 op-amps and prints their rows with ``signoff sim signoff/ctdsm_sg13g2.toml opamp_ac --schematic``; the rows that wait for the modulator stand in ``loopsizer:sg13g2:rows``
   * - R14
     - With the summer's outputs at 0 V on power-up its virtual grounds fall and its NMOS pair may not turn on. On the project's op-amp in a summer of noise gain 2 at ss_cold, outputs forced to 0 V start at Vx = 0.65 V and settle in 0.41 us, because the CMFB turns the first-stage loads off and the pair's subthreshold current pulls the first stage down. Recovery slows about 30 times for every 0.15 V less starting Vx. With the summer's inputs also at 0 V (integrators not up yet) Vx starts at 0.32 V and the outputs had not recovered after 2 ms (``studies/summer_startup``).
     - serious
     - The summer's sizing checks its Vx at ss_cold with all inputs and outputs at 0 V and keeps it above the pair's threshold, or the summer gets a start-up path that does not rely on leakage. Power-up runs on the all-transistor view at all three corners from 0 V, with a fixed settling limit.
     - The summer's start-up pair (``doc/summer.rst``). ``signoff/summer_startup.toml`` runs ``benches/summer_startup.sp`` on the extracted summer at every corner: power-up from 0 V with the inputs at 0 V and at vdd/2, and a release from the stuck state, each settled within 5 us (1.67 us worst, ss_cold). The modulator's own power-up stays in ``loopsizer:proof:startup_overload``
   * - R15
     - With a finite summer pole wp the three coefficients a1, a2 and kb can't match the prototype at every sample. For H(z) = (2z^-1 - z^-2)/(1 - z^-1)^2 and both DACs at T/2, matching every sample from n = 2 forces a first sample of 9/8 instead of 2. The resulting loop filter has poles at 1, 1, exp(-wp T) and 0, so the NTF has four poles, which the plan does not choose (``studies/summer_pole``).
     - serious
     - The conversion matches the first sample and the offset and slope of the response, and reports the remaining summer term, which decays as exp(-wp T n). The CT response is checked to 1e-9 against the conversion's own exact DT equivalent with the summer pole, and the behavioural study judges the four-pole NTF over the summer pole's spread.
     - The rule and the summer term: ``test_summer_pole_matches_own_dt_equivalent`` and ``test_summer_pole_matches_prototype`` in ``tests/test_conversion_pulse.py``, ``test_summer_pole_closed_form``, ``test_summer_pole_gives_four_ntf_poles`` and ``test_ideal_summer_is_the_plain_rule`` in ``tests/test_conversion.py``. The four-pole NTF over the summer pole's spread: the NTF study judges every point at wp T = 7, 10 and 13 (``studies/ntf/results.txt``)
   * - R16
     - SNDR is not monotonic in DC gain and GBW, so the point where it falls 0.25 dB below ideal does not set a requirement. With out-of-band gain 1.5, an optimised zero and wp T = 10 the power mean over 14 tone bins is 72.47 dB ideal, 73.82 dB at 60 dB gain and 71.09 dB at 40 dB, and a 0.1 to 0.5 % change of one coefficient moves it by -0.34 to +0.73 dB. A search for that point can stop at any gain from about 45 to 80 dB.
     - serious
     - The least gain and GBW are those that keep the in-band noise power gain of the exact DT equivalent, with A0, GBW and wp included, within 0.25 dB of ideal. SNDR runs then confirm that point with a tolerance from the estimator's spread.
     - ``loopsizer.requirements`` sets the least gain and GBW from the in-band noise power gain of the model's exact DT equivalent and confirms them by SNDR runs over 14 bins (``studies/requirements/results.txt``, ``tests/test_requirements.py``). Each figure is found alone, then both integrators' gains, and both their GBWs, are raised together until the pair holds 0.25 dB (``test_joint_figures_hold_the_limit_together``)
   * - R17
     - With a summer pole the sign-flip fault checks the conversion against itself. With a2 flipped, the scipy simulation and the conversion's own DT equivalent both use -a2 and agree to 1e-9, so the fault is not caught.
     - serious
     - The summer-pole case is also held to the prototype: the first sample to 1e-9, samples from n = 8 (summer term below 1e-28) to 1e-9 of the peak, and n = 2 to 7 within the summer term that the conversion reports.
     - ``test_summer_pole_matches_prototype`` in ``tests/test_conversion_pulse.py`` (``make proof-conversion``), and the ``feedforward_sign_flip`` fault of ``signoff/ctdsm_sky130.toml``, which that command catches
   * - R18
     - The differential pulse test's 5 % tolerance fails a correct loop inside the plan's own allowances. With the summer pole 30 % slow and the DAC edge 2 ns late, sample 1 is off by 13.6 to 14.4 %. The wrong-phase latch gives +54 to +62 %.
     - serious
     - The pulse test's reference is the exact DT equivalent recomputed at the DAC delay that the loop-timing test measures and at the summer pole that opamp_ac measures at that corner. The 5 % tolerance stays.
     - ``loopsizer:review:R18``, ``loopsizer:proof:loop_timing``
   * - R19
     - The first fix of R14 can't be met inside the Vx window. At ss_cold, operation needs a pull-up fraction alpha of at most 0.32 (Vx at most 1.07 V), and Vx at power-up is then 1.62 alpha, at most 0.52 V, below the pair's 0.71 V threshold. An alpha of 0.44 or more would put Vx at 1.165 V in operation.
     - moderate
     - The summer always gets a start-up circuit, and a test shows that it carries no current at -3 dBFS at every corner.
     - ``tests/test_summer.py`` holds the start-up pair's current under 1 % of the input device's at every corner with the summer's inputs at the extremes of the integrators' swings at -3 dBFS (worst 0.067 %, ss_cold), and runs a power-up at ss_cold
   * - R20
     - The resonator resistor of an optimised zero is large. R_g C1 = k2 T/theta^2 = 14.6 us, so with C1 = 1.44 pF R_g is 10.1 MOhm a half, about 9000 um² of res_high_po each, or 36 % of the 50 000 um² area row for one coefficient.
     - moderate
     - R_g is built as a T-network whose shunt joins the two halves (for example 2 x 300 kOhm and a 9.6 kOhm shunt give 9.98 MOhm in about 1/16 of the area). Its area counts in the NTF pick and in the passives optimiser.
     - The NTF study counts the resonator as a T-network in its area (``src/loopsizer/ntf.py``, ``tests/test_ntf.py``). The passives step draws it as a T whose shunt is a free value of the optimiser and counts its area (``loopsizer.passives``), the behavioural model carries it with its common mode through the arms alone (``test_tee_network_keeps_the_differential_loop`` in ``tests/test_behavioural.py``), and ``test_values_realise_the_loop_and_hold_every_virtual_ground`` in ``tests/test_passives.py`` holds its value to k1 R1 / g
   * - R21
     - On a rough all-transistor loop (two of the project's op-amps, 50 kOhm input and DAC resistors, rail-to-rail DAC) every DAC edge steps the current into a virtual ground by vdd/Rdac = 36 uA a side. With the next stage's input resistor the first op-amp must sink about 40 uA at peak, but its class-A output sink carries 27.5 uA. It slews at every edge (outputs down to 0.13 V, common mode down to 0.63 V), and the loop gives 38 to 42 dB where an ideal model with the same coefficients gives 68 dB. With the sinks doubled or tripled and nothing else changed, SNDR rose from 39.1 to 58.8 and 60.5 dB on the same 2048-point record. Neither the behavioural model nor the op-amp requirements had an output current limit.
     - serious
     - The behavioural model limits each op-amp's output current (source and sink, per corner) and reports the peak current each must deliver at -3 dBFS and in overload. The sizer meets that peak with margin at every corner, with more sink current or a class-AB output stage. An integrator step bench checks the virtual-ground excursion and charge error of each integrator at every corner.
     - The model's current limit: ``test_sink_limit_loses_the_excess_charge_each_period`` and ``test_sink_limit_below_the_dac_step_costs_sndr`` in ``tests/test_behavioural.py``. The peak currents at -3 dBFS and in overload come from ``loopsizer.requirements``, and the sizer gives each sink at least 1.2 times the worst peak (``test_roles_take_the_worst_corner_and_the_margin`` in ``tests/test_sizer.py``); at R1 104.6 kOhm the first op-amp's peak is 22.6 uA (24.3 uA in overload) and its sink 60 uA, set by the bandwidth rather than the peak. The step bench ``benches/integrator_step.sp`` runs in ``signoff/integrator_step.toml`` and still misses its rows through the op-amp's GBW: ``loopsizer:review:R21``, ``integrator_step:spec:vg_excursion``, ``integrator_step:spec:charge_error``
   * - R22
     - The step-bound accuracy test compared bits and SNDR over 512 periods with a 0.05 ns reference. The bits part within 25 to 60 periods at every bound, because the loop is chaotic, and a 512-point record leaves the estimator at most two noise bins, a scatter larger than what separates the candidate bounds.
     - serious
     - Deterministic runs from one .ic at the candidate bound and at 0.05 ns (integrator step bench, loop-timing delay, pulse-test samples 1 to 3), and once outside CI the SNDR power mean over the tone-bin list on full records.
     - ``loopsizer:review:R22``
   * - R23
     - The static thermal-noise check can't pass at the budget level: with the input shorted, the quantisation noise lies 5.4 dB above the thermal noise alone.
     - serious
     - Every trnoise source raised by a stated 20 dB and compared with the .noise prediction raised the same.
     - ``loopsizer:review:R23``
   * - R24
     - The kit's discrete res_high_po models carry a voltage coefficient that the combined models loaded by sign-off leave out, so no sign-off bench sees the input resistor's HD3.
     - serious
     - R1's width and segments are chosen so that HD3 on the discrete model is at most -80 dBc at -40 C and 125 C, and the modulator runs once on the discrete models outside CI.
     - ``loopsizer.linearity`` and the passives step (``tests/test_linearity.py``: ``.tran`` and ``.fourier`` on a drawn R1 that meets the limit and on one past it, the closed form against the simulation). The review's 50 kOhm figures hold with no offset across R1; at the plan's Vx of 0.6 vdd a 0p35 strip gives -64.1 dBc (two expected failures listed as ``loopsizer:linearity:review_figures``). The crossing run of the modulator: ``loopsizer:review:R24``
   * - R25
     - Smaller integrating capacitors do not close the op-amp's bandwidth gap, because the finite-GBW error depends on the unity-gain frequency and the RC product.
     - moderate
     - The op-amps are sized for the in-band requirement and the current budget follows; R1 is bounded from above by a feedback factor of at least 0.9.
     - The sizer now aims every op-amp at its requirement times 1.1 within budgets of 220, 120 and 100 uA (``doc/opamp.rst``), and the passives hold both integrators' feedback factor at 0.9 (``tests/test_passives.py``). ``studies/integrator_step_loss`` divides the step bench's miss among GBW, the second pole, the output impedance at the DAC edges and slewing. The step bench at R1 x 2 and x 4: ``loopsizer:review:R25``
   * - R26
     - The CI budget does not hold once the modulator's own runs exist, and several runs have no row.
     - moderate
     - Each run is timed when it exists and gets a row; the SG13G2 runs go beside the single-threaded layout checks.
     - ``runs/ci.md`` gives the cost of every step that exists now, the passives and sizer rounds included. The modulator's runs: ``loopsizer:review:R26``
   * - R27
     - White noise alone understates the op-amps: an NMOS pair's flicker noise can take half the noise budget in the band.
     - moderate
     - The noise model takes flicker noise from the tables per W L and corner, and its in-band integral is held to .noise of the first integrator.
     - ``loopsizer.noise`` with the tables' flicker law and white factor per length and current density; ``test_integrator_against_noise`` in ``tests/test_noise.py`` holds the first integrator's in-band noise to .noise within 10 % at tt and ff 125 C (within 3 %), and the resistors' part to a hand calculation. The review's 18.2 uV per device is not reproduced to the test's 10 % (19.5 uV): ``loopsizer:noise:review_figure``
   * - C1
     - The op-amp's phase margin was 42.8 degrees on the extraction at ff, 1.98 V, -40 C with high passives, a crossing that the locked corners miss. The nulling resistor's zero fell below gm1/(2 pi Cc) there and carried the crossover out to the poles at the outputs of both stages.
     - serious
     - Drivers shortened to 0.35 um at the same W/L, the nulling resistor and Miller plates trimmed, one more sink finger a side within the 90 uA share. All 81 crossings are run on the extraction outside CI, and the worst crossing of each op-amp row is kept in a configuration that CI signs off.
     - ``signoff/opamp_crossings.toml`` (at that crossing 93.7 degrees for the first integrator's op-amp of revision f8cb2b0, whose worst of all 81 is 69.56 degrees, ``runs/opamp_crossings.md``). ``studies/opamp_crossing`` shows the cause on the schematic
   * - C2
     - The common-mode loop bench opened the loop with a large inductor and drove the CMFB pair's gate from a source, so the gate's capacitance was missing from the sense node, where it makes a pole with the 70 kOhm sense strings. On the first integrator's op-amp of revision dfafc31 the bench gave 69 degrees where the loop had 28 to 31 (crossover 24 to 29 MHz), and the common-mode step overshot by 49 to 58 % against the test's 15 %.
     - serious
     - The bench opens the loop by Middlebrook's double injection, which keeps both sides loaded. A capacitor across each sense string, 1.7 times the CMFB pair's gate capacitance, makes the sense node follow the outputs; the sizer counts it in the outputs' load and in the area, and the layout draws it beside the Miller capacitors.
     - ``tests/test_cmloop_bench.py`` holds the bench's method to the closed form of a synthetic loop. ``test_common_mode_loop_margin`` and ``test_common_mode_step_settles`` in ``tests/test_opamp_sim.py`` run the sized op-amps (``doc/opamp.rst``, "Common-mode loop")
