OTA hand sizing
===============

1 Design
--------

``src/assayfront/ota_sizing.py`` sizes OTA1 (``ota_re``) and OTA2 (``ota_we``)
from hand formulas and sets every figure beside its budget line. It reads the device
sizes from the Mosfet fields of ``OtaRe()`` and ``OtaWe()``, the bias line from
``schematics/bias_rc.spice`` and gm/id, gds/id and V_GS from the packaged gm/ID
tables. The command below prints the tables of sections 2 to 4 for one
corner, and ``--check`` adds the runs of section 5.

::

    python -m assayfront.ota_sizing --corner tt_27
    python -m assayfront.ota_sizing --corner tt_27 --check

The methods are listed below.

====================  =========================================================
Figure                Method
====================  =========================================================
Bias currents         I_ref over the W/L of the E_Iref diode gives 1.5 µA per
                      W/L for every pfet_01v8_lvt on pbias. The ibn currents
                      follow from the bias outputs of bias_rc, and every NMOS
                      bias from its ratio to the ibn diode.
gm, gds, V_GS         Table look-up at the device's id/W. A device longer than
                      8 µm, with its series gates counted in L, is looked up at
                      L = 8 µm with id/W raised by L/8 µm, and its gds/id is
                      kept as tabled. Below the tabled id/W the largest gm/id
                      is used and V_GS is unknown.
pfet_01v8, nfet_01v8  No table exists, so the lvt table of the same polarity
                      is read at the device's own size and current.
GBW                   gm of one input device over 2π Cc, with Cc the Miller
                      capacitor from the MIM units between z and out at
                      2 fF/µm². The nulling resistor does not enter.
Output pole           gm of the OTA1 output device over 15 pF, the
                      non-dominant pole of Miller compensation when Cc is far
                      above the gate capacitance of the output device.
Class-AB current      α I_push / (1 + α β) with the ratios of the device fields.
Offset σ              Root sum of squares over the matched pairs of the input
                      stage, each √2 A_VT / √(W L) times gm of the pair device
                      over gm of an input device. Cascodes are left out.
Systematic offset     Magnitude of V(o2) − V(o1) over the first-stage gain.
Noise                 Thermal 4kT (2n/3)/gm and flicker K/(W L f) of each input
                      device, referred through 1.25 MΩ, with K from the
                      combined library.
Area                  Gate area times 2 and the MIM arrays as drawn by
                      ``Capacitor``, bias_rc as drawn, and 10 % for routing.
====================  =========================================================

Each stage is taken at rest with only the PMOS pair conducting and at the top
of the common-mode range with the whole tail steered to the NMOS pair. The
tail is steered when the input common mode is above 0.6 V, which happens at
the window ends for one OTA each.

The A_VT values are given in the following table. The lvt values were
measured earlier in the project. The other two are measured by
``python -m assayfront.ota_sizing --measure-avt``, which places 400 copies of
the OTA2 output device in parallel at V_GS = V_DS = 0.6 V with
``.param mc_mm_switch=1`` and ``.option seed=1``, runs one .op and takes
σ(vth) √(W L).

=============  ===========  =================
Device         Size (µm)    A_VT (mV·µm)
=============  ===========  =================
pfet_01v8_lvt               10.9
nfet_01v8_lvt               5.5
pfet_01v8      W200 L0.5    6.253
nfet_01v8      W20 L0.5     3.940
=============  ===========  =================

The flicker coefficient K of each lvt device is derived from its drain
current noise at 1 µA and 10 Hz on a 10 µm × 10 µm device at tt and 27 °C,
less its thermal part. The figures are 2.013 pA/√Hz for pfet_01v8_lvt and
8.309 pA/√Hz for nfet_01v8_lvt, as printed by ``sh studies/ota/flicker.sh``,
which runs the tt section of the combined library that signoff simulates
with. The plan (section 5.3) gives 536 pA/√Hz for nfet_01v8_lvt at the same
point. That figure was not obtained with the combined library, and neither
the plan nor the project's history names the model library it came from. At
vcell = 0 only the PMOS pairs conduct, so the noise line of section 3.3 does
not depend on the NMOS figure.

2 Hand figures
--------------

The input pairs and the OTA1 output device at tt_27 are given below, as
printed by ``python -m assayfront.ota_sizing --corner tt_27``. The NMOS pairs
carry the whole tail at the top of the range.

====  ==================  =============  ========  ======  =====  ======  =======  ========
OTA   Device              Model          Size      I (nA)  gm/id  gm      GBW      σ (mV)
                                         (µm)                     (µS)    (kHz)
