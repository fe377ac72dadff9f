Capacitor
=========

1 Design
--------

``prims.Capacitor`` draws an array of equal sky130_fd_pr__cap_mim_m3_1
units in parallel. Every unit is one rectangle of capm over a common met3
bottom plate. Via3 cuts inside each capm join the top plates to one met4
sheet over the whole array. The met4 sheet runs on to the right, past the
bottom plate, and lands by via3 on a met3 strap that lies outside every
capm. Via2 takes the strap down to the met2 pin of the top plate at the
right edge of the cell, and via2 takes the bottom plate down to its own
met2 pin at the left edge. Both pins run the full height of the cell, so
the level above can reach them from outside.

The ports of a capacitor are listed below. The top plate is the first port
and the first node of every netlist line.

======  =====  ===============================================
Port    Layer  Description
======  =====  ===============================================
top     met2   capm top plate, right edge (default name top)
bottom  met2   met3 bottom plate, left edge (default name bot)
======  =====  ===============================================

The bottom plate has the larger capacitance to the substrate, so it should
go to a supply where the circuit allows it.

2 Sizes and value
-----------------

The hand value is C = 2 fF/µm² · (w + 0.15 µm) · (l + 0.15 µm) for each
unit. This is the cap_mim_m3_1 of the kit's combined models at tt
(sw_cap_mim_ca and sw_cap_mim_dw), which is 2 fF/µm² of area, 0.15 fF/µm of
perimeter and 0.045 fF for each unit. ``Capacitor.from_farads`` solves this
for square units on the 5 nm grid, in the smallest square array whose units
fit, unless rows and columns are given.

The limits in the following table are refused with a ValueError.

=================  ==============  ===========================================
Quantity           Range           Source
=================  ==============  ===========================================
Unit side w, l     2 µm to 30 µm   the kit's Magic device generator
Grid               5 nm            x.1b
Rows, columns      1 to 16         the library
Aspect ratio       20 at most      capm.6, always met inside the side range
=================  ==============  ===========================================

The model has no bins and neither DRC deck sets a largest capm, so the side
range of the kit's generator is the only upper limit found. A 70 µm plate is
therefore refused and drawn as an array.

3 Rules
-------

The rules below were read from the Magic tech file and the KLayout deck
``sky130A_mr.drc`` that sign-off runs. The drawn column is what the
primitive uses.

=========  ==================================================  ==========  ==========
Rule       Description                                         Kit         Drawn
=========  ==================================================  ==========  ==========
capm.1     capm width                                          1.0 µm      2.0 µm
capm.2a    capm to capm                                        0.84 µm     1.0 µm
capm.2b    bottom plate to bottom plate, unless met3 between   1.2 µm      one plate
capm.2b_a  bottom plate (capm grown 0.14 µm) to other met3     1.2 µm      1.36 µm
capm.3     met3 around capm                                    0.14 µm     0.2 µm
capm.4     capm around via3                                    0.14 µm     0.2 µm
capm.5     capm to via3 outside it                             0.14 µm     1.6 µm
capm.7     capm rectangular                                    yes         yes
capm.8     via2 to capm (Magic only)                           0.14 µm     0.6 µm
capm.11    capm to met3 outside it (KLayout 0.5 µm)            1.34 µm     1.5 µm
=========  ==================================================  ==========  ==========

Neither deck holds a substrate or well rule under a MIM. The rule table of
the kit lists capm.10 (capm must not straddle nwell, diff, tap, poly, li1 or
met1) with the TC flag and capm.12 (largest capm area) without a value, and
neither deck checks them. The primitive draws nothing below met2, so a block
that places active layers or met1 under an array must keep every capm edge
off them.

4 Capacitors of bias_rc
-----------------------

The capacitors of ``schematics/bias_rc.spice`` are drawn as follows. The
extracted column is the capacitance between the ports at 1 MHz with the
bottom plate and the substrate grounded, from ngspice on the netlist of
``signoff extract``. These figures and the lvs results further below come
from ``.venv/bin/python studies/capacitor/lvs_forms.py``, which writes
``studies/capacitor/lvs_forms.txt``.

=====  ========================  =========  =========  ==================
Name   Array                     Hand       Extracted  Cell
=====  ========================  =========  =========  ==================
C0     3 × 3 of 23.235 µm        9.843 pF   10.31 pF   76.705 × 72.105 µm
Xdc    1 × 1 of 22.4 µm          1.017 pF   1.070 pF   27.4 × 22.8 µm
=====  ========================  =========  =========  ==================

The schematic's present C0 of 70 µm × 70 µm is 9.842 pF. It must be
replaced by nine lines of the drawn unit, top plate first, as below. Xdc
stays as it is.

::

    XC0_0 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=23.235 l=23.235
    ...
    XC0_8 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=23.235 l=23.235
    Xdc   r     vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

Sign-off's LVS merges parallel MIMs between the same nodes and adds their
areas. Where the schematic's unit agrees with the drawn unit within 1 %,
the count of units must agree exactly; otherwise the total areas must agree
within 1 %. Its netgen run only confirms the wiring, so the parallel
merging of the kit's netgen set-up is not what decides. The lvs runs of the
2 × 2 sample and of the 3 × 3 C0 array gave the results in the next table.

=============================================  ======
Schematic                                      lvs
=============================================  ======
2 × 2 sample, four units                       pass
2 × 2 sample, one unit of four times the area  pass
2 × 2 sample, three units                      fail
2 × 2 sample, four units with plates swapped   fail
C0, nine units                                 pass
C0, one unit with m=9                          pass
C0, one 70 µm × 70 µm unit                     pass
C0, eight units                                fail
=============================================  ======

The single 70 µm unit passes only because its area is 0.84 % above that of
the array, which is close to the tolerance, so the nine units are the form
to use.

5 Sign-off
----------

``sample_capacitor`` holds 2 × 2 units of 12 µm × 10 µm (0.987 pF from the hand formula)
in a cell of 30.0 µm × 21.4 µm. ``signoff run signoff/potentiostat.toml
--only drawn`` passed drc, lvs, pex and lef on it, and ``tools/antenna.py``
found no violation. Its extracted netlist holds the four units, 48.0 fF
between the plates and 7.0 fF from the top plate to the substrate, and gives
1.042 pF, which is 5.6 % above the hand value. The test
``test_extracted_sample_against_hand_value`` builds the sample, runs
``signoff extract`` and ngspice, and holds this ratio between 1.0 and 1.1.
