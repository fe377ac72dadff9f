Sizing of the bias_rc bias line
===============================

1 Design
--------

The OTA bias line of ``bias_rc`` is the diode gate line g filtered by R0
(res_xhigh_po_0p35, L = 1750 µm) into the line pbias, which C0
(nine cap_mim_m3_1 units of 23.2 µm × 23.2 µm) holds to vdd. The gates of the two bias
outputs (pfet_01v8_lvt W = 2 µm, L = 12 µm) sit on pbias, and a
transmission gate across R0 (nfet_01v8 and pfet_01v8, W = 0.42 µm,
L = 0.15 µm) is closed while fast is high and pd is low.

The hand sizing is ``src/assayfront/sizing.py``. It reads R0, C0 and every
transistor on g and pbias from a netlist of ``bias_rc``, so the same code
runs on the schematic and on an extracted netlist. The table of section 3 is
printed by the command below, and ``--ac`` adds the comparison of section 4.

::

    python -m assayfront.sizing bias [--ac] [--corners tt_27,ss_m40]
        [--netlist schematics/bias_rc.spice] [--external-pf 0]

2 Hand formulas
---------------

2.1 Corner frequency
~~~~~~~~~~~~~~~~~~~~

The corner frequency is f_c = 1/(2π R0 (C0 + C1)) and the slow time constant
is R0 (C0 + C1). The parts are taken from the kit's models as listed below.

=====  ========================================================================
Part   Source
=====  ========================================================================
R0     sw_sky130_fd_pr__res_xhigh_po_rs times the squares of the body, plus
       two heads, from the equations of sky130_fd_pr__res_xhigh_po in
       ``continuous/models_resistors.spice``. The body is
       (L − 0.0592 µm)/(W − 0.056 µm − 0.0672 (0.69 µm − W)) squares, so the
       5000 drawn squares act as 6454 squares. The substrate term of the
       model is applied at the operating voltage of pbias, and the body
       temperature coefficients are tc1 = −2.47e-3/K and tc2 = 2.7e-6/K² from
       25 °C.
C0     sw_cap_mim_ca (W + dw)(L + dw) with dw = sw_cap_mim_dw, split into the
       area term and the edge term that dw adds (42 fF).
C1     the charge of every transistor terminal on pbias per volt of pbias,
       from the BSIM4 capacitances (cgg, cgd, cgs, cgb, css and the rest),
       overlaps (cgso, cgdo, cgbo) and junctions (capbs, capbd) of an
       ngspice .op run, plus the poly-to-substrate capacitance that the
       model puts at each end of R0 (27.3 fF), plus the OTA mirror gates
       outside ``bias_rc`` (``--external-pf``, 0 by default).
=====  ========================================================================

The statistical parameters are read from the parameter files that the
section of ``combined/sky130.lib.spice`` includes. The tt, ss and ff
sections all use the nominal resistor and capacitor files.

C1 is recomputed by a fresh .op run every time a value is used. The run
holds the operating point of the bias_ac bench (iref 750 nA, pd low, ictrl
and both bias outputs at 0.5 V) at the corner's section and temperature.
The other terminals of a device are not held still. Each moves by its own
ratio of dV/dV(g), read from two further operating points at iref ± 2 %,
so the inner nodes of a stack of four gates that follow g take their share
off cgg. On the schematic C1 is 0.246 pF of the two output gates and
27.3 fF of R0 at tt and 27 °C. The bypass devices add less than 1 fF
there, because the schematic gives them no source and drain area.

2.2 Bypass closed
~~~~~~~~~~~~~~~~~

With the bypass closed the line is a two-node RC. The diode side of g
presents g_m, the small-signal conductance dI/dV(g) of the diode from the
iref steps. The diode line carries C_g, which is mostly the gates of the 16
E_Iref devices and is computed in the same way as C1. R_closed is the
bypass (1/gds of both devices, from an .op run with fast high) in parallel
with R0, and C_L is C0 + C1 with the bypass channels closed. From a current
into g to the line the transfer is as follows. ::

    V(pbias)/I = (1/g_m) / (1 + b1 s + b2 s²)
    b1 = (C_g + C_L)/g_m + R_closed C_L
    b2 = R_closed C_g C_L / g_m