====  ==================  =============  ========  ======  =====  ======  =======  ========
OTA1  PMOS pair           pfet_01v8_lvt  W75 L20   50.0    19.3   0.966   18.3     0.494
OTA1  NMOS pair           nfet_01v8_lvt  W40 L10   50.0    28.3   1.413   26.7     0.458
OTA2  PMOS pair           pfet_01v8_lvt  W75 L20   30.0    20.0   0.599   11.3     0.530
OTA2  NMOS pair           nfet_01v8_lvt  W40 L10   30.0    29.0   0.871   16.5     0.480
OTA1  output, rest        pfet_01v8_lvt  W8 L1     2000.0  13.8   27.532
OTA1  output, window end  pfet_01v8_lvt  W8 L1     1360.0  14.7   20.039
====  ==================  =============  ========  ======  =====  ======  =======  ========

The output stages and the bias are given in the following table, from the
same command. Cc is the Miller capacitor of 5 × cap_mim_m3_1 of 29 µm from
the output to node z, which a res_high_po_0p35 nulling resistor joins to the
gate of the output device (o2 in OTA1, gp in OTA2).

=========================================  ========
Figure                                     Value
=========================================  ========
α, output NMOS over push diode             2.000
β, sense ratio times sense mirror          66.000
Push current                               400.0 nA
Quiescent current                          6.02 nA
OTA1 class-A current                       2000.0 nA
Cc of each OTA                             8.410 pF
PMOS copy σ at the positive window end     13.51 nA
NMOS copy σ at the negative window end     25.52 nA
E_Iref σ at tt_27                          1.54 nA
OTA1 first-stage gain                      1.63e4
OTA2 first-stage gain                      1.56e4
Bias line current per W/L                  1500.0 nA
=========================================  ========

The supply current by branch at the window ends and at the rest point is
given below in µA, from the same command. OTA1 sinks the cell current at CE,
so its output device carries 2 µA less I_cell.

=====================  =============  =============  =============
Branch                 vcell −0.7 V   vcell 0 V      vcell +0.8 V
=====================  =============  =============  =============
iref diode branch      0.750          0.750          0.750
E_Iref                 0.750          0.750          0.750
bias distribution      0.500          0.500          0.500
OTA1                   3.115          2.355          1.715
OTA2                   0.895          0.902          1.973
PMOS copy              0.002          0.006          0.640
OTA1 stage and bias    0.555          0.355          0.355
OTA2 stage and bias    0.292          0.292          0.413
OTA1 output device     2.560          2.000          1.360
OTA2 PMOS output       0.002          0.006          0.640
OTA2 NMOS output       0.562          0.006          0.000
Total                  6.012          5.263          6.327
=====================  =============  =============  =============

At +0.8 V the sense device of OTA2 carries half of its 640 nA output, and the
400 nA push current flows at every point, so the OTA2 line exceeds its budget.

3 Budgets at tt_27
------------------

3.1 Supply current
~~~~~~~~~~~~~~~~~~

The supply lines are given below in µA, as printed by
``python -m assayfront.ota_sizing --corner tt_27``. Each branch is taken at its
own worst window point and the total at one point.

=======================================================  ======  ========  ====
Line                                                     Budget  Estimate  Mark
=======================================================  ======  ========  ====
iref diode branch                                        0.75    0.75
E_Iref                                                   0.75    0.75
bias distribution                                        0.50    0.50
OTA1, input, folding and class-A output, worst sourcing  3.30    3.11
OTA2, input, folding, class-AB control and output        1.50    1.97      over
PMOS copy at the positive window end                     0.65    0.64
Total at the worst point of the window (vcell +0.8 V)    7.45    6.33
Limit of supply_current                                  10.00   6.33
=======================================================  ======  ========  ====

3.2 Transfer error
~~~~~~~~~~~~~~~~~~

The transfer lines are given below in nA, from the same command. A line
without an estimate is marked none and enters the sum at its budget. The
copies are taken at the cell currents of the window ends, +640 nA for the
PMOS copy and −560 nA for the NMOS copy.

=====================================================  ==========  ======  ========  ====
Line                                                   Kind        Budget  Estimate  Mark
=====================================================  ==========  ======  ========  ====
E_Iref drain-voltage error after cascoding             systematic  1.00              none
Copy gain error at the window ends                     systematic  1.90    0.00
Residual drain-voltage error of the copy               systematic  0.50              none
Leakage at 85 °C, at ictrl and on the filtered line    systematic  0.90              none
E_Iref mirror mismatch, ss_m40                         σ           1.80    1.93      over
Copy mismatch at the window ends (NMOS)                σ           1.00    25.52     over
Quiescent mismatch of the class-AB copy                σ           0.50    0.33
Systematic sum plus 1.2 × 3σ of the random terms                   11.90   94.53     over
Limit of transfer_error                                            12.00   94.53     over
=====================================================  ==========  ======  ========  ====

