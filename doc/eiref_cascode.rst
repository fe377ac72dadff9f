eiref_cascode
=============

1 Design
--------

``eiref_cascode`` is the E_Iref mirror of ``bias_rc`` with its cascodes, as
the subcircuit ``bias_rc_eiref`` of ``schematics/bias_rc.spice`` holds it.
The main devices are those of ``eiref_mirror``, built from pfet_01v8_lvt
units of one W = 20 µm finger with four L = 20 µm gates in series, placed in
the pattern ABBA with one dummy unit at each end. Their gates are on the held
gate line ``g``, and their drains are ``x1`` (diode side, device A) and ``x2``
(E_Iref side, device B). A pfet_01v8_lvt cascode of W = 8 µm and L = 4 µm
sits on each drain with its gate on ``iref``, and passes the current on to
``a`` and ``ictrl``. The body of each cascode is its own source. The bias
resistor between ``a`` and ``iref``, the sample switch that holds ``g`` and
the power-down devices are not part of the cell and are placed around it in
``bias_rc``.

The ports of the cell are listed below. Every pin is a metal 2 rectangle, and
the cell draws no metal 3.

=====  =========  ==============================================================
Port   Direction  Description
=====  =========  ==============================================================
vdd    supply     1.2 V, main sources and bodies, dummies and the guard ring
g      input      held gate line of the main devices
iref   input      gates of both cascodes
x1     inout      drain of device A, source and body of its cascode
x2     inout      drain of device B, source and body of its cascode
a      output     drain of the diode-side cascode, into the bias resistor
ictrl  output     E_Iref
=====  =========  ==============================================================

The devices of the cell are given in the following table.

============  =====  ===================================  ======  =============
Device        Count  Size                                 Body    Model
============  =====  ===================================  ======  =============
A             2      W = 20 µm, four L = 20 µm in series  vdd     pfet_01v8_lvt
B             2      W = 20 µm, four L = 20 µm in series  vdd     pfet_01v8_lvt
dummy         2      W = 20 µm, four L = 20 µm in series  vdd     pfet_01v8_lvt
cascode of A  1      W = 8 µm, L = 4 µm                   x1      pfet_01v8_lvt
cascode of B  1      W = 8 µm, L = 4 µm                   x2      pfet_01v8_lvt
============  =====  ===================================  ======  =============

The dummies have gate, source and drain at vdd.

2 Layout
--------

The main row and its metal 2 tracks for ``g``, ``x1`` and ``x2`` are drawn
as in ``eiref_mirror`` and are enclosed by an ntap guard ring on vdd. The two
cascodes form a second row above the ring, centred on the main row, with the
``iref``, ``a`` and ``ictrl`` tracks above them. Each cascode has an n-well
of its own with an ntap strip below its diffusion, tied to its source. The
n-wells are 1.27 µm from each other and from the n-well of the guard ring.
Each cascode source crosses the ring on metal 2 and lands on its drain track
through a metal 1 drop inside the ring. The ``vdd`` pin is a metal 2 strip
over the bottom side of the ring.

The drawn cell is 501.04 µm by 39.07 µm (19576 µm²), read from its LEF. It is
as wide as ``eiref_mirror``.

3 Characteristics
-----------------

The figures below are from ngspice with the tt models at 27 °C. The deck
``cell_output.sp`` in ``studies/eiref_cascode`` loads ``views/eiref_cascode.spice``,
draws 750 nA from ``iref``, places the bias resistor of ``bias_rc_eiref``
(res_xhigh_po_0p35, L = 20 µm) between ``a`` and ``iref`` and ties ``g`` to
``a`` in place of the closed sample switch. The error is E_Iref minus 750 nA.

=======  ===============  ========  ========
ictrl    E_Iref error     V(x1)     V(x2)
=======  ===============  ========  ========
0.3 V    +0.117 nA        0.926 V   0.926 V
0.5 V    −0.031 nA        0.926 V   0.927 V
0.7 V    −0.422 nA        0.926 V   0.929 V
=======  ===============  ========  ========

In the same runs ``a`` sits at 0.464 V and ``iref`` at 0.353 V.

4 Sign-off
----------

The cell is in the library of ``signoff/potentiostat.toml`` with its layout,
schematic and LEF. ``signoff run signoff/potentiostat.toml --only drawn``
reports drc, lvs, pex and lef passed for it, and Magic's extraction gives the
bodies of the cascodes as ``x1`` and ``x2``. ``tools/antenna.py`` reports no
antenna violations in its GDS.

5 Limits of this characterisation
---------------------------------

The following was not run. Mismatch, corners other than tt and 27 °C,
simulation of the extracted netlist, and the cell inside ``bias_rc``, whose
bench still runs the schematic.
