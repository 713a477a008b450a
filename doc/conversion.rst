DT-to-CT conversion
===================

The modulator is designed as a DT prototype NTF and built as a continuous-time loop. ``loopsizer.conversion`` finds the CT coefficients of the second-order CRFF loop whose response to the DAC pulses, sampled at the clock, equals the impulse response of the prototype's loop filter. This is impulse invariance for NRZ feedback, as in §3-1 of "On Analysis of Continuous-Time Sigma-Delta ADC with Practical Considerations", and it is also the time-domain rule of "Structural Improvement of Continuous-Time Sigma-Delta Modulators for High-Speed Applications": the compensated loop filter must give exactly the ideal filter's output at every sampling instant. ``loopsizer design`` runs it first and writes ``build/<spec>/coefficients.json``.

The loop
--------

Time is counted in clock periods T, so every coefficient is a plain number. Each integrator is active-RC, and its gain k is T/RC. The summer adds the integrator outputs, the direct input feed-in and the kb DAC, and it has a closed-loop pole at wp. The comparator samples the summer's output just before each rising clock edge.

.. code-block:: text

   dx1/dt = k1 (u - v_main) - g x2
   dx2/dt = k2 x1
   summer input = a0 u + a1 x1 + a2 x2 - kb v_kb,  output through wp / (s + wp)

============  =====================================================================
Coefficient   Meaning
============  =====================================================================
k1, k2        integrator gains, T / (R C) of each integrator
a1, a2        feed-forward of each integrator output into the summer
a0            direct input feed-in to the summer (thesis §3-2.4)
kb            the second DAC, straight into the summer (excess-loop-delay path)
g             resonator feedback from x2 into the first integrator, T / (Rg C1)
wp T          summer pole times the clock period, infinite for an ideal summer
============  =====================================================================

The input enters the first integrator through the same resistance as the main DAC, so full scale is the DAC level. The delay form fixes when each DAC drives its pulse, counted from the sampling edge that made the decision:

=========  ===============  ===============
Form       Main DAC         kb DAC
=========  ===============  ===============
half       T/2 to 3T/2      T/2 to 3T/2
unit       T to 2T          T/2 to 3T/2
=========  ===============  ===============

The half-delay form is the one the modulator uses (thesis §3-2.3, the latch passes the decision half a period after the comparator). The unit-delay form is kept for the studies.

The rule
--------

The prototype NTF has its zeros on the unit circle and its poles inside. Its loop filter is L(z) = 1/NTF(z) - 1, and its poles are the NTF zeros. For a second-order NTF with equal numbers of monic zeros and poles, L(z) is strictly causal and its impulse response l[n] for n >= 1 is a sum of the two modes of its poles (an offset and a slope for the double zero at z = 1, a cosine and a sine for the optimised pair at exp(+-j theta)).

The CT loop filter from -v to the summer output has poles at s = 0 (double) or +-j sqrt(g k2). With g k2 = theta^2 these map onto the prototype's poles exactly, so once both DAC pulses have ended its sampled response is a sum of the same two modes. The pulses end by the second sample, so matching l[2] and l[3] matches every sample from the second on, and kb, the only path that is still on at the first sample, sets l[1]. That is three linear equations in a1 k1, a2 k1 k2 and kb. They are solved exactly, not fitted.

With an ideal summer and a double zero at z = 1, the CT response after the pulse is A1 + A2 (n - c), where A1 = a1 k1, A2 = a2 k1 k2 and c is the pulse's centre (1 for the half-delay form, 1.5 for the unit-delay form). Writing the prototype's loop filter as (c1/z + c2/z^2)/(1 - 1/z)^2, its impulse response is l[n] = (c1 + c2) n - c2. During the half-delay pulse x1 = k1 (t - 1/2) and x2 = k1 k2 (t - 1/2)^2 / 2, so the first sample is A1/2 + A2/8 + kb. This gives

================  =========================  ======================
Form              A1 = a1 k1                 kb
================  =========================  ======================
half              c1                         (3 c1 - c2) / 8
unit              (3 c1 + c2) / 2            c1
================  =========================  ======================

and A2 = c1 + c2 in both forms. For the double integrator (c1 = 2, c2 = -1) the half-delay form gives A1 = 2, A2 = 1 and kb = 0.875, and the unit-delay form gives A1 = 2.5, A2 = 1 and kb = 2.