The copies are far over their σ line. The NMOS copy (W20 L0.5) gives
25.52 nA at −560 nA and the PMOS copy (W200 L0.5) 13.51 nA at +640 nA, as
listed in section 2. Both work in weak inversion, where σ(ΔI)/I is gm/id
times σ(ΔV_T), so only a much larger gate area lowers them.

3.3 Noise
~~~~~~~~~

The noise lines at vcell = 0 over 1 Hz to 1 kHz are given below in pA rms,
from the same command. Only the input pairs are estimated.

====================================================  ======  ========  ====
Line                                                  Budget  Estimate  Mark
====================================================  ======  ========  ====
E_Iref mirror, two cascoded PMOS devices              30.0              none
OTA2 class-AB output and copy, four devices           40.0              none
OTA1 and OTA2 input pairs through the 1.25 MΩ cell    40.0    7.4
res_xhigh_po bodies                                   20.0              none
Total, root sum of squares                            69.0    54.4
Limit of noise                                        100.0   54.4
====================================================  ======  ========  ====

3.4 Offset
~~~~~~~~~~

The offset lines are given below in mV, from the same command. Each OTA is
taken at the input pair with the larger σ, which is the PMOS pair in both.
The gate of the OTA2 output device is a pfet_01v8 without a table, so its
systematic line assumes the worse rail and is a bound.

===============================  ======  ========  ====
Line                             Budget  Estimate  Mark
===============================  ======  ========  ====
OTA1 σ, PMOS pair                0.500   0.494
OTA1 σ of the input pair         0.400   0.398
OTA1 σ of loads and folding      0.300   0.293
OTA1 systematic                  0.150   0.003
OTA1 systematic plus 3σ          2.000   1.485
OTA2 σ, PMOS pair                0.500   0.530     over
OTA2 σ of the input pair         0.400   0.398
OTA2 σ of loads and folding      0.300   0.350     over
OTA2 systematic, bound           0.150   0.041
OTA2 systematic plus 3σ          2.000   1.631
===============================  ======  ========  ====

3.5 Phase margin, GBW and output pole
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop lines are given below, from the same command. The output pole and
its ratio to GBW are taken at the window end where OTA1 sinks 640 nA. The
phase margin of OTA1 counts the output pole and the RE input pole only, and
leaves out the zero and the pole of the nulling resistor.

=======================================  ========  ========  =====
Line                                     Budget    Estimate  Mark
=======================================  ========  ========  =====
OTA1 GBW, larger of the two pairs, kHz   80.0      26.7
OTA2 GBW, larger of the two pairs, kHz             16.5
OTA1 output pole at rest, kHz                      292.1
OTA1 output pole at the window end, kHz  ≥ 250.0   212.6     below
OTA1 output pole over GBW                ≥ 3.1     8.0
RE input pole, kHz                                 1591.5
OTA1 phase margin of two poles, deg      ≥ 55.0    81.9
OTA2 phase margin, deg                   ≥ 55.0              none
=======================================  ========  ========  =====

3.6 Area
~~~~~~~~

The area lines are given below in µm², from the same command. bias_rc is
taken from its drawn layout, whose bounding box alone exceeds the stretch
limit.

=======================================================  ======  ========  ====
Line                                                     Budget  Estimate  Mark
=======================================================  ======  ========  ====
bias_rc as drawn                                                 61914
ota_re, 8225 µm² of gates × 2 and 4205 µm² of MIM drawn          20977
ota_we, 8537 µm² of gates × 2 and 4205 µm² of MIM drawn          21602
routing, 10 % of the blocks                                      10449
Total                                                    40000   114942    over
=======================================================  ======  ========  ====

4 Other corners
---------------

The hand sizing runs at all twelve tabled corners. The worst corner for the
offset and transfer lines is ss_m40, whose marked lines are given below, as
printed by ``python -m assayfront.ota_sizing --corner ss_m40``. The supply and
area lines do not change with the corner.

