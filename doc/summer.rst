Summer op-amp
=============

The summer adds the feed-forward paths and the kb DAC ahead of the comparator. Its op-amp is the two-stage Miller amplifier of the integrators (see "Integrator op-amp") with its own sizes and one addition, a start-up pair XMS1 and XMS2. The template ``summer.spice.j2`` includes the shared body ``two_stage.j2`` and adds the pair. The sizes live in ``sizing/sky130/summer.toml``, which the op-amp sizer writes, and the netlist and Magic parameters are rendered from it as for the integrator op-amp.

The summer is an inverting stage with raised virtual grounds, and the passives step chooses its network for a noise gain near 2. The benches take every element from the passives include ``netlist/sky130/passives.spice``, so the table names the include's parameters:

=================  ==========================  =============================================================
Element            Parameter                   Connection
=================  ==========================  =============================================================
input (a0)         ``ra0_arm``, ``ra0_shunt``  T-network from the input to each virtual ground, the shunt
                                               joining the halves' middle nodes
a1 path            ``ra1``                     each virtual ground to the first integrator's output
a2 path            ``ra2``                     each virtual ground to the second integrator's output
kb DAC             ``rkb_arm``, ``rkb_shunt``  T-network from the kb DAC legs to each virtual ground
feedback resistor  ``rsf``                     each virtual ground to the opposite output
pull-up            ``rspu``                    each virtual ground to vdd
load               ``wires``                   each output, comparator input and wiring
virtual ground     ``cvgs``                    the virtual ground's capacitance, in the opamp_ac bench's replica
=================  ==========================  =============================================================

``ra0`` and ``rkb`` are the two T-networks' transfer resistances, which set the coefficients. A T-network passes the common mode through its two arms alone. The pull-up was chosen so that the virtual grounds sit at Vx = ``vx_fraction*vdd``, as in the integrators, with every plain path's far end and the output at vdd/2 and each T-network as ``2*arm`` to vdd/2.

Ports
-----

===========  =========  ==========================================================
Port         Direction  Description
===========  =========  ==========================================================
inp, inn     in         inputs, at the raised virtual ground Vx
outp, outn   out        outputs, common mode held at ``vcm``
vcm          in         output common-mode reference, vdd/2
ibias        in         bias current into the diode XMB, 5 uA nominal
vdd, vss     supply     1.8 V and ground
===========  =========  ==========================================================

Why the summer needs a start-up circuit
---------------------------------------

The pull-up holds Vx at a fraction f = ``vx_fraction`` of vdd against the common-mode conductance of the other paths, which end at vdd/2 in operation. When the supply comes up with every input and output at 0 V, the same divider gives Vx = (2f - 1) vdd, which is vdd/5 at f = 0.6, 0.32 V at 1.62 V and far below the 0.71 V threshold of the input pair at ss_cold. The pair is off, the tail sits at vss, and the CMFB sense pair sees 0 V at its gate and turns the first-stage loads off. Nothing but leakage pulls the first-stage outputs (d1, d2) down, so the PMOS drivers stay off and the outputs stay at 0 V. This state is stable. A larger pull-up does not help, because the Vx window at ss_cold leaves no pull-up fraction that both runs the pair in operation and turns it on at power-up (design review of the plan, R19).

We reproduced the stuck state with the power-up bench below on a copy of the schematic without the start-up pair. Released from outputs at 0 V and first-stage outputs near vdd, with the inputs at 0 V, the outputs were still within 20 mV of 0 V after 10 us at ss_cold and at tt (Vx 0.33 V and 0.37 V), so the bench reported an output common-mode error of 796 mV and 881 mV. At ff_hot leakage recovered the summer in 0.51 us.

How the start-up pair works
---------------------------

=======  =====================  ================================
Device   Nodes (d g s b)        Size
=======  =====================  ================================
XMS1     d1 ibias tail vss      nfet_01v8, W 0.42 um, L 4 um
XMS2     d2 ibias tail vss      nfet_01v8, W 0.42 um, L 4 um
=======  =====================  ================================

