Control logic gates
===================

1 Design
--------

The control logic of ``bias_rc`` is built from static CMOS gates drawn by
``assayfront.logic``. ``Inverter`` and ``Nor2`` take one typed nfet and one
typed pfet and draw every gate of the schematic with them. Both are made
from ``Group``, which draws any small set of thin-oxide transistors with
named drain, gate, source and body nets. A group can also hold the loose
devices of the sample delay and the sample switch.

A group is self-contained for wells and substrate. The nfets stand in one
row over a contacted ptap strip tied to vss, and the pfets stand in a row
mirrored above them under a contacted ntap strip in the n-well, tied to vdd.
Sources on a rail are joined to their tap strip in metal 1. The other nets
meet on horizontal met2 tracks in a channel between the two rows, reached by
vertical met1 risers with one via each. No shape is drawn on met3 or above.

The ports of the two gates are listed below. Every pin is a met2 rectangle,
so the level above can land on it with a via2 from met3.

=====  =========  ============================================================
Port   Direction  Pin
=====  =========  ============================================================
vdd    supply     met2 over the ntap strip along the top edge
vss    supply     met2 over the ptap strip along the bottom edge
a      input      met2 track in the channel, at least 0.6 µm by 0.3 µm
b      input      met2 track in the channel (``Nor2`` only)
y      output     met2 track in the channel
=====  =========  ============================================================

The nets of every port can be renamed. ``Nor2`` keeps the node between its
series pfets as the internal net ``pm``, so no port may be called ``pm``.

2 Devices
---------

The netlists of the gates are the subcircuits ``bias_rc_inv`` and
``bias_rc_nor2`` of ``schematics/bias_rc.spice`` when they are built with
the devices of that schematic, as the table below shows.

==========  ========  ==========================  ==================
Gate        Device    Drain, gate, source, body   Model
==========  ========  ==========================  ==================
Inverter    p         y, a, vdd, vdd              pfet given as p
Inverter    n         y, a, vss, vss              nfet given as n
Nor2        pa        pm, a, vdd, vdd             pfet given as p
Nor2        pb        y, b, pm, vdd               pfet given as p
Nor2        na        y, a, vss, vss              nfet given as n
Nor2        nb        y, b, vss, vss              nfet given as n
==========  ========  ==========================  ==================

A group refuses a body that is not at the rail of its row, a gate on a rail,
a drain or source on the rail of the other row, a device whose drain and
source share a net, thick-oxide devices, and an internal net that reaches
only one terminal. A drain on the rail is drawn as the source, next to the
tap strip, and the netlist keeps the terminal order given. Risers of two
nets that meet in the channel set the order of the tracks. When the
constraints form a loop the group is refused, and the members must be given
in another order.

3 Sample cells
--------------

Two sample cells are signed off on their own. Their sizes below are read
from their LEF views.

===================  ======================================  ==================
Cell                 Devices                                 Size
===================  ======================================  ==================
``sample_inverter``  nfet_01v8 and pfet_01v8, W 0.42 L 0.5   2.295 by 6.205 µm
``sample_nor2``      two of each, W 0.42 L 0.5               4.990 by 7.085 µm
===================  ======================================  ==================

The n-well of the pfet row reaches 0.18 µm past the ntap strip on three
sides and forms the top of the cell outline. A block must keep 1.27 µm between it and the well of a
neighbour, or merge the two wells.

4 Verification
--------------

``signoff run signoff/potentiostat.toml --only drawn`` passed drc, lvs, pex
and lef on both sample cells. The wiring capacitance of the extraction is
2.74 fF for ``sample_inverter`` and 7.04 fF for ``sample_nor2``.

The test ``test_truth_table_on_extracted_netlist`` writes the views of each
sample cell, runs ``signoff extract`` on it and simulates
``build/extracted/CELL.spice`` in ngspice at tt, 27 °C and 1.2 V with one
thread. Every input combination is held for 20 ns with 0.1 ns edges and the
first one is applied again at the end. The output carries 5 fF and is read
1 ns before each change, and it must lie above 90 % or below 10 % of vdd as
the logic function requires. The levels of one run are given below.

===================  =======================  ==========================
Cell                 Inputs in order          y
===================  =======================  ==========================
``sample_inverter``  a = 0, 1, 0              1.2, 0.0, 1.2 V
``sample_nor2``      ab = 00, 01, 10, 11, 00  1.2, 0.0, 0.0, 0.0, 1.2 V
===================  =======================  ==========================
