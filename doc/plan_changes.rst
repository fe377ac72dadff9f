Changes to the potentiostat plan
================================

1 Scope
-------

The plan of the potentiostat front end stands as written except for the
changes below, which come from the E_Iref sizing study and from the second
review of the plan. Each change names the section of the plan that it
replaces or extends. The rows of the project's own that hold the changes are
in ``signoff/potentiostat.toml``.

2 E_Iref mirror (sections 4.1, 5.2, 5.3 and 5.7)
------------------------------------------------

The E_Iref mirror is sized for mismatch as well as for noise. At 750 nA a
single pfet_01v8_lvt with L up to 20 µm stays in weak or moderate inversion,
and its σ(ΔI) stays above 1.9 nA even at 7680 µm². Each device of the mirror
is therefore two parallel chains of four series gates of W = 20 µm and
L = 20 µm (3200 µm² per device), drawn in the pattern ABBA with a dummy unit
at each end. The simulated σ(ΔI) of the drawn netlist is 1.35 nA at tt and
27 °C, so the mirror alone gives 4.1 nA at 3σ. Its noise is 11.5 pA rms
against the 30 pA line of section 5.3. The figures and the runs that made
them are in ``doc/eiref_mirror.rst``.

The transfer-error budget of section 5.2 is replaced by the one below. It is
split into systematic errors, which add, and random errors, which add as a
root sum of squares and are counted at 3σ. The sum must stay within the
12 nA limit of transfer_error, which is checked with mismatch by the project
row transfer_error_mismatch (40 samples, mean and 3σ, at ictrl 0.3, 0.5 and
0.7 V).

===================================================  ==========  ==========
Source                                               Kind        Budget
===================================================  ==========  ==========
E_Iref drain-voltage error after cascoding           systematic  1.5 nA
Copy gain error at ±640 nA                           systematic  2 nA
Residual drain-voltage error of the copy             systematic  0.5 nA
Leakage at 85 °C, at ictrl and on the filtered line  systematic  1 nA
E_Iref mirror mismatch                               random      σ = 1.4 nA
Copy mismatch at ±640 nA                             random      σ = 1.3 nA
Quiescent mismatch of the class-AB copy              random      σ = 0.7 nA
Systematic sum plus 3σ of the random terms                       11.1 nA
===================================================  ==========  ==========

The systematic terms sum to 5.0 nA and the random terms to σ = 2.0 nA.

The copy's mismatch is sized in the OTA step against its σ lines. The
E_Iref mirror takes 12321 µm² of the 40000 µm² area stretch row with its
dummies and guard ring, so that row is at risk and the floorplan estimate of
the OTA step must include it.

3 Setpoint pins in power-down (section 3)
-----------------------------------------

In power-down the switches tie WE to vref and CE to vin, and the cell
current I_cell = vcell / 1.25 MΩ flows from one setpoint pin through the
cell into the other as far as the switches pass it. The tie switches
(W 1 µm, L 0.15 µm) conduct poorly near mid-supply when cold: at ss and
−40 °C they pass only part of the cell current, so the cell is not held at
vcell in sleep there. The port table of section 3 is extended by the rule
below.

======  ===================================================================
Port    Rule in power-down
======  ===================================================================
vin     sinks or sources up to 640 nA, source resistance at most 1 kΩ
vref    sources or sinks up to 640 nA, source resistance at most 1 kΩ
======  ===================================================================

With 1 kΩ the setpoint moves by less than 1 mV. The lumped-cell run
``studies/second_review/sleep_setpoint.sp``, which takes each switch as
10 kΩ, gives 624 nA into vref at vcell = +0.8 V and −546 nA at −0.7 V with
1 kΩ, and a 54 mV shift with 100 kΩ. The wakeup bench drives both
setpoints through 1 kΩ, and the stretch row setpoint_sleep_current reports
the current into vref at the window ends. A channel controller that sets
vcell to 0 before power-down removes this current, and the wake-up from
that state is a large-signal step that the wakeup rows do not cover.

4 Length of the fast window (sections 3, 4.1 and 5.6)
-----------------------------------------------------

``fast`` is asserted by the channel controller no later than the falling
edge of pd and falls between 15 µs and 18 µs after that edge. It stays high
through the bias-line settling and the boosted loop settling, so section
4.1 no longer ends the window at the 0.1 % point of the bias line. The
wake-up budget of section 5.6 is replaced by the one below, counted from the
falling edge of pd.

