Geometry check
==============

1 Design
--------

The sign-off tool checks no matching geometry, so the project carries its
own check in ``src/assayfront/geometry.py``, called per cell by
``tools/geometry.py``. It reads the GDS of a cell and the netlist that the
same typed object wrote, and proves two things for every group that the
netlist declares. A mirror row must be drawn in its declared common-centroid
pattern, with dummies at both ends and every unit the same way round. A guard
ring must be one closed tap ring around the groups it surrounds, contacted
along its whole length.

The declaration is written by ``views.spice_lines`` from the ``groups`` of
the layout, which ``prims.Mirror`` and ``prims.GuardRing`` fill and
``Layout.place`` carries with its prefix. It is given as comment lines right
after the ``.subckt`` line, which SPICE readers and Netgen skip. The lines are
listed in the table below.

==============================================  ===========================================
Line                                            Meaning
==============================================  ===========================================
``*.groups N``                                  the cell declares N groups, 0 included
``*.group mirror NAME units=dummy,A,B,...``     a mirror row and its units in row order
``*.unit NAME I LETTER XDEV ...``               the netlist devices of unit I of row NAME
``*.group ring NAME net=NET around=G1,G2``      a ring on NET around groups declared before
==============================================  ===========================================

The check traces its own connectivity in the GDS with gdstk. The top cell is
flattened and read in nanometres, where every coordinate of the file is a
whole number. The shapes of each layer are merged, and source and drain
regions are the diffusion outside poly. Contacts join source and drain
regions, taps and poly to li through licon, and each metal to the next
through mcon, via, via2 and via3. Pin labels on li and met1 to met4 name the
nets. A gate is poly over diffusion, and its channel runs between the two
opposite edges that touch source or drain regions.

The gates of one diffusion island form one drawn unit. A source or drain
region without a contact is an inner node of gates in series, and it must
join exactly two gates. Each unit is reduced to its gate net and its chains
of gates from one contacted net to another, with the W and L of every gate.
The netlist devices of a declared unit are reduced in the same way, taking a
net as inner when it is no port and no device outside the unit uses it. A
drawn unit takes the letter of the declared unit it equals. Units of
``eiref_mirror``, four gates of L = 20 µm in series, are matched as one chain
from vdd to the drain net, and a dummy as a chain from vdd back to vdd with
vdd on its gate.

Inner nets of a block carry no label, because the sign-off tool takes every
label in the top cell as a port. The declared nets of a row that no label in
the cell names are therefore mapped one to one onto unlabelled drawn nets
before the units are compared. A labelled drawn net stands only for the
declared net of its name. A mapping fits when it gives every lettered unit
its declared count, and when every chain that touches a mapped net has its
counterpart on the other side, with the same W and L, the same labelled or
mapped nets, and any other unlabelled net standing for a declared net that
is neither labelled nor mapped. The chains of the cell outside the row tie
the mapping down. In ``bias_rc`` the drains eiref_x1 and eiref_x2 and the
gate g carry no label, and the E_Iref units alone fit either way round, but
only one mapping puts the cascode whose drain is the labelled ictrl on
eiref_x2. Exactly one mapping must fit. When none fits, the mirror fails,
and when several fit, the check cannot decide.

The row of a mirror is the set of drawn units that lie across the band of its
lettered units, in order along the row. The lettered units must be
contiguous, the declared number of dummies must follow at each end, and the
drawn order must equal the declared one. The centroid of each letter is the
area-weighted mean of the centres of its drawn gates, and the greatest
distance between two centroids is compared with the tolerance. The source
net is the one net that every unit of the row reaches.

The ring of a guard-ring group is the smallest merged tap shape on the ring's
net whose bounding box holds every gate of the rows inside it and the outline
of any ring inside it. The tap is cut out of its bounding box, and a piece
that touches no edge of the box is a hole. There must be exactly one hole,
and it must hold everything inside. The licon cuts and the mcon cuts on the
tap are projected onto the centre line of the ring, and the widest gap
between neighbouring cuts around the loop is compared with the limit.

2 Rules
-------

The rules and their values are given in the following table.

===================  ==========================================  ========
Rule                 Condition                                   Value
===================  ==========================================  ========
Centroids            greatest distance between two letters       ≤ 5 nm
Dummies              declared and drawn at both ends of the row  ≥ 1
Orientation          source-to-drain direction of every gate     equal
Ring                 holes in the tap                            1
Ring contacts        widest licon gap and widest mcon gap        ≤ 2 µm
===================  ==========================================  ========

The units of a row are copies at whole pitches on the 5 nm grid, so the
centroids of a common-centroid row agree exactly and the tolerance of one
grid step admits no misplaced unit. A unit swapped with its neighbour moves
a centroid by half a pitch or more, which is 1.4 µm in the densest row built.

Every lettered unit must show the same source-to-drain direction at each
gate, in order along the row, as most units of the row do. Tilted implants
under the gate edges make the current of a transistor depend on that
direction, and a unit turned the other way carries an offset that no
centroid arrangement cancels. Dummies have no direction, so only the axis of
their channels is compared.

