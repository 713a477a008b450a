Integrator op-amp
=================

Every op-amp of the modulator is a fully differential two-stage Miller amplifier. An NMOS pair (XM1, XM2) with its tail XM0 drives PMOS current-source loads (XM3, XM4). The second stage is a PMOS common source (XM5, XM6) with NMOS sinks (XM7, XM8). Each side is compensated by a MIM capacitor Cc in series with a res_high_po nulling resistor Rz. All currents are mirrored from one diode (XMB) fed at the ``ibias`` pin.

The common-mode feedback senses the outputs through two res_high_po strings (XRS1, XRS2) into the node ``sense``. An NMOS pair (XM9, XM10) compares ``sense`` with ``vcm`` and its diode load XM12 drives the gates of the first-stage loads. The CMFB therefore acts through the first stage, and Cc compensates the common-mode loop in the same way as the differential one. A second-stage CMFB at the sinks was not chosen because it would leave the first-stage common mode undefined.

The modulator has three of these op-amps, and each is sized for its place in the loop:

====================  ========  =================================  ==============
Role                  Cell      Sizing file                        Current budget
====================  ========  =================================  ==============
first integrator      opamp     ``sizing/sky130/opamp.toml``       220 uA
second integrator     opamp2    ``sizing/sky130/opamp2.toml``      120 uA
summer                summer    ``sizing/sky130/summer.toml``      100 uA
====================  ========  =================================  ==============

The op-amp sizer writes the sizing files, and the netlists ``netlist/sky130/<cell>.spice`` and the Magic parameters are both rendered from them. The summer's op-amp also has a start-up pair, which the document "Summer op-amp" describes.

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

With the DAC switching between the rails and the input at vdd/2, the virtual grounds would sit near vdd/2. At ss and -40 C the nfet_01v8 threshold is about 0.71 V and the pfet_01v8 threshold about 1.10 V, so neither input pair fits around 0.81 V at 1.62 V. We use an NMOS pair and raise Vx with a pull-up resistor from each virtual ground to vdd. The passives step chooses every pull-up so that its virtual ground sits at 0.6 vdd (``vx_fraction`` of the passives include), which is 1.08 V at tt, 0.972 V at ss_cold and 1.188 V at ff_hot. The first-stage outputs then sit one PMOS Vsg below vdd, which keeps the pair out of triode.

The CMFB pair runs at ``vcm`` itself. At ss_cold it is in weak inversion with little voltage left across its tail, which puts the tail near triode there. A lower tail current only moves the balance point of the pair by a few millivolts.

Sizing from the gm/ID tables
----------------------------

``loopsizer.sizer`` sizes the three op-amps from the requirements of the behavioural study (``build/ctdsm_sky130/requirements.json``), the gm/ID tables (``build/gmid``) and the surroundings that the passives step gives each of them. The two steps depend on each other, so ``loopsizer design`` alternates them until the resistors settle (document "Passives and the noise budget", section "Iteration with the op-amp sizer"). Each op-amp is sized in a process of its own. The design command writes the sizing files and the passives file into ``build/ctdsm_sky130/sizing/``, ``make sizing`` copies them into ``sizing/sky130/``, and the sign-off run compares the two. The sizer also runs alone on a given passives file::

    python3 -m loopsizer.sizer specs/ctdsm_sky130.toml --out build/sizer_trial --passives sizing/sky130/passives.toml

The design file beside each sizing file (``opamp_design.toml`` and so on) holds the design point at tt that the hand calculation below reads, the search's choices, and the predicted figures at every corner and at the worst crossing.

Surroundings
~~~~~~~~~~~~

Each op-amp reads its surroundings from its table in ``sizing/sky130/passives.toml``, ``[opamp.integrator1]``, ``[opamp.integrator2]`` or ``[opamp.summer]``:

==================  ========================================================================================
Key                 Meaning
==================  ========================================================================================
load_ohm            resistance that each output drives, with its far end at Vx
input_ohm           resistance of the input network from the virtual ground to AC ground
feedback_f          the integrating capacitor (integrators only)
ground_f            capacitance of the virtual ground outside the op-amp (strips, wiring)
wire_f              wiring on each output, with the comparator's input for the summer
noise_white_gain    gain from the op-amp's white input noise density to the modulator's input, over the band
noise_flicker_gain  gain from the op-amp's flicker coefficient to the modulator's input, over the band
noise_allowed_v     rms noise that the op-amp may add at the modulator's input
==================  ========================================================================================

The first integrator's op-amp, for example, drives the second integrator's input resistor and the summer's a1 path (load_ohm is r2 in parallel with ra1), and its input network is R1, the DAC resistor and the pull-up in parallel.

The load and the input network
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An integrator's output drives its capacitor into the virtual ground. With the loop open, the far end of the capacitor sees only the virtual ground's capacitance, so the capacitive load is the capacitor in series with ground_f. The op-amp's input device is not part of that load. It loads the input side instead, where the integrating capacitor, held at its output end, and ground_f shunt the input network. Above a few megahertz the input is then divided by the pair's gate capacitance against that shunt, not against the resistors. The summer's output drives its feedback resistor and its wiring with the comparator's input.

The small-signal model follows the same circuit. It has three nodes (the first-stage output, the node between Rz and Cc, and the output), each with its conductance and capacitance, and it divides the input by the pair's gate capacitance against the input network, input_ohm in parallel with feedback_f + ground_f (``cfb`` of ``Sizer.evaluate``). We solve the node equations at 201 frequencies for all corners in one array operation, which keeps the weak-second-stage case that the pole-splitting formulas get wrong. The model also carries the wiring capacitance that extraction put on the first layout (44 fF on d1, 24 fF between Rz and Cc and 67 fF on each output), on top of wire_f.

The search
~~~~~~~~~~

The search tries every combination of these choices:

- the pair at gm/ID 12 to 20 in steps of 2 and L of 0.38, 0.61 or 0.98 um,
- the loads at gm/ID 8 or 10 and L of 0.98 or 1.57 um,
- the drivers at gm/ID 10, 12 or 14 and L of 0.38 or 0.61 um,
- the mirrors at L of 0.98 or 1.57 um,
- the tail at 4 to 24 fingers of 2.5 uA in steps of 4,
- the sinks at the op-amp's least sink current and at each of 20, 30, 40, 60 and 80 uA above it.

