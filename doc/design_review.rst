Design review
=============

The plan was read by three reviewers before design work started, each hunting one kind of failure: ordinary operation, limits and mode changes, and budgets. A second reading of the plan later added R14 and R15, each checked by the shortest simulation or calculation that shows it. The table keeps each finding with the fix in the plan and what covers it now. A row that names a ``loopsizer:`` key is still open and stands in ``signoff/pending``.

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
     - ``loopsizer:review:R1``
   * - R2
     - At RC x 0.8 the ideal loop gives a median of about 61 dB against the 62 dB row, and the second integrator's swing grows about three times. The kit's passives reach RC 0.73 and 1.32.
     - serious
     - The NTF is judged at RC 0.8, 1.0 and 1.2 with clipping, and swing is scaled after. The ll and hh passives join the crossings outside CI.
     - ``loopsizer:review:R2``
   * - R3
     - At a noise gain of 3 to 6 and a 32 MHz UGF the summer's pole is near 0.3 fs, the kb step settles to 41 % and SNDR falls to 37 to 53 dB.
     - serious
     - The summer pole enters the model and the coefficient rule. Summing gains are scaled for a noise gain near 2, and the summer op-amp gets its own GBW of about 100 MHz.
     - ``loopsizer:review:R3``, ``loopsizer:cell:summer_opamp``
   * - R4
     - Eq. 3-16 is exact for NRZ feedback only at m = 1 and m = 0. At m = 0.5 the exact first sample is 0.875, where the equation gives 1.0.
     - serious
     - The conversion computes the exact modified z-transform for the DAC pulse and is never bent to the equation.
     - ``loopsizer:review:R4``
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
     - ``benches/opamp_ac.sp`` (Vx = 0.972 V at ss_cold). ``tests/test_opamp_sim.py`` finds the ss_cold window (0.855 to 1.134 V) from ``benches/opamp_vx.sp`` and holds the bench's Vx inside it
   * - R8
     - The wrong-phase latch fault is caught only in the mixed view if the latch is written twice.
     - serious
     - Merged with R5.
     - ``loopsizer:review:R8``
   * - R9
     - The swing window is fixed at 0.2 to 1.6 V while common mode and signal scale with vdd.
     - moderate
     - The behavioural swing check runs at each corner's vdd with the common mode at vdd/2.
     - ``loopsizer:review:R9``
   * - R10
     - The ideal-loop noise proof at 1.5 dB on one 4096-point record passes or fails by chance.
     - moderate
     - The proof runs at -10 dBFS over 14 fixed tone bins with a tolerance from the estimator's spread.
     - ``loopsizer:review:R10``
   * - R11
     - The op-amp needs its load from the passives and the passives need the op-amp's noise.
     - moderate
     - Passives first with a fixed op-amp noise share, then op-amp sizing, repeated until no resistor moves by 2 %, failing after 10 rounds.
     - ``loopsizer:review:R11``
   * - R12
     - The half-by-half behavioural model has no common-mode loop, so a 1 % resistor draw drifts a half into a clip.
     - moderate
     - Each integrator model gets its CMFB loop.
     - ``loopsizer:review:R12``
   * - R13
     - An analog configuration whose rows are all stretch can't pass signoff's spec check.
     - moderate
     - CI measures the SG13G2 rows with ``signoff sim`` on the schematic until its layout exists.
     - ``loopsizer:review:R13``. ``signoff/ctdsm_sg13g2.toml`` validates and has no bench yet
   * - R14
     - With the summer's outputs at 0 V on power-up its virtual grounds fall and its NMOS pair may not turn on. On the project's op-amp in a summer of noise gain 2 at ss_cold, outputs forced to 0 V start at Vx = 0.65 V and settle in 0.41 us, because the CMFB turns the first-stage loads off and the pair's subthreshold current pulls the first stage down. Recovery slows about 30 times for every 0.15 V less starting Vx. With the summer's inputs also at 0 V (integrators not up yet) Vx starts at 0.32 V and the outputs had not recovered after 2 ms (``studies/summer_startup``).
     - serious
     - The summer's sizing checks its Vx at ss_cold with all inputs and outputs at 0 V and keeps it above the pair's threshold, or the summer gets a start-up path that does not rely on leakage. Power-up runs on the all-transistor view at all three corners from 0 V, with a fixed settling limit.
     - ``loopsizer:review:R14``
   * - R15
     - With a finite summer pole wp the three coefficients a1, a2 and kb can't match the prototype at every sample. For H(z) = (2z^-1 - z^-2)/(1 - z^-1)^2 and both DACs at T/2, matching every sample from n = 2 forces a first sample of 9/8 instead of 2. The resulting loop filter has poles at 1, 1, exp(-wp T) and 0, so the NTF has four poles, which the plan does not choose (``studies/summer_pole``).
     - serious
     - The conversion matches the first sample and the offset and slope of the response, and reports the remaining summer term, which decays as exp(-wp T n). The CT response is checked to 1e-9 against the conversion's own exact DT equivalent with the summer pole, and the behavioural study judges the four-pole NTF over the summer pole's spread.
     - ``loopsizer:review:R15``