The cuts of each ring side stop short of its ends, which leaves about 1.2 µm
without a cut at every corner. The limit of 2 µm admits that and fails on any
side that has lost five cuts in a row. Substrate current collected midway in
such a gap then crosses at most 1 µm of tap, under four squares of the
0.29 µm ring width.

3 Use
-----

The check is called with the GDS path and the netlist, and takes the GDS
stem as the cell name unless ``--cell`` is given::

    python3 tools/geometry.py build/gds/sample_nvt_mirror.gds build/views/sample_nvt_mirror.spice

It prints the measured centroids, the orientation and the widest cut gaps of
every group, one ``FAIL`` line per fault, and ends with
``geometry <cell>: pass`` or ``geometry <cell>: FAIL in <groups>``. A cell
whose netlist declares no group passes with a printed note naming it. The
exit codes are given in the table below.

====  ==============================================================
Code  Meaning
====  ==============================================================
0     Every declared group was found and passed.
1     The check ran and found at least one fault.
2     The check could not run or could not decide, and the reason
      is printed.
====  ==============================================================

A check that cannot run is never a pass. Code 2 is returned for a missing or
unreadable GDS, a top cell other than the named one, a missing netlist, a
netlist without the subcircuit or without its ``*.groups`` line, any garbled
declaration or unparsed line in the subcircuit, and a declaration that names
a device the netlist lacks. It is also returned when a label lies on no metal,
when one net carries two labels, when a gate is not a rectangle or lacks a
source and drain on opposite sides, when an inner node joins other than two
gates, when two letters of a row have the same nets and sizes, when more
than one mapping of unlabelled nets fits a row, and when a ring is not a
rectangular frame. A declared group that is not found in the
GDS returns code 1.

``make geometry`` writes the views and runs the check on every
``build/gds/*.gds`` with its ``build/views/*.spice``. It fails when any cell
fails or when no GDS file exists. ``make signoff`` runs it after
``make antenna`` and before the sign-off. The tests in ``tests/test_geometry.py`` plant each fault in
a copy of a built GDS or netlist.

4 Results
---------

``make geometry`` was run at commit f06c662 on every cell of the library,
and every cell passed, as the table below shows. A ring around a resistor
has no row of its own, and cells with no declared group are listed at the
end.

=====================  ==============================  ========  ===========  ==========
Cell                   Drawn row                       Centroid  licon gap    mcon gap
=====================  ==============================  ========  ===========  ==========
bias_rc                dummy,A,B,B,A,dummy             0.0 nm    1.175 µm     1.085 µm
eiref_cascode          dummy,A,B,B,A,dummy             0.0 nm    1.175 µm     1.085 µm
eiref_mirror           dummy,A,B,B,A,dummy             0.0 nm    1.215 µm     1.165 µm
sample_cascode_mirror  dummy,A,B,B,A,dummy             0.0 nm    1.115 µm     1.235 µm
sample_nfet_mirror     dummy,B,B,A,A,B,B,dummy         0.0 nm    1.085 µm     1.165 µm
sample_nvt_mirror      dummy,A,B,B,A,dummy             0.0 nm    1.145 µm     1.195 µm
sample_pfet_ratio      dummy,C,A,B,C,C,B,A,C,dummy     0.0 nm    1.205 µm     1.165 µm
sample_resistor        ring only                       none      1.255 µm     1.325 µm
sample_resistor_r0     ring only                       none      1.035 µm     1.145 µm
=====================  ==============================  ========  ===========  ==========

The cells sample_capacitor, sample_inverter, sample_nor2, sample_switch_p
and sample_switch_tg declare no group, and the check passes them with a
note. In bias_rc the three declared nets of the E_Iref row that carry no
label (g, eiref_x1 and eiref_x2) are mapped one to one onto the drawn nets.

Every lettered unit of the E_Iref rows, ``sample_nvt_mirror`` and
``sample_pfet_ratio`` runs source to drain in +x, and those of
``sample_nfet_mirror`` run +x and −x in their two fingers.

5 Limits
--------

The check does not cover the cases below.

- Nets are named by pin labels and by the one mapping of unlabelled nets
  that fits. A row whose unlabelled nets are not tied down by the chains
  around them cannot be decided, even when it is drawn correctly.
- The chains of the netlist and of the drawing are compared around mapped
  nets only. Series devices that the netlist joins through an inner net but
  the drawing contacts in between do not compare and fail the mapping.
- A unit is one diffusion island, so rows that share diffusion between units
  are not supported and fail.
- Only rectangular rings are measured, and only licon and mcon cuts on the
  tap are counted. Vias above metal 1 and the width of the ring are not
  checked.
- A ring whose group declares nothing inside it is checked for closure and
  cuts only, and it must be the only tap on its net in the cell.
- The gate contact side, the routing of drains and gates, and the matching
  of wire resistance between units are not checked.
- Centroids are compared in the plane only. Stress from the guard ring, the
  well edge or shallow trench isolation is not modelled beyond the dummies.
- A subcircuit line continued with ``+`` is not read and fails the check.
