Integrator op-amp
=================

The op-amp of both integrators is a fully differential two-stage Miller amplifier. An NMOS pair (XM1, XM2) with its tail XM0 drives PMOS current-source loads (XM3, XM4). The second stage is a PMOS common source (XM5, XM6) with NMOS sinks (XM7, XM8). Each side is compensated by a MIM capacitor Cc in series with a res_high_po nulling resistor Rz. All currents are mirrored from one diode (XMB) fed at the ``ibias`` pin.

The common-mode feedback senses the outputs through two res_high_po strings (XRS1, XRS2) into the node ``sense``. An NMOS pair (XM9, XM10) compares ``sense`` with ``vcm`` and its diode load XM12 drives the gates of the first-stage loads. The CMFB therefore acts through the first stage, and Cc compensates the common-mode loop in the same way as the differential one. A second-stage CMFB at the sinks was not chosen because it would leave the first-stage common mode undefined.

The sizes live in ``sizing/sky130/opamp.toml``. The netlist ``netlist/sky130/opamp.spice`` and the Magic parameters are both rendered from that file.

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

Why the inputs sit above mid-supply
-----------------------------------

With the DAC switching between the rails and the input at vdd/2, the virtual grounds would sit near vdd/2. At ss and -40 C the nfet_01v8 threshold is about 0.71 V and the pfet_01v8 threshold about 1.10 V, so neither input pair fits around 0.81 V at 1.62 V. We use an NMOS pair and raise Vx with a pull-up resistor from each virtual ground to vdd. With the provisional 50 kOhm input and DAC resistors and 100 kOhm pull-ups, Vx = 0.6 vdd (1.08 V at tt, 0.972 V at ss_cold, 1.188 V at ff_hot). The first-stage outputs then sit one PMOS Vsg below vdd, which keeps the pair out of triode.

The CMFB pair runs at ``vcm`` itself. At ss_cold it is in weak inversion with 0.12 V left across its tail, which puts the tail near triode there. A lower tail current only moves the balance point of the pair by a few millivolts.

Sizing
------

Branch currents follow from the mirror ratios of the 5 uA bias. They add up to 90 uA with the CMFB and the bias diode, which is exactly the share that the current budget gives each integrator op-amp. The next integrator's input resistors feed 7.2 uA of the sinks' current, so the op-amp draws 83 uA from vdd at tt (opamp_idd_ua of the opamp_ac bench).

==========  ==========  ============  ======  =========  =====  =========================================
Group       Devices     Type          W (um)  L (um)     m      Current and role
==========  ==========  ============  ======  =========  =====  =========================================
bias        XMB         nfet_01v8     2       1          2      5 uA, mirror reference
tail        XM0         nfet_01v8     2       1          8      20 uA
pair        XM1, XM2    nfet_01v8     4       0.5        4      10 uA each, gm/ID = 20.7 (weak inversion)
load        XM3, XM4    pfet_01v8     2       1          4      10 uA each, gm/ID = 9.8
driver      XM5, XM6    pfet_01v8     2.8     0.35       12     26.4 uA each, gm/ID = 14.5
sink        XM7, XM8    nfet_01v8     2       1          12     30 uA each
cm_pair     XM9, XM10   nfet_01v8     4       0.5        2      2.5 uA each
cm_tail     XM11        nfet_01v8     2       1          2      5 uA
cm_load     XM12, 13    pfet_01v8     2       1          1      2.5 uA each, a quarter of the load's width
zero        XRZ1, 2     res_high_po   0.69    14.5       1      7.4 kOhm
sense       XRS1, 2     res_high_po   0.35    5 x 30     --     145 kOhm per side
miller      XCC1, 2     cap_mim_m3_1  17.5    17.5       --     0.62 pF
==========  ==========  ============  ======  =========  =====  =========================================

The input pair runs in weak inversion for the most gm per current. Its length of 0.5 um keeps the first pole's parasitics small. The drivers are short (0.35 um) because their gates load the first-stage outputs, where the pole that sets the phase margin at the cold crossings sits (see below). The loads and mirrors use 1 um for output resistance and matching. The CMFB diode has a quarter of the load's width and carries a quarter of its current, so the loads carry exactly half the tail current when ``sense`` equals ``vcm``.

