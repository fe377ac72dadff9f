OTA hand sizing
===============

1 Design
--------

``src/assayfront/ota_sizing.py`` sizes OTA1 (``ota_re``) and OTA2 (``ota_we``)
from hand formulas and sets every figure beside its budget line. It reads the device
sizes from the Mosfet fields of ``OtaRe()`` and from the devices of ``OtaWe()``'s
netlist by instance name, the bias line from ``schematics/bias_rc.spice`` and
gm/id, gds/id and V_GS from the packaged gm/ID tables. OTA2 is the stage of
``doc/ota2_stage.rst``, whose summing branch is split into the output gates gp
and gn and joined by the floating pair mfp and mfn, with indirect compensation
into the cascode sources a2 and b2. The command below prints the tables of
sections 2 to 4 for one corner, and ``--check`` adds the runs of section 5.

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
GBW                   gm of one input device over 2π Cc. In OTA1, Cc is the
                      Miller capacitor from the MIM units between z and out
                      at 2 fF/µm², and the nulling resistor does not enter.
Cc of OTA2            The units from a2 and from b2 to out and the unit from
                      each gate to out, added as one Miller capacitor. Each
                      summing cascode is taken to pass its capacitor current
                      whole to its gate, the floating pair only moves current
                      between the gates, and the gates are taken to swing far
                      less than the output.
Output pole           gm of the OTA1 output device over 15 pF, the
                      non-dominant pole of Miller compensation when Cc is far
                      above the gate capacitance of the output device.
Translinear loops     K = I_b² S_out S_float / (S_outer S_inner) for each loop,
                      with S the W/L of a device and I_b the loop's bias from
                      its mirror ratio to pbias or to the ibn diode. The
                      product I_out I_float equals K.
Class-AB law          The floating devices share the summing current I_s, and
                      I_P = K_P / I_fp, I_N = K_N / I_fn and
                      I_P − I_N = I_cell. The quiescent current is
                      (K_P + K_N) / I_s and the device turned off keeps
                      K / I_s.
Summing current       The fixed top current, or at full steering the fixed
                      and steered top currents less half the NMOS tail.
First-stage gain      g_m1 times the resistance of the summing node, with both
                      cascodes in saturation. In OTA2 it is taken at gn, as
                      g_m1 / (1/R_dn + (n g_m,fn + g_ds,f) / (1 + R_up (g_m,fp
                      + g_ds,f))), where g_ds,f is the g_ds of both floating
                      devices.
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

The translinear loops assume that every device of a loop works in weak
inversion with one slope factor n, that each outer diode (mbp1, mbn1) has
the V_T of its output device (mop, mon) and each inner diode (mbp2, mbn2)
that of its floating device (mfp, mfn). The law refuses a loop whose paired
devices are of other models. The PMOS inner devices sit in wells tied to
their sources, so the PMOS loop has no body effect. The NMOS inner devices
have their bodies on vss, and their source-body voltages V(m1) and V(gn)
are taken as equal, which section 5 shows they are not.

The A_VT values are given in the following table. The lvt values were
measured earlier in the project. The other two are measured by
``python -m assayfront.ota_sizing --measure-avt``, which places 400 copies of
the OTA2 output device in parallel at V_GS = V_DS = 0.6 V with
``.param mc_mm_switch=1`` and ``.option seed=1``, runs one .op and takes
σ(vth) √(W L). The figures are those printed at the output devices of
stage c.

=============  ===========  =================
Device         Size (µm)    A_VT (mV·µm)
=============  ===========  =================
pfet_01v8_lvt               10.9
nfet_01v8_lvt               5.5
pfet_01v8      W400 L1      6.253
nfet_01v8      W20 L4       3.529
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

The figures of sections 2 to 5 were printed with ``ota.OtaWe`` as stage c
in its attempt t of ``doc/ota2_stage.rst`` (the bottom mirror at 5/100 µm
and 8 units at b2), in the tree of the step that made that change,
installed by ``make .venv/installed``. The input pairs and the OTA1 output device at
tt_27 are given below, as printed by
``python -m assayfront.ota_sizing --corner tt_27``. The NMOS pairs carry the
whole tail at the top of the range.