Hand calculation with poles
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Take NTF(z) = (1 - 1/z)^2 / (1 - 1/z + 0.5/z^2), with poles at 0.5 +- 0.5j. Then L(z) = (1/z - 0.5/z^2) / (1 - 1/z)^2, so c1 = 1 and c2 = -0.5 and l[n] = 0.5 n + 0.5. The half-delay form needs A1 = 1, A2 = 0.5 and kb = (3 + 0.5)/8 = 0.4375. With k1 = 1 and k2 = 0.5 that is a1 = 1, a2 = 1 and kb = 0.4375. The unit-delay form needs A1 = 1.25, A2 = 0.5 and kb = 1. ``test_hand_calculation`` holds the code to these values within 1e-12, which catches a factor of 2 and a swapped delay form (kb 0.4375 against 1). ``test_closed_form_for_any_double_zero_prototype`` holds it to the general table above for the out-of-band gain 1.5 prototype at other integrator gains.

Exact sampled responses
-----------------------

The response of one branch H(s) to a rectangular DAC pulse from t_d to t_d + tau is the difference of two delayed step responses. The step response f(t) is the inverse Laplace transform of H(s)/s, which is the sum of the residues of H(s) exp(st)/s (thesis eq. 3-6). For a pole p of multiplicity r the residue is the Laurent expansion of H(s)/s about p, which we take from the Taylor series of the numerator and of every other pole factor about p. A term c/(s - p)^(k+1) then becomes c t^k exp(pt)/k!. This handles the double pole at s = 0 of the double integrator (a triple pole of H(s)/s) and every other repeated pole in the same way.

The modified z-transform of the pulse response is summed in closed form. After the pulse the response is a polynomial in n times exp(pn) for each pole of H, and sum_j j^i x^j = E_i(x)/(1 - x)^(i+1) with the Eulerian polynomials E_i. The samples before the first free one are added as a finite polynomial in 1/z. The result is the exact DT transfer function of the sampled response. Its denominator is the product of (1 - exp(p)/z) over the poles of H, and nothing is fitted.

A sample that falls on a pulse edge takes the value just before the edge. This only matters for a direct path such as kb with an ideal summer, because every other path is continuous.

Eq. 3-16 of the thesis
----------------------

The thesis's second-order loop filter H(z) = (2/z - 1/z^2)/(1 - 1/z)^2 has the impulse response h[n] = n + 1. With an undelayed NRZ pulse from 0 to T, the CT filter Hc(s) = 1.5/s + 1/s^2 gives exactly these samples. Eq. 3-16 describes the same filter when the pulse is delayed by (1 - m)T, that is from (1 - m)T to (2 - m)T:

.. code-block:: text

   H(z, m) = z^-1 (2m + (2 - 3m) z^-1 + (m - 1) z^-2) / (1 - z^-1)^2

Its samples are 2m at n = 1 and n + m from n = 2 on. The exact response follows from Hc(s). During the pulse x1 = t - (1 - m) and x2 = (t - (1 - m))^2 / 2, so at t = T the first sample is 1.5 m + m^2/2. After the pulse, x1 = 1 and x2 grows by one a period, and every sample is n + m. The exact transfer function is

.. code-block:: text

   z^-1 (e + (2 + m - 2e) z^-1 + (e - 1 - m) z^-2) / (1 - z^-1)^2,   e = 1.5 m + m^2 / 2

which becomes eq. 3-16 when e = 2m. The two agree at m = 1 and m = 0 and at every sample after the first for any m:

====  ====================  ===================  ==========  ===============================  ===============================
m     first sample, exact   first sample, 3-16   difference  numerator, exact                 numerator, eq. 3-16
====  ====================  ===================  ==========  ===============================  ===============================
1     2                     2                    0           2, -1, 0                         2, -1, 0
0.75  1.40625               1.5                  0.09375     1.40625, -0.0625, -0.34375       1.5, -0.25, -0.25
0.5   0.875                 1                    0.125       0.875, 0.75, -0.625              1, 0.5, -0.5
0.25  0.40625               0.5                  0.09375     0.40625, 1.4375, -0.84375        0.5, 1.25, -0.75
0     0                     0                    0           0, 2, -1                         0, 2, -1
====  ====================  ===================  ==========  ===============================  ===============================

The numerators are the coefficients of 1/z, 1/z^2 and 1/z^3. Eq. 3-16 takes the first sample on the straight line from h(0) = 0 to h(1) = 2, as if the filter's output were linear in time over the first period. It is not, because x2 integrates a ramp while the pulse is on. The difference 2m - (1.5m + m^2/2) = m(1 - m)/2 vanishes at m = 0 and m = 1 and is largest, 1/8, at m = 0.5. This is exactly the half-delay case, where code bent to eq. 3-16 would give kb = 1.0 instead of 0.875 and would fail its own state-space test (R4). The conversion uses the exact transform, and ``test_exact_first_sample`` and ``test_exact_numerator`` hold it to the exact column.