The next integrator's input resistor sources (Vx - vcm)/50 kOhm = 3.6 uA into each output at tt, so the driver carries 30 - 3.6 = 26.4 uA.

Hand calculation
----------------

The small-signal figures are the kit's values at each device's bias (``sizing/sky130/opamp_design.toml``), taken from a ``.op`` of the schematic at tt. The gm/ID tables that will replace them come with the sizer. Capacitances are the kit's 2 fF/um² for MIM, and res_high_po is 325 Ohm/sq plus its head resistance.

Gain. The first stage gives gm1/(gds1 + gds3) with gds/ID = 0.197 /V for the pair and 0.027 /V for the load, so A1 = 39.3 dB. Each output sees the next integrator's 50 kOhm, the 145 kOhm sense string and the drains of XM5 and XM7 (gds/ID = 0.185 and 0.097 /V). With gm5 = 383 uS that gives A2 = 20.9 dB. The loaded DC gain is 60.2 dB.

Unity-gain frequency. gm1/(2 pi Cc) = 207 uS/(2 pi 0.623 pF) = 52.9 MHz. The load of 0.5 pF integrating capacitor, 0.2 pF wiring and 0.05 pF of junctions, with C1 = 0.07 pF at the first-stage output, puts the second pole at gm5/(2 pi (CL + C1)) = 74 MHz. Rz = 7.4 kOhm is larger than 1/gm5 = 2.6 kOhm, so the zero sits in the left half plane at 1/(2 pi Cc (Rz - 1/gm5)) = 53 MHz. It lifts the magnitude near crossover, and the third pole 1/(2 pi Rz C1) = 305 MHz lowers it. The magnitude crosses unity at 61.2 MHz.

Phase margin. The same poles and zero give 88 degrees. The schematic shows 77 degrees at tt, because of parasitic poles that the hand calculation leaves out, chiefly the gate-drain capacitance of the drivers and the drains on the first-stage output. We keep Rz well above 1/gm5 across corners so the zero stays in the left half plane.

=============  ==============  ================  =========
Figure         Hand, tt        ngspice .ac, tt   Limit
=============  ==============  ================  =========
gain           60.2 dB         60.5 dB           >= 50 dB
UGF            61.2 MHz        54.8 MHz          >= 32 MHz
phase margin   88 deg          77 deg            >= 50 deg
=============  ==============  ================  =========

The ngspice column is ``benches/opamp_ac.sp`` on the schematic at tt, run by ``signoff sim signoff/ctdsm_sky130.toml opamp_ac --schematic``. ``tests/test_opamp_sim.py`` holds the hand gain (in V/V) and UGF to that run within 20 %. The schematic gives 60.0 dB, 66.8 MHz and 76 degrees at ss_cold, and 58.9 dB, 42.3 MHz and 78 degrees at ff_hot, from the same command. UGF is lowest at ff_hot because gm/ID of the weakly inverted pair falls with temperature while the bench holds ibias constant.

After extraction
----------------

``signoff run signoff/ctdsm_sky130.toml`` simulates the opamp_ac bench on the RC extraction of the layout (360.4 fF of wiring) at every corner and over 40 mismatch samples at tt. The run recorded in ``runs/ctdsm_sky130_signoff.md`` gave:

=====================  =============  ================  =========
Row                    Worst          Where             Limit
=====================  =============  ================  =========
loaded gain            58.88 dB       ff_hot            >= 50 dB
gain over mismatch     60.09 dB       tt, 40 samples    >= 50 dB
UGF                    39.1 MHz       ff_hot            >= 32 MHz
phase margin           65.4 deg       ss_cold           >= 50 deg
=====================  =============  ================  =========

The wiring costs about 11 degrees of phase margin at ss_cold and 3 MHz of UGF at ff_hot against the schematic. The layout is 29.0 um by 91.0 um (2635 um²).

Crossings of the ranges
-----------------------

The three locked corners move process, supply, temperature and passives together. The specification's ranges allow every crossing of them (ss, tt and ff, 1.62, 1.8 and 1.98 V, -40, 27 and 125 C, low, typical and high passives), and ``make crossings`` runs the opamp_ac bench on the RC extraction at all 81. The sweep recorded in ``runs/opamp_crossings.md`` gave:

=====================  =============  =========================================  =========
Row                    Worst          Crossing                                   Limit
=====================  =============  =========================================  =========
loaded gain            57.38 dB       ff, 1.62 V, 125 C, low passives            >= 50 dB
UGF                    35.98 MHz      ss, 1.62 V, 125 C, low passives            >= 32 MHz
phase margin           57.66 deg      ff, 1.98 V, -40 C, high passives           >= 50 deg
=====================  =============  =========================================  =========

The same sweep writes the limits of ``signoff/opamp_crossings.toml``, which holds tt, these three crossings and the row limits of the locked file. CI runs ``signoff run`` on it beside the main configuration.

The first sizes (drivers of 4/0.5 um, 11 sink fingers a side, a 16 um nulling resistor and 18 um Miller plates) missed at ff, 1.98 V, -40 C with high passives, where the extraction gave 42.8 degrees. At that crossing the weakly inverted pair has gm1 = 231 uS against 161 uS at ss, 1.62 V, 125 C, and the high passives add 14 % to the sheet resistance of Rz and 12 % to the MIM capacitance (Rz about 9.2 kOhm, Cc about 0.74 pF). With 1/gm5 = 2.2 kOhm the zero 1/(2 pi Cc (Rz - 1/gm5)) falls to about 31 MHz, below gm1/(2 pi Cc) = 50 MHz, so the magnitude stays flat above it and crosses unity only near 96 MHz. There the second pole and the pole of Rz with the first-stage output capacitance C1 have taken most of the phase. ``studies/opamp_crossing/results.txt`` shows it on the schematic at that crossing, and also gives the gm figures above:

===============================================  =========  ============
Case                                             UGF (MHz)  PM (deg)
===============================================  =========  ============
first sizes                                      95.7       50.8
first sizes, 12 um nulling resistor              65.1       72.0
first sizes, 20 um nulling resistor              114.7      30.3
first sizes, 50 fF more on each of d1 and d2     90.2       45.6
first sizes, drivers of 2.8/0.35 um              95.8       65.5
present sizes                                    91.2       70.1
===============================================  =========  ============

A shorter resistor alone would have cost the hot crossings their UGF, because there the zero is what carries the crossover above 32 MHz. We therefore cut C1 instead. The drivers keep their W/L at 0.35 um length, which halves their gate area (11.8 um² against 24 um² a side), the resistor is trimmed to 14.5 um and the Miller plates to 17.5 um to hold the UGF at 125 C, and each sink gets one more finger. That finger takes the last 5 uA of the op-amp's 90 uA and raises gm5. The layout's spine channel also puts a quiet spine between d1 and d2 and between outp and outn.

The wiring on d1 and d2 is now a larger part of C1 than the driver gates, so the extraction costs 12 degrees at that crossing (70.1 degrees on the schematic, 57.7 after extraction). Shorter first-stage output wiring is where the next margin would come from.

Input common-mode window
------------------------

The window is bounded below by the tail leaving saturation and above by the input pair entering triode against the first-stage outputs. ``benches/opamp_vx.sp`` sweeps the input common mode with the outputs held balanced, and we put each edge where the device keeps 50 mV over its Vdsat.

==========  ===========  ============  ========
Corner      Lower edge   Upper edge    Vx
==========  ===========  ============  ========
ss_cold     0.855 V      1.161 V       0.972 V
tt          0.810 V      1.455 V       1.080 V
==========  ===========  ============  ========

At ff_hot the pair stays saturated up to the top of the sweep (1.6 V). ``tests/test_opamp_sim.py`` checks that the Vx the opamp_ac bench sets at ss_cold lies inside the ss_cold window. Vx has 117 mV to the lower edge and 189 mV to the upper one there.

As a hand check at ss_cold, the pair's Vgs is 0.742 V at 10 uA and the tail's Vdsat is 0.085 V, so the lower edge is 0.742 + 0.085 + 0.05 = 0.877 V. The first-stage outputs sit at 0.494 V and the pair's Vdsat is 0.051 V, so the pair keeps its 50 mV margin up to Vx = 0.494 + 0.742 - 0.051 - 0.05 = 1.135 V. The sweep gives 0.855 V and 1.161 V, because Vgs falls with the source voltage at the lower edge and rises with it at the upper one.

Common-mode loop
----------------

