OTA2 output stage study
=======================

1 Candidates
------------

OTA2 drives WE, and its class-AB output is copied 1:1 into I_ctrl. Four
stages were simulated side by side on the potentiostat schematic with the
combined library and signoff's own ``.spiceinit``, on the electrode load
set of ``doc/electrode_loads.rst``. Every candidate keeps OTA2's first
stage, power switch, hold switches and bias, and the cascoded output
devices and copies. The netlists are written by
``studies/ota2_stage/candidates.py`` (``cand_b.spice`` to ``cand_f.spice``),
and every run goes through ``signoff sim studies/ota2_stage/study.toml``,
driven by ``studies/ota2_stage/run.py``. The records are in
``studies/ota2_stage/results/``, one file a bench and candidate, each
naming its first command.

====  ====================================================================
Name  Output stage
====  ====================================================================
a     the stage of ``views/ota_we.spice``: the first stage drives the PMOS
      gate, and the NMOS gate is made from it by a current mirror with a
      gain of 132 and a subtraction from a 454 nA source; Miller
      capacitor of five MIM units with a nulling resistor on the PMOS gate
b     floating class-AB control: the summing branch is split into the PMOS
      gate gp and the NMOS gate gn, joined by a floating PMOS (lvt, W 40
      L 4, in a well tied to its source) and NMOS (lvt, W 4 L 4) whose
      gates come from two translinear bias stacks; compensation of three
      and two MIM units into the sources of the summing cascodes, and an
      8 µm × 8 µm MIM from each gate to WE; NMOS output and copy W 10 L 2,
      PMOS W 200 L 0.5
c     b with output devices and copies of four times the gate area (NMOS
      W 20 L 4, PMOS W 400 L 1) and the bias replicas scaled with them
d     b with the quiescent current raised about 2.3 times at tt and 27 °C
      by the translinear ratios
e     b with a Miller capacitor and nulling resistor from each gate in
      place of its compensation (an attempt, loop bench only)
f     b without the two small direct capacitors (an attempt, loop bench
      only)
====  ====================================================================

The quiescent current of the output devices at vcell = 0 is given below
in nA, from operating points of the loop deck at load 0 (``show m`` in a
copy of the run folder, not kept). Stage b exceeds the 10 nA of the plan at the hot
corners.

=====  =======  =====  =======
Stage  ss_m40   tt_27  ff_85
=====  =======  =====  =======
a      not run  6.1    not run
b      3.8      11.6   23
d      4.7      26.5   56
=====  =======  =====  =======

2 Results
---------

The figures of each candidate are given below with their worst point. The
loop figures come from the loop bench (100 AC points a decade) at ss_m40,
tt_27 and ff_85 and vcell of −0.7, −0.35, 0 and +0.8 V, the transfer with
mismatch from 40 samples at victrl = 0.3 V, noise at tt_27 and ss_m40, and
supply rejection at vcell = 0. Margins are in degrees, the peak is the
largest ``|T|`` from twice the UGF to 10 MHz.

==============================  ===========  ===========  ===========  ===========
Figure                          a            b            c            d
==============================  ===========  ===========  ===========  ===========
PM_we, test cell (load 0)       62.6         55.5         53.0         55.5
PM_we, open WE (load 1)         62.1         2.9          −15.3        11.4
PM_we, cfm_disk (load 2)        46.0         39.8         41.3         40.8
PM_we, cfm_cyl (load 3)         −0.1         8.7          9.3          8.9
PM_we, film (load 4)            4.4          7.3          6.7          7.7
peak_we, every load             2.66         0.82         0.71         0.83
PM_re, loads 0 to 2             56.0         55.6         55.5         55.6
PM_re, loads 3 and 4            −1.3         26.4         21.1         26.8
peak_re, every load             6.21         1.01         1.63         1.01
transfer mismatch tt_27 (%)     4.705        3.190        1.637        3.241
transfer mismatch ss_m40 (%)    5.852        3.721        1.795        3.721
noise tt_27, −0.7 / 0 / +0.8    338/15/62    229/16/63    117/15/41    231/21/64
noise ss_m40, −0.7 / 0 / +0.8   388/14/67    260/14/67    130/14/43    260/14/67
reversal at 100 V/s (%)         10.43        0.098        0.102        0.098
step ring, open WE (mV)         5.54         1.58         1.79         0.76
supply current tt_27 (µA)       7.229        6.578        6.578        6.590
output-stage gate area (µm²)    650          1243         2043         1227
capacitor area (µm²)            4205         4333         4333         4333
PSRR of vcell, worst (dB)       29.9         47.5         42.4         47.1
supply to I_ctrl, worst (nA/V)  47.9         49.3         51.1         49.4
==============================  ===========  ===========  ===========  ===========