τ_fast is the time constant of the slower pole, which sets the settling,
and τ_3dB = 1/(2π f_−3dB) of the same transfer is the figure that the bench
measures. (C0 + C1)/g_m alone, the time constant of section 4.1 of the
architecture, leaves out C_g and the bypass resistance and is given for
reference.

3 Values
--------

The values below were printed by ``python -m assayfront.sizing bias --ac``
on ``schematics/bias_rc.spice`` at commit e1ff377 with ngspice-45 and the
installed sky130A, with no OTA mirror gates outside ``bias_rc``. C0 was one
unit of 70 µm × 70 µm at that commit.

======  =======  =====  =====  ======  ========  =====  =====  ========  ==========  ========
Corner  R0       C0     C1     f_c     R0 (C0    g_m    C_g    Bypass    (C0 + C1)   τ_fast
                                       + C1)                             / g_m
(unit)  MΩ       pF     pF     kHz     µs        µS     pF     kΩ        µs          µs
======  =======  =====  =====  ======  ========  =====  =====  ========  ==========  ========
tt_27   12.841   9.842  0.273  1.225   129.9     5.60   27.03  288       1.81        7.69
ss_27   12.841   9.842  0.266  1.226   129.8     5.83   26.22  263       1.74        7.22
ff_27   12.840   9.842  0.279  1.225   130.0     5.35   27.85  388       1.89        8.60
tt_m40  15.124   9.842  0.274  1.040   153.0     6.70   26.28  116       1.51        5.81
ss_m40  15.125   9.842  0.265  1.041   152.9     7.02   25.22  106       1.44        5.39
ff_m40  15.124   9.842  0.282  1.039   153.1     6.35   27.37  188       1.59        6.55
tt_85   11.117   9.842  0.273  1.415   112.4     5.00   27.35  426       2.02        9.17
ss_85   11.117   9.842  0.267  1.416   112.4     5.19   26.69  604       1.95        9.86
ff_85   11.117   9.842  0.278  1.415   112.5     4.80   28.02  147       2.11        8.40
======  =======  =====  =====  ======  ========  =====  =====  ========  ==========  ========

R0 is 12.84 MΩ at 27 °C rather than the 10 MΩ of 5000 squares at
2 kΩ per square, so f_c is 1.225 kHz instead of about 1.4 kHz. With the
kit's temperature coefficients R0 spans 11.1 MΩ to 15.1 MΩ and f_c spans
1.04 kHz to 1.42 kHz. With 1 pF of OTA mirror gates outside ``bias_rc``
(``--external-pf 1``, same run) C1 is 1.273 pF and f_c is 1.115 kHz at
tt and 27 °C.

The diode side is far slower than (C0 + C1)/g_m suggests. g_m is 5.6 µS at
750 nA, because the stacked E_Iref devices run at g_m/I_D of about 7.5 per
volt, C_g of about 27 pF is nearly three times C0, and the closed bypass is
106 kΩ to 604 kΩ. τ_fast is therefore 5.4 µs to 9.9 µs against the 1 µs
of the architecture. As a small-signal estimate, settling to 0.1 % takes
ln(1000) τ_fast, which is 37 µs to 68 µs, so the bypass as drawn cannot
hold the 8 µs line of bias_line_wake. This agrees with the schematic
results listed for that row in ``signoff/pending``.

4 Comparison with .ac
---------------------

The bench ``benches/bias_ac.sp`` runs the cell with pd low, iref 750 nA of
DC and an AC current into iref. With fast low it prints ``fc_khz``, the
−3 dB frequency of V(pbias)/V(g), which leaves out the pole of the diode
node near 30 kHz. With fast high it prints ``tau_fast_us``, 1/(2π f_−3dB)
of V(pbias) from the current into iref. The bench is wired in
``signoff/potentiostat.toml`` as ``bias_ac`` with no row, and
``signoff sim signoff/potentiostat.toml bias_ac --schematic --corner tt_27``
printed fc_khz = 1.2193 and tau_fast_us = 7.9782 at commit fd2d473.