====  ==================  =============  ========  ======  =====  ======  =======  ========
OTA   Device              Model          Size      I (nA)  gm/id  gm      GBW      σ (mV)
                                         (µm)                     (µS)    (kHz)
====  ==================  =============  ========  ======  =====  ======  =======  ========
OTA1  PMOS pair           pfet_01v8_lvt  W75 L20   50.0    19.3   0.966   18.3     0.494
OTA1  NMOS pair           nfet_01v8_lvt  W40 L10   50.0    28.3   1.413   26.7     0.458
OTA2  PMOS pair           pfet_01v8_lvt  W75 L20   30.0    20.0   0.599   5.1      0.646
OTA2  NMOS pair           nfet_01v8_lvt  W40 L10   30.0    29.0   0.871   7.5      0.488
OTA1  output, rest        pfet_01v8_lvt  W8 L1     2000.0  13.8   27.532
OTA1  output, window end  pfet_01v8_lvt  W8 L1     1360.0  14.7   20.039
====  ==================  =============  ========  ======  =====  ======  =======  ========

The output stages and the bias are given in the following table, from the
same command. OTA1's Cc is 5 × cap_mim_m3_1 of 29 µm from the output to
node z. OTA2's Cc counts three units of 29 µm on a2, six on b2 and one of
5 µm on each gate. The PMOS loop is biased by mbps from ibn and the NMOS
loop by mbns from pbias.

==============================================  ========
Figure                                          Value
==============================================  ========
PMOS loop bias                                  8.08 nA
NMOS loop bias                                  6.56 nA
PMOS loop product K_P                           289.9 nA²
NMOS loop product K_N                           86.1 nA²
Summing current at rest                         15.00 nA
Floating PMOS at rest                           11.56 nA
Floating NMOS at rest                           3.44 nA
Quiescent current                               25.07 nA
PMOS floor, K_P / I_s                           19.33 nA
NMOS floor, K_N / I_s                           5.74 nA
OTA1 class-A current                            2000.0 nA
OTA1 Cc                                         8.410 pF
OTA2 Cc, indirect and gate units                18.602 pF
PMOS copy σ at the positive window end          6.44 nA
NMOS copy σ at the negative window end          7.81 nA
E_Iref σ at tt_27                               1.54 nA
OTA1 first-stage gain                           1.63e4
OTA2 first-stage gain at gn                     1.12e4
Bias line current per W/L                       1500.0 nA
==============================================  ========

The supply current by branch at the window ends and at the rest point is
given below in µA, from the same command. OTA1 sinks the cell current at CE,
so its output device carries 2 µA less I_cell. The OTA2 line holds its stage,
its output cascode bias, both loop bias branches and the PMOS output. The
floating pair carries the summing current, which the stage line already
counts.

=====================  =============  =============  =============
Branch                 vcell −0.7 V   vcell 0 V      vcell +0.8 V
=====================  =============  =============  =============
iref diode branch      0.750          0.750          0.750
E_Iref                 0.750          0.750          0.750
bias distribution      0.500          0.500          0.500
OTA1                   3.115          2.355          1.715
OTA2                   0.527          0.532          1.273
PMOS copy              0.020          0.025          0.646
OTA1 stage and bias    0.555          0.355          0.355
OTA2 stage and bias    0.292          0.292          0.413
OTA1 output device     2.560          2.000          1.360
OTA2 PMOS output       0.020          0.025          0.646
OTA2 NMOS output       0.580          0.025          0.006
Total                  5.661          4.912          5.634
=====================  =============  =============  =============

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
OTA2, input, folding, class-AB control and output        1.50    1.27
PMOS copy at the positive window end                     0.65    0.65
Total at the worst point of the window (vcell −0.70 V)   7.45    5.66
Limit of supply_current                                  10.00   5.66
=======================================================  ======  ========  ====

3.2 Transfer error
~~~~~~~~~~~~~~~~~~

The transfer lines are given below in nA, from the same command. A line
without an estimate is marked none and enters the sum at its budget. The
copies are taken at the output currents of the class-AB law at the window
ends, 646 nA in the PMOS copy at +0.8 V and 580 nA in the NMOS copy at
−0.7 V.