The 0.3 um floor on L is that of the layout's transistor rows. Each width follows from the current density that the typical table gives at the chosen gm/ID, rounded to fingers. The input pair always has 5 um fingers, the width of the tables, because the kit's models are binned by width and a 2 um finger showed a third more gds than the table. The drivers carry the sink current less the DC current that the load resistor feeds into the output from Vx. At every corner the sizer looks up gm/ID, gds/ID, Cgg, Cgd and Cdb at the same densities and solves the bias (Vx, the tail node, the first-stage outputs one driver Vsg below vdd, and the mirrors' output currents at their drain voltages). The model uses each table at its own temperature (tt at 27 C, ss at -40 C, ff at 125 C), because the tables hold no other.

A candidate must meet these targets at every corner:

=========================  ===============================================================================
Target                     Value
=========================  ===============================================================================
DC gain                    the specification's 50 dB plus 3 dB, falling back to 50 dB, then to the loop's
                           need from the requirements with 50 dB at tt, and then to the need alone
unity-gain frequency       the requirement times 1.1, lowered in steps of 5 % down to 1.1 times the 32 MHz row
phase margin               66 degrees, and 64 degrees with low and high passives (res_high_po -15/+14 %,
                           MIM -11/+12 %)
headroom                   tail, pair, load and driver each keep 2/(gm/ID) plus 50 mV at its bias
noise                      the op-amp's input noise at the modulator's input at most noise_allowed_v, at the
                           hottest corner
current                    the budget of its role, 220, 120 or 100 uA
sink                       an integrator's: 1.2 times the worst peak sink current at -3 dBFS and at least the
                           overload peak. The summer's: 1.2 times its feedback current with the output at
                           the low end of its swing
source                     1.2 times the worst peak source current (the summer's sink current for the
                           summer), as the drivers' current with their gates at vss and their drains at
                           vdd/2 less the sinks', checked on the winner
crossings                  on the winner, 64 degrees and 35.2 MHz at each table's process at 1.62, 1.8 and
                           1.98 V with low, typical and high passives
=========================  ===============================================================================

The noise of a candidate is that of its pair and its loads, white (4kT gamma/gm) and flicker (K/(W L f^AF)), the loads' referred through the pair. ``loopsizer.noise`` takes gamma, K and AF from the tables at each device's own length and current density. The passives' two gains carry the white density and the flicker coefficient to the modulator's input over the band. The op-amps together may add 0.7 of the noise power there, the share that the noise-share study (``studies/noise_share``) found to give the least area at revision 7223368 (``doc/passives.rst`` gives its later run), and the first integrator's op-amp takes 90 % of it, the second 6 % and the summer 4 %. The passives step sets the gains and the allowances in its first round and keeps them for every later round, so that the op-amps' sizes move with their loads alone and the rounds settle.

Choosing the winner
~~~~~~~~~~~~~~~~~~~

Cc follows from gm1 and the unity-gain goal at the slowest corner, and Rz puts the zero on the second pole at tt. The sizer takes the first gain target of the list that any candidate meets. A lower unity-gain goal takes a larger Cc and so more phase margin, so the goals that a candidate meets are the lower end of the list, and a bisection over the list finds the highest of them. The highest goal that any candidate reaches is kept, and among the candidates that reach it the least area wins. The search's figures use the planned densities and a 50 mV bias grid to keep the table lookups few, so the winner is the smallest candidate whose exact figures still meet every target, the crossings included.

The area of a candidate is the bounding box that its layout would have. ``loopsizer.area`` repeats the floorplan of ``layout/sky130/two_stage.tcl`` on a sizing (the transistor rows, the resistor banks, both Miller capacitors with the sense capacitors beside them and the metal3 channel at the right), with the start-up row for the summer, and ``tests/test_area.py`` holds it to the drawn cells within 15 % in width, height and area. The lengths of the resistor strips and the sides of the capacitor plates come from ``loopsizer.devices``, which reads the kit's model files.

Why these targets
~~~~~~~~~~~~~~~~~

The model leaves out about 10 degrees of phase that the extracted layout loses besides its wiring, and more at the crossings of supply and passives. The first sized op-amps held 66 degrees in the model at the three locked corners alone. Their crossing sweep (revision 21c5b2b, the run record "Op-amp rows at every crossing of the specification's ranges" of that revision) missed at 20 crossings, all with low passives, down to 49.74 degrees (integrator op-amp) and 45.44 degrees (summer) at ss, 1.98 V, -40 C, where the model gave 60 and 59 degrees. The targets therefore sit 14 to 16 degrees above the specification's 50 degrees, and the passive spread is part of the search.

The sinks are class A. At each DAC edge the current into the first virtual ground steps by vdd/Rdac, and a class-A sink must carry that peak all the time. A class-AB stage through a capacitive level shift would need a coupling capacitor and a resistor of several hundred kOhm a side, comparable in area to the Miller plates, and its quiescent sink current would follow the coupling network rather than a mirror. With the passives step's R1 the DAC peak is well below the sink that the bandwidth needs, so the sink axis of the search goes above it. More sink current buys the drivers' gm, which sets the second pole, and the budget and the area then decide.

The summer's output is the loop's sum scaled for a noise gain of 2, which stays well within 0.25 V of vdd/2 (about 0.05 V at -3 dBFS in the behavioural model). Its sink carries the feedback current at the low end of that swing with the 1.2 margin, and the passives step holds the summer's load current to the same swing. In overload the sink may limit the swing, which the comparator after the summer does not notice.

The three budgets add up to 440 uA, which leaves 160 uA of the modulator's 600 uA row for the comparator, the bias, the DAC and the resistors. The first integrator's op-amp gets the most, because the in-band rule asks 174.5 MHz of it against 105 MHz of the second.

The CMFB diodes carry 5 uA each, and the loads are whole multiples of them in the same finger width, because a 1.2 um CMFB finger against 3 um load fingers set the output common mode 45 mV high. With 2.5 uA diodes the pole of the diode with the load gates sat at about 70 MHz and took the common-mode loop's phase margin down to 54 degrees (both on the earlier version of the loop bench, described under "Common-mode loop", which overstated the margin). The CMFB pair runs at gm/ID 20. At 18 it left 16 mV of output common-mode error at ss_cold, at 22 the common-mode step overshot by 27 %.

Sized op-amps
-------------

The figures below come from the design files ``sizing/sky130/*_design.toml`` of revision d94cbd9, which hold the sizer's choices and its prediction at each corner, and from ``signoff run signoff/ctdsm_sky130.toml`` on that revision's extracted layouts.

======  ============  =========  =============  ===============  =======  =========  ========  ==========  ===============  ==========
Op-amp  Current (uA)  Sink (uA)  Pair gm/ID, L  Driver gm/ID, L  Cc (pF)  Rz (kOhm)  Cs (fF)   Goal (MHz)  GBW asked (MHz)  Area (um2)
======  ============  =========  =============  ===============  =======  =========  ========  ==========  ===============  ==========
opamp   205 of 220    60         20, 0.61       12, 0.38         0.641    2.547      168.9     70.4        227.5            5744
opamp2  105 of 120    40         20, 0.38       14, 0.38         0.161    6.304      39.6      67.7        105.2            2781
summer  85 of 100     30         18, 0.61       14, 0.38         0.160    7.765      39.6      53.1        71.3             2698
======  ============  =========  =============  ===============  =======  =========  ========  ==========  ===============  ==========

The current is the sum of the nominal mirror currents with the bias diode, against the op-amp's budget. Cs is each sense capacitor as the sizer chose it. The goal is the unity-gain goal that the winner met; none of the three reaches the requirement's GBW times 1.1, because a lower goal is the highest that keeps the phase margins at the crossings and the common-mode pole ratio within the current budget (``signoff/pending`` lists the gaps under ``loopsizer:requirements:integrator_gbw`` and ``loopsizer:review:R3``). The area is the bounding box that ``loopsizer.area`` predicts.

======  =======  ============================  ===================  ============================
Op-amp  Corner   Predicted                     Noise at input (uV)  Extracted
======  =======  ============================  ===================  ============================
opamp   tt       65.7 dB, 86.9 MHz, 88.3 deg   72.5                 65.6 dB, 79.1 MHz, 81.2 deg
opamp   ss_cold  62.0 dB, 101.0 MHz, 93.8 deg  69.8                 62.0 dB, 90.3 MHz, 84.0 deg
opamp   ff_hot   65.6 dB, 71.0 MHz, 82.6 deg   79.2                 65.7 dB, 64.8 MHz, 78.9 deg
opamp2  tt       59.2 dB, 84.4 MHz, 82.0 deg   9.2                  59.2 dB, 80.1 MHz, 78.1 deg
opamp2  ss_cold  58.3 dB, 99.1 MHz, 85.4 deg   8.9                  58.2 dB, 91.1 MHz, 80.3 deg
opamp2  ff_hot   58.3 dB, 68.7 MHz, 79.1 deg   10.0                 58.5 dB, 65.8 MHz, 77.3 deg
summer  tt       55.3 dB, 69.3 MHz, 84.8 deg   5.3                  55.3 dB, 67.5 MHz, 78.1 deg
summer  ss_cold  53.9 dB, 82.9 MHz, 88.2 deg   5.2                  53.9 dB, 78.5 MHz, 80.0 deg
summer  ff_hot   54.2 dB, 55.9 MHz, 81.6 deg   5.8                  54.3 dB, 54.9 MHz, 77.5 deg
======  =======  ============================  ===================  ============================

The noise is the op-amp's own, referred to the modulator's input through the passives' gains. At the crossings the model's least phase margin is 74.5 degrees for the first integrator's op-amp, 72.8 for the second's and 75.9 for the summer's, each at ff, 1.98 V with low passives, and its least UGF 63.9, 62.2 and 50.8 MHz at ff, 1.62 V with high passives. The extracted phase margins lie 2 to 10 degrees under the model, as the targets allow for.

Hand calculation
----------------

``loopsizer.opamp.hand`` repeats the calculation in closed form from the design point at tt that the sizer writes (gm/ID and gds/ID of each device, the load and the kit's passives). The first stage gives A1 = gm1/(gds1 + gds3). The second gives A2 = gm5/(gds5 + gds7 + 1/Rload + 1/Rsense), where gm5 is taken at the driver's current, the sink current less what the load feeds in. The unity-gain frequency follows from gm1/(2 pi Cc) with the second pole gm5/(2 pi (CL + C1)), where CL holds the sense capacitor of its side, the zero of Rz and Cc and the pole of Rz with C1. The hand calculation leaves out the divide at the input, which the sizer's model and the bench carry. ``tests/test_opamp_sim.py`` holds its gain and UGF to the schematic's ``.ac`` within 20 % for each op-amp.

Testbench
---------

``benches/opamp_ac.sp`` runs the three op-amps open loop, each in its surroundings in the modulator. Every resistor and capacitor comes from the passives include ``netlist/sky130/passives.spice``, which ``loopsizer.passives include`` renders from ``sizing/sky130/passives.toml``, and the bench sets no value of its own besides the 5 uA bias. The include is named relative to the bench's folder, where signoff finds it. Tests and studies that copy the bench elsewhere make it absolute against that folder first (``bench_text`` in ``tests/test_opamp_sim.py``).

==================  ====================================================  ====================================================
Op-amp              Input side, each virtual ground                       Output side, each output
==================  ====================================================  ====================================================
opamp (xdut)        r1 and rdac from vdd/2, rpu1 to vdd, the resonator's  r2 and ra1 to Vx, c1 into the replica, wire1
                    common-mode path (2 rt) to vdd/2, c1 + cvg1 to
                    ground
opamp2 (xdut2)      r2 from vdd/2, rpu2 to vdd, c2 + cvg2 to ground       ra2 to Vx, the resonator's T-network to Vx, c2
                                                                          into the replica, wire2
summer (xsummer)    the a0 and kb T-networks, ra1, ra2 and rsf from       rsf into the replica, wires
                    vdd/2, rspu to vdd, cvgs to ground
==================  ====================================================  ====================================================

Each virtual ground is biased through its input network, so the op-amp sits at the Vx it will see in the loop. The feedback element (c1, c2 or rsf) leaves the output into a replica of its virtual ground, which is the virtual ground's capacitance in parallel with the resistance of its input network to Vx. On the input side the integrating capacitor, held at its output end, loads the virtual ground together with the virtual ground's capacitance, as it does in the integrator. The test source sits between that node and the op-amp's input, so the gain includes the divide of the pair's gate capacitance against the input network, as in the sizer's model. A differential-only DC feedback (a VCVS on the output difference into a 1e12 F low-pass and back into the inputs as a current) keeps the outputs balanced at DC and leaves the common mode to the resistors.

The bench prints vx_v, vocm_v and opamp_idd_ua (the op-amp's supply current with its ibias) for each op-amp, the second and the summer with the prefixes ``opamp2_`` and ``summer_``. It then prints gain_db, ugf_mhz and pm_deg once for each op-amp in the order opamp, opamp2, summer, which signoff reads as one value per op-amp.

After extraction
----------------

``signoff run signoff/ctdsm_sky130.toml`` simulates the opamp_ac bench on the RC extraction of the three layouts at every corner and over 40 mismatch samples at tt. The same run checks DRC, LVS and extraction of the cells, compares the sizing files, netlists and passives include that it rebuilds with the committed ones, and runs the planted faults. The run on revision d94cbd9's layouts passed DRC, LVS and extraction of the three cells and both planted faults; its worst loaded gain was 53.90 dB (summer, ss_cold), 54.83 dB over the 40 mismatch samples, its worst UGF 54.9 MHz (summer, ff_hot) and its worst phase margin 77.3 degrees (second integrator's op-amp, ff_hot). Its rebuilt check failed on that run alone, because the design files in ``build/`` came from before the CMFB gate was added to them; the run record under ``runs/`` is of the committed state.

Crossings of the ranges
-----------------------

The three locked corners move process, supply, temperature and passives together. The specification's ranges allow every crossing of them (ss, tt and ff, 1.62, 1.8 and 1.98 V, -40, 27 and 125 C, low, typical and high passives), and ``make crossings`` runs the opamp_ac bench on the RC extraction of the op-amps at all 81. ``loopsizer.crossings`` keeps the worst crossing of each row over the op-amps and for each, and writes the limits of ``signoff/opamp_crossings.toml``. They hold tt, the worst crossing of each row for each op-amp, the crossing where the hand-sized op-amp first missed (ff, 1.98 V, -40 C, high passives) and the row limits of the locked file. CI runs ``signoff run`` on it beside the main configuration.

The sweep on record (the run record "Op-amp rows at every crossing of the specification's ranges", revision f8cb2b0) is of the three op-amps sized with the passives step, with their sense capacitors. It took 1590 s on eight cores, with every row met at all 81 crossings: the worst gain was 52.89 dB and the worst UGF 48.07 MHz (summer, ss, 1.62 V, 125 C, low and high passives), the worst phase margin 69.56 degrees (first integrator's op-amp, ss, 1.98 V, 125 C, low passives). At the crossing where the hand-sized op-amp first missed (ff, 1.98 V, -40 C, high passives) the three op-amps give 93.7, 87.5 and 86.5 degrees.

Input common-mode window
------------------------

The window is bounded below by the tail leaving saturation and above by the input pair entering triode against the first-stage outputs. ``benches/opamp_vx.sp`` sweeps the input common mode of the first integrator's op-amp from 0.5 to 1.6 V with the outputs held balanced and loaded by r2 and ra1, and ``loopsizer.opamp.vx_window`` puts each edge where the device keeps 50 mV over its Vdsat. ``tests/test_opamp_sim.py`` checks that the opamp_ac bench's Vx at ss_cold lies inside the window at ss_cold, where it is narrowest. As a hand check, the lower edge is the pair's Vgs plus the tail's Vdsat plus 50 mV, and the upper edge is the first-stage output voltage plus the pair's Vgs less its Vdsat and 50 mV. The sweep puts each edge a little further out than the hand check, because the pair's Vgs follows its source voltage through the body effect.

Common-mode loop
----------------

The common-mode loop runs from the outputs through the sense network, the CMFB pair and its diode to the first-stage loads, and back through the Miller-compensated second stage. Half of gm9 reaches the diode XM12, and each load mirrors it by its width over the diode's, which is the ratio of the tail to the CMFB tail. Each first-stage output therefore sees gm9/2 times that ratio against Cc, and the hand calculation puts the crossover at that over 2 pi Cc.

The sense network is a resistor string from each output to the sense node with a capacitor across each string (``sense_cap``, XCS1 and XCS2, top plates on the sense node). Alone, the strings (about 70 kOhm each on SKY130) and the gate capacitance Cgg of the CMFB pair make a pole at the sense node inside the loop. With the capacitors the sense node follows the outputs through a pole and a zero whose ratio is 1 + Cgg/(2 Cs). The sizer draws each capacitor at 1.7 times the pair's gate capacitance at tt from the tables (``SENSE_CAP_RATIO``), which puts that ratio at 1.3, and counts it in each output's load, since the sense node is the difference's ground. The layout puts the two plates right of the Miller capacitors, between their bottom-plate runs, so a plate is at most half a Miller side less 1 um long and is drawn longer than square where that is short.

``benches/opamp_cmloop.sp`` opens the loop at the gate of XM9 with the op-amp closed in the first integrator's network. ``loopsizer.opamp.break_cmfb`` moves that gate to a port of its own and renames the subcircuit to ``opamp_broken``, the name the bench instantiates; its cell argument selects ``summer`` for the summer op-amp, which therefore runs in the integrator's network too, not in its resistive feedback. A 0 V source between the sense node and the gate keeps the operating point, and two ``.ac`` runs give Middlebrook's voltage and current loop gains Tv and Ti there, one injecting a voltage in series and one a current into the sense node. Their combination T = (Tv Ti - 1)/(Tv + Ti + 2) is the loop gain with both sides loaded as in the closed loop. An earlier version of the bench opened the loop with a large inductor and drove the gate from a source, which left the gate's capacitance off the sense node: on the op-amp of revision dfafc31 it gave 69 degrees where the loop has 30. ``tests/test_cmloop_bench.py`` runs the bench's method on a synthetic loop (``tests/cases/cmloop_known.sp``: one transconductor with its output pole, a 30 kOhm sense resistor and capacitance on both sides of the break) and holds it to the loop's closed form within 1 % in crossover and 1 degree in phase margin, where the closed form with the gate side left off differs by more than 20 degrees.

The capacitors were chosen on the first integrator's op-amp of revision dfafc31, sized without them, by running the loop and step benches on copies of its netlist with one change each (the runs were made for this document and are not kept as a study):

=====================================  ======================  =======================  ===========================
First integrator's op-amp              CM phase margin (deg)   CM step overshoot (%)    Output CM error at ss_cold
                                       tt / ss_cold / ff_hot   tt / ss_cold / ff_hot    (mV)
=====================================  ======================  =======================  ===========================
as sized, no sense capacitors          29.5 / 27.9 / 31.2      53 / 58 / 49             within 10
CMFB pair of one finger, no capacitor  62 to 67                not recorded             40 to 46
167 fF a side (9 um square plates)     74 to 75                11.5 / 13.5 / 10.8       8.7
the same, Miller plates 14 um          65.1 / 65.9 / 65.2      16.3 / 18.4 / 15.3       8.7
the same, Miller plates 12 um          57.0 / 57.7 / 57.5      24.3 / 26.4 / 22.7       8.7
=====================================  ======================  =======================  ===========================

The one-finger pair fixes the margin but, at gm/ID far below 20, leaves the CMFB tail in triode at ss_cold. The capacitors cost the difference 2 % of its unity-gain frequency and 7 degrees of phase margin at tt. Smaller Miller plates would buy differential bandwidth but take the common-mode step past its 15 % limit, so the common-mode pole ratio of the search (the CMFB node's pole over the hand crossover, at least 1.2 on SKY130) stays as it was; with the capacitors in place the 1.2 of revision dfafc31 gave 74 to 75 degrees.

``tests/test_opamp_sim.py`` asks each of the three op-amps for more than 40 dB of loop gain and 60 degrees of phase margin at every corner, and holds the first integrator's crossover at tt to the hand value within 30 % (37.9 MHz by hand with the sense divide of 0.77, 32.8 MHz simulated on revision d94cbd9). ``benches/opamp_cmstep.sp`` steps ``vcm`` by 50 mV with the op-amp in the same integrator network, and the test requires each op-amp's output common mode to start within 10 mV of vdd/2, to settle within 10 mV of the new level and to overshoot by less than 15 % at every corner; the summer and the second op-amp run there under the subcircuit name ``opamp``. On revision d94cbd9, with the sense capacitors in place:

======  ==================================  ======================  =====================
Op-amp  CM loop gain (dB), tt/ss/ff         CM phase margin (deg)   CM step overshoot (%)
======  ==================================  ======================  =====================
opamp   79 / 81 / 75, crossover 28-36 MHz   76.8 / 77.8 / 76.0      10.8 / 12.8 / 10.2
opamp2  77 / 79 / 72, crossover 27-35 MHz   71.4 / 70.9 / 71.7      8.8 / 10.4 / 7.8
summer  75 / 78 / 70, crossover 27-35 MHz   72.3 / 71.6 / 72.5      8.3 / 10.0 / 7.4
======  ==================================  ======================  =====================

The output common mode starts within the test's 10 mV of vdd/2 at every corner; ss_cold is the furthest off, 9.4 mV for the summer and the second op-amp. No bench steps the summer's common mode in its own resistive network yet. The planted fault ``sense_caps_least_side`` of ``signoff/ctdsm_sky130.toml`` draws the first op-amp's sense capacitors at the kit's least side of 2 um; the differential rows stay met, and ``make proof-cm-loop`` fails on the common-mode margin (41.0 degrees at tt in the run made when it was added). SG13G2 has no common-mode bench yet, so its op-amps carry the sense capacitors by the same rule but are not held to the pole ratio.

Why not a folded cascode
------------------------

The thesis "On Analysis of Continuous-Time Sigma-Delta ADC with Practical Considerations" (chapter 4) gives up the folded cascode because the resistive input of the next integrator takes away its gain, and SKY130 shows the same. We sized a fully differential folded cascode with an NMOS pair from the gm/ID tables at tt, within the first integrator's op-amp's 175 uA (5 uA bias diode, 90 uA tail and two 40 uA sinks), and ran both op-amps in the first op-amp's part of ``benches/opamp_ac.sp`` with and without the resistive load, r2 in parallel with ra1 (68.3 kOhm a side). C1 into its virtual ground's replica and the wiring stay in both cases (the "C1 path" of the table). On its own the folded cascode has 11.0 MOhm of output resistance and 79.5 dB of gain, but the load in parallel leaves 67.9 kOhm, so the gain falls to about gm1 (875 uS) times that, which is 35.3 dB in the bench. The two-stage op-amp starts from only 46.3 kOhm and loses 4.5 dB, because its first stage gives about 39 dB ahead of the load and the drivers' 586 uS still give about 24 dB into 28 kOhm. With the load it reaches 283 MHz of UGF at 83 degrees, against 654 MHz at 3 degrees for the folded cascode, whose phase margin was not tuned. In this study the folded cascode's cascode gates come from ideal sources, and its CMFB is a 1 GOhm ideal resistive sense with an ideal amplifier (an ngspice E-source), which flatters only its unloaded gain. The numbers are from ``studies/folded_cascode/results.txt``, written by ``python3 studies/folded_cascode/run.py`` on the committed sizing of revision 160e710.

================  ===================  ==========  =========  ==============
Op-amp            Load                 DC gain     UGF        Output res.
================  ===================  ==========  =========  ==============
two-stage Miller  68.3 kOhm + C1 path  63.1 dB     283.4 MHz  27.8 kOhm
two-stage Miller  C1 path only         67.6 dB     303.1 MHz  46.3 kOhm
folded cascode    68.3 kOhm + C1 path  35.3 dB     654.0 MHz  67.9 kOhm
folded cascode    C1 path only         79.5 dB     664.2 MHz  11.0 MOhm
================  ===================  ==========  =========  ==============