ngspice holds R0 at 12.905 MΩ at every temperature, because it applies no
tc1 or tc2 to the body of res_xhigh_po, whose resistance is an equation.
An .op run of R0 alone with 10 nA gave 12.9077 MΩ at −40 °C, 27 °C and
85 °C (``test_flat_r0_matches_ngspice``). The hand value is therefore
compared with .ac with R0 at its value without the coefficients (R0 flat),
and the table of section 3 keeps the coefficients, which the silicon has.

The comparison below is from the same run as section 3.

======  =======  ==========  ==========  =====  ==========  ==========  =====
Corner  R0 flat  f_c flat    f_c .ac     Ratio  τ_3dB hand  τ_3dB .ac   Ratio
(unit)  MΩ       kHz         kHz                µs          µs
======  =======  ==========  ==========  =====  ==========  ==========  =====
tt_27   12.905   1.219       1.219       1.000  8.08        7.98        1.013
ss_27   12.905   1.220       1.220       1.000  7.56        7.44        1.017
ff_27   12.904   1.219       1.219       1.000  9.16        9.12        1.005
tt_m40  12.905   1.219       1.219       1.000  5.92        5.69        1.039
ss_m40  12.906   1.220       1.220       1.000  5.48        5.27        1.039
ff_m40  12.905   1.218       1.218       1.000  6.77        6.55        1.033
tt_85   12.904   1.219       1.219       1.000  9.78        9.94        0.983
ss_85   12.904   1.220       1.220       1.000  10.69       10.79       0.990
ff_85   12.904   1.219       1.219       1.000  8.52        8.86        0.961
======  =======  ==========  ==========  =====  ==========  ==========  =====

The parts of τ_fast were compared one by one at tt and 27 °C by
``test_diode_gm_capacitance_and_bypass_match_ac``, whose .ac runs on the
schematic gave the values below.

==========  ==========  ==========
Quantity    Hand        .ac
==========  ==========  ==========
g_m         5.599 µS    5.600 µS
C_g         27.03 pF    26.26 pF
R_closed    281.4 kΩ    281.9 kΩ
==========  ==========  ==========

The .ac value of g_m is the inverse of the magnitude of V(g) per ampere at
1 Hz, that of C_g is g_m/(2π f) at the −3 dB point of V(g) with fast low,
and that of R_closed is the magnitude of V(g) − V(pbias) per ampere of a
current drawn from pbias with fast high.

5 Extracted netlist
-------------------

``signoff extract signoff/potentiostat.toml bias_rc``, run from the
worktree root after ``make views``, writes ``build/extracted/bias_rc.spice``.
In it R0 is 40 segments of res_xhigh_po_0p35 (L = 43.75 µm) in series from
g to pbias, C0 is the nine MIM units, and Magic adds the capacitors between
nets. The sizing follows R0 from g through nets that carry the heads of
exactly two segments and, apart from plain capacitors, nothing else. R0 is
the sum of the segments, each with its own two heads and its substrate term
at the voltage of its r1 head. A second path, a branch or a device on an
inner net, a chain that does not reach pbias and a resistor on pbias
outside the chain are refused.

The extracted capacitors are counted as follows.

- A capacitor from g or pbias to another net counts on that node by 1 minus
  the follow ratio of the other net, as a device terminal does.
- A capacitor from g straight to pbias bridges R0 and counts whole on
  pbias, as it does at the −3 dB point.
- The charge of a net inside R0, with the end capacitances of the kit's
  model, counts x on pbias and 1 − x on g, where x is the fraction of R0
  between g and the net. On pbias this is the Elmore delay of the
  distributed RC.
- Capacitors between two nets of R0 are left out, because both of their
  ends follow g at DC. Their sum is printed as ``R0 coupling`` and bounds
  the error of C1.

The values below were printed at commit 2e04137 with ngspice-45 and the
installed sky130A by the two commands that follow, the first after
``make views`` and the extract above. The schematic had the nine C0 units
at that commit, so its figures differ slightly from those of section 3.