=====================================================  ==========  ======  ========  ====
Line                                                   Kind        Budget  Estimate  Mark
=====================================================  ==========  ======  ========  ====
E_Iref drain-voltage error after cascoding             systematic  1.00              none
Copy gain error at the window ends                     systematic  1.90    0.00
Residual drain-voltage error of the copy               systematic  0.50              none
Leakage at 85 °C, at ictrl and on the filtered line    systematic  0.90              none
E_Iref mirror mismatch, ss_m40                         σ           1.80    1.93      over
Copy mismatch at the window ends (NMOS)                σ           1.00    7.81      over
Quiescent mismatch of the class-AB copy                σ           0.50    0.51      over
Systematic sum plus 1.2 × 3σ of the random terms                   11.90   31.42     over
Limit of transfer_error                                            12.00   31.42     over
=====================================================  ==========  ======  ========  ====

The copies are far over their σ line. Both work in weak inversion, where
σ(ΔI)/I is gm/id times σ(ΔV_T), so only a much larger gate area lowers them.
The quiescent line rises with the quiescent current of 25 nA.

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
The output gates of OTA2 drive pfet_01v8 and nfet_01v8 devices without a
table, so its systematic line assumes the worse rail and is a bound over the
gain at gn.

===============================  ======  ========  ====
Line                             Budget  Estimate  Mark
===============================  ======  ========  ====
OTA1 σ, PMOS pair                0.500   0.494
OTA1 σ of the input pair         0.400   0.398
OTA1 σ of loads and folding      0.300   0.293
OTA1 systematic                  0.150   0.003
OTA1 systematic plus 3σ          2.000   1.485
OTA2 σ, PMOS pair                0.500   0.646     over
OTA2 σ of the input pair         0.400   0.398
OTA2 σ of loads and folding      0.300   0.508     over
OTA2 systematic, bound           0.150   0.064
OTA2 systematic plus 3σ          2.000   2.001     over
===============================  ======  ========  ====

3.5 Phase margin, GBW and output pole
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop lines are given below, from the same command. The output pole and
its ratio to GBW are taken at the window end where OTA1 sinks 640 nA. The
phase margin of OTA1 counts the output pole and the RE input pole only, and
leaves out the zero and the pole of the nulling resistor. OTA2 has no hand
phase margin.

=======================================  ========  ========  =====
Line                                     Budget    Estimate  Mark
=======================================  ========  ========  =====
OTA1 GBW, larger of the two pairs, kHz   80.0      26.7
OTA2 GBW, larger of the two pairs, kHz             7.5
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

========================================================  ======  ========  ====
Line                                                      Budget  Estimate  Mark
========================================================  ======  ========  ====
bias_rc as drawn                                                  61914
ota_re, 8225 µm² of gates × 2 and 4205 µm² of MIM drawn           20977
ota_we, 10208 µm² of gates × 2 and 9301 µm² of MIM drawn          30322
routing, 10 % of the blocks                                       11321
Total                                                     40000   124533    over
========================================================  ======  ========  ====

4 Other corners
---------------

The hand sizing runs at all twelve tabled corners. The worst corner for the
offset and transfer lines is ss_m40, whose marked lines are given below, as
printed by ``python -m assayfront.ota_sizing --corner ss_m40 --check``. The
supply and area lines and the class-AB currents do not change with the
corner, because they follow from W/L ratios only.

=================================================  ======  ========  ====
Line                                               Budget  Estimate  Mark
=================================================  ======  ========  ====
E_Iref mirror mismatch, ss_m40 (nA)                1.80    1.93      over
Copy mismatch at the window ends, NMOS (nA)        1.00    8.86      over
Quiescent mismatch of the class-AB copy (nA)       0.50    0.62      over
Systematic sum plus 1.2 × 3σ (nA)                  11.90   35.12     over
OTA1 σ, PMOS pair (mV)                             0.500   0.513     over
OTA1 σ of loads and folding (mV)                   0.300   0.323     over
OTA2 σ, PMOS pair (mV)                             0.500   0.678     over
OTA2 σ of loads and folding (mV)                   0.300   0.548     over
OTA2 systematic plus 3σ (mV)                       2.000   2.099     over
Total area (µm²)                                   40000   124533    over
=================================================  ======  ========  ====