The common-mode loop runs from the outputs through the sense strings, the CMFB pair and its diode to the first-stage loads, and back through the Miller-compensated second stage. Half of gm9 reaches the diode XM12, and the loads mirror it four times over, so each first-stage output sees 2 gm9 = 106 uS against Cc. The hand calculation puts the crossover at 2 gm9/(2 pi Cc) = 28 MHz.

``benches/opamp_cmloop.sp`` breaks the loop at the gate of XM9, which draws no current, and injects there with the op-amp closed in its integrator. ``tests/test_opamp_sim.py`` renames the subcircuit to ``opamp_broken`` for this and asks for more than 40 dB of loop gain and 60 degrees of phase margin at every corner. It also holds the crossover at tt to the hand value within 30 %.

=========  ==========  ==========  ============
Corner     Loop gain   Crossover   Phase margin
=========  ==========  ==========  ============
tt         74.3 dB     21.2 MHz    71.8 deg
ss_cold    77.2 dB     23.8 MHz    73.3 deg
ff_hot     69.0 dB     17.5 MHz    70.9 deg
=========  ==========  ==========  ============

The sense strings and the gate capacitance of the CMFB pair form a pole of their own, so the pair is kept small (4/0.5 um, two fingers, about 17 fF). With the first trial of four 4/1 um fingers that pole sat near 30 MHz. ``benches/opamp_cmstep.sp`` steps ``vcm`` by 50 mV, and the test requires the output common mode to settle within 10 mV of the new level with less than 15 % overshoot at every corner. The schematic overshoots by 7.0 % at tt, 6.8 % at ss_cold and 6.6 % at ff_hot. With the first trial it overshot by 28 %. The overshoot is larger than a second-order loop with 71 degrees of margin would give, and we have not traced where it comes from. The test bounds it directly.

Why not a folded cascode
------------------------

The thesis "On Analysis of Continuous-Time Sigma-Delta ADC with Practical Considerations" (chapter 4) gives up the folded cascode because the resistive input of the next integrator takes away its gain, and SKY130 shows the same. We sized a fully differential folded cascode with an NMOS pair from the gm/ID tables at tt, within the same 90 uA, and ran both op-amps in ``benches/opamp_ac.sp`` with and without the 50 kOhm load. On its own the folded cascode has 21.6 MOhm of output resistance and 79.5 dB of gain, but the 50 kOhm input resistor in parallel leaves 49.9 kOhm, so the gain falls to gm1 (442 uS) times 50 kOhm, which is 26.7 dB. The two-stage op-amp starts from only 66.6 kOhm and loses 8 dB, because its first stage gives about 39 dB ahead of the load and the drivers' 394 uS still give 21 dB into 29 kOhm. In this study the folded cascode's cascode gates come from ideal sources, and its CMFB is a 1 GOhm ideal resistive sense with an ideal amplifier (an ngspice E-source), which flatters only its unloaded gain. Its phase margin was not tuned. The numbers are from ``studies/folded_cascode/results.txt``, written by ``python3 studies/folded_cascode/run.py``.

================  ================  ==========  =========  ==============
Op-amp            Load              DC gain     UGF        Output res.
================  ================  ==========  =========  ==============
two-stage Miller  50 kOhm + 0.7 pF  60.5 dB     54.8 MHz   29.0 kOhm
two-stage Miller  0.7 pF only       68.5 dB     62.4 MHz   66.6 kOhm
folded cascode    50 kOhm + 0.7 pF  26.7 dB     65.6 MHz   49.9 kOhm
folded cascode    0.7 pF only       79.5 dB     66.2 MHz   21.6 MOhm
================  ================  ==========  =========  ==============

Testbench
---------

``benches/opamp_ac.sp`` loads each output with the first integrator's provisional passives as deck parameters: 50 kOhm to the next virtual ground, a 0.5 pF integrating capacitor and 0.2 pF of wiring. The inputs are biased through the input, DAC and pull-up resistors, so the op-amp sits at the Vx it will see in the loop. A differential-only DC feedback (a VCVS on the output difference into a 1e12 F low-pass and back into the inputs as a current) keeps the outputs balanced at DC and leaves the common mode to the resistors. The integrating capacitor is tied to ground, which is what it looks like from the output with the loop open. The bench prints gain_db, ugf_mhz and pm_deg, and also vx_v, vocm_v and opamp_idd_ua (the op-amp's own supply current with ibias) for reference.