=========================================================  ============
Step                                                       Budget
=========================================================  ============
iref restart and E_Iref settling at the diode node         3 µs
OTA bias line with R0 bypassed, to 0.1 %                   5 µs
Loop settling from the held setpoints, OTA2 boosted        6 µs
Slack before the earliest fall of fast (15 µs)             1 µs
Settling after fast falls, from the latest fall (18 µs)    2 µs
=========================================================  ============

The project row wakeup_fast_window runs the wakeup bench with fast falling
at 15 µs and at 18 µs.

5 Wake-up from the rails (sections 4.1, 4.2 and 5.6)
----------------------------------------------------

A channel can sleep far longer than the 10 ms of wakeup_long_sleep, and
leakage then moves every held node towards a rail. The filtered bias line
(C0 + C1 of about 11.4 pF) slews at only 0.066 V/µs from the 750 nA of the
reference, so stored charge alone cannot meet 20 µs after a long sleep.
``bias_rc`` must therefore restore the filtered line from either rail within
the 5 µs of its budget line, by a precharge path that acts only in the first
part of the fast window and is off before the window ends, so that its
offset cannot reach the diode node at the end. The Miller capacitors of both
OTAs are restored within the loop-settling line in the same case. The
project row wakeup_from_rail starts every held node at the rail it leaks to
and holds the 20 µs limit at vcell of −0.7, 0 and +0.8 V.

6 Supply rejection of OTA2 (sections 4.2, 7.2 and 10)
-----------------------------------------------------

With plain Miller compensation the gate of OTA2's PMOS output device follows
the supply through the Miller capacitor, and the review estimate puts the
supply rejection at WE near 38 dB to 44 dB at 1 kHz. This was not simulated.
OTA2's PMOS-side compensation capacitor is therefore returned to a
vss-referenced node of low impedance, such as the source of a folding
cascode, unless the psrr bench shows that another scheme meets the stretch
rows. The psrr bench runs on the OTA schematics in the OTA step, together
with the loop, offset and noise benches.

7 E_Iref and the wake-up budget (sections 4.1 and 5.6)
------------------------------------------------------

E_Iref is a held-gate-line mirror with wide-swing cascodes
(``doc/eiref_wake.rst``). In power-down a sample switch isolates the gate
line, and it closes about 2 µs after pd falls, once the main drains have
returned. The filtered bias line is restored through the R0 bypass, which
closes only while fast is high and pd is low, so the diode drives both lines
and no separate precharge path with an offset of its own is built. The
wake-up budget of section 4 is replaced by the one below. E_Iref settles in
parallel with the bias line and the loops, because the loops need their
bias only roughly and I_ctrl needs E_Iref exactly, so the budget has two
paths counted from the falling edge of pd.

==================  ======================================================  ==========
Path                Step                                                    Line
==================  ======================================================  ==========
E_Iref              E_Iref within 1 nA of its final value                   14 µs
Bias and loops      OTA bias line with R0 bypassed, to 0.1 %                8 µs
Bias and loops      Loop settling from the held setpoints, OTA2 boosted     6 µs
Both                Slack before the earliest fall of fast (15 µs)          1 µs
==================  ======================================================  ==========

Each path sums to 15 µs, which leaves 5 µs of the 20 µs limit (changed-plan
review C5 asks for 3 µs). The fall of fast costs no time. Instead it must
move I_ctrl by at most half of the 1 % band (0.95 nA at vcell = −0.7 V),
which the row wakeup_fast_window checks with fast falling at 15 µs and at
18 µs. The bias line must be within its line before the bypass opens,
because an error left on it decays with R0 (C0 + C1) of about 100 µs and
reaches E_Iref through R0.

The rows eiref_wake (t_eiref_us at most 14 µs from the held nodes and from
each rail), eiref_wake_fast_early (fast rising 3 µs before pd falls),
eiref_wake_long_sleep (after 10 ms of sleep) and bias_line_wake (t_line_us
at most 8 µs) of ``signoff/potentiostat.toml``
hold these lines on ``bias_rc``. On the schematic E_Iref meets its line from
the held nodes at 7 of the 12 corners and misses from the rails at every
corner (``doc/eiref_wake.rst`` section 4), so both rows are listed as
unmet.

Every power-down switch in a bias branch of ``bias_rc`` may lower its branch
current by at most 10 % at ss and −40 °C with the output at 0.5 V
(changed-plan review C8). The deck ``studies/bias_rc/switch_current.sp``
gives 6.8 % for the pfet_01v8 switches of W = 40 µm, L = 0.5 µm, which leak
0.76 pA each at ff and 85 °C. The limits of the switches that hold WE and CE
are set in the OTA step.