At ss_m40 the OTA1 output pole at the window end is 257.4 kHz and meets its
line. At ff_85 it falls to 189.7 kHz, as printed by
``python -m assayfront.ota_sizing --corner ff_85``.

5 Check against the schematic
-----------------------------

``--check`` runs the potentiostat schematic with bias_rc, both OTAs and the
lumped cell at vcell = 0 (vin = vref = 0.35 V), each run with one ngspice
thread and the section of the combined library spelt out by
``sizing.section_lines``, two runs at a time by default. The runs are listed
below.

=============  ==============================================================
Run            Content
=============  ==============================================================
.op            device gm, id and some vds and vbs at vcell = 0, then offset,
               transfer error, supply current and both OTA2 output currents
               at vcell −0.7, 0 and +0.8 V
loop, one      .ac from 0.01 Hz to 10 MHz, 20 points a decade, with the OTA's
for each OTA   inverting input fed through 1 GH from its own node and through
               1 F from the AC source, solved with KLU
mismatch       20 runs with ``.param mc_mm_switch=1`` and ``.option seed``
               from 100 to 119, each with the three window points
=============  ==============================================================

The devices of the .op at vcell = 0 are given below, as printed by
``python -m assayfront.ota_sizing --corner tt_27 --check`` at the state named
in section 2. The vds and vbs are signed as ngspice gives them.

============================================  ========  =======  =======  =======
Device                                        I (nA)    gm (µS)  vds (V)  vbs (V)
============================================  ========  =======  =======  =======
OTA1 output device                            2710.50   34.86
OTA1 PMOS input device                        61.41     1.195
OTA2 PMOS input device                        36.44     0.7346
OTA2 NMOS summing cascode (mnc2)              17.09     0.4863   0.216
OTA2 PMOS output device (mop)                 26.27     0.7253
OTA2 NMOS output device (mon)                 26.26     0.668
OTA2 floating PMOS (mfp)                      5.63      0.1348
OTA2 floating NMOS (mfn)                      11.46     0.33              −0.387
OTA2 PMOS outer diode (mbp1)                  6.21      0.165
OTA2 NMOS outer diode (mbn1)                  7.23      0.1704
OTA2 NMOS inner diode (mbn2)                  7.23      0.2343            −0.469
============================================  ========  =======  =======  =======

The window figures of the schematic are given below, from the same command.
The σ columns are sample standard deviations over the 20 runs.

=======  ========  ========  ======  =====  ======  ======  =========  =========  ======
vcell    vos_re    vos_we    err     idd    mop     mon     σ(vos_re)  σ(vos_we)  σ(err)
(V)      (µV)      (µV)      (nA)    (µA)   (nA)    (nA)    (mV)       (mV)       (nA)
=======  ========  ========  ======  =====  ======  ======  =========  =========  ======
−0.70    0.0       4.4       −3.258  6.584  6.20    566.20  0.499      0.481      7.75
0        −28.9     −15.4     −0.040  5.778  26.27   26.26   0.473      0.481      1.20
+0.80    −24.7     −3.3      1.909   6.455  656.41  16.39   0.473      0.488      3.55
=======  ========  ========  ======  =====  ======  ======  =========  =========  ======

The loop figures are given below, from the same command. The peak is the
largest loop-gain magnitude ``|T|`` above the UGF, and the gain at 0.01 Hz
stands for the DC gain. The first-stage gain of OTA2 is read at gn.

====  =====  ============  ==========  ========  ========  ===========
Loop  UGF    Phase margin  Peak above  Peak at   Gain at   First-stage
      (kHz)  (deg)         UGF         (kHz)     0.01 Hz   gain
====  =====  ============  ==========  ========  ========  ===========
OTA1  17.67  67.4          0.992       17.8      1.168e5   5328
OTA2  5.53   70.4          0.983       5.6       1.654e4   4943
====  =====  ============  ==========  ========  ========  ===========

