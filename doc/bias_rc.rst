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

The signoff run of commit 4303b31 (``signoff run signoff/potentiostat.toml``
on a clean clone, 8 cores) passed drc, lvs, pex and lef for ``bias_rc``. The
layout is compared with ``schematics/bias_rc.spice``, not with the netlist
that the typed object writes, so LVS checks the drawing against the circuit
that was simulated. ``make geometry`` finds the E_Iref row in the pattern
dummy, A, B, B, A, dummy with both centroids at the row centre and its ntap
ring closed and contacted. ``make antenna`` runs Magic's antenna rules on the
cell.

The ptap rings around the three resistors are not declared to the geometry
check, which finds a ring by the matched group inside it, and they stand on
the pending list. The sample cells ``sample_resistor`` and
``sample_resistor_r0`` check the same ring around a resistor alone.

5 Characterisation after extraction
-----------------------------------

The rows of ``bias_rc`` run on the extracted netlist at the twelve corners
of the lock, with the bench ``benches/bias.sp``. The table below gives the
figures of the signoff run of commit 4303b31, and those of
bias_line_wake_long_sleep from the run of commit 3f87722, which added the
row. The other figures of that run are the same as those of 4303b31.

========================  ===========  ====================================  ========
Row                       Limit        Result (worst corner)                 Status
========================  ===========  ====================================  ========
eiref_wake, held nodes    14 µs        7.3 µs (ss_m40) to 28.2 µs (ff_85)    7 of 12
eiref_wake, rail starts   14 µs        108 µs to 589 µs (ss_m40)             missed
eiref_wake_fast_early     14 µs        5.6 µs to 27.7 µs (ff_85)             9 of 12
eiref_wake_long_sleep     14 µs        5.2 µs to 30.7 µs (ff_85)             4 of 12
bias_line_wake, held      8 µs         8.7 µs to 396 µs (ss_85)              missed
bias_line_wake, rails     8 µs         772 µs to 993 µs (ss_m40)             missed
bias_line_wake_long_sl.   8 µs         8.4 µs to 550 µs (ss_85)              missed
eiref_error               ±1.0 nA      −0.74 nA (ff_85, ictrl 0.7 V)         met
eiref_mismatch            ±5.2 nA      −3.29 nA to +3.63 nA, 40 samples      met
bias_line_leakage         ±20 pA       −0.57 pA (ss_m40)                     met
bias_powerdown_current    3 nA         1.20 nA (ff_85)                       stretch,
                                                                             met
========================  ===========  ====================================  ========

The first run after layout missed eiref_wake at every corner by about
15 µs. E_Iref left its 1 nA band for 0.1 µs at the fall of fast, because the
``fast`` track of the control group ran beside the sample switch midpoint
``m`` with 1.1 fF of coupling, and the edge kicked the diode node. The bypass
logic was moved into a group of its own, and the channel trunks were ordered
so that the switching controls sit lowest and ``ictrl`` highest. At tt_27
eiref_wake then fell from 15.06 µs to 10.16 µs (``signoff sim ... bias
--corner tt_27 --samples 0``).

The hand sizing of the line agrees with an .ac run of the extracted netlist
within 0.1 % in f_c and within 4 % in the bypass time constant
(``doc/bias_sizing.rst`` section 5).

6 Limits of the design
----------------------

The wake-up rows stay unmet. The E_Iref line is within 0.1 nA about 2 µs
after pd falls, and the closing sample switch then kicks E_Iref by up to
60 nA, because the cascode drain drifts while the switch is open. From a
rail nothing restores the held line within its budget. The three E_Iref
schemes that were simulated are recorded in ``doc/eiref_wake.rst``.

The bias line cannot settle to 0.1 % in 8 µs with this diode. With R0
bypassed the diode's g_m of about 5.6 µS drives C0 and the 27 pF of E_Iref
gates on the gate line through 106 kΩ to 604 kΩ of bypass, a time constant
of 5.4 µs to 9.9 µs. The minimum transmission gate conducts poorly near the
line voltage (2.65 MΩ at 0.58 V, ``doc/switch.rst``). Even an ideal bypass
leaves (C0 + C_g)/g_m near 6.6 µs, so the line must stay within its band
through sleep and wake-up rather than be restored.

R0 is 12.84 MΩ in the kit's model, not 10 MΩ, because the model narrows the
body to 0.271 µm, and f_c is 1.16 kHz after extraction against the 1.4 kHz
of the plan. The schematic keeps the 1750 µm that was simulated.
