Switch
======

1 Design
--------

``prims.Switch`` is the analog switch of the library. It connects ``a`` and
``b`` through a transmission gate (kind ``tg``), one NMOS (kind ``n``) or one
PMOS (kind ``p``). The NMOS has its gate on ``en`` and its body on ``vss``,
and the PMOS has its gate on ``enb`` and its body on ``vdd``. Both devices
are typed ``dev.Mosfet`` objects of any flavour of the right polarity, so the
size, finger count and series stack of each are chosen by the block that
uses the switch.

A switch is built as follows.

.. code-block:: python

    from assayfront import dev, prims
    sw = prims.Switch(kind="tg", n=dev.nfet_01v8(w=0.42, l=0.15),
                      p=dev.pfet_01v8(w=0.42, l=0.15), a="g", b="pbias",
                      en="byp", enb="bypb")

An unknown kind, a device of the wrong polarity, a missing device, a device
that the kind does not take, and net names that are empty, hold a space or
repeat each raise a ``SwitchError``, which is a ``ValueError``.

The ports of a switch are listed below, in the order of the netlist.

=====  ==========  =========  ===================================================
Port   Kinds       Pin layer  Description
=====  ==========  =========  ===================================================
a      all         met2       drains, rail along the top of the cell
b      all         met2       sources, rail above the tap row
en     tg, n       met2       NMOS gate, on when high
enb    tg, p       met2       PMOS gate, on when low
vdd    tg, p       met2       PMOS body, on the ntap strip in the n-well
vss    all         met2       NMOS body and substrate, on the ptap strip
=====  ==========  =========  ===================================================

2 Layout
--------

The devices are drawn by ``dev`` with vertical gates and are placed in one
row, the NMOS at the left. Their drain buses are raised to one level and
joined by the ``a`` rail, and their source buses are joined by the ``b``
rail. Each gate pad is grown to 0.4 µm by 0.4 µm on metal 1 and metal 2. A
row of tap strips lies below the ``b`` rail. The PMOS has an ntap strip of
its own width inside its n-well, and a ptap strip ties the substrate to
``vss`` next to the NMOS. A lone PMOS gets a ptap strip too, placed at the
left of its n-well, so every switch ties the substrate where it is placed.

Every pin is a metal 2 rectangle of at least 0.28 µm in each direction, so
it takes a via2 from metal 3. The cell draws nothing on metal 3 or above.
The n-well reaches the bottom and right edges of the cell, so an n-well of
another net must be placed at least 1.27 µm from those edges.

The two sample cells below hold the sizes that ``bias_rc`` uses. The sizes
are read from their LEF.

==================  ====  ==============================  ==============  ===========
Cell                Kind  Devices                         Size            Area
==================  ====  ==============================  ==============  ===========
sample_switch_tg    tg    nfet_01v8 and pfet_01v8,        4.005 µm by     10.73 µm²
                          W 0.42 µm, L 0.15 µm            2.680 µm
sample_switch_p     p     pfet_01v8, W 40 µm, L 0.5 µm,   8.195 µm by     59.50 µm²
                          8 fingers of 5 µm               7.260 µm
==================  ====  ==============================  ==============  ===========

``sample_switch_tg`` is the bypass across R0, between the nets ``g`` and
``pbias``. ``sample_switch_p`` is one of the power-down switches in series
with a bias output, with its body on ``vdd`` as in the schematic.

3 Characteristics
-----------------

The on-resistance below was computed by ngspice with the tt models at
27 °C on the netlists that ``signoff extract`` writes for the two sample
cells. The supply is 1.2 V, the switch is on, and both of its terminals sit
at the voltage given, with 10 mV across it. The deck is
``studies/switch/ron.sp`` and is run with ``ngspice -b ron.sp`` from its
folder after the extraction.

==========  ==================  ==================
Terminals   sample_switch_tg    sample_switch_p
==========  ==================  ==================
0 V         4.0 kΩ              125 GΩ
0.30 V      17.4 kΩ             125 GΩ
0.45 V      205 kΩ              65 GΩ
0.60 V      2.44 MΩ             394 MΩ
0.75 V      287 kΩ              1.86 MΩ
0.90 V      59.2 kΩ             43.3 kΩ
1.19 V      17.9 kΩ             0.87 kΩ
==========  ==================  ==================

At a 1.2 V supply neither device of the minimum transmission gate conducts
well near mid-rail, and its on-resistance peaks at 2.65 MΩ with the
terminals at 0.58 V.

4 Sign-off
----------

Both sample cells are in the library of ``signoff/potentiostat.toml``.
``signoff run signoff/potentiostat.toml --only drawn`` passes drc, lvs, pex
and lef on them. ``tools/antenna.py``, run on the GDS of each, reports no
violation.

5 Limits of this characterisation
---------------------------------

Only the tt corner at 27 °C was run. Charge injection, the off leakage
between ``a`` and ``b``, and the behaviour in ``bias_rc`` with its R0 and
C0 were not simulated on the drawn cells.