8 Transfer budget at the worst corner (sections 5.2 and 2 of this file)
-----------------------------------------------------------------------

The budget of section 2 is replaced by the one below. σ of E_Iref is taken
at its worst corner, ss and −40 °C, where the study measured 1.80 nA over 40
samples (``doc/eiref_wake.rst``), and the random part carries 20 % of
margin (changed-plan reviews C1 and C2). The sum is the systematic terms
plus 1.2 times 3σ of the random terms.

===================================================  ==========  ==========
Source                                               Kind        Budget
===================================================  ==========  ==========
E_Iref drain-voltage error after cascoding           systematic  1.0 nA
Copy gain error at ±640 nA                           systematic  1.9 nA
Residual drain-voltage error of the copy             systematic  0.5 nA
Leakage at 85 °C, at ictrl and on the filtered line  systematic  0.9 nA
E_Iref mirror mismatch, ss and −40 °C                random      σ = 1.8 nA
Copy mismatch at ±640 nA                             random      σ = 1.0 nA
Quiescent mismatch of the class-AB copy              random      σ = 0.5 nA
Systematic sum plus 1.2 × 3σ of the random terms                 11.9 nA
===================================================  ==========  ==========

The systematic terms sum to 4.3 nA and the random terms to σ = 2.12 nA,
so 1.2 × 3σ is 7.6 nA. The E_Iref lines are held by the rows eiref_error
(±1.0 nA at ictrl 0.3, 0.5 and 0.7 V) and eiref_mismatch (mean ± 3s within
±5.2 nA over 40 samples at tt and 27 °C, which is 1.0 nA plus 3 × 1.8 nA
scaled by the ratio 1.29 of the σ at ss and −40 °C to that at tt and 27 °C
in the study), which the schematic meets (largest error
−0.74 nA at ff and 85 °C). The copy's σ lines are tighter than those of
section 2 and fall to the OTA step. The budget fits the 12 nA limit by
0.1 nA, so an E_Iref σ above 1.8 nA at ss and −40 °C leaves no room.
signoff runs the mismatch of eiref_mismatch at tt and 27 °C only, and the
95 % upper bound of a σ taken from 40 samples is about 1.23 times the
estimate, which this budget does not cover (review D5).

9 OTA circuits (sections 4.2, 4.3, 5.3 and 5.5)
-----------------------------------------------

The OTAs are built as the schematics ``ota_re`` and ``ota_we`` of
``src/assayfront/ota.py``, and ``potentiostat`` joins them with ``bias_rc``.
They keep the plan's structure of two Miller-compensated stages with
complementary input pairs, a class-A output of 2 µA in OTA1 and a class-AB
output with a cascoded 1:1 copy in OTA2. The changes below were made while
the schematics were sized, and each names the measurement that forced it.

==========================================  ==============================================
Change                                      Reason
==========================================  ==============================================
Each Miller capacitor (5 × cap_mim_m3_1 of  A return into the source of the NMOS folding
29 µm) runs from the output to the gate of  cascode (b2), tried first, oscillated: the
the output device through a nulling         loop of the cascode and the capacitor peaked
resistor of res_high_po_0p35, 60 µm in      at ``|T|`` = 7.6 near 1.78 MHz in OTA1 and 8.3
OTA1 and 250 µm in OTA2.                    near 112 kHz in OTA2 above the UGF, and a
                                            1 mV step swung the output rail to rail.
                                            The peaks are those of
                                            ``python -m assayfront.ota_sizing
                                            --corner tt_27 --check`` at commit
                                            95b6bea. A nulling
                                            resistor of res_xhigh_po leaves the node
                                            between it and the capacitor with no DC
                                            path but the 1e15 Ω shunt of the project's
                                            options, and the kit's body model then
                                            admits a second DC solution with that node
                                            near 1e12 V, which ngspice found at ss and
                                            −40 °C (WE at the rail, the gate of the
                                            output device at −0.73 V). The res_high_po
                                            model is a linear resistor and has no such
                                            solution.
OTA2's output devices and their copies are  An off pfet_01v8_lvt of W = 40 µm, L = 1 µm
pfet_01v8 and nfet_01v8, with standard      passes 5 nA at V_SG = 8 mV at ff and 85 °C, so
threshold.                                  a quiescent current of 10 nA cannot be set, and
                                            its gate would sit at vdda, beyond the first
                                            stage's range.
