Antenna check
=============

1 Design
--------

The sign-off tool runs no antenna rules, so the project carries its own
check in ``tools/antenna.py``. It reads one GDS file into Magic with the
kit's ``sky130A.magicrc``, confirms that the named top cell was read, extracts
the cell (``extract do local`` and ``extract all``) and runs Magic's
``antennacheck`` in its debug mode, which prints every violation. The Magic
script runs in a temporary folder, so no extraction file is left in the tree.

The check is called with the GDS path and the top cell name::

    python3 tools/antenna.py build/gds/sample_nfet_mirror.gds sample_nfet_mirror

It prints one line per violation with the plane, the effective ratio, the
limit and the gate rectangle in micrometres, then the number of transistors
that Magic extracted, and ends with the line
``antenna <cell>: N violations``. The exit codes are given in the table
below.

====  ==============================================================
Code  Meaning
====  ==============================================================
0     The check ran to its end and found no violation.
1     The check ran to its end and found at least one violation.
2     The check could not run, and the reason is printed.
====  ==============================================================

A check that cannot run is never a pass. Code 2 is returned when magic is
not on PATH, the kit's Magic set-up is not under ``$PDK_ROOT``, the GDS file
is missing, Magic reports an error while reading it, the top cell is not in
it, Magic exits with a non-zero status or does not finish within 1800 s, or
its output lacks any of the script's end markers. The antenna section of the
output must lie between ``Running antenna checks.`` and
``antennacheck finished.``, and every line in it must be a known Magic
message, otherwise the check fails as well. The number of violations that
Magic prints must also agree with its feedback areas, to avoid a pass when
the debug lines are missing.

``make antenna`` writes the views and runs the check on every
``build/gds/*.gds``, taking the file stem as the top cell name. It fails when
any cell fails or when no GDS file exists. ``make signoff`` runs it before
the sign-off, and a failure stops the sign-off.

2 Rules
-------

The rules are the antenna section of the extraction style in the kit's
``sky130A.tech``, applied by Magic with the partial model. For each gate net
and each plane from local interconnect upward, Magic sums the area of that
plane alone that is connected to the gate through the plane and those below
it, and divides it by the gate area on the net. Routing layers are counted
by sidewall area (perimeter times layer thickness) and contacts by the
surface of their cuts. The ratios are listed in the following table.

============================  =========  ==========  =================
Layers                        Area       Gate ratio  Diffusion terms
============================  =========  ==========  =================
li                            sidewall   75          0, 450
mcon, via                     surface    3           0, 18
met1, met2, met3, met4, met5  sidewall   400         2200, 400
via2, via3, via4              surface    6           0, 36
============================  =========  ==========  =================

When the gate net also touches diffusion that is not part of a channel
(``tiedown alldiffnonfet``), such as the drain of a diode-connected device,
Magic raises the limit by the diffusion terms of the rule. Magic scales the
reported ratio to the largest limit of the rules, so for a gate net without
diffusion the printed limit is 400 on every plane. A gate of W = 0.42 µm and
L = 0.15 µm tied only to a met1 wire of 34.40 µm gives 400.23 and fails, and
the same gate with a wire of 34.35 µm passes. These two cases are kept in
``tests/test_antenna.py``.

3 Results
---------

``make antenna`` was run on the cells of the library on this machine with
Magic 8.3.629. Every cell passed, as the table below shows.

======================  ===========  ==========  ======
Cell                    Transistors  Violations  Result
======================  ===========  ==========  ======
eiref_mirror            24           0           pass
sample_nfet_mirror      16           0           pass
sample_nvt_mirror       6            0           pass
sample_pfet_ratio       10           0           pass
======================  ===========  ==========  ======

Every gate net of these cells is also the source or drain net of a
transistor in the same cell (the diode or the supply of a dummy), so the
higher limits with diffusion apply. The check of ``eiref_mirror`` takes about 47 s and the
others under 1 s each.

4 Limits
--------

The check does not cover the cases below.

- Poly and licon are never counted, because Magic starts the check at the
  plane above the gate. The kit's poly ratio of 50 and its licon ratio of 3
  are therefore not applied, and a gate tied to 2000 µm of poly was seen to
  pass.
- The kit's Magic rules state that checks with diode diffusion are not
  modelled, so a protection diode is credited only as plain diffusion.
- Each cell is checked alone. Routes added above the cell in a larger block
  or at chip level, which carry most of the antenna exposure, are not seen.
- Gates inside cells placed as LEF abstracts are not checked.
- A cell without transistors passes with zero violations, and the count of
  extracted transistors is printed so that such a case can be noticed.