=================================================  ======  ========  ====
Line                                               Budget  Estimate  Mark
=================================================  ======  ========  ====
OTA2, input, folding, class-AB control and output  1.50    1.97      over
E_Iref mirror mismatch, ss_m40 (nA)                1.80    1.93      over
Copy mismatch at the window ends, NMOS (nA)        1.00    31.46     over
Systematic sum plus 1.2 × 3σ (nA)                  11.90   115.88    over
OTA1 σ, PMOS pair (mV)                             0.500   0.513     over
OTA1 σ of loads and folding (mV)                   0.300   0.323     over
OTA2 σ, PMOS pair (mV)                             0.500   0.558     over
OTA2 σ of loads and folding (mV)                   0.300   0.391     over
Total area (µm²)                                   40000   114942    over
=================================================  ======  ========  ====

At ss_m40 the OTA1 output pole at the window end is 257.4 kHz and meets its
line. At ff_85 it falls to 189.7 kHz, as printed by
``python -m assayfront.ota_sizing --corner ff_85``.

5 Check against the schematic
-----------------------------

``--check`` runs the potentiostat schematic with bias_rc, both OTAs and the
lumped cell at vcell = 0 (vin = vref = 0.35 V), each run with one ngspice
thread and the section of the combined library spelt out by
``sizing.section_lines``. The runs are listed below.

=============  ==============================================================
Run            Content
=============  ==============================================================
.op            device gm and id at vcell = 0, then offset, transfer error
               and supply current at vcell −0.7, 0 and +0.8 V
loop, one      .ac from 0.01 Hz to 10 MHz, 20 points a decade, with the OTA's
for each OTA   inverting input fed through 1 GH from its own node and through
               1 F from the AC source, solved with KLU
mismatch       20 runs with ``.param mc_mm_switch=1`` and ``.option seed``
               from 100 to 119, each with the three window points
=============  ==============================================================

The devices of the .op at vcell = 0 are given below, as printed by
``python -m assayfront.ota_sizing --corner tt_27 --check`` at the netlists of
commit af8ec12, whose OTA2 has no boost.

==================================  ========  =======
Device                              I (nA)    gm (µS)
==================================  ========  =======
OTA1 output device                  2710.48   34.86
OTA1 PMOS input device              61.41     1.195
OTA2 NMOS output device             6.11      0.1616
OTA2 PMOS output device             6.13      0.1769
OTA2 PMOS input device              36.39     0.734
==================================  ========  =======

The window figures of the schematic are given below, from the same command.
The σ columns are sample standard deviations over the 20 runs.

=======  =========  =========  ======  ======  ===========  ===========  ========
vcell    vos_re     vos_we     err     idd     σ(vos_re)    σ(vos_we)    σ(err)
(V)      (µV)       (µV)       (nA)    (µA)    (mV)         (mV)         (nA)
=======  =========  =========  ======  ======  ===========  ===========  ========
−0.70    0.0        −0.8       −2.090  7.014   0.499        0.487        24.98
0        −28.9      −4.4       −0.036  6.181   0.473        0.487        1.24
+0.80    −24.7      −12.9      2.251   7.228   0.473        0.306        7.25
=======  =========  =========  ======  ======  ===========  ===========  ========

The loop figures are given below, from the same command. The peak is the
largest loop-gain magnitude ``|T|`` above the UGF, and the gain at 0.01 Hz
stands for the DC gain.

====  =====  ============  ==========  ========  ========  ===========
Loop  UGF    Phase margin  Peak above  Peak at   Gain at   First-stage
      (kHz)  (deg)         UGF         (kHz)     0.01 Hz   gain
====  =====  ============  ==========  ========  ========  ===========
OTA1  17.59  67.4          0.986       17.8      1.168e5   5328
OTA2  11.76  69.6          0.930       12.6      1.348e5   1.399e4
====  =====  ============  ==========  ========  ========  ===========

In both loops ``|T|`` falls through 1 once and stays below 1 up to 10 MHz.
The peak lies at the first frequency of the sweep past the UGF, so the
phase margin of the crossing describes the loop. At ss_m40 the UGF is
17.32 kHz with 65.1° in OTA1 and 11.16 kHz with 65.9° in OTA2, with peaks of
0.967 and 0.995 at the first frequency past the UGF, as printed by
``python -m assayfront.ota_sizing --corner ss_m40 --check``. The loop run
uses KLU because the default Sparse 1.3 solver gave ``|T|`` of OTA2 up to
1e8 above 1 kHz in the ss_m40 sweep. The earlier return of the capacitors into the
folding cascode oscillated (``doc/plan_changes.rst`` section 9).

