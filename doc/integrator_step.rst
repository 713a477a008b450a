Integrator step bench
=====================

The first integrator takes the main DAC on its virtual grounds. The DAC legs switch between the rails, so at every DAC edge the current into each virtual ground steps by vdd/Rdac. The op-amp must take that step through its output stage. A class-A sink that is short of the peak current slews, the virtual ground moves away from the op-amp's input, and the resistors deliver a different charge than the loop expects (R21 in the review table of the design review). The integrator_step bench measures that movement and the charge it costs on the laid-out op-amp at each corner.

The testbench
-------------

``benches/integrator_step.sp`` holds one fully differential first integrator built around the cell ``opamp``, and beside it an ideal integrator with the same sources. Both see the same input tone and the same DAC legs. Every resistor and capacitor comes from the passives include ``netlist/sky130/passives.spice``, which the passives step writes from ``sizing/sky130/passives.toml``, so the table names its parameters rather than values.

==========================  ==========================================================================================
Element                     Parameter and connection
==========================  ==========================================================================================
input resistors             ``r1`` a side, from the tone
DAC resistors               ``rdac`` a side, from legs that switch between vdd and 0, cross-connected
pull-up resistors           ``rpu1`` a side to vdd
resonator common mode       ``2*rt`` a side to vdd/2, in place of the resonator's T-network
integrating capacitor       ``c1`` a side
load                        ``r2`` and ``ra1`` a side, the second integrator's and the summer's input resistors,
                            ending at ``vx_fraction*vdd``, and ``wire1`` a side to ground
op-amp bias                 5 uA into ``ibias`` from an ideal source, ``vcm`` at vdd/2
ideal integrator            the same resistors and ``c1`` around two voltage-controlled sources, a differential gain of 10^6
==========================  ==========================================================================================

The bench leaves out the resonator's T-network, which would carry the second integrator's output. Its two arms are the virtual ground's common-mode path to vdd/2, and the pull-up was chosen with that path in, so the bench puts ``2*rt`` in its place to keep Vx at ``vx_fraction*vdd``.

The DAC edges come half a period after each sampling edge, as in the half-delay loop. The decisions are those of the ideal behavioural loop at -3 dBFS on the bench bin (9), run from rest. ``benches/integrator_step_pattern.py`` runs the model with the passives of ``sizing/sky130/passives.toml`` and writes the decisions, with the tone's frequency and phase and the record, to ``benches/integrator_step_pattern.inc``. The ideal loop's decisions depend on the RC products alone, so they stay when the passives step moves the resistors. Before the first DAC edge both legs sit at mid-rail, as in the model. The tone's phase puts its positive peak in the middle of the record, where the input adds most to the DAC current.

The model starts at rest with the tone already on, but a real op-amp's operating point with a differential input current would drive its outputs to a rail, because C1 is open at DC. The tone is therefore switched on in 10 ps after the operating point. The bench then runs 16 periods to settle and keeps a record of the next 36.

The loop is open, so a charge error of the real integrator is never corrected and its output drifts away from the ideal one (by about 0.3 V differential over the run at tt). Each period is compared on its own, which keeps that drift out of the figures except through the change it makes to the load current.

Figures
-------

The deck writes its waveforms to ``integrator_step.dat`` and the timing and scale of the record to ``integrator_step.par``. ``benches/integrator_step.py`` is the bench's post and prints:

======================  =================================================================================================
Figure                  Meaning
======================  =================================================================================================
``vg_excursion_mv``     largest differential virtual-ground voltage, v(xp) - v(xn), over the record
``vg_cm_excursion_mv``  largest difference between the common mode of the virtual grounds and the ideal integrator's (Vx)
``charge_error_pct``    largest difference over the record's periods between the charge that one period puts on C1 a side
                        and the ideal integrator's, in percent of one DAC pulse (vdd/Rdac T)
======================  =================================================================================================

The charge of a period is read from the differential capacitor voltage at two sampling instants, C1 ((vca - vcb)(n + 1) - (vca - vcb)(n)) / 2. Only the first and the last figure have rows. The common-mode excursion is printed for the record, because the model gives it no limit.

Limits
------

The limits come from the SNDR budget's allotments for the op-amps, 0.25 dB for the DC gain and 0.25 dB for the GBW. ``studies/integrator_step/run.py`` runs the first integrator of the behavioural model alone, open loop, with the bench's decisions and tone, once with an ideal op-amp and once with a one-pole op-amp at the least DC gain and GBW that ``requirements.json`` gives (45.83 dB and 174.5 MHz, both integrators at their joint figures). The output current is limited to the peak source and sink current of the corner that the same file gives. The study measures with the bench's own functions and writes ``studies/integrator_step/results.txt``.