OTA2's class-AB control is a push current   A floating class-AB control needs two stacked
less a mirrored copy of the PMOS output     V_SG of pfet_01v8, 1.7 V at ss and −40 °C. The
current, which sets the NMOS output         subtraction sets the quiescent current by device
current.                                    ratios at every corner (6 nA at tt and 27 °C).
OTA2 is not boosted while fast is high,     With the push current raised fourfold while
against section 4.3 and finding R6 of the   fast was high, a 1 mV step of vref grew into
first review.                               an oscillation of WE at tt and 27 °C (178 kHz
                                            at vcell = 0 and 363 mV peak to peak at
                                            −0.7 V), while the loop bench gave 77° of
                                            phase margin at tt_27 and vcell = 0. The
                                            review of this section (design_review.rst 6,
                                            F3) also found on its own model that the
                                            fall of fast moves OTA2's quiescent current
                                            and gate, and I_ctrl by 24 nA. The line "loop
                                            settling, OTA2 boosted" of section 7 is
                                            therefore void, and the wake-up of OTA2
                                            rests on the held setpoints and Miller
                                            nodes (open, review E5 and F4).
The PMOS pairs have their bodies on vdda.   With the body on the tail node, the pair ran
                                            out of drain headroom at vcm = 0.2 V at ff and
                                            85 °C, and the offset grew to 9 to 17 mV.
The top sources of the summing stage are a  The load devices' share of the offset scales
small fixed current plus a mirrored half    with their current. The NMOS half is then off
of the steered NMOS tail.                   with the NMOS pair.
The NMOS input devices are 400 µm² each     The offset needs 400 µm². With the combined
(W = 40 µm, L = 10 µm).                     library the flicker noise of nfet_01v8_lvt is
                                            8.3 pA/√Hz against 2.0 pA/√Hz of
                                            pfet_01v8_lvt at 1 µA, 10 Hz and
                                            10 µm × 10 µm (``sh studies/ota/flicker.sh``),
                                            a ratio of 4.1 and not about 270, and the
                                            smaller pair raised the phase margin at the
                                            hand-over.
Each OTA has one supply switch (pfet_01v8,  One switch carries the whole OTA, so fewer
W = 80 µm, L = 0.5 µm) that opens vdda in   devices leak in power-down than with a switch
power-down.                                 in each branch.
The hand-over voltage vsw is one V_SG of a  The steering device is wide and at low current
dense pfet_01v8_lvt diode below vdda.       density, so it conducts once the tail node is
                                            within the difference of the two V_SG of vdda,
                                            which follows the threshold of the pfet_01v8_lvt
                                            tail at every corner.
==========================================  ==============================================

The copy of OTA2 is in weak inversion at ±640 nA, because the cascodes and
the output devices share the 0.2 V between WE and the rail at the window
ends. Its random error is therefore far above the σ line of 1.0 nA of
section 8, and the copy's matching remains open for the next step.

10 OTA2's output stage (sections 4.2, 5.2, 5.3 and 5.5)
--------------------------------------------------------

The output-stage study of doc/ota2_stage.rst chose a floating class-AB
control for OTA2 (stage c), and its compensation and quiescent current were
then set on the test cell at all twelve corners (attempts g to o of the
study, doc/ota2_stage.rst 5). Its bottom mirror and the units at b2 were
then set for the headroom of the NMOS summing cascode at 85 °C (attempts p
to t, doc/ota2_stage.rst 6). The library's ``ota.OtaWe`` is that stage,
the netlist ``studies/ota2_stage/cand_t.spice`` (tests/test_ota.py checks
that the two hold the same devices on the same nets). It replaces the
push-less-copy control and the Miller capacitor of section 9.

==========================================  ==============================================
Change                                      Reason
==========================================  ==============================================
The summing branch of the first stage ends  Both output gates are driven by the first
in two nodes, gp below its PMOS cascode     stage at once. With the push current less a
and gn above its NMOS cascode, joined by a  mirrored copy of the PMOS current, the NMOS
floating pfet_01v8_lvt (W 40, L 4 µm) and   gate followed through a mirror, and the
a floating nfet_01v8_lvt (W 4, L 4 µm).     reversal error at 100 V/s was 10.4 % of full
                                            scale against 0.10 % (doc/ota2_stage.rst 2).