::

    python -m assayfront.sizing bias --ac --corners tt_27,ss_m40,ff_85
        --netlist build/extracted/bias_rc.spice
    python -m assayfront.sizing bias --ac --corners tt_27,ss_m40,ff_85

The hand values with the kit's temperature coefficients are listed first.
C1 (extracted) is the part of C1 from the extracted capacitors, which the
schematic does not have.

======  ========  ========  =====  =====  ===========  ======  ======  =====  =====
Corner  R0        R0        C1     C1     C1           f_c     f_c     C_g    C_g
        sch.      extr.     sch.   extr.  (extracted)  sch.    extr.   sch.   extr.
(unit)  MΩ        MΩ        pF     pF     pF           kHz     kHz     pF     pF
======  ========  ========  =====  =====  ===========  ======  ======  =====  =====
tt_27   12.841    12.833    0.273  0.784  0.510        1.229   1.170   27.03  27.19
ss_m40  15.125    15.113    0.265  0.776  0.510        1.044   0.994   25.22  25.37
ff_85   11.117    11.110    0.278  0.790  0.510        1.419   1.351   28.02  28.18
======  ========  ========  =====  =====  ===========  ======  ======  =====  =====

The comparison with .ac uses R0 flat, as in section 4.

======  ======  ======  =====  ======  ======  =====  ======  ======  =====  ======  ======  =====
Corner  f_c                    f_c                    τ_3dB                  τ_3dB
        schematic              extracted              schematic              extracted
------  ---------------------  ---------------------  ---------------------  ---------------------
\       Hand    .ac     Ratio  Hand    .ac     Ratio  Hand    .ac     Ratio  Hand    .ac     Ratio
(unit)  kHz     kHz            kHz     kHz            µs      µs             µs      µs
======  ======  ======  =====  ======  ======  =====  ======  ======  =====  ======  ======  =====
tt_27   1.223   1.223   1.000  1.164   1.166   0.999  8.07    7.97    1.013  8.29    8.20    1.011
ss_m40  1.224   1.224   1.000  1.165   1.166   0.999  5.48    5.27    1.039  5.60    5.41    1.037
ff_85   1.222   1.222   1.000  1.164   1.165   0.999  8.51    8.85    0.961  8.70    9.05    0.961
======  ======  ======  =====  ======  ======  =====  ======  ======  =====  ======  ======  =====

The extraction lowers f_c by about 5 %, from 1.229 kHz to 1.170 kHz at
tt_27. Almost all of it is the 0.51 pF of extracted capacitance on pbias,
of which the capacitor from pbias to vdd is 0.454 pF. The 40 segments
together are 8 kΩ below the single resistor of the schematic, because the
0.0592 µm that each segment loses from its length outweighs its two heads.
The hand f_c agrees with .ac on the extracted netlist within 0.1 % and
τ_3dB within 4 %, as on the schematic. The couplings inside R0 that are
left out total 7.3 fF, which is 0.07 % of C0 + C1.

6 Tests
-------

``tests/test_sizing.py`` holds the hand formulas against round numbers,
the kit's R0 and C0 from the hand formulas, garbled, missing and failing
simulator output, missing kit and netlist parts, and the comparisons of
section 4 on the schematic at tt_27, ss_m40 and ff_85 (f_c within 2 %,
τ_3dB within 25 %), with 1 pF outside ``bias_rc``, and with C0 reduced to
one unit of 5 µm × 5 µm so that C1 sets f_c. The comparisons of section 5
run with the same limits on ``bias_rc`` built into ``build/`` and
extracted afresh by the test, which fails when signoff, the extracted
netlist or ngspice is missing. R0 as a chain is tested with segments
listed in either order, turned round and of unequal length, and with each
netlist that the sizing refuses. The comparison of the hand f_c with the
temperature coefficients against .ac at ss_m40 and ff_85 fails by 15 % for
the reason of section 4 and stays in the suite as an expected failure.

The following was not run. The extracted netlist was compared at tt_27,
ss_m40 and ff_85 only. Whether the extracted capacitor from pbias to vdd
overlaps the capacitance of the MIM model was not examined. g and pbias
must keep their names in an extracted netlist. Mismatch, the sf and fs
sections and the res and cap corners of the kit were not run.
