bias_rc
=======

1 Design
--------

``bias_rc`` turns the 750 nA drawn out of the iref pin into E_Iref, the
first term of I_ctrl, and into the filtered bias of both OTAs. The iref pin
is the diode side of a cascoded pfet_01v8_lvt mirror. The mirror gates sit
on a held gate line ``g`` that a sample switch joins to the diode node ``a``
some 2 µs after pd falls, so E_Iref is taken ahead of R0 and the gate line
keeps its voltage through sleep. The OTA bias line ``pbias`` follows ``g``
through R0 (res_xhigh_po, 1750 µm at 0.35 µm) with C0 (nine cap_mim_m3_1
units of 23.2 µm) to vdd. While ``fast`` is high and pd is low a
transmission gate bypasses R0. Two pfet_01v8_lvt outputs on ``pbias`` source
250 nA each into the NMOS bias diodes of OTA1 and OTA2 through pfet_01v8
power-down switches. ``pbias`` itself is the PMOS bias of the OTAs. The
design and its wake-up study are in ``doc/eiref_wake.rst``, the hand sizing
of the line in ``doc/bias_sizing.rst``.

The cell is drawn by the typed block ``blocks.BiasRC`` (source
``src/assayfront/bias.py``), and its layout is checked against the separate
schematic ``schematics/bias_rc.spice``, which is the netlist that the
schematic-level runs simulate.

.. code-block:: python

   from assayfront import blocks
   b = blocks.BiasRC(iref=750e-9, r="res_xhigh_po", c="cap_mim_m3_1",
                     fast_settle=True)
   b.write(spice="out/bias.spice", gds="out/bias.gds", lef="out/bias.lef")

The block is sized for 750 nA, res_xhigh_po and cap_mim_m3_1 only, and
refuses other values. ``fast_settle=False`` leaves out the bypass and its
logic and drops the ``fast`` port. That variant is not signed off.

2 Ports
-------

The ports are listed below. Each pin is a metal 2 trunk of the routing
channel.

======  =========  =============================================================
Port    Direction  Description
======  =========  =============================================================
vdd     supply     1.2 V
vss     supply     ground, substrate
iref    input      750 nA drawn out of the pin by the chip reference
ictrl   output     E_Iref, held between 0.3 V and 0.7 V by the load
pd      input      power-down, active high
fast    input      bypass of R0 while high and pd is low
pbias   output     filtered PMOS bias line of the OTAs
ibn_re  output     250 nA into the NMOS bias diode of OTA1, off in power-down
ibn_we  output     250 nA into the NMOS bias diode of OTA2, off in power-down
======  =========  =============================================================

3 Parts
-------

The block is built from the primitives of the library, as listed below.

==========  ===============================================  =====================
Part        Content                                          Primitive
==========  ===============================================  =====================
eiref       E_Iref mirror, ABBA with dummies, cascodes       ``EirefCascode``
            with their bodies on their sources, ntap ring
c0          C0, 3 × 3 cap_mim_m3_1 units of 23.2 µm          ``prims.Capacitor``
r0          R0, 40 bars of 43.75 µm, ptap ring               ``prims.Resistor``
cd          sample delay capacitor, 22.4 µm                  ``prims.Capacitor``
rd          sample delay resistor, 220 µm in 5 bars          ``prims.Resistor``
rs          bias drop of the diode side, 20 µm in 2 bars     ``prims.Resistor``
ctl         control logic, sample switch, pull-up and        ``logic.Group``
            bypass transmission gate
out         bias outputs W 2 L 12 and power-down switches    ``logic.Group``
            W 40 L 0.5 in 8 fingers
==========  ===============================================  =====================

The eiref part forms the top row and the others the bottom row. Between the
rows a channel of metal 2 trunks, one for each block net, is reached from
every pin by a metal 3 riser. The capacitors are reached on their own
metal 3, and no riser crosses a capacitor plate of another net. The cell
measures 501.04 µm × 123.57 µm (61914 µm²).

The schematic lists what the layout holds beyond the circuit: the two dummy
units of the E_Iref row (four series gates each, every terminal on vdd) and
the nine C0 units. Each resistor extracts as one res_xhigh_po element per
bar, in series.

4 Sign-off
----------

RESULTS_SIGNOFF

5 Characterisation after extraction
-----------------------------------

RESULTS_SPEC

6 Limits of the design
----------------------

RESULTS_LIMITS
