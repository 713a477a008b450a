Integrator op-amp
=================

The op-amp of both integrators is a fully differential two-stage Miller amplifier. An NMOS pair (XM1, XM2) with its tail XM0 drives PMOS current-source loads (XM3, XM4). The second stage is a PMOS common source (XM5, XM6) with NMOS sinks (XM7, XM8). Each side is compensated by a MIM capacitor Cc in series with a res_high_po nulling resistor Rz. All currents are mirrored from one diode (XMB) fed at the ``ibias`` pin.

The common-mode feedback senses the outputs through two res_high_po strings (XRS1, XRS2) into the node ``sense``. An NMOS pair (XM9, XM10) compares ``sense`` with ``vcm`` and its diode load XM12 drives the gates of the first-stage loads. The CMFB therefore acts through the first stage, and Cc compensates the common-mode loop in the same way as the differential one. A second-stage CMFB at the sinks was not chosen because it would leave the first-stage common mode undefined.

The sizes live in ``sizing/sky130/opamp.toml``, which the op-amp sizer writes. The netlist ``netlist/sky130/opamp.spice`` and the Magic parameters are both rendered from that file.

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

Sizing from the gm/ID tables
----------------------------

``loopsizer.sizer`` writes ``sizing/sky130/opamp.toml`` and ``summer.toml`` from the requirements of the behavioural study (``build/ctdsm_sky130/requirements.json``) and the gm/ID tables (``build/gmid``). ``make sizing`` reruns it into ``sizing/``, and ``loopsizer design`` writes the same files into ``build/ctdsm_sky130/sizing/``, where the sign-off run compares them with the committed ones. The design files beside them (``opamp_design.toml``, ``summer_design.toml``) hold the design point at tt that the hand calculation below reads, the search's choices and the predicted figures at every corner.