In both loops ``|T|`` falls through 1 once and stays below 1 up to 10 MHz.
The phase of ``T`` at 0.01 Hz is taken between 0° and 360°, because the loop
break leads it a little past 180°, where the unwrapped phase of OTA2 would
otherwise start near −180° and give a margin 360° low. At ss_m40 the UGF is
17.56 kHz with 64.3° in OTA1 and 4.25 kHz with 61.4° in OTA2, with peaks of
0.984 and 0.957, as printed by
``python -m assayfront.ota_sizing --corner ss_m40 --check``. The loop run
uses KLU because the default Sparse 1.3 solver gave ``|T|`` of OTA2 up to
1e8 above 1 kHz in an earlier ss_m40 sweep. The earlier return of the
capacitors into the folding cascode oscillated (``doc/plan_changes.rst``
section 9).

The hand figures are compared with the schematic in the following table,
from the same command. Each comparison must agree within a factor of 1.5
either way, so that a factor of 2 fails.

====================================================  ======  =========  ====  =====  ========
Figure                                                Hand    Schematic  Unit  Ratio  Result
====================================================  ======  =========  ====  =====  ========
OTA1 PMOS pair gm                                     0.9656  1.195      µS    0.808  agrees
OTA2 PMOS pair gm                                     0.5991  0.7346     µS    0.816  agrees
OTA1 output gm at rest                                27.53   34.86      µS    0.790  agrees
OTA1 GBW against loop UGF                             18.27   17.67      kHz   1.034  agrees
OTA2 GBW against loop UGF                             5.126   5.527      kHz   0.927  agrees
OTA2 quiescent current, NMOS output                   25.07   26.26      nA    0.955  agrees
OTA2 quiescent current, PMOS output                   25.07   26.27      nA    0.954  agrees
OTA2 PMOS loop bias                                   8.077   6.211      nA    1.300  agrees
OTA2 NMOS loop bias                                   6.562   7.234      nA    0.907  agrees
OTA2 floating PMOS current at rest                    11.56   5.63       nA    2.054  differs
OTA2 floating NMOS current at rest                    3.435   11.46      nA    0.300  differs
OTA2 NMOS output at vcell +0.8, off side              5.919   16.39      nA    0.361  differs
OTA2 PMOS output at vcell −0.7, off side              19.52   6.204      nA    3.147  differs
supply current at the worst window point              5.661   6.584      µA    0.860  agrees
OTA1 offset σ, PMOS pair (vcell 0)                    0.494   0.4727     mV    1.045  agrees
OTA2 offset σ, PMOS pair (vcell 0)                    0.6456  0.4806     mV    1.343  agrees
OTA1 offset σ, NMOS pair (vcell −0.7)                 0.4581  0.499      mV    0.918  agrees
OTA2 offset σ, NMOS pair (vcell +0.8)                 0.4878  0.4884     mV    0.999  agrees
transfer σ at vcell 0, E_Iref and quiescent copy      1.624   1.202      nA    1.351  agrees
transfer σ at vcell +0.8, E_Iref and PMOS copy        6.624   3.553      nA    1.864  differs
transfer σ at vcell −0.7, E_Iref and NMOS copy        7.961   7.753      nA    1.027  agrees
====================================================  ======  =========  ====  =====  ========

The quiescent current of OTA2 agrees within 5 %, but only because two errors
of the loop products cancel in their sum. The schematic's products are
I_P I_fp = 148 nA² and I_N I_fn = 301 nA² against the hand 290 nA² and
86 nA². The PMOS loop carries 6.21 nA against the hand 8.08 nA, which alone
lowers K_P to 0.59 of the hand figure. In the NMOS loop mbn2 has its source at V(m1) = 0.469 V and mfn at
V(gn) = 0.387 V, so the body effect that the products leave out favours mfn
and raises K_N 3.5 times. The split of the summing current and the currents
of the device turned off at the window ends therefore differ by factors of
2 to 3.

The hand GBW over the indirect Cc agrees with the loop UGF within 3 % in
OTA2 at tt_27 and is 1.43 times the UGF at ss_m40, where the output devices
carry 4.1 nA at vcell = 0. The σ of OTA2's PMOS pair agrees with 0.4 % to
spare, and the 20 runs give σ with a spread of about 16 %. The transfer σ at
+0.8 V is 1.86 times the σ of the 20 runs, as it was in the stage before
stage c (1.87). The gm/id of the PMOS copy comes from the lvt stand-in
table, which is the one approximation on that path besides A_VT. Because
the listed comparisons differ, ``--check`` fails.

