Resistor
========

1 Design
--------

``prims.Resistor`` draws the kit's sky130_fd_pr__res_xhigh_po_0p35 as a
serpentine of equal vertical bars, 0.35 µm wide, joined on li at alternate
ends. Each bar is a straight resistor with a head at both ends, and each head
holds one 0.19 µm by 2.0 µm contact slot. Current enters at the bottom of the
first bar (``p``) and leaves at the free head of the last bar (``n``), which is
at the top for an odd number of bars and at the bottom for an even number.
Both terminals are stacked up to metal 2, and metal 3 and above are left free
for the routing above. The body terminal is the substrate, so the resistor
holds no tap and must be placed inside a ptap guard ring tied to its body net.

The object is built as ``Resistor(length, legs=1, p="p", n="n", body="vss",
name="res")`` with ``length`` the total body length in µm, or as
``Resistor.from_ohms(ohms, legs=...)``. Construction refuses a length that is
not positive, a length or a bar length off the 5 nm grid, fewer than one bar
and a bar shorter than the kit's 0.5 µm minimum.

The ports of the object are listed below.

=====  =======  ==========================================================
Port   Layer    Description
=====  =======  ==========================================================
p      met2     head of the first bar
n      met2     free head of the last bar
body   (none)   substrate, tied by the guard ring around the resistor
=====  =======  ==========================================================

2 Netlist
---------

The netlist holds one sky130_fd_pr__res_xhigh_po_0p35 instance for each bar,
in series through nodes ``NAME_n1`` to ``NAME_nK-1``, each with ``l`` equal to
the bar length. Magic reads every head as an xpc contact, so it extracts the
drawing as exactly these instances, and the netlist that is simulated after
extraction holds two heads for each bar. Sign-off LVS merges series resistors
and does not compare resistor bodies, so the bar count and lengths are
checked by the project's own test against Magic's netlist.

3 Geometry
----------

The drawn values are given in the following table.

=======================  ========  ==================================================
Item                     Value     Reason
=======================  ========  ==================================================
bar width                0.35 µm   fixed width of the 0p35 device
head beyond poly.res     2.08 µm   2.0 µm slot and 0.08 µm poly end, so the xpc
                                   region reaches Magic's 2.16 µm extension rule
bar space                0.48 µm   poly.9, resistor poly to other poly
npc enclosure            0.095 µm  as Magic writes it for the device
psdm enclosure           0.11 µm   as Magic writes it for the device
urpm enclosure           0.4 µm    twice the rule, so that the tap implant of a
                                   guard ring at its default 0.3 µm clearance stays
                                   0.38 µm from the resistor's psdm
urpm width               1.27 µm   urpm.1a, reached on a single bar by a wider margin
=======================  ========  ==================================================

4 Resistance
------------

The ``ohms`` property gives the value at tt and zero bias from the kit's
subcircuit sky130_fd_pr__res_xhigh_po in
``libs.tech/combined/continuous/models_resistors.spice``. Each bar of length
l contributes 2000 Ω/sq × (l − 0.0592 µm) / 0.2712 µm for the body and
111.95 Ω for each of its two heads. ``from_ohms`` inverts this and rounds each
bar to the 5 nm grid.

The sizes that ``bias_rc`` uses are listed below. The outline includes the
urpm margin and excludes the guard ring.

=====  =========  ====  ==========  ================  ===========
Use    Length     Bars  Bar length  Outline           Hand value
=====  =========  ====  ==========  ================  ===========
R0     1750 µm    40    43.75 µm    33.52 × 48.71 µm  12.899 MΩ
Xdr    220 µm     5     44 µm       4.47 × 48.96 µm   1.6216 MΩ
Xr     20 µm      1     20 µm       1.27 × 24.96 µm   0.1473 MΩ
=====  =========  ====  ==========  ================  ===========

Note that R0 at 1750 µm is 12.9 MΩ in the model, not the 10 MΩ of
1750 / 0.35 squares at 2 kΩ/sq, because the model narrows the body by
0.079 µm. ``Resistor.from_ohms(10e6, legs=40)`` gives 1357 µm.

5 Verification
--------------

``sample_resistor`` (220 µm in five bars) and ``sample_resistor_r0`` (R0 in
40 bars) sit in ptap guard rings on ``vss`` and pass drc, lvs, pex and lef of
``signoff run signoff/potentiostat.toml --only drawn``. The test
``tests/test_resistor.py`` writes each sample, runs ``signoff extract`` on it
and an ngspice operating point at tt with 1 nA from ``p`` to ``n`` on the
extracted netlist. The results are given in the following table.

====================  ===================  ===========  ===========
Cell                  Extracted instances  Simulated    Hand
====================  ===================  ===========  ===========
sample_resistor       5, l = 44 µm         1.62164 MΩ   1.62164 MΩ
sample_resistor_r0    40, l = 43.75 µm     12.8993 MΩ   12.8994 MΩ
====================  ===================  ===========  ===========

The test requires agreement within 2 %.
