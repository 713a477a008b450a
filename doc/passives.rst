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

The first round gives the op-amps 70 % of the noise power, the share that ``studies/noise_share`` found least in area at revision 7223368. Run again at revision 2fd86b8, with the sense capacitors, the study found the 50 % and 85 % shares 3.3 % and 4.5 % smaller in total area than 70 % (26 422 and 26 093 against 27 313 um^2, the 85 % point with no noise margin left), differences of the size of the sizer's discrete picks; the share has not been changed (``loopsizer:study:noise_share``). The first round also assumes 40 fF of input capacitance. The sizer then sizes the three op-amps for the loads that result. Each integrator's output drives its capacitor into its virtual ground, so its load is that capacitor in series with the virtual ground's own capacitance, while the capacitor shunts the op-amp's input network. The sizer keeps each op-amp's noise at the input within its part of the share, 90 % of it for the first integrator, 6 % for the second and 4 % for the summer, through the transfers of the first round's network, which it keeps for every later round. Later rounds judge the passives with the sized op-amps' own figures.

The sizer's pick is discrete, and a small change of the loads can flip it between two op-amps whose input capacitance moves R1 back and forth. Each round therefore judges the passives with the most demanding figures of every op-amp sized so far (the largest noise and input capacitance, the smallest sink and gain), which can only grow, so the passives hold with any of those op-amps and the rounds settle. The flow stops with a message that gives every round's largest move after 10 rounds without agreement, and nothing is written.

Chosen values
-------------

``make sizing``, run on the revision that added the sense capacitors to the op-amps, wrote ``sizing/sky130/passives.toml`` and ``sizing/sg13g2/passives.toml``. SKY130 agreed within 2 % in three rounds (moves of 35.3 % and under 0.05 %), SG13G2 in six (moves of 95.8, 58.7, 44.8, 53.3 and 0.0 %). Values of one half:

===================  ==================================  ==================================
Element              SKY130                              SG13G2
===================  ==================================  ==================================
R1 = DAC resistor    104.6 kOhm                          45.7 kOhm
C1                   1.55 pF                             3.54 pF
first pull-up        178 kOhm                            85.1 kOhm
T arms, shunt        147 kOhm, 7.78 kOhm                 154 kOhm, 21.1 kOhm
R2                   168 kOhm                            79.0 kOhm
C2                   0.80 pF                             1.69 pF
second pull-up       673 kOhm                            316 kOhm
Rs (all four paths)  41.5 kOhm                           46.5 kOhm
summer feedback      22.7 kOhm                           25.4 kOhm
===================  ==================================  ==================================

The files give every value and shape. On SKY130, R1 is drawn as five 0.69 um strips of 43.3 um, which keeps HD3 at -108.5 dBc (the narrowest strips miss -80 dBc at this value), and the DAC resistor as three 0.35 um strips. C1 is 32 units of 4.77 um a half in a 10 by 10 array with 36 dummies, and C2 24 units of 3.92 um in 10 by 8. On SG13G2, R1 and the DAC resistor are one 0.5 um rhigh strip of 14.0 um each, C1 40 units of 7.63 um in 12 by 10 and C2 32 units of 5.89 um in 10 by 10. The active constraints are both feedback factors on both kits, so the op-amps' input devices set the capacitors, with the second op-amp's load current on SKY130 and its gain on SG13G2.

The tables below come from ``python3 -m loopsizer.passives report specs/ctdsm_<kit>.toml`` on the files of revision d94cbd9, which judges the passives again with the sized op-amps' own figures.

Noise
-----

In-band noise at the input at the hottest corner (125 C; SKY130 at 1.98 V, SG13G2 at 1.32 V), against the -3 dBFS signal:

====================================  ============  ============
Source                                SKY130, uV    SG13G2, uV
====================================  ============  ============
first integrator's op-amp             80.5          32.1
of which flicker                      75.8          17.1
R1                                    32.8          21.7
DAC resistor                          32.8          21.7
resonator arms                        27.0          11.1
first pull-up                         25.2          15.9
second integrator's op-amp            10.0          3.0
second integrator's resistors         7.2           4.9
resonator shunt                       4.3           2.7
summer's op-amp and resistors         5.9           1.2
total                                 101.0         48.9
signal                                991 mV        661 mV
margin (limit 78 dB)                  79.8 dB       82.6 dB
====================================  ============  ============

The second integrator's resistors are R2 and the second pull-up; the summer's row adds its op-amp and its six resistors in power. On SG13G2 the summer is not sized, so its op-amp adds nothing there. The first op-amp takes 64 % of the noise power on SKY130, almost all of it flicker noise. Its allowance is 90 % of the op-amps' 70 % share, and the sizer met it with a pair whose input capacitance, about 100 fF, is what holds C1 up through the feedback factor.

Area
----

=======================================  ============  ============
Block                                    SKY130, um2   SG13G2, um2
=======================================  ============  ============
resistors                                2 408         455
C1 array                                 3 752         9 813
C2 array                                 2 218         5 330
first integrator's op-amp                5 744         2 532
second integrator's op-amp               2 781         1 803
summer op-amp                            2 698         not sized
comparator, latch, clock phases, DAC     1 050         1 050
switches (estimate)
bias (estimate)                          1 200         1 200
whole, times 1.25 for placement          27 313        27 730
=======================================  ============  ============

The op-amps' areas on SKY130 are the layout's bounding boxes as ``loopsizer.area`` computes them, which ``tests/test_area.py`` holds to the drawn cells; those of SG13G2 are sums of device footprints, since no SG13G2 layout exists. The comparator, latch, clock phases, DAC switches and bias are our own estimates until those cells are drawn: a StrongARM latch with its SR latch of about 450 um2, a latch of 150 um2, the clock phases of 250 um2, four DAC switches of 50 um2 each and a beta-multiplier with its resistor of 1 200 um2. A factor of 1.25 stands for the placement and wiring between the blocks. The specification's row is 50 000 um2 on the laid-out modulator.

Supply current
--------------

================================  ==================  ==================
Block, uA                         SKY130 tt / ff_hot  SG13G2 tt / ff_hot
================================  ==================  ==================
first integrator's op-amp         205.0 / 208.4       219.6 / 224.2
second integrator's op-amp        106.1 / 107.4       119.6 / 122.2
summer op-amp                     85.6 / 86.7         not sized
pull-ups                          38.9 / 42.8         31.4 / 34.5
main and kb DAC legs              11.8 / 13.0         13.4 / 14.7
comparator and digital (budget)   40 / 40             40 / 40
bias (budget)                     40 / 40             40 / 40
total                             527.4 / 538.3       464.0 / 475.7
================================  ==================  ==================

The op-amps' currents are the sizer's at each corner, the resistors' the DC current from vdd at rest. The specification's row is 600 uA over the modulator's record.