Each device has the bias diode's gate voltage on its gate and the input pair's tail as its source. In the stuck state the tail sits at vss, so each device mirrors a small current from the bias diode (its W/L is about 1/40 of the diode's, about 0.13 uA at 5 uA). That current discharges d1 and d2 through the Miller capacitors, the drivers turn on, and the outputs and Vx rise until the input pair takes over. No leakage is involved.

In operation the tail sits one pair Vgs below Vx, a few hundred millivolts above vss. That voltage comes off the start-up devices' gate-source voltage and adds body effect, so they sit deep in weak inversion, where their current falls by a decade for every 80 to 120 mV. The current they do carry leaves the tail sink's fixed current, so we hold it under 1 % of the input device's current on the same side. At that level the pair's gm moves by under 1 % and the offset from a difference between XMS1 and XMS2 stays far below the comparator's.

When the summer's inputs are held at 0 V, Vx stays below the pair's threshold at ss_cold even with the outputs at vcm (0.61 V at ss_cold). The start-up pair then carries the first stage's current, and the outputs settle up to about 0.12 V below vcm. That is a running summer, and it moves to its operating point as soon as the integrators' outputs come up.

Results
-------

The power-up bench ``benches/summer_startup.sp`` runs three cases on the summer with its network from the passives include: a supply ramp from 0 V in 1 us with every input path held at 0 V (case 0), the same with the input paths at vdd/2 (case 1), and a release from the stuck state with the supply up and the input paths at 0 V (case 2). The bias current ramps with the supply. It prints, for each case, ``startup_us`` (the time after which the output common mode and Vx stay within 10 mV of their final values), ``vx_final_v`` and ``vocm_error_mv`` (the final output common mode against vdd/2). The limits in ``signoff/summer_startup.limits.toml`` are 5 us and 400 mV. The first keeps the summer inside the 256 periods (8 us) that every record discards, and the second separates a running summer from a stuck one, whose error is vdd/2.

The figures below are for the sizer's present summer (input pair 5/0.38 um, Miller capacitors 7.66 um square, start-up pair 0.42/4 um), measured before the benches took the passives include, with a 50 kOhm input resistor, a 50 kOhm feedback resistor, a 100 kOhm pull-up and a 0.05 pF load. They have not been rerun since. Power-up on the extracted summer, from ``signoff run signoff/summer_startup.toml`` (SIGNOFF PASS):

=======  ==================  ====================
Corner   startup_us          vocm_error_mv
=======  ==================  ====================
tt       0.98, 1.28          25.5, 4.4, 25.5
ss_cold  1.05, 0.98, 1.85    119.9, 9.8, 119.9
ff_hot   0.98, 0.99, 0.44    5.4, 4.3, 5.4
=======  ==================  ====================

Each cell lists the cases in the order that signoff's values.csv gives them (cases 0, 1 and 2). At tt two cases gave the same start-up time, and values.csv lists it once.

The power-up cases settle at the end of the 1 us supply ramp. Only the release from the stuck state (case 2) shows the start-up pair at work, and it takes longest at ss_cold, where the pair's current is lowest.

Start-up current in operation, from ``tests/test_summer.py`` (an ``.op`` of the schematic with the summer's input at an extreme of either integrator's swing at -3 dBFS from the requirements, both differential signs and both common modes), with the same earlier network. The test now drives each integrator's own path (``ra1`` or ``ra2``) with that integrator's extremes and holds the other paths at vdd/2. The worst point was always both inputs at the lowest swing, which gives the lowest tail voltage:

=======  ===========  ===============  ==================  ==============
Corner   Worst share  Start-up device  Input device, same  Tail voltage
                                       side
=======  ===========  ===============  ==================  ==============
tt       0.0032 %     0.15 nA          4.69 uA             0.27 to 0.45 V
ss_cold  0.067 %      2.93 nA          4.39 uA             0.14 to 0.30 V
ff_hot   0.0006 %     0.029 nA         4.87 uA             0.41 to 0.61 V
=======  ===========  ===============  ==================  ==============

With differential inputs only, the worst share is 0.0034 % (ss_cold).

The recovery time scales with the Miller capacitance over the start-up current. With the integrator op-amp's sizes and 0.62 pF Miller capacitors, the release from the stuck state took 6.1 us at ss_cold on the schematic with the start-up pair at L = 4 um, and 3.8 us on the extracted view at L = 2 um. A sizing with larger Miller capacitors therefore needs a shorter start-up pair.

Running the checks
------------------

::

    make design
    signoff run signoff/summer_startup.toml
    PYTHONPATH=src python3 -m pytest -q -p no:cacheprovider tests/test_summer.py

``tests/test_summer.py`` runs the operating-point check at every corner and one power-up run at ss_cold on the schematic. The opamp_ac bench prints the summer's gain, unity-gain frequency and phase margin after those of both integrators' op-amps. There the feedback resistor ends in a replica of the virtual ground (``cvgs`` to ground and the other paths' resistance to Vx), which is what the summer's input presents to it.
