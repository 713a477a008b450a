Integrator op-amp on SG13G2
===========================

The SG13G2 op-amps are the SKY130 integrator op-amp moved to 1.2 V. They keep the topology, the instance and node names and the sizing groups of the document "Integrator op-amp": a fully differential two-stage Miller amplifier with an NMOS pair, PMOS loads driven by a continuous-time CMFB, PMOS drivers with NMOS sinks, and a MIM capacitor in series with a nulling resistor on each side. Both kits' templates include the same body, ``templates/common/two_stage.j2``, so only the device lines differ.

The SG13G2 specification lists the first integrator's op-amp (cell ``opamp``) and the second integrator's (cell ``opamp2``). It has no summer op-amp yet. The sizes live in ``sizing/sg13g2/opamp.toml`` and ``opamp2.toml``, which the op-amp sizer writes together with the passives file ``sizing/sg13g2/passives.toml`` (``make sizing SPEC=specs/ctdsm_sg13g2.toml``). The netlists ``netlist/sg13g2/<cell>.spice`` and the bench include ``netlist/sg13g2/passives.spice`` are rendered from those files (``make committed-netlists``), and ``loopsizer design specs/ctdsm_sg13g2.toml --no-layout --no-behavioural`` writes the same netlists under ``build/ctdsm_sg13g2/netlist``.

Ports
-----

===========  =========  ==========================================================
Port         Direction  Description
===========  =========  ==========================================================
inp, inn     in         inputs, at the raised virtual ground Vx
outp, outn   out        outputs, common mode held at ``vcm``
vcm          in         output common-mode reference, vdd/2
ibias        in         bias current into the diode XMB, 5 uA nominal
vdd, vss     supply     1.2 V and ground
===========  =========  ==========================================================

Devices
-------

A sizing file names its devices with the kit's own words. Sizes are in um in the sizing file, and the renderer writes them in metres with the suffix ``u``, because the SG13G2 models take SI units.

============  ==============  ==============================================  =====================
Sizing name   Kit subcircuit  Fields                                          Least size
============  ==============  ==============================================  =====================
nfet          sg13_lv_nmos    w, l, m (m parallel devices of width w)         w 0.15 um, l 0.13 um
pfet          sg13_lv_pmos    w, l, m                                         w 0.15 um, l 0.13 um
rhigh         rhigh           w, l, segments (straight strips in series)      w 0.5 um, l 0.96 um
cap_cmim      cap_cmim        w, l (one plate)                                1.14 um a side
============  ==============  ==============================================  =====================

Unlike res_high_po on SKY130, rhigh takes any width from 0.5 um up. The least sizes are the kit's PCell minimums for the transistors and rhigh, and the MIM width rule for cap_cmim. The renderer refuses anything smaller and names the key.

Sizing
------

The sizer runs with the SKY130 rules (document "Integrator op-amp", section "Sizing from the gm/ID tables"), iterated with the passives step in the same way, with these differences:

=====================  =============================================================================
Setting                SG13G2
=====================  =============================================================================
pair                   L of 0.92, 1.5 or 2.45 um
loads and mirrors      L of 1.5, 2.45 or 4 um
drivers                gm/ID 12 to 18 in steps of 2, L of 0.35 or 0.56 um
passive spread         typical only, because no crossing sweep exists for this kit
area                   sum of the footprints (see below), because no layout exists
op-amps                opamp (220 uA) and opamp2 (120 uA)
=====================  =============================================================================

The longer gates and the higher driver gm/ID are there because the SG13G2 NMOS gives little intrinsic gain at 1.2 V. Each op-amp reads its surroundings from its ``[opamp.integrator1]`` or ``[opamp.integrator2]`` table of ``sizing/sg13g2/passives.toml``, with the same keys as on SKY130. The passives step leaves the missing summer op-amp out of the noise and load constraints, and the noise allowance of each op-amp is its share of the op-amps' 0.7 of the noise power, 90 % for the first and 6 % for the second.

Without a layout, the area of a candidate is a sum of footprints: each transistor finger as w + 0.6 by l + 0.8 um, each Miller and sense-capacitor plate 2 um wider and 2 um longer than drawn, and each resistor strip 1 um wider than drawn. On SKY130 such a sum came to about a third of the drawn area, which is enough to rank candidates. The rhigh strips and cap_cmim plates take their values from ``loopsizer.devices``, which reads rhigh's R3-CMC card and cap_cmim's model from the kit's ngspice files.

Sized op-amps
-------------

``make sizing SPEC=specs/ctdsm_sg13g2.toml`` on revision d94cbd9 sized both op-amps with the passives step, which agreed in six rounds (``doc/passives.rst``). The design files ``sizing/sg13g2/opamp_design.toml`` and ``opamp2_design.toml`` hold the sizer's choices and its prediction:

======  ============  =========  =============  ===============  =======  =======  ==========  ===============  ==========
Op-amp  Current (uA)  Sink (uA)  Pair gm/ID, L  Driver gm/ID, L  Cc (pF)  Cs (fF)  Goal (MHz)  GBW asked (MHz)  Area (um2)
======  ============  =========  =============  ===============  =======  =======  ==========  ===============  ==========
opamp   210 of 220    80         16, 2.45       12, 0.35         0.246    200.9    89.2        195.2            2532
opamp2  115 of 120    40         14, 2.45       12, 0.35         0.162    134.0    78.3        105.1            1803
======  ============  =========  =============  ===============  =======  =======  ==========  ===============  ==========

The area is the sum of footprints above, with the sense capacitors' plates counted as the Miller plates are. Like the SKY130 op-amps, neither reaches its GBW times 1.1 (``loopsizer:requirements:integrator_gbw``).

Testbench
---------

The testbench ``benches/sg13g2/opamp_ac.sp`` makes the same measurement as the SKY130 one (document "Integrator op-amp", section "Testbench") for opamp and opamp2, with their resistors and capacitors from the include ``netlist/sg13g2/passives.spice``, named relative to the bench's folder. Each output still drives the summer's input resistor of the passives step (ra1 or ra2), although the summer op-amp itself is not there yet. The bench prints vx_v, vocm_v and opamp_idd_ua for the first op-amp and the same with the prefix ``opamp2_`` for the second, then gain_db, ugf_mhz and pm_deg once for each op-amp.

The kit's models come from signoff, with typical passives at every corner. Every row of the SG13G2 specification is a stretch row at tt, and an analog configuration whose rows are all stretch rows can't pass ``signoff run``. Until the layout exists, CI therefore runs ``make sg13g2``, which renders the netlists and prints the rows with

::

    signoff sim signoff/ctdsm_sg13g2.toml opamp_ac --schematic

That command runs tt only, because the rows name tt only, and ``--corner tt,ss_cold,ff_hot`` runs the other corners. ``signoff sim`` exits with an error when a run gives no figure, but not when a figure misses its limit. ``tests/test_sg13g2.py`` checks each op-amp's Vx, output common mode and supply current at tt against the include and its design file, and ``tests/test_sizer_sim.py`` holds each prediction to the schematic within 20 % at every corner.

``signoff sim signoff/ctdsm_sg13g2.toml opamp_ac --schematic --corner tt,ss_cold,ff_hot`` on revision d94cbd9 gave these figures, against the sizer's prediction:

======  =======  ============================  ============================
Op-amp  Corner   Predicted                     Schematic
======  =======  ============================  ============================
opamp   tt       53.9 dB, 126.5 MHz, 79.5 deg  54.0 dB, 129.1 MHz, 60.1 deg
opamp   ss_cold  54.2 dB, 152.3 MHz, 81.1 deg  54.3 dB, 190.5 MHz, 57.1 deg
opamp   ff_hot   53.2 dB, 97.2 MHz, 78.1 deg   53.1 dB, 91.9 MHz, 56.4 deg
opamp2  tt       50.9 dB, 105.6 MHz, 76.5 deg  51.0 dB, 112.7 MHz, 67.5 deg
opamp2  ss_cold  51.3 dB, 129.2 MHz, 77.1 deg  51.4 dB, 172.2 MHz, 64.3 deg
opamp2  ff_hot   50.1 dB, 80.1 MHz, 75.6 deg   50.0 dB, 78.7 MHz, 62.5 deg
======  =======  ============================  ============================

Every row is met at tt, where the specification sets them; at ff_hot the second op-amp's gain is 49.95 dB, under the 50 dB that the row asks at tt. The gains agree with the prediction within 0.1 dB and the unity-gain frequencies within 20 % at tt and ff_hot, but at ss_cold the schematic crosses over 25 % (first op-amp) and 33 % (second) above it, and the phase margins lie 9 to 24 degrees under the model's at every corner. On SKY130 the model's margins lie 2 to 10 degrees over the extracted layouts' (``doc/opamp.rst``), so the SG13G2 model misses a pole or a phase lag that the SKY130 one does not; ``signoff/pending`` lists the gap as ``loopsizer:proof:opamp_sizing_sg13g2``.

To see which part costs the first op-amp's margin, copies of its netlist were run on the same bench with one part changed at a time (runs made for this document, not kept as a study). The nulling resistors, the Miller capacitors, the sense capacitors and the sense strings each swapped for an ideal element of the model's value move no figure by more than 0.6 MHz or 0.1 degree at tt, so the kit's passive models are not the cause. Without the sense capacitors the op-amp gives 71.5, 66.4 and 65.4 degrees at tt, ss_cold and ff_hot (137.5, 246.0 and 95.9 MHz): the 201 fF a side cost it 9 to 11 degrees, against 7 degrees on SKY130, and the model's 79.5 degrees at tt, which counts them, lies 8 degrees over even the schematic without them. The ss_cold crossover lies far above the prediction in both cases, so the gap is in the transistors' part of the model on this kit.

Not done yet
------------

The common-mode loop, the common-mode step and the input common-mode window have been run on SKY130 only. The op-amps have no SG13G2 layout, so nothing here is extracted, and the SG13G2 summer op-amp is not built yet.