The optimised zero
------------------

Moving the NTF zeros from z = 1 to exp(+-j theta) lowers the in-band noise. For a second-order NTF near DC the noise density goes as (w^2 - theta^2)^2, and its integral over the band 0 to wB is least at theta = wB/sqrt(3). For OSR 64, wB = pi/64 and theta = 0.02834 rad a sample. The CT loop gets the same zeros from a resonator, g = theta^2/k2. With k2 = 0.5 that is g = 1.606e-3, so Rg C1 = T/g = 19.5 us at 32 MHz. Such a large resistor is built as a T-network (R20).

The summer pole
---------------

A finite summer pole adds a mode in exp(-wp t) to every branch. The three coefficients can't cancel it as well as match the two prototype modes and the first sample, so the rule matches the prototype's offset and slope (its two modes) for n >= 2 and its first sample exactly (R15). What remains is the summer term, the part of the sampled response in exp(-wp t). From the second sample on it is the whole difference from the prototype, and it shrinks by exp(-wp T) each period. At the first sample it is absorbed by kb. ``coefficients.json`` gives its value at n = 1, 2 and 3.

With the summer pole in the loop, the exact DT equivalent has the extra pole exp(-wp T) and a numerator one degree higher, so its NTF has four poles. Its zeros are the prototype's two, exp(-wp T) and the origin. The conversion reports them. For the double integrator in the half-delay form, the rule gives a1 k1 = 2 + 1/(wp T), a2 k1 k2 = 1 and kb = 7/(8 (1 - exp(-wp T/2))) + 2/(wp T). This is the closed form that the summer-pole study derived with sympy, and ``test_summer_pole_closed_form`` holds the code to it.

For the first provisional prototype (our closed-form synthesis at an out-of-band gain of 1.5 with the optimised zero), ``make conversion-table`` printed the following into ``runs/conversion_table.txt``. The term is the summer term at n = 2 and is also given as a fraction of l[2]. The last two columns are the exact DT equivalent's peak NTF gain and its in-band noise power gain against the prototype's.

=====  =====  ==========  ========  ==========  ==========
Form   wp T   term n=2    of l[2]   peak gain   in-band
=====  =====  ==========  ========  ==========  ==========
half   inf    0           0         1.5000      0 dB
half   13     5.45e-4     0.05 %    1.5002      0.000 dB
half   10     2.45e-3     0.24 %    1.5036      0.000 dB
half   7      1.13e-2     1.12 %    1.5231      0.000 dB
unit   13     -6.76e-2    -6.71 %   1.6694      -0.001 dB
unit   10     -8.41e-2    -8.35 %   1.7167      -0.001 dB
unit   7      -1.03e-1    -10.25 %  1.7750      -0.002 dB
=====  =====  ==========  ========  ==========  ==========

Because the rule keeps the offset and slope, the in-band noise power gain moves by less than 0.003 dB. The summer pole shows up out of band instead. In the half-delay form both DAC edges lie half a period away from the samples, so the summer has settled by exp(-wp T/2) when the comparator looks. In the unit-delay form the main DAC switches exactly at a sampling instant and the term at n = 2 is about 34 times larger. The behavioural study judges the four-pole NTF over the summer pole's spread.

The direct feed-in
------------------

We set a0 = 1, the unit feed-in of the DT prototype, so that the input reaches the comparator directly and the integrators carry mostly quantisation noise (thesis §3-2.4). ``studies/direct_feed_in/run.py`` steps the ideal half-delay loop at half the DAC level and scans a0 from 0.6 to 2.2. For the first provisional prototype (our synthesis at an out-of-band gain of 1.5, kb = 0.36) the tone left at the second integrator's output is smallest at a0 = 1.0 (0.018 of the DAC level, against 0.24 at 0.8 and 0.23 at 1.2). For the picked prototype of the default specification (kb = 0.59 with an ideal summer) it is smallest near a0 = 1.6, close to 1 + kb, where it falls from 0.029 to 0.003 and the second integrator's peak from 0.101 to 0.079. The first integrator's peak, which quantisation noise sets, does not move. We keep a0 = 1 for now, because the NTF study scaled the gains with it, and the pending list holds the change.

Prototypes by out-of-band gain
------------------------------