The search tries every combination of gm/ID and L for the pair (gm/ID 12 to 20, L 0.38, 0.61 or 0.98 um), the loads (8 or 10, 0.98 or 1.57 um), the drivers (10 to 14, 0.38 or 0.61 um), the mirrors (0.98 or 1.57 um) and the tail (4 to 24 fingers of 2.5 uA in steps of 4). The 0.3 um floor on L is that of the layout's transistor rows. Each width follows from the current density that the typical table gives at the chosen gm/ID, rounded to fingers. The input pair always has 5 um fingers, the width of the tables, because the kit's models are binned by width and a 2 um finger showed a third more gds than the table. At every corner the sizer then looks up gm/ID, gds/ID, Cgg, Cgd and Cdb at the same densities, solves the bias (Vx from the input network, the tail node, the first-stage outputs one driver Vsg below vdd, the mirrors' output currents at their own drain voltages) and predicts the loaded gain, the unity-gain frequency and the phase margin from a three-node small-signal model (first-stage output, the node between Rz and Cc, output), with the input network's pole on the pair's gate. A candidate must meet, at every corner:

=========================  ===============================================================================
Target                     Value
=========================  ===============================================================================
DC gain                    the specification's 50 dB plus 3 dB, falling back to 50 dB and then to the
                           loop's need from the requirements when no candidate reaches it
unity-gain frequency       the requirement times 1.1, lowered in steps of 5 % down to 1.1 times the 32 MHz row
phase margin               66 degrees, and 64 degrees at each table's process at 1.62, 1.8 and 1.98 V with
                           low, typical and high passives (res_high_po -15/+14 %, MIM -11/+12 %)
headroom                   tail, pair, load and driver each keep 2/(gm/ID) plus 50 mV at its bias
noise                      2 gamma (1 + gm3/gm1)/gm1 at most 10 kOhm, the hand-sized op-amp's figure
current                    140 uA for the integrator op-amp, 150 uA for the summer
sink                       1.2 times the worst peak sink current at -3 dBFS and at least the overload peak
source                     1.2 times the worst peak source current, the drivers' current with their gates at
                           vss and their drains at vdd/2 less the sinks', checked on the winner
=========================  ===============================================================================

Cc follows from gm1 and the unity-gain goal at the slowest corner, and Rz puts the zero on the second pole at tt. Among the candidates that pass, the least area wins (gate areas with their spacing, both Miller plates and the resistor strips). The search's figures use the planned densities and a 50 mV bias grid to keep the table lookups few, so the winner is the smallest candidate whose exact figures still meet every target. The model carries the wiring capacitance that extraction put on the first layout (44 fF on d1, 24 fF between Rz and Cc, 67 fF on each output). Even so it gave 68 degrees where the extracted layout gave 57 to 60 at the locked corners, and 60 and 59 degrees where the extraction gave 50 and 45 at ss, 1.98 V, -40 C with low passives, so the phase-margin targets sit 14 to 16 degrees above the row. The crossings of the model use each table at its own temperature (tt at 27 C, ss at -40 C, ff at 125 C), because the tables hold no other.

Why the output stage is class A with more sink current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At each DAC edge the current into a virtual ground steps by vdd/Rdac, and the first op-amp must sink up to 42.8 uA at -3 dBFS (ff_hot) and 46.3 uA at overload, which the behavioural study reports. A class-A sink must carry that peak all the time, so each sink gets 21 fingers (52.5 uA, 1.2 times the peak). A class-AB stage through a capacitive level shift would need a coupling capacitor and a resistor of several hundred kOhm a side, comparable in area to the Miller plates, and its quiescent sink current would follow the coupling network rather than a mirror. The extra 2 x 22.5 uA over the hand-sized op-amp fits the modulator's supply row: two integrator op-amps at 140 uA and the summer at 80 uA leave 240 uA of the 600 uA for the comparator, the bias and the resistors, against the 140 uA that the plan gives them. The second integrator's op-amp needs only 6 uA of sink and is the same cell for now.

The sized op-amps
~~~~~~~~~~~~~~~~~

==========  ==========  ============  ======  ======  =====  ==============================================
Group       Devices     Type          W (um)  L (um)  m      Integrator op-amp
==========  ==========  ============  ======  ======  =====  ==============================================
bias        XMB         nfet_01v8     2       0.98    2      5 uA, mirror reference
tail        XM0         nfet_01v8     2       0.98    8      20 uA
pair        XM1, XM2    nfet_01v8     5       0.38    2      10 uA each, gm/ID = 20.0
load        XM3, XM4    pfet_01v8     2.5     0.98    2      10 uA each
driver      XM5, XM6    pfet_01v8     5       0.38    6      48.9 uA each at tt, gm/ID = 12.1
sink        XM7, XM8    nfet_01v8     2       0.98    21     52.5 uA each
cm_pair     XM9, XM10   nfet_01v8     3.5     0.61    2      5 uA each
cm_tail     XM11        nfet_01v8     2       0.98    4      10 uA
cm_load     XM12, 13    pfet_01v8     2.5     0.98    1      5 uA each, half of the load
zero        XRZ1, 2     res_high_po   0.69    8.83    1      4.8 kOhm
sense       XRS1, 2     res_high_po   0.35    5 x 30  --     145 kOhm per side
miller      XCC1, 2     cap_mim_m3_1  15.52   15.52   --     0.491 pF
==========  ==========  ============  ======  ======  =====  ==============================================

The summer op-amp has 10 uA in its tail (a 5/0.38 um pair at gm/ID 20), one 2/0.98 um load a side, drivers of five 5/0.38 um fingers, 11 sink fingers (27.5 uA, 1.2 times the current of its 50 kOhm feedback resistor with the output at a rail), Rz = 8.3 kOhm, Cc = 0.122 pF and the start-up pair of the document "Summer op-amp". It draws 80 uA.

The CMFB diodes carry 5 uA each, twice the hand-sized op-amp's, and the loads are whole multiples of them in the same finger width, because a 1.2 um CMFB finger against 3 um load fingers set the output common mode 45 mV high. With 2.5 uA diodes the pole of the diode with the load gates sat at about 70 MHz and took the common-mode loop's phase margin down to 54 degrees. The CMFB pair runs at gm/ID 20. At 18 it left 16 mV of output common-mode error at ss_cold, at 22 the common-mode step overshot by 27 %.

Predicted and simulated figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The prediction includes the estimated wiring, the schematic does not. ``tests/test_sizer_sim.py`` holds gain (as a ratio) and UGF to the schematic's ``.ac`` within 20 % at every corner for both op-amps, and the tail and sink currents at tt to the sizer's within 10 %. The schematic column is the opamp_ac bench run through ngspice on the rendered netlists at each corner, the extracted one the sign-off run below.

============  ========  ============================  ============================  ============================
Op-amp        Corner    Predicted                     Schematic                     Extracted
============  ========  ============================  ============================  ============================
integrator    tt        59.4 dB, 58.7 MHz, 76.7 deg   59.4 dB, 60.3 MHz, 78.7 deg   59.3 dB, 56.1 MHz, 68.7 deg
integrator    ss_cold   57.3 dB, 69.0 MHz, 78.7 deg   57.4 dB, 67.8 MHz, 80.0 deg   57.2 dB, 63.2 MHz, 69.4 deg
integrator    ff_hot    58.9 dB, 47.5 MHz, 74.2 deg   59.1 dB, 49.9 MHz, 78.4 deg   59.1 dB, 46.5 MHz, 69.4 deg
summer        tt        56.3 dB, 110 MHz, 73.0 deg    56.4 dB, 120 MHz, 85.4 deg    56.3 dB, 104 MHz, 61.5 deg
summer        ss_cold   55.3 dB, 133 MHz, 73.8 deg    55.4 dB, 137 MHz, 86.6 deg    55.3 dB, 120 MHz, 61.5 deg
summer        ff_hot    55.3 dB, 87 MHz, 71.9 deg     55.6 dB, 98 MHz, 85.0 deg     55.6 dB, 85 MHz, 63.3 deg
============  ========  ============================  ============================  ============================

The integrator op-amp reaches 46 to 63 MHz after extraction, short of the 174.5 MHz that the behavioural study asks with both integrators' GBW finite together. The budget of 140 uA and the phase margin at the crossings bound it, and the gap stays listed in ``signoff/pending``.

Hand calculation
----------------

``loopsizer.opamp.hand`` repeats the calculation in closed form from the design point at tt that the sizer writes (gm/ID and gds/ID of each device, the load and the kit's passives), and ``tests/test_opamp_sim.py`` holds its gain and UGF to the schematic's ``.ac`` within 20 % for both op-amps. For the integrator op-amp, gm1 = 19.96 x 10 uA = 200 uS and the pair and load give gds/ID of 0.299 and 0.024 /V, so A1 = 19.96/0.323 = 61.8 (35.8 dB). Each output sees the next integrator's 50 kOhm, the 145 kOhm sense string and the drains of the driver (gds/ID = 0.168 /V at 48.9 uA) and the sink (0.0905 /V at 52.5 uA), 25.8 kOhm in all. With gm5 = 12.07 x 48.9 uA = 590 uS that gives A2 = 23.6 dB, and the loaded gain is 59.4 dB. gm1/(2 pi Cc) = 200 uS/(2 pi 0.491 pF) = 65 MHz.

After extraction
----------------

``signoff run signoff/ctdsm_sky130.toml`` simulates the opamp_ac bench on the RC extraction of both layouts at every corner and over 40 mismatch samples at tt. The run made for this document gave:

=====================  =============  ======================  =========
Row                    Worst          Where                   Limit
=====================  =============  ======================  =========
loaded gain            55.34 dB       summer, ss_cold         >= 50 dB
gain over mismatch     56.08 dB       tt, sample 25           >= 50 dB
UGF                    46.5 MHz       integrator, ff_hot      >= 32 MHz
phase margin           61.5 deg       summer, tt              >= 50 deg
=====================  =============  ======================  =========

The layouts are 3545 um² (integrator op-amp) and 2637 um² (summer), as signoff measures their bounding boxes. The same run passed DRC, LVS and extraction of both cells, found the sizing files it rebuilt equal to the committed ones, and caught both planted faults.

Crossings of the ranges
-----------------------

The three locked corners move process, supply, temperature and passives together. The specification's ranges allow every crossing of them (ss, tt and ff, 1.62, 1.8 and 1.98 V, -40, 27 and 125 C, low, typical and high passives), and ``make crossings`` runs the opamp_ac bench on the RC extraction of both op-amps at all 81. The bench prints each row first for the integrator op-amp and then for the summer op-amp, and ``loopsizer.crossings`` keeps the worst crossing of each row over both op-amps and for each. The sweep in the run record "Op-amp rows at every crossing of the specification's ranges" was run as ``python3 -m loopsizer.crossings --jobs 8`` on the views that ``loopsizer design`` built from the sizer's op-amps, in 567 s on eight cores:

==========  ============  ==========  ================================  =========  =======
Op-amp      Row           Worst       Crossing                          Limit      Status
==========  ============  ==========  ================================  =========  =======
integrator  loaded gain   56.95 dB    ff, 1.62 V, 125 C, low passives   >= 50 dB   met
integrator  UGF           41.22 MHz   ss, 1.62 V, 125 C, high passives  >= 32 MHz  met
integrator  phase margin  59.13 deg   ss, 1.98 V, 27 C, low passives    >= 50 deg  met
summer      loaded gain   53.86 dB    ff, 1.62 V, 125 C, low passives   >= 50 dB   met
summer      UGF           75.42 MHz   ss, 1.62 V, 125 C, high passives  >= 32 MHz  met
summer      phase margin  51.75 deg   ss, 1.98 V, -40 C, low passives   >= 50 deg  met
==========  ============  ==========  ================================  =========  =======

With its bias the integrator op-amp draws 131.2 to 135.3 uA over the crossings and the summer op-amp 71.9 to 73.8 uA.

A first sizing that held 66 degrees at the three locked corners only missed at 20 crossings, all with low passives, down to 49.74 degrees (integrator op-amp) and 45.44 degrees (summer) at ss, 1.98 V, -40 C. The sizer now holds 64 degrees in its model at each table's process at every supply and passive corner, which cost the integrator op-amp about a fifth of its UGF. The summer keeps only 1.75 degrees at its worst crossing.

The same sweep writes the limits of ``signoff/opamp_crossings.toml``. They hold tt, the worst crossing of each row for each op-amp, the crossing where the hand-sized op-amp first missed (ff, 1.98 V, -40 C, high passives) and the row limits of the locked file. CI runs ``signoff run`` on it beside the main configuration.

Input common-mode window
------------------------

The window is bounded below by the tail leaving saturation and above by the input pair entering triode against the first-stage outputs. ``benches/opamp_vx.sp`` sweeps the input common mode from 0.5 to 1.6 V with the outputs held balanced, and ``loopsizer.opamp.vx_window`` puts each edge where the device keeps 50 mV over its Vdsat. The bench instantiates ``opamp``, so for the summer op-amp we ran it on a copy of the summer netlist with its subcircuit renamed to ``opamp``. Both ran on the schematics through ``loopsizer.spice.run``, as ``tests/test_opamp_sim.py`` does. Vx is the value that the opamp_ac bench sets at the same corner.

==========  ========  ===========  ============  ========
Op-amp      Corner    Lower edge   Upper edge    Vx
==========  ========  ===========  ============  ========
integrator  ss_cold   0.870 V      1.091 V       0.972 V
integrator  tt        0.826 V      1.379 V       1.080 V
summer      ss_cold   0.870 V      1.129 V       0.972 V
summer      tt        0.825 V      1.422 V       1.080 V
==========  ========  ===========  ============  ========

At ff_hot both pairs stay saturated up to the top of the sweep (1.6 V). At ss_cold Vx has 102 mV to the lower edge in both op-amps, and 119 mV (integrator) and 157 mV (summer) to the upper one. ``tests/test_opamp_sim.py`` checks that the bench's Vx at ss_cold lies inside the integrator op-amp's ss_cold window. No test checks the summer's window yet.

As a hand check at ss_cold, we take the operating point of the same bench with the input common mode held at Vx = 0.972 V. In the integrator op-amp the pair's Vgs is 0.756 V at 9.1 uA a side and the tail's Vdsat is 0.084 V, so the lower edge is 0.756 + 0.084 + 0.05 = 0.890 V. The first-stage outputs sit at 0.417 V and the pair's Vdsat is 0.053 V, so the pair keeps its 50 mV margin up to Vx = 0.417 + 0.756 - 0.053 - 0.05 = 1.070 V. The hand check was not repeated for the summer's present pair. The sweep puts each integrator edge about 20 mV further out, because the pair's Vgs follows its source voltage through the body effect. It falls at the lower edge and rises at the upper one.

Common-mode loop
----------------

The common-mode loop runs from the outputs through the sense strings, the CMFB pair and its diode to the first-stage loads, and back through the Miller-compensated second stage. Half of gm9 reaches the diode XM12, and each load mirrors it by its width over the diode's, which is 2 in the integrator op-amp and 1 in the summer op-amp. With gm9 = 98 uS (5 uA at gm/ID 19.5) each first-stage output sees 98 uS against Cc in the integrator op-amp and 49 uS in the summer. The hand calculation puts the crossover at gm9/(2 pi Cc) = 31.8 MHz for the integrator op-amp (Cc = 0.491 pF) and at gm9/(4 pi Cc) = 63.9 MHz for the summer (Cc = 0.122 pF).

``benches/opamp_cmloop.sp`` breaks the loop at the gate of XM9, which draws no current, and injects there with the op-amp closed in the first integrator's network. ``loopsizer.opamp.break_cmfb`` moves that gate to a port of its own and renames the subcircuit to ``opamp_broken``, the name the bench instantiates. Its cell argument selects ``summer`` for the summer op-amp, which therefore runs in the integrator's network too, not in its own resistive feedback. ``tests/test_opamp_sim.py`` asks both op-amps for more than 40 dB of loop gain and 60 degrees of phase margin at every corner, and holds the integrator op-amp's crossover at tt to the hand value within 30 %. We ran the bench on both schematics through ``loopsizer.spice.run``:

==========  =========  ==========  ==========  ============
Op-amp      Corner     Loop gain   Crossover   Phase margin
==========  =========  ==========  ==========  ============
integrator  tt         75.2 dB     25.4 MHz    77.1 deg
integrator  ss_cold    77.0 dB     28.4 MHz    77.5 deg
integrator  ff_hot     70.9 dB     21.6 MHz    77.0 deg
summer      tt         72.0 dB     43.8 MHz    67.5 deg
summer      ss_cold    74.6 dB     49.8 MHz    67.2 deg
summer      ff_hot     66.9 dB     36.5 MHz    68.0 deg
==========  =========  ==========  ==========  ============

Both op-amps have more than 40 dB and 60 degrees at all three corners. At tt the integrator op-amp's crossover lies 20 % below the hand value and the summer's 31 % below it, which is outside the 30 % that the test allows the integrator op-amp. We have not traced the difference. The sense strings and the gate capacitance of the CMFB pair form a pole of their own, so the pair is kept small (3.5/0.61 um, two fingers).

``benches/opamp_cmstep.sp`` steps ``vcm`` by 50 mV with the op-amp in the same integrator network, and the test requires the integrator op-amp's output common mode to settle within 10 mV of the new level with less than 15 % overshoot at every corner. We ran it on both schematics, the summer again renamed to ``opamp``:

==========  =========  ==============  ===========  ===========
Op-amp      Corner     Start error     Final error  Overshoot
==========  =========  ==============  ===========  ===========
integrator  tt         4.0 mV          2.7 mV       5 %
integrator  ss_cold    9.2 mV          4.2 mV       6 %
integrator  ff_hot     3.8 mV          2.9 mV       4 %
summer      tt         4.2 mV          2.9 mV       22 %
summer      ss_cold    9.4 mV          4.4 mV       25 %
summer      ff_hot     4.2 mV          3.2 mV       19 %
==========  =========  ==============  ===========  ===========

The integrator op-amp meets the test's bounds. The summer op-amp overshoots by more than 15 % at every corner in this network, although its loop keeps 67 degrees of margin. The integrator's network is not the summer's, and no bench steps the summer's common mode in its own resistive network yet, so no test judges this, and ``signoff/pending`` lists it. We have not traced where the overshoot comes from. The start error is the offset of the output common mode from vdd/2 before the step. At ss_cold it is 9.2 mV, close to the 10 mV bound.

Why not a folded cascode
------------------------

The thesis "On Analysis of Continuous-Time Sigma-Delta ADC with Practical Considerations" (chapter 4) gives up the folded cascode because the resistive input of the next integrator takes away its gain, and SKY130 shows the same. We sized a fully differential folded cascode with an NMOS pair from the gm/ID tables at tt, within the two-stage op-amp's 140 uA (5 uA bias diode, 75 uA tail and two 30 uA sinks), and ran both op-amps in the integrator part of ``benches/opamp_ac.sp`` with and without the 50 kOhm load. On its own the folded cascode has 13.9 MOhm of output resistance and 80.0 dB of gain, but the 50 kOhm input resistor in parallel leaves 49.8 kOhm, so the gain falls to about gm1 (731 uS) times that, which is 31.1 dB in the bench. The two-stage op-amp starts from only 48.5 kOhm and loses 6.1 dB, because its first stage gives about 36 dB ahead of the load and the drivers' 606 uS still give 23.6 dB into 24.9 kOhm. With the load it reaches 60.3 MHz of UGF at 79 degrees, against 73.5 MHz at 19 degrees for the folded cascode, because the sizer spends its Cc on phase margin over the supply and passive corners. In this study the folded cascode's cascode gates come from ideal sources, and its CMFB is a 1 GOhm ideal resistive sense with an ideal amplifier (an ngspice E-source), which flatters only its unloaded gain. Its phase margin was not tuned (19 degrees in the bench). The numbers are from ``studies/folded_cascode/results.txt``, written by ``python3 studies/folded_cascode/run.py`` on the committed sizing of revision 92f4663.

================  ================  ==========  =========  ==============
Op-amp            Load              DC gain     UGF        Output res.
================  ================  ==========  =========  ==============
two-stage Miller  50 kOhm + 0.7 pF  59.4 dB     60.3 MHz   24.9 kOhm
two-stage Miller  0.7 pF only       65.5 dB     63.4 MHz   48.5 kOhm
folded cascode    50 kOhm + 0.7 pF  31.1 dB     73.5 MHz   49.8 kOhm
folded cascode    0.7 pF only       80.0 dB     74.0 MHz   13.9 MOhm
================  ================  ==========  =========  ==============

Testbench
---------

``benches/opamp_ac.sp`` loads each output with the first integrator's provisional passives as deck parameters: 50 kOhm to the next virtual ground, a 0.5 pF integrating capacitor and 0.2 pF of wiring. The inputs are biased through the input, DAC and pull-up resistors, so the op-amp sits at the Vx it will see in the loop. A differential-only DC feedback (a VCVS on the output difference into a 1e12 F low-pass and back into the inputs as a current) keeps the outputs balanced at DC and leaves the common mode to the resistors. The integrating capacitor is tied to ground, which is what it looks like from the output with the loop open. The bench prints gain_db, ugf_mhz and pm_deg, and also vx_v, vocm_v and opamp_idd_ua (the op-amp's own supply current with ibias) for reference.
