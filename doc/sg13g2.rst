Integrator op-amp on SG13G2
===========================

The SG13G2 op-amp is the SKY130 integrator op-amp moved to 1.2 V. It keeps the topology, the instance and node names and the sizing groups of the document "Integrator op-amp": a fully differential two-stage Miller amplifier with an NMOS pair, PMOS loads driven by a continuous-time CMFB, PMOS drivers with NMOS sinks, and a MIM capacitor in series with a nulling resistor on each side. Both kits' templates include the same body, ``templates/common/two_stage.j2``, so only the device lines differ.

The sizes live in ``sizing/sg13g2/opamp.toml``, which the op-amp sizer writes from the gm/ID tables (``make sizing SPEC=specs/ctdsm_sg13g2.toml``, see the document "Integrator op-amp", section "Sizing from the gm/ID tables"). ``netlist/sg13g2/opamp.spice`` is rendered from it (``make netlist/sg13g2/opamp.spice``), and ``loopsizer design specs/ctdsm_sg13g2.toml --no-layout --no-behavioural`` writes the same netlist under ``build/ctdsm_sg13g2/netlist``.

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

The sizer runs with the SKY130 rules and its own choices for this kit: the pair at 0.92, 1.5 or 2.45 um, the loads and mirrors at 1.5, 2.45 or 4 um, and the drivers at gm/ID 12 to 18, because the SG13G2 NMOS gives little intrinsic gain at 1.2 V. No candidate within 140 uA reaches 53 or 50 dB at every corner, so the sizer fell back to the loop's need of 45.8 dB at every corner with the specification's 50 dB at tt, the corner of its rows. The winner draws 135 uA.

==========  ==========  ============  ======  ======  =====  ======================================
Group       Devices     Type          W (um)  L (um)  m      Current and role
==========  ==========  ============  ======  ======  =====  ======================================
bias        XMB         sg13_lv_nmos  2       1.5     2      5 uA, mirror reference
tail        XM0         sg13_lv_nmos  2       1.5     20     50 uA
pair        XM1, XM2    sg13_lv_nmos  5       0.92    1      25 uA each, gm/ID = 12
load        XM3, XM4    sg13_lv_pmos  4.5     2.45    10     25 uA each
driver      XM5, XM6    sg13_lv_pmos  5       0.35    9      35 uA less the load's, gm/ID = 18
sink        XM7, XM8    sg13_lv_nmos  2       1.5     14     35 uA each
cm_pair     XM9, XM10   sg13_lv_nmos  5       1.5     2      5 uA each
cm_tail     XM11        sg13_lv_nmos  2       1.5     4      10 uA
cm_load     XM12, 13    sg13_lv_pmos  4.5     2.45    2      5 uA each, a fifth of the load
zero        XRZ1, 2     rhigh         0.5     1.16    1      4.0 kOhm
sense       XRS1, 2     rhigh         0.5     17      10     554 kOhm per side (10 segments)
miller      XCC1, 2     cap_cmim      21.57   21.57   --     0.70 pF
==========  ==========  ============  ======  ======  =====  ======================================

The rhigh strip is modelled from a ``.op`` of two strips at tt (10.0 kOhm for 0.5 by 3 um, 55.4 kOhm for 0.5 by 17 um), 3243 Ohm per um of length at 0.5 um width plus 271 Ohm of heads, and cap_cmim as 1.5 fF/um² with its edge folded into a 0.05 um side increment. The hand-sized op-amp that came before (10 uA tail, 16 driver fingers, 90 uA) gave 51.8 dB at tt and 48.9 dB at ff_hot.

Figures at each corner
----------------------

The testbench ``benches/sg13g2/opamp_ac.sp`` makes the same measurement as the SKY130 one (document "Integrator op-amp", section "Testbench"), with the same provisional passives. The kit's models come from signoff, with typical passives at every corner. Every row of the SG13G2 specification is a stretch row at tt, and an analog configuration whose rows are all stretch rows can't pass ``signoff run``. Until the layout exists, CI therefore runs ``make sg13g2``, which renders the netlist and prints the rows with

::

    signoff sim signoff/ctdsm_sg13g2.toml opamp_ac --schematic

That command runs tt only, because the rows name tt only. The other corners were run with ``--corner tt,ss_cold,ff_hot`` on the sized netlist, beside the sizer's prediction:

=========  ==============================  ==============================  =======  =========  ============
Corner     Predicted                       Schematic                       Vx (V)   Vocm (V)   Current (uA)
=========  ==============================  ==============================  =======  =========  ============
tt         50.66 dB, 53.6 MHz, 73.8 deg    50.71 dB, 54.9 MHz, 73.8 deg    0.720    0.600      138.2
ss_cold    51.32 dB, 60.2 MHz, 76.6 deg    51.38 dB, 75.8 MHz, 76.3 deg    0.648    0.540      127.8
ff_hot     48.50 dB, 42.9 MHz, 71.5 deg    48.60 dB, 40.1 MHz, 66.1 deg    0.792    0.659      147.2
=========  ==============================  ==============================  =======  =========  ============

The current is the op-amp's own supply current with ibias. ``signoff sim`` exits with an error when a run gives no figure, but not when a figure misses its limit. ``tests/test_sizer_sim.py`` holds the prediction to the schematic within 20 % at every corner. At ss_cold the UGF is 26 % above the prediction, which the test keeps as an expected failure and ``signoff/pending`` lists.

Not done yet
------------

The common-mode loop, the common-mode step and the input common-mode window have been run on SKY130 only. The op-amp has no SG13G2 layout, so nothing here is extracted.