The worst points are these. The WE margins on the test cell are at ss_m40
and vcell = +0.8 V for b, c and d and at ss_m40 and −0.7 V for a, on the
open WE at ss_m40 and +0.8 V, on cfm_disk at vcell = 0. Noise is in pA,
and the first column of the transfer error is the specification's own
40-sample point. The transfer error of a at tt_27, 4.705 %, is the figure
signoff gave for transfer_error_mismatch on the same netlist (signoff run
of af8ec12), which checks the mean and 3σ that ``run.py`` computes from the
sample runs. The reversal error is I_ctrl − (750 nA + I_WE) in % of
1.2 µA, the larger of the downward and the upward sweep of a triangle
from +0.3 V to −0.3 V at 100 V/s on the test cell
(``studies/ota2_stage/reversal.sp``), at tt_27 and ss_m40. The step ring is
the step bench's peak-to-peak of WE 50 µs after a 1 mV step, on the open
WE at vcell = +0.8 V, the load and point of the least margin, worst of
ss_m40 and tt_27. Supply rejection is ``studies/ota2_stage/psrr.sp`` at
1 kHz. The gate area counts the output stage and class-AB devices of
``ota_we`` (the first stage and power switch left out), and the capacitor
area the MIM arrays.

The attempts e and f were run on the loop bench only. With Miller
capacitors on the two gates (e), the floating pair's transconductance of
about 0.2 µS drives the second gate through its capacitor, a pole near
6 kHz, and with the output devices at their quiescent current the
feedforward zero of the Miller capacitor falls near 10 kHz. PM_we on the
test cell is 43.4° and on the open WE −72.4°. Compensation into the
cascode sources (f) removes both, but at the window ends a loop through
the cascode and the output device resonates near 500 kHz, and peak_we on
the test cell reads 1.27 (3.4 at tt_27 and −0.7 V in a form with no pin
capacitance). The small direct capacitors of b damp it.

3 Hand estimates
----------------

The copy error of one half is its output device's and copy's threshold
difference times g_m of weak inversion, σ = I √2 A_VT / (√(WL) n U_T),
with A_VT of 3.356 mV·µm (nfet_01v8) and 5.856 mV·µm (pfet_01v8) from the
kit's ``models_global.spice``, n = 1.3, 560 nA in the NMOS half at
vcell = −0.7 V and 640 nA in the PMOS half at +0.8 V. The bench reads the
larger of the two, so the estimate of the mean and 3σ draws both halves.
It is given below against the 40 samples at tt_27, in % of full scale,
and ``tests/test_ota2_study.py`` holds each within a factor of 2. The
estimate leaves out E_Iref and the input offsets, and is 15 % to 30 %
above the samples.

=====  ======  ======  ======  ======
Stage  σ_N     σ_P     Hand    Sim
=====  ======  ======  ======  ======
a      2.08    1.31    5.40    4.705
b      1.47    1.31    4.13    3.190
c      0.74    0.66    2.07    1.637
d      1.47    1.31    4.13    3.241
=====  ======  ======  ======  ======

The output pole is estimated on the open WE at tt_27 and vcell = 0,
where both output devices carry the quiescent current, as g_m of the two
output devices (2 I_Q / (n U_T)) over the 2 pF pin, the two 8 µm MIMs and
Cox W L of output devices and copies (Cox = 8.3 fF/µm²). The simulated
figure is the second pole of a two-pole loop with the same margin,
f_u tan(PM), from the loop runs of section 2. The estimates are given
below in kHz. They are 1.5 to 1.6 times the simulation, as the junction
capacitances and the first stage's own pole are left out, and
``tests/test_ota2_study.py`` holds each within a factor of 2.

=====  =====  ======  ======  ======
Stage  I_Q    Hand    Sim     Ratio
=====  =====  ======  ======  ======
b      11.6   25.9    17.6    1.47
c      11.5   10.7    6.6     1.61
d      26.5   59.1    37.7    1.57
=====  =====  ======  ======  ======

