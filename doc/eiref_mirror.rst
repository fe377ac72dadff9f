eiref_mirror
============

1 Design
--------

``eiref_mirror`` is the E_Iref mirror of ``bias_rc``. A diode-connected
pfet_01v8_lvt at the ``iref`` pin carries the 750 nA that the chip reference
draws, and an equal pfet_01v8_lvt sharing its gate sources E_Iref into
``ictrl``. Both devices are built from the same unit, placed in the pattern
ABBA with one dummy unit at each end, and the group sits inside an ntap guard
ring that is joined to vdd. The cascodes and the power-down switches are
added in the ``bias_rc`` step.

The ports of the cell are listed below.

=====  =========  ============================================================
Port   Direction  Description
=====  =========  ============================================================
vdd    supply     1.2 V, sources, bodies and the guard ring
iref   input      750 nA drawn out of the pin, diode and mirror gates
ictrl  output     E_Iref, into a load held between 0.3 V and 0.7 V
=====  =========  ============================================================

The devices of the cell are given in the following table. A unit is one
finger of W = 20 µm holding four gates of L = 20 µm in series on one
diffusion, so each device is two such chains in parallel with an equivalent
W/L of 40/80.

==========  =====  =========  =========  =============
Device      Units  Positions  Gate area  Model
==========  =====  =========  =========  =============
diode (A)   2      2 and 5    3200 µm²   pfet_01v8_lvt
E_Iref (B)  2      3 and 4    3200 µm²   pfet_01v8_lvt
dummy       2      1 and 6    3200 µm²   pfet_01v8_lvt
==========  =====  =========  =========  =============

The dummies have gate, source and drain at vdd.

The drawn cell is 501.04 µm by 24.59 µm (12321 µm²), read from its LEF.

2 Sizing
--------

The size was chosen by the E_Iref sizing study in
``studies/eiref_mirror``, whose report gives every candidate. Single devices
with L up to 20 µm carry 750 nA in weak or moderate inversion, and none of
them reaches the mismatch budget of σ(ΔI) ≤ 1.5 nA at up to 7680 µm². Four
gates in series per finger bring gm/Id down to 7.35 per volt, and the size
called s4_w40 in the study is the smallest that meets the mismatch budget
with margin on its 95 % upper bound and keeps Vdsat at ss and −40 °C under
0.22 V.

The study built each device as four series instances of W = 40 µm with two
fingers, while the cell connects two chains of four W = 20 µm gates in
parallel. Both hold the same eight gates per device. The netlist of the
drawn cell (``views/eiref_mirror.spice``) was therefore simulated again with
the decks ``cell_mismatch.sp`` and ``cell_output.sp`` of the same folder, and
the results agree with the study, as the table below shows.

3 Characteristics
-----------------

The figures below are from ngspice with the kit's models and the drain of
E_Iref held at the diode voltage unless stated otherwise. The mismatch
figures use the tt_mm library at 27 °C with 200 samples from seed 1000.

================================  ===========  ============  ==============
Quantity                          Study        Drawn cell    Budget
================================  ===========  ============  ==============
σ of E_Iref − I_iref              1.336 nA     1.353 nA      1.5 nA
Mean of E_Iref − I_iref           0.057 nA     −0.048 nA
Output noise, 1 Hz to 1 kHz       11.48 pA                   30 pA rms
VSG at tt and 27 °C               0.735 V      0.735 V
VSG at ss and −40 °C              0.894 V
VSG at ff and 85 °C               0.589 V
Vdsat at ss and −40 °C            0.190 V                    0.22 V
Vdsat at ff and 85 °C             0.291 V
E_Iref error at ictrl = 0.3 V     +0.69 nA     +0.69 nA
E_Iref error at ictrl = 0.7 V     −1.22 nA     −1.22 nA
================================  ===========  ============  ==============

The study column comes from ``python3 run_study.py`` in the study folder,
and the drawn-cell column from ``ngspice -b cell_mismatch.sp`` and
``ngspice -b cell_output.sp`` there. The errors at 0.3 V and 0.7 V are taken
at tt and 27 °C against the current with the drain held at the diode voltage,
without a cascode. The hand estimate gm·√2·A_VT/√(WL) with gm = 5.515 µS and
A_VT = 10.89 mV·µm gives σ = 1.50 nA, which is 11 % above the simulated
figure because the kit's current sensitivity to a threshold shift is about
0.84 gm.

At 3σ the mirror alone contributes 4.1 nA of the 12 nA transfer-error limit,
which the mismatch line of the revised transfer-error budget in
``doc/plan_changes.rst`` carries.

4 Sign-off
----------

The cell is in the library of ``signoff/potentiostat.toml`` with its layout,
schematic and LEF, and ``make signoff`` runs drc, lvs, pex and lef on it.
The landing run of ``.ci/run`` recorded in ``doc/design_review.rst`` reports
all four passed.

5 Limits of this characterisation
---------------------------------

The following was not run. Mismatch at the ss and ff corners and with the
process library, noise at corners other than tt and 27 °C, layout effects
such as well proximity and gradients, and any figure after extraction. The
transfer_error_mismatch row holds the mirror with the rest of the signal
path once the transfer bench exists. The iref pin sits at 0.306 V at ss and
−40 °C without an input cascode, and the cascode of the ``bias_rc`` step
lowers it further, so the compliance of the chip reference is set there.