=========  ======  ===================  ===============  ================  =================
Corner     vdd     source / sink limit  vg excursion     charge error      lost to the limit
=========  ======  ===================  ===============  ================  =================
tt         1.80 V  31.73 / 38.93 uA     19.14 mV         0.651 %           0
ss_cold    1.62 V  28.55 / 35.03 uA     17.22 mV         0.651 %           0
ff_hot     1.98 V  34.90 / 42.82 uA     21.05 mV         0.651 %           0
=========  ======  ===================  ===============  ================  =================

The one-pole op-amp ramps its output current, so the current limits never bind and the figures are those of finite gain and GBW alone. The excursion scales with vdd and the charge error does not. A row holds at every corner, so each limit is the largest over the corners, rounded down: ``vg_excursion`` at most 21.0 mV and ``charge_error`` at most 0.65 %. An op-amp that just meets the requirements then passes at every corner.

Note that the in-band rule behind the GBW figure overstates the need, as the behavioural loop's documentation explains, because most of the GBW's effect is a static gain error that a 1-bit quantiser absorbs. The charge-error limit inherits that margin.

The study's model of the first integrator is the behavioural model's own. Without the resonator, whose T-network the bench leaves out too, the model's first-integrator outputs at the sampling instants agree with the study's within 1e-14 V over 40 periods, with a current limit that binds, and the charge kept by the limit agrees too.

The bench against the model
---------------------------

With a one-pole op-amp of gain 100 and GBW 80 MHz in place of ``opamp`` (``tests/cases/integrator_step/opamp_one_pole.spice``), ``tests/test_integrator_step.py`` holds the deck at tt to the study's model of the first integrator at the include's values. The model has no resonator path, so the bench's ``2*rt`` goes into its pull-up (``rpu1`` in parallel with ``2*rt``). That gives the virtual grounds the same conductance and moves only their common mode at rest. The bench and the derivation therefore measure the same thing.

The study's own figures, and with them the limits, still run the model at the behavioural model's default passives (50 kOhm resistors, 100 kOhm pull-ups and no resonator path). Against the bench at the include's values their excursion agrees but their charge error does not, and the test that compares them is an expected failure until the study reads the passives file. With the earlier 50 kOhm network in the bench, the deck gave 40.16 mV and 1.453 % and the study's model 40.16 mV and 1.449 %.

The step bound of 0.25 ns moved no figure by more than 0.2 % against 0.05 ns on the schematic, with the earlier 50 kOhm network.

Results
-------

The figures below come from ``signoff run signoff/integrator_step.toml`` at revision 131ecde (the run record "signoff run integrator_step"), with every resistor and capacitor from the passives include (R1 and the DAC resistor 104.6 kOhm, C1 1.548 pF a half) and the extracted first integrator's op-amp (``rc``) of ``build/ctdsm_sky130``: 40 uA tail, 60 uA class-A sinks, Cc = 0.641 pF, and its sense capacitors. The run took 149 s on 8 cores, 147 s of it the three corners.

=========  ===============  ==================  ================
Corner     vg excursion     vg common mode      charge error
=========  ===============  ==================  ================
tt         51.1 mV          8.0 mV              1.83 %
ss_cold    40.4 mV          5.4 mV              1.67 %
ff_hot     66.6 mV          11.3 mV             2.18 %
=========  ===============  ==================  ================

Both rows are still missed at every corner, by 1.9 to 3.2 times on the excursion and 2.6 to 3.4 times on the charge, and ``signoff/pending`` lists them. The earlier op-amp sized for the 50 kOhm network (20 uA tail, 52.5 uA sinks, Cc = 0.491 pF) gave 102 to 156 mV and 2.00 to 2.99 % there, and the hand-sized one before it, with a class-A sink of 30 uA a side below what the loop asked, gave 302 to 371 mV and 4.9 to 6.8 % with its common mode moving by 180 to 212 mV. The sinks no longer limit (60 uA against a peak of 22.6 uA), and the common mode now moves by at most 11 mV. What is left follows the op-amp's unity-gain frequency of 65 to 90 MHz after extraction (``doc/opamp.rst``), against the 174.5 MHz at which the limits were derived and the 227.5 MHz that the in-band rule asks at the chosen passives. The limits stay as derived, and the op-amp must meet them. ``studies/integrator_step_loss``, which divided the earlier op-amp's miss among its parts, refuses this op-amp: its fit of two poles and a zero misses the open loop by 6.36 dB and 37.9 degrees within five times the unity-gain frequency, so its division of the miss is not redone here (``loopsizer:study:integrator_step_loss``).

Running it
----------

From the project root::

    python3 benches/integrator_step_pattern.py   # after a change of the loop
    python3 studies/integrator_step/run.py       # after a change of requirements.json
    signoff run signoff/integrator_step.toml

The limits file must follow ``results.txt``, and ``tests/test_integrator_step.py`` fails when they part or when the pattern file no longer matches the model.