The floating devices' gates come from two   The quiescent current follows device ratios:
translinear stacks: a pfet_01v8 diode (W    V_SG(mbp1) + V_SG(mbp2) = V_SG(mop) + V_SG(mfp)
45, L 1 µm) and a pfet_01v8_lvt diode (W    and the same on the NMOS side. The floating
80, L 4 µm) from vdda, sunk from ibn; an    PMOS and the inner PMOS diode sit in wells
nfet_01v8 diode (W 1, L 4 µm) and an        tied to their own sources; with their bodies
nfet_01v8_lvt diode (W 40, L 4 µm) from     on vdda the two stacked V_SG of the PMOS
vss, fed from pbias.                        loop left no headroom at ss and −40 °C (the
                                            1.7 V of section 9).
The output devices and their copies are     Four times the gate area of stage b, for the
pfet_01v8 W 400, L 1 µm and nfet_01v8 W     copy's matching and flicker noise: transfer
20, L 4 µm, cascoded as before.             error with mismatch 1.64 % against 4.71 % and
                                            noise at −0.7 V of 117 pA against 338 pA at
                                            tt and 27 °C (study runs of stage c).
Compensation is indirect: 3 MIM units of    The direct Miller capacitor to the gates was
29 µm from out to a2 (source of the PMOS    tried as candidate e of the study. With the
summing cascode), 8 units from out to b2    units at 3 and 2 (stage c) the WE loop read
(source of the NMOS cascode), and one MIM   50.8° at ff and −40 °C and vcell +0.8 V on
of 5 µm from each gate to out.              the test cell. More units at a2 (attempt i)
                                            met 55° but lowered the supply rejection of
                                            the cell voltage at tt and 27 °C from 52.3
                                            to 32.0 dB, as a2 is referred to vdda; units
                                            at b2 are referred to vss. With the bottom
                                            mirror below, 6 units let the step on the
                                            open WE ring 0.732 mV against 0.621 mV
                                            before; 8 units ring 0.439 mV (attempts s
                                            and t).
OTA2's bottom mirror and the bottom device  The NMOS summing cascode's drain is gn, which
of its vcn stack are nfet_01v8_lvt W 5 µm,  falls to 0.30 V at ff and 85 °C. Over the
L 100 µm (five of 20 µm in series), where   1.6/220 µm mirror it had 3 to 6 mV across it
OTA1 keeps 1.6/220 µm.                      there, b2 sat up to 102 mV below b1, and
                                            OTA2's systematic offset reached −0.87 mV.
                                            The mirror is now in moderate inversion
                                            rather than strong inversion (section 5.3),
                                            with at least 95 mV across the cascode.
The quiescent current of each output        Section 4.2 asks for 10 nA or less. At twice
device is 4.1 nA at ss and −40 °C, 26.3 nA  stage c's current (attempts l and o) the
at tt and 27 °C and 49.8 nA at ff and       least margin of the WE loop on the test cell
85 °C at vcell 0 on the test cell (op of    rose from 54.0° to 55.6°; the output pole at
the offset deck with attempt t).            the quiescent point moves with g_m of the
                                            output devices. The 10 nA line is therefore
                                            not held at tt and ff. The noise line of
                                            section 5.3 for the class-AB devices (40 pA
                                            at 10 nA) is re-read by the noise rows.
                                            At −40 °C the two gate drives at the
                                            quiescent point leave the floating pair
                                            6 to 60 mV, so there the quiescent current
                                            is set by vdda and not by the ratios
                                            (review G2, design_review.rst 7).
==========================================  ==============================================

The stage misses these figures, each listed in signoff/pending with its
best figure: transfer error with mismatch (1.0 %), noise at the window
ends (100 pA), the WE loop on the open WE and on the carbon-fibre disk,
both loops on the capacitive loads of doc/electrode_loads.rst, and supply
rejection of the cell voltage (60 dB) and of I_ctrl (10 nA/V). The
premise of sections 4.2 and 5.3 that the NMOS half carries at most 10 nA
at vcell 0 no longer holds at tt and ff. The compensation units at a2 and
b2 sit on folding nodes that the supply switch leaves floating in sleep
(review G4); their hold belongs to the wake-up step. Supply to
I_ctrl at 1 kHz is carried by the compensation units at a2 and by the
gate-to-well capacitance of OTA2's PMOS input device on WE, which follow
vdd while WE does not (tests/test_psrr_estimate.py). The quiescent current
at ss and −40 °C rests on a PMOS translinear stack whose sink sits 13 mV
above vss, so the floating PMOS carries 0.5 nA there; this was simulated at
the op only.