The hand figures are compared with the schematic in the following table.
Each comparison must agree within a factor of 1.5 either way, so that a
factor of 2 fails.

====================================================  ======  =========  ====  =====  ========
Figure                                                Hand    Schematic  Unit  Ratio  Result
====================================================  ======  =========  ====  =====  ========
OTA1 PMOS pair gm                                     0.9656  1.195      µS    0.808  agrees
OTA2 PMOS pair gm                                     0.5991  0.734      µS    0.816  agrees
OTA1 output gm at rest                                27.53   34.86      µS    0.790  agrees
OTA1 GBW against loop UGF                             18.27   17.59      kHz   1.039  agrees
OTA2 GBW against loop UGF                             11.34   11.76      kHz   0.964  agrees
OTA2 quiescent current, NMOS output                   6.015   6.113      nA    0.984  agrees
OTA2 quiescent current, PMOS output                   6.015   6.132      nA    0.981  agrees
supply current at the worst window point              6.327   7.228      µA    0.875  agrees
OTA1 offset σ, PMOS pair (vcell 0)                    0.494   0.4727     mV    1.045  agrees
OTA2 offset σ, PMOS pair (vcell 0)                    0.5299  0.4867     mV    1.089  agrees
OTA1 offset σ, NMOS pair (vcell −0.7)                 0.4581  0.499      mV    0.918  agrees
OTA2 offset σ, NMOS pair (vcell +0.8)                 0.48    0.3057     mV    1.570  differs
transfer σ at vcell 0, E_Iref and quiescent copy      1.578   1.238      nA    1.274  agrees
transfer σ at vcell +0.8, E_Iref and PMOS copy        13.6    7.254      nA    1.874  differs
transfer σ at vcell −0.7, E_Iref and NMOS copy        25.56   24.98      nA    1.023  agrees
====================================================  ======  =========  ====  =====  ========

The hand GBW of the PMOS pair over 2π Cc agrees with the loop UGF within 4 %
in both OTAs. The hand currents come from W/L ratios only. The schematic's
input devices carry 61.41 nA and 36.39 nA against the hand 50 nA and 30 nA,
and its class-A current is 2.71 µA against 2 µA, so the hand gm is about
20 % low. The transfer σ at +0.8 V and the σ of OTA2's NMOS pair at +0.8 V
differ, so ``--check`` fails. The transfer line adds the E_Iref and PMOS
copy terms in quadrature and is 1.87 times the σ of the 20 runs, and the
gm/id of the copy comes from the lvt stand-in table, which is the one
approximation on that path besides A_VT. With ``--corner ss_m40 --check``
every comparison agrees except the same two lines, with a hand σ of 15.88 nA
against 7.17 nA (a factor of 2.22) and of 0.487 mV against 0.316 mV (1.54).
The GBW there is 1.18 times the UGF in OTA1 and 1.12 times in OTA2, and the
quiescent current is 4.24 nA against the hand 6.02 nA.

6 Tests
-------

``tests/test_ota_sizing.py`` runs the check of section 5 once at tt_27 and
tests each comparison, the agreement just inside and just past the factor
in both directions, every pick of a largest value in both orders, the hand
formulas with round numbers and the refusal of a missing or garbled table,
bias netlist, loop file or simulator output. It also runs the OTA2 loop at
ss_m40 and ``sh studies/ota/flicker.sh``, whose figures must match the hand
drain noise at 1 µA and 10 Hz within 2.5e-4, half a unit in the fourth digit
of the stored figures. The file ran in 53 s with four ngspice runs at a time
on three cores, as measured by
``taskset -c 0-2 .venv/bin/python -m pytest -q tests/test_ota_sizing.py``.
The strict expected failures are listed below.

=============================================  ====================================================
Test                                           Reason
=============================================  ====================================================
first-stage gain of OTA1 against the .ac run   hand 1.63e4 against 5.33e3, a factor of 3.05
systematic offset of OTA1 against the .op      hand 2.8 µV against −28.9 µV
systematic offset of OTA2 against the .op      the bound of 41 µV against −4.4 µV
transfer σ at vcell +0.8 against the 20 runs   hand 13.6 nA against 7.25 nA, a factor of 1.87
OTA2 NMOS pair σ at vcell +0.8 (20 runs)       hand 0.480 mV against 0.306 mV, a factor of 1.57
=============================================  ====================================================

The systematic offset counts only V(o2) − V(o1) over the first-stage gain,
and that gain counts the tabled gds of L = 8 µm for the much longer bottom
mirror and top sources. Both lines stay far below the 0.15 mV budget in the
schematic as well.
