Passives and the noise budget
=============================

The passives set the loop's thermal noise, most of the modulator's area and every op-amp's load, so ``loopsizer.passives`` chooses them together with the op-amps. Three resistances are free: R1, the first integrator's input resistor, R2, the second integrator's input resistor, and Rs, the summer's input resistance (the four summing paths in parallel). The resonator's T-network shunt is a fourth. Everything else follows from them and the loop's coefficients, and every value is drawn as the kit's device, res_high_po strips and cap_mim_m3_1 arrays on SKY130, rhigh strips and cap_cmim arrays on SG13G2. scipy minimises the drawn area of the passives under the constraints below, and the design command alternates that choice with the op-amp sizer until no resistor moves by more than 2 %.

The circuit
-----------

One half of each stage, the other half its mirror:

=====================  ===========================================================================================
Element                Value
=====================  ===========================================================================================
R1, main DAC resistor  R1 each, the DAC resistor at the kit's narrowest width
C1                     T / (k1 R1)
first pull-up          holds the virtual ground at 0.6 vdd against R1, the DAC resistor and the T-network's arms
resonator T-network    two arms and a shunt that joins the halves' middle nodes, 2 Rt + 2 Rt^2 / Rsh = k1 R1 / g
R2                     free
C2                     T / (k2 R2)
second pull-up         4 R2, for 0.6 vdd against R2
summer paths           Rs (a0 + a1 + a2 + kb) / a for each coefficient a
summer T-networks      a path over three times the a2 path becomes a T of arms like the a2 path and a shunt
summer feedback        sets the noise gain to 2 with the pull-up in
summer pull-up         holds 0.6 vdd against the paths' common-mode conductances and the feedback resistor
=====================  ===========================================================================================

A T-network carries its differential mode with the resistance of its whole, but its common mode only through its two arms, because the shunt joins the two halves. The pull-ups are computed with those common-mode conductances, and the behavioural model carries the T-network the same way.

The DAC resistor equals R1 in value but is drawn at the narrowest width. Its two levels need no linearity, and the capacitance of its strips delays the DAC edge.

Constraints
-----------

=========================  ==============================================================================================
Constraint                 Limit
=========================  ==============================================================================================
noise                      every resistor's 4kTR and each op-amp's input noise, white and flicker, referred to the input
                           through its own transfer and summed over bins 3 to 32, at least 78 dB below the -3 dBFS signal
                           at the hottest corner (``loopsizer.noise``)
linearity                  HD3 of R1 on the kit's discrete models at most -80 dBc at -40 C and 125 C, with the estimate's
                           0.2 dB margin (``loopsizer.linearity``)
feedback factor            C / (C + Cvg) at least 0.9 for both integrators, Cvg being the op-amp's input device, half the
                           capacitance of every strip that ends on the virtual ground and 15 fF of wiring
DAC sink                   vdd / R1 plus the load's current within the first op-amp's sink over 1.2, at every corner
edge delay                 R C / 6 of the main and kb DAC paths' strips at most 0.5 ns
summer delay               R C / 6 of the summer's inputs from the integrators at most 0.5 ns
load current               each op-amp's resistive load takes at most 20 uA a side from the low end of its swing
op-amp gain                each sized op-amp's gain with its load at least 50 dB at every corner
device rules               the kit's least width and length and the MIM side limits (``loopsizer.devices``)
=========================  ==============================================================================================

The strips' capacitance to the substrate comes from the kit's Magic extraction rules (``defaultareacap`` and ``defaultperimeter`` of poly). Magic leaves resistor bodies out of its extraction, so sign-off does not see it, and we count it here. A strip whose far end sits at AC ground puts about a third of its capacitance on the other end for a slow signal, and we count half. For a step at one end, the current out of the far end is delayed by R C / 6, which ``tests/test_passives.py`` holds against a 40-section RC ladder in ngspice within 3 %.

The delay constraints are the reason for the summer's T-networks. The kb path is Rs (a0 + a1 + a2 + kb) / kb, about 28 times Rs for the picked loop, and as one strip of res_high_po its delay would run to tens of nanoseconds at any Rs that the summer op-amp can drive. As a T of short arms it stays under the 0.5 ns allotment, which we keep a quarter of the loop-timing test's ±2 ns.

The optimiser
-------------

For each R1 width the optimiser runs scipy's COBYLA from the three best feasible points and the least infeasible point of a three-point log grid over the four free values, and from the previous round's answer. COBYLA needs no gradient, which matters here, because the drawn area moves in steps of the layout grid and of whole capacitor units. Every width is then solved once more from the answers of all the widths, because a narrow feasible stretch that the coarse grid misses at one width is often found at another, and the least area over the widths wins. ``tests/test_passives.py`` holds the answer to an active constraint and to a grid of the same model 15 % either side in every variable, within 2 %.

Iteration with the op-amp sizer
-------------------------------

The first round gives the op-amps 70 % of the noise power, the share that ``studies/noise_share`` found least in area, and assumes 40 fF of input capacitance. The sizer then sizes the three op-amps for the loads that result. Each integrator's output drives its capacitor into its virtual ground, so its load is that capacitor in series with the virtual ground's own capacitance, while the capacitor shunts the op-amp's input network. The sizer keeps each op-amp's noise at the input within its part of the share, 90 % of it for the first integrator, 6 % for the second and 4 % for the summer, through the transfers of the first round's network, which it keeps for every later round. Later rounds judge the passives with the sized op-amps' own figures.

The sizer's pick is discrete, and a small change of the loads can flip it between two op-amps whose input capacitance moves R1 back and forth. Each round therefore judges the passives with the most demanding figures of every op-amp sized so far (the largest noise and input capacitance, the smallest sink and gain), which can only grow, so the passives hold with any of those op-amps and the rounds settle. The flow stops with a message that gives every round's largest move after 10 rounds without agreement, and nothing is written.