The NTF study picks the prototype with pydsm's synthesizeNTF, and the specification gives its zeros and poles. A specification may instead name a prototype by its out-of-band gain and whether it has the optimised zero, and the conversion then synthesises it in closed form without pydsm. The tests' reference prototypes use this synthesis too. The poles are those of a second-order Butterworth high-pass s^2/(s^2 + sqrt(2) wc s + wc^2) mapped by the bilinear transform. The monic denominator then has the value 4/(1 + sqrt(2) wc + wc^2) at z = -1, and the NTF's magnitude rises monotonically up to z = -1, so the out-of-band gain is ``|N(-1)| (1 + sqrt(2) wc + wc^2) / 4``. We solve this for wc, with N(-1) = 4 for the double zero and 2 + 2 cos theta for the optimised pair. For a gain of 1.5 the poles lie at 0.6093 +- 0.2762j. Gains from just above 1 up to 4 are accepted, and 4 is the peak gain of (1 - 1/z)^2 with both poles at the origin.

The specification
-----------------

The ``[loop]`` table of the specification holds:

====================  ======================================================================
Key                   Meaning
====================  ======================================================================
order                 loop order, 2 (only the second-order loop is built)
osr                   oversampling ratio; must equal fs_hz / (2 bandwidth_hz)
delay_form            ``half`` or ``unit``
summer_pole_wt        summer pole wp T, or ``inf`` for an ideal summer
integrator_gains      [k1, k2]
prototype             ``out_of_band_gain`` and ``optimised_zero``, or ``zeros`` and ``poles`` as [re, im] pairs, or ``loop_filter`` with ``b`` and ``a`` ascending in 1/z
dac_pulses            optional ``main`` and ``kb`` pulses [start, end] in periods, replacing those of the delay form
====================  ======================================================================

The default specification names the loop that the NTF study picked (``doc/behavioural.rst``): half-delay form, wp T = 10, pydsm's prototype with an out-of-band gain of 2.1 and the optimised zero, given by its zeros and poles, and k1 = 0.1931 and k2 = 0.2336 scaled for swing. A malformed table stops ``loopsizer design`` with one message naming the key, and nothing is written. That covers an unknown delay form, a pole on or outside the unit circle, an order other than 2, a prototype with more zeros than poles or a loop filter without a delay, zeros off the unit circle, and a DAC pulse that ends before it starts. A pulse must also leave the rule solvable, so the main pulse must end by the second sample and the kb pulse must cover the first sample and end before the second.

``coefficients.json`` holds the prototype, the coefficients, the RC products T/k1, T/k2 and T/g in seconds, the summer term at n = 1 to 3, and the exact DT equivalent with its NTF zeros and poles. For the default specification the coefficients are a0 = 1, a1 = 7.024, a2 = 11.40, kb = 0.7226 and g = 3.439e-3, the summer term at n = 2 is 3.99e-3, and the RC products are 161.8 ns, 133.8 ns and 9.09 us.

Proofs
------

.. list-table::
   :header-rows: 1
   :widths: 25 55 20

   * - Proof
     - Test
     - Bound
   * - eq. 3-16 where it is exact
     - ``test_equation_3_16_is_exact_at_whole_periods``, ``test_equation_3_16_after_the_first_sample``
     - 1e-12
   * - exact first sample and numerator
     - ``test_exact_first_sample``, ``test_exact_numerator``
     - 1e-14 and 1e-12
   * - residues with repeated poles
     - ``test_step_response_from_residues``, ``test_rational_form_equals_samples``
     - 1e-13 and 1e-10
   * - hand calculation with poles
     - ``test_hand_calculation``, ``test_closed_form_for_any_double_zero_prototype``
     - 1e-12
   * - summer pole, closed form
     - ``test_summer_pole_closed_form``
     - 1e-12
   * - CT loop in scipy against the prototype
     - ``tests/test_conversion_pulse.py``, both forms, four prototypes, ideal summer
     - 1e-9 of the peak
   * - summer pole against the own DT equivalent
     - the same, wp T = 10
     - 1e-9 of the peak
   * - summer pole against the prototype (R17)
     - the same, wp T = 10
     - n = 1 and n >= 8 to 1e-9 of the peak, n = 2 to 7 within the summer term

The CT model in ``tests/test_conversion_pulse.py`` is written from the state equations above and stepped by ``scipy.signal.lsim`` with the DAC pulses held between quarter-period grid points. It shares no code with the conversion's branches. The four prototypes are the double integrator, the poles at 0.5 +- 0.5j, and the out-of-band gain 1.5 prototype with and without the optimised zero. A sign flip in a2 passes the comparison with the conversion's own DT equivalent, because both read the flipped value, but fails the comparison with the prototype from the first sample on. The ``feedforward_sign_flip`` fault plants exactly that and ``make proof-conversion`` catches it.

Coefficients
------------

``make conversion-table`` prints the coefficients of every prototype, form and summer pole that the tests use into ``runs/conversion_table.txt``, with k1 = 1 and k2 = 0.5. A test compares that file with what the code prints, so it changes with the code.