With ``--corner ss_m40 --check`` the hand quiescent current of 25.07 nA is
6.0 times the 4.1 nA of the schematic. The PMOS loop carries 1.51 nA against
the hand 8.08 nA, because its two diodes leave mbps no headroom (V(vfp) of
13 mV in a separate .op of the same bench, not kept), and the floating PMOS
carries 0.52 nA of the 16.9 nA summing current. The transfer σ at +0.8 V is
2.08 times the runs there. The hand law follows W/L ratios only and does not
see the lost headroom. These figures are printed by that command and are not
held by a test, and no ``--check`` was run at the other corners.

6 Tests
-------

``tests/test_ota_sizing.py`` runs the check of section 5 once at tt_27 and
tests each comparison, the agreement just inside and just past the factor
in both directions, every pick of a largest value in both orders, the hand
formulas with round numbers and the refusal of a missing or garbled table,
bias netlist, loop file or simulator output. The class-AB law is tested with
loop products of 300 and 100 nA² in both orders, on either side of the
change of form of its root, at a summing current just above zero and just
past the steering threshold, at 1 mA where the device turned off must stay
within 0.1 % above its floor, and with a garbled current or loop. The split
gain is tested against the node equations of gp and gn solved by Cramer's
rule. The file also runs the OTA2 loop at ss_m40, ``--measure-avt`` at both
copy sizes and ``sh studies/ota/flicker.sh``, whose figures must match the
hand drain noise at 1 µA and 10 Hz within 2.5e-4, half a unit in the fourth
digit of the stored figures.

The file used 140.2 s of CPU (136.6 s user, 3.6 s system) in 81.3 s with two
ngspice runs at a time, as measured by
``/usr/bin/time .venv/bin/python -m pytest -q tests/test_ota_sizing.py``
with stage c as attempt o, before the change of section 2. The same file at commit c95a46e, with the stage
before stage c and two runs at a time, used 150.3 s. The strict expected
failures are listed below.

=============================================  ====================================================
Test                                           Reason
=============================================  ====================================================
first-stage gain of OTA1 against the .ac run   hand 1.63e4 against 5.33e3, a factor of 3.05
first-stage gain of OTA2 against the .ac run   hand 1.12e4 at gn against 4943, a factor of 2.26
systematic offset of OTA1 against the .op      hand 2.8 µV against −28.9 µV
systematic offset of OTA2 against the .op      hand bound 63.8 µV against −15.4 µV, a factor of 4.1
transfer σ at vcell +0.8 against the 20 runs   hand 6.62 nA against 3.56 nA, a factor of 1.86
OTA2 floating PMOS current at rest             hand 11.56 nA against 5.63 nA, a factor of 2.05
OTA2 floating NMOS current at rest             hand 3.44 nA against 11.46 nA, a factor of 0.30
OTA2 NMOS output at vcell +0.8                 hand 5.92 nA against 16.40 nA, a factor of 0.36
OTA2 PMOS output at vcell −0.7                 hand 19.52 nA against 6.20 nA, a factor of 3.15
=============================================  ====================================================

The first-stage gain of OTA1 counts the tabled gds of L = 8 µm for the much
longer bottom mirror and top sources. In OTA2 the NMOS summing cascode mnc2
has 216 mV across it at vcell = 0, so both summing cascodes are in
saturation as the hand gain takes them, and the remaining factor of 2.26
was not traced. OTA2's systematic line is a bound, the swing from o1 to the
worse rail over the hand gain, of 64 µV against the −15.4 µV of the .op.
Both systematic lines stay far below the 0.15 mV budget in the schematic as
well. The hand line "OTA2 systematic plus 3σ" exceeds 2 mV by 1 µV at tt_27
because the hand σ of OTA2's PMOS side (0.646 mV) lies 1.34 times above the
20 seeded runs (0.481 mV); the offset rows are met on the schematic
(doc/ota_schematic.rst 7).