Stage a has no such pole. Its NMOS half is driven through node y, whose
pole of 72 kHz (3.48 nA into 0.228 pF of my2's gate) is 2.0 times the
loop's equivalent second pole of 36.1 kHz, outside the factor of 2. The
test stays in as a listed miss, because the loop of a also holds the pole
of gn and the feedforward of the PMOS half.

4 Choice
--------

Stage c is chosen as the base of the next OTA issue. It has the least
copy error (1.80 % against 1.0 %, from 5.85 %), the least noise at the
window ends (130 pA against 100 pA, from 388 pA), a hand-over that tracks
a 100 V/s reversal within 0.10 % (from 10.4 %), no ``|T|`` peak above 1 on the
WE loop at any load and corner (0.71, from 2.66), and 12.5 dB more supply
rejection of the cell voltage than a at ss_m40. Its cost is the WE margin
on the test cell (53.0° at ss_m40 and +0.8 V, against 55°) and on the
open WE, where a larger gate area lowers the output pole as the table
shows against b.

These figures are met by no candidate and stay open with their best
value and reason:

- transfer_error_mismatch: best 1.64 % (c, tt_27). Halving σ again needs
  four times the gate area once more, and with it a lower output pole.
- PM_we on the open WE: best 62.1° (a, which has peak_we 2.66 there), best
  of the class-AB candidates 11.4° (d). At I_cell = 0 both output devices
  carry the quiescent current (3.8 nA in b at ss_m40), and at
  vcell = +0.8 V the PMOS output cascode has only 0.2 V below vdd, so the
  output pole falls below the UGF.
- PM_we on cfm_disk: best 46.0° (a), 41.3° (c).
- The capacitive loads 3 and 4 hold neither loop in any candidate (the
  least PM_we is 9.3° at best, in c, and the least PM_re 26.8° at best,
  in d), and peak_re exceeds 1 on the film load in every candidate (1.01
  at best, in b). With 0.8 nF to 2.8 nF at WE, the
  output pole is g_m/(2π C_dl), below 1 kHz at a quiescent current of
  tens of nA, against a UGF near 12 kHz. A WE loop that holds them needs
  microamperes in the output stage or a WE drive of another architecture.
- noise_ends: best 117 pA (c, tt_27) against 100 pA.
- psrr_vcell and psrr_ictrl: best 64.5 dB at ff_85 but 42.4 dB at ss_m40
  (c), and 46 nA/V to 51 nA/V in every candidate against 10 nA/V.
- step ring on the open WE: best 0.76 mV (d) against 0.5 mV.

5 Stage c on the test cell at twelve corners
--------------------------------------------

The study of sections 1 to 4 ran three corners. With stage c in
``ota.OtaWe`` the loop bench was run on the test cell (load 0) at all
twelve corners and the five vcell points
(``results/loop_c__load0_12.txt``). The least PM_we was 50.8° at ff_m40
and +0.8 V, and 51.6° at tt_m40 and 53.0° at ss_m40, both at +0.8 V, so
the binding row phase_margin_we would have failed at the cold corners.
Attempts g to o change only the compensation units, the direct capacitors
and the quiescent current of c (``candidates.py``), and were run at the
cold corners first (``results/loop_*__cold.txt``) and on the supply-rejection
deck at tt_27 and vcell 0 (``results/psrr_*__tt27.txt``).

=====  ===========================================  ============  ===========
Name   Change to c                                  least PM_we   vcell_db
                                                    load 0 (4)    tt_27, dB
=====  ===========================================  ============  ===========
c      none                                         50.8°         52.3
g      4 units at a2 and 3 at b2                    54.8°         38.7
h      direct capacitors of 12 µm                   52.7° (1)     59.8
i      5 units at a2                                56.4° (2)     32.0
j      4 units at b2                                53.2°         53.0
k      6 units at b2                                54.0°         52.4
l      k, twice the quiescent current (3)           55.2°         52.5
m      c, twice the quiescent current (3)           50.7°         49.7
n      k, direct capacitors of 5 µm                 54.6°         50.9
o      l, direct capacitors of 5 µm                 55.6° (2)     50.4
=====  ===========================================  ============  ===========

(1) at ss_m40, tt_27 and ff_85 only, on loads 0 and 2. (2) over all twelve
corners and five vcell points (``results/loop_i__load0_12.txt`` and
``results/loop_o__load0_12.txt``). (3) the outer translinear diodes at half
their width: the PMOS diode W 45 µm and the NMOS diode W 1 µm. (4) c over
all twelve corners; g at tt_m40, ss_m40, ff_m40 and ff_27 with vcell 0,
+0.35 and +0.8 V; j and k at tt_m40, ss_m40 and ff_m40, l, m, n and o
also at ff_85, with vcell 0 and +0.8 V.

Units at a2 raise the margin at +0.8 V, where the PMOS output device
carries the cell current, but a2 is referred to vdda, and five units there
lower the supply rejection of the cell voltage by 20 dB. Units at b2 are
referred to vss and leave it near 52 dB; they raise the margin at +0.8 V
and lower it at vcell 0, where a higher quiescent current moves the output
pole back up. Attempt o meets 55° at every corner and vcell point on the
test cell, least 55.64° at ss_m40 and vcell 0, and is the stage that
``ota.OtaWe`` holds (doc/plan_changes.rst 10). Its quiescent current per
output device at vcell 0 is 4.2 nA at ss_m40, 26.3 nA at tt_27 and 49.5 nA
at ff_85 (op of the signoff sim psrr decks of this step). At ss_m40 the
sink of the PMOS translinear stack sits 13 mV above vss and the floating
PMOS carries 0.5 nA, so the PMOS loop has no headroom there; this is open
(doc/ota_sizing.rst names it too).

6 Headroom of the NMOS summing cascode
--------------------------------------

The NMOS summing cascode of OTA2 (mnc2: gate vcn, drain gn, source b2)
has the gate of the NMOS output device as its drain. With stage c as
attempt o, gn settles at 0.30 V to 0.33 V at ff and 85 °C while OTA2 is
at rest or sources current, and the 1.6/220 µm bottom mirror below keeps
b1 at 0.40 V. mnc2 then has 3 mV to 6 mV across it at tt_85 and ff_85 and
vcell 0 and +0.35 V, b2 sits up to 102 mV below b1, the two halves of the
bottom mirror carry unequal currents, and OTA2's systematic offset reaches
−0.87 mV (``results/headroom_o__12.txt``). The offset rows of the
specification draw their samples at tt_27 only, where mnc2 has 47 mV to
58 mV and the systematic part is 0.03 mV. The project rows
offset_we_hot_vcell0 and offset_we_hot_vcell035 take 40 samples at tt_85
and ff_85, where attempt o reads 2.41 mV against 2 mV.

A forced vcn that lowers b1 and b2 below gn leaves the bottom mirror in
its linear region, where the cascodes' drain-induced difference of a few
millivolts between b1 and b2 still unbalances it (probes with an ideal
source on vcn, not kept). The attempts below therefore widen and shorten
the bottom mirror and the bottom device of the vcn stack together, so
that the mirror saturates with less drain voltage, and the self-biased
vcn stack lowers b1 and b2 with it. They were run with
``studies/ota2_stage/run.py`` on the headroom deck (``headroom.sp``, the
offset bench's operating point with the nodes of the NMOS half) at the
twelve corners and five vcell points, on the offset bench with 40
samples, and on the loop bench on the test cell at ss_m40, tt_m40 and
ff_m40 with vcell 0 and +0.8 V.

The figures of each attempt are given below. Headroom is the least drain
voltage of mnc2 over the twelve corners and five vcell points, the
offsets are the larger size of mean + 3σ and mean − 3σ of 40 samples (at tt_27 and
vcell 0, and the largest of tt_85 and ff_85 at vcell 0 and +0.35 V), σ is
that of tt_27, and PM_we is the least of the loop runs.

=====  ====================================  ========  =======  =======  ========  =========  =======
Name   Bottom mirror and vcn bottom device   Area      Head-    σ        Offset    Offset     PM_we
       (nfet_01v8_lvt W/L, µm)               (µm²)     room     tt_27    tt_27     85 °C      cold
=====  ====================================  ========  =======  =======  ========  =========  =======
o      1.6/220 (11 in series)                352       2.5 mV   0.510    1.600     2.405      55.6°
p      6.4/220 (11 in series)                1408      64.7 mV  0.489    1.508     1.487      48.5°
q      4/100 (5 in series)                   400       80.5 mV  0.586    1.761     1.711      58.4°
r      6.4/120 (6 in series)                 768       103 mV   0.564    1.726     1.676      54.7°
s      5/100 (5 in series)                   500       95.3 mV  0.572    1.715     1.670      57.6°
t      s, with 8 units at b2                 500       95.3 mV  0.505    1.655     1.610      59.0°
=====  ====================================  ========  =======  =======  ========  =========  =======

Area is that of one device; the pair and the vcn device make three. Every
attempt from p to t leaves a systematic offset of 0.03 mV at most over the
twelve corners. A larger gate area lowers the pole of the mirror's gate
node o1 and with it the WE margin (p, r). A smaller W/L of the same area
raises σ (q, s). The margin of o at ss_m40 is that of
``results/loop_o__load0_12.txt``.

Attempt s meets every row on the test cell but worsens two listed misses
of the electrode load set by more than a tenth: the least RE margin on
cfm_cyl falls from 29.51° to 26.48° (ff_85, vcell −0.7 V), and the ring of
WE on the open WE rises from 0.621 mV to 0.732 mV (tt_m40, vcell +0.8 V)
(``results/loop_*__load3.txt`` and ``results/step_*__load1.txt``, for o,
s and t). In o, mnc2 was in its linear region at 85 °C and at −40 °C with
vcell +0.8 V, so that the units at b2 acted on gn itself. Attempt t adds
two units at b2 and reads 27.63° and 0.439 mV there, and is the stage that
``ota.OtaWe`` holds. The units at b2 are referred to vss and leave the
supply rejection near its earlier figures (doc/ota_schematic.rst 7).
