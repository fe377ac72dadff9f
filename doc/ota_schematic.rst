OTA schematics against the rows
===============================

1 Results
---------

Sections 1 to 6 hold the figures of OTA2's earlier output stage (a push
current less a mirrored copy, with a Miller capacitor to the gate). The
figures of the stage that ``ota.OtaWe`` now holds are in section 7.

The rows of the potentiostat were run on the schematics ``ota_re``,
``ota_we`` and ``potentiostat`` (``doc/ota.rst``) with ``bias_rc`` as
extracted, before any OTA layout exists. Unless a figure names another
run, it comes from the signoff run of commit af8ec12
(``signoff run signoff/potentiostat.toml``), which ran the benches with
``--schematic`` at the twelve corners of the specification and the
mismatch rows with 40 samples at tt and 27 °C. The worst point of each row
is given in the table below, with its corner and its margin to the limit.

=========================  ==========  ==========  =========================  ========  ======
Row                        Limit       Worst       Worst point                Margin    State
=========================  ==========  ==========  =========================  ========  ======
phase_margin_re            ≥ 55°       56.29°      ss_27, vcell −0.35 V       1.29°     met
phase_margin_re_fast       ≥ 55°       56.29°      ss_27, vcell −0.35 V       1.29°     met
phase_margin_we            ≥ 55°       61.65°      ss_85, vcell 0 V           6.65°     met
phase_margin_we_fast       ≥ 55°       61.65°      ss_85, vcell 0 V           6.65°     met
loop_peak_re (and _fast)   ≤ 1         0.389       tt_m40, vcell +0.35 V      0.611     met
loop_peak_we (and _fast)   ≤ 1         0.809       ss_m40, vcell −0.35 V      0.191     met
step_ring_we (and _fast)   ≤ 0.5 mV    0.097 mV    ff_m40, vcell 0 V          0.403 mV  met
step_ring_re (and _fast)   ≤ 0.5 mV    0.046 mV    ss_85, vcell −0.7 V        0.454 mV  met
transfer_error             ≤ 1.0 %     0.355 %     ff_85, victrl 0.7 V        0.645 %   met
supply_current             ≤ 10 µA     7.513 µA    ff_85, victrl 0.3 V        2.49 µA   met
offset_re (mean ± 3σ)      ±2.0 mV     +1.528 mV   tt_27, vcell −0.7 V        0.47 mV   met
offset_we (mean ± 3σ)      ±2.0 mV     +1.374 mV   tt_27, vcell −0.7 V        0.63 mV   met
noise                      ≤ 100 pA    16.10 pA    ss_85, vcell 0 V           83.9 pA   met
transfer_error_mismatch    ≤ 1.0 %     4.705 %     tt_27, victrl 0.3 V        −3.71 %   unmet
noise_ends (stretch)       ≤ 100 pA    387.6 pA    ss_m40, vcell −0.7 V       −288 pA   unmet
=========================  ==========  ==========  =========================  ========  ======

The transfer error of 0.355 % is 4.26 nA of 1.2 µA. The rows stay open in
``signoff/pending`` until the layouts exist, because signoff holds a row
on a cell without layout open and reports its item on the schematic.
The rows loop_peak and step_ring are the project's own (section 2).

The same run applied the two faults of the OTA schematics to a copy of the
project. ``copy_double_width`` (the PMOS copy at twice the output device's
width) failed transfer_error with 50.3 % at ff_37 and victrl 0.3 V, and
``ota_we_boost`` (section 2) failed step_ring_we_fast with 340 mV at ss_27
and vcell −0.7 V, at 20 of its 36 points.

The built cell fails the rows wakeup and wakeup_long_sleep: I_ctrl settles
far later than 20 µs after pd falls, because E_Iref and the bias line miss
their own rows (eiref_wake and bias_line_wake). The wakeup bench is not
written yet, so these two rows, wakeup_from_rail, wakeup_fast_window,
powerdown_current and setpoint_sleep_current were not run, nor were
cv_model, psrr_vcell and psrr_ictrl, which had no bench at that run.

2 Stability
-----------

The loop bench (``benches/loop.sp``) breaks each follower loop with a
probe, one in the wire from RE to OTA1's inverting input and one between
WE and OTA2's inverting input, and gives the phase margin at the first
crossing of ``|T|`` = 1 and the largest ``|T|`` from twice that frequency up to
10 MHz. The unity-gain frequency is 14.1 to 22.1 kHz for the RE loop and
8.9 to 15.1 kHz for the WE loop. The three least margins of OTA1 are at
vcell = −0.35 V, at ss_27, ss_37 and tt_m40 (56.3° to 57.3°). With fast
high only bias_rc changes, and the margins move by less than 0.01° and
the peaks by less than 0.001.

A probe breaks only the loop through the OTA's input, so a loop inside the
output stage that it does not cut can be unstable while the margin looks
sound. The first form of OTA2 raised its push current fourfold while fast
was high. Its loop bench gave 77° at tt_27, vcell = 0 and fast high, but a
1 mV step of vref grew into an oscillation of WE at 178 kHz there, and into one of
363 mV peak to peak at vcell = −0.7 V (transient runs of the signoff decks
of commit 2eeca3f with a step added, not kept). The boost was taken out
(``doc/plan_changes.rst`` 9), and the step bench (``benches/step.sp``) now
steps vref by 1 mV at 10 µs and vin by 1 mV at 80 µs and gives the
peak-to-peak of WE and RE 50 µs to 70 µs after each step. The fault
``ota_we_boost`` puts the boost back and must fail step_ring_we_fast.

3 Offset
--------

The mean and σ of the 40 samples at each vcell point are given below in mV.

========  =================  =================
vcell     OTA1 mean, σ       OTA2 mean, σ
========  =================  =================
−0.7 V    +0.020, 0.502      +0.030, 0.448
−0.35 V   −0.009, 0.388      +0.028, 0.448
0 V       −0.013, 0.464      +0.027, 0.448
+0.35 V   −0.011, 0.465      +0.012, 0.392
+0.8 V    −0.009, 0.465      +0.012, 0.348
========  =================  =================

The systematic part is at most 0.030 mV, within the 0.15 mV line of the
plan, and σ is at most 0.502 mV against the 0.5 mV line. The run with 500
samples is given in section 6.

4 Noise
-------

At vcell = 0 V the cell current is zero and only the PMOS pairs conduct,
and the noise is 14.2 pA to 16.1 pA over the twelve corners, of which the
thermal term of the res_xhigh_po bodies (R0 and the two small resistors of
bias_rc, computed by ``benches/body_noise.py``) is 0.64 pA at tt and 27 °C.
At vcell = +0.8 V it is 58.4 pA to 68.4 pA. At vcell = −0.7 V it is
306 pA to 388 pA, and the stretch row noise_ends is unmet.

One .noise run of the signoff deck of commit 09dbc20 at tt_27 and
vcell = −0.7 V, with ngspice's summary of the contributions added and not
kept as a bench, gives 338 pA in all. Of that, 240 pA come from the flicker
noise of OTA2's NMOS output device and 240 pA from its copy. Both are
nfet_01v8 of W = 20 µm and L = 0.5 µm and carry 560 nA. The loop corrects
the output device's noise at the gate, so the copy passes it on with its
own.

5 Transfer with mismatch
------------------------

With mismatch the transfer error is 1.69 % ± 1.01 % (mean and σ of 40
samples) at victrl = 0.3 V, and 1.66 % ± 0.99 % and 1.64 % ± 0.97 % at
0.5 V and 0.7 V, against 1.0 % for the mean plus 3σ. The copy of OTA2 is in
weak inversion at the window ends, so its current error is its threshold
mismatch times g_m. The split of the error between the copy, E_Iref and the
input offsets was not run. The row transfer_error_mismatch is unmet by a
factor of 4.7, and the copy's matching is left for the next OTA issue.

6 Offset with 500 samples
-------------------------

``make mc N=500`` ran the offset bench with 500 mismatch samples at the
five vcell points at tt and 27 °C on the netlists of commit 2eeca3f. Those
differ from af8ec12 only by OTA2's boost devices, which were off (fast
low). The 40 samples of OTA2 at vcell = −0.7 V gave σ = 0.534 mV on 2eeca3f
(signoff run of 09dbc20, the same netlists) and 0.448 mV on af8ec12, so the
random draws of the two commits differ. The mean and σ are given below in
mV.

========  =================  =================
vcell     OTA1 mean, σ       OTA2 mean, σ
========  =================  =================
−0.7 V    +0.013, 0.438      +0.019, 0.485
−0.35 V   −0.017, 0.385      +0.016, 0.485
0 V       −0.025, 0.440      +0.016, 0.486
+0.35 V   −0.023, 0.441      +0.008, 0.432
+0.8 V    −0.021, 0.441      +0.002, 0.452
========  =================  =================

The mean ± 3σ is at most 1.346 mV for OTA1 (at vcell = 0 V) and 1.474 mV
for OTA2 (at −0.7 V), against ±2.0 mV, and σ stays below the 0.5 mV line
of the plan at every point.

7 OTA2 with stage c
-------------------

``ota.OtaWe`` holds stage c of doc/ota2_stage.rst as its attempt t
(doc/ota2_stage.rst 5 and 6, doc/plan_changes.rst 10). The figures below
come from the signoff run of ``.ci/run`` on a clean clone of c8a4c5b, next
to a read-only copy of the shared folder, with an empty HOME, on eight
cores. A signoff run in a scratch copy before the commit, whose
``offset_hold.sp`` still held its dense form in a branch, gave the same
1920 values. The benches ran with ``--schematic`` at the twelve corners, the mismatch
rows of the specification with 40 samples at tt and 27 °C, and the rows
offset_we_hot_vcell0 and offset_we_hot_vcell035 with 40 samples at tt and
ff at 85 °C.

===========================  ==========  ==========  ===============================  ======
Row                          Limit       Worst       Worst point                      State
===========================  ==========  ==========  ===============================  ======
phase_margin_re (and _fast)  ≥ 55°       56.30°      ss_27, vcell −0.35 V             met
phase_margin_we (and _fast)  ≥ 55°       58.96°      ss_m40, vcell 0 V                met
loop_peak_re (and _fast)     ≤ 1         0.392       ss_m40, vcell +0.35 V            met
loop_peak_we (and _fast)     ≤ 1         0.715       ff_37, vcell +0.8 V              met
step_ring_we (and _fast)     ≤ 0.5 mV    0.145 mV    ss_m40, vcell 0 V                met
step_ring_re (and _fast)     ≤ 0.5 mV    0.046 mV    ss_85, vcell −0.7 V              met
transfer_error               ≤ 1.0 %     0.464 %     ff_85, victrl 0.7 V              met
supply_current               ≤ 10 µA     6.854 µA    ff_85                            met
offset_re (mean ± 3σ)        ±2.0 mV     +1.528 mV   tt_27, vcell −0.7 V              met
offset_we (mean ± 3σ)        ±2.0 mV     −1.655 mV   tt_27, vcell 0 V                 met
offset_we_hot_vcell0         ±2.0 mV     −1.610 mV   tt_85                            met
offset_we_hot_vcell035       ±2.0 mV     −1.580 mV   tt_85                            met
noise                        ≤ 100 pA    21.25 pA    ff_85, vcell 0 V                 met
transfer_error_mismatch      ≤ 1.0 %     1.671 %     tt_27, victrl 0.3 V              unmet
phase_margin_re_loads        ≥ 55°       27.64°      ff_85, load 3, vcell −0.7 V      unmet
phase_margin_we_loads        ≥ 55°       7.25°       tt_m40, load 4, vcell 0 V        unmet
loop_peak_re_loads           ≤ 1         1.070       ff_m40, load 4, vcell −0.7 V     unmet
loop_peak_we_loads           ≤ 1         0.729       tt_m40, load 1, vcell −0.7 V     met
step_ring_we_loads           ≤ 0.5 mV    0.439 mV    tt_m40, load 1, vcell +0.8 V     met
step_ring_re_loads           ≤ 0.5 mV    0.313 mV    ss_85, load 3, vcell +0.8 V      met
noise_ends (stretch)         ≤ 100 pA    131.2 pA    ff_m40, vcell −0.7 V             unmet
psrr_vcell (stretch)         ≥ 60 dB     42.47 dB    ff_m40, vcell 0 V                unmet
psrr_ictrl (stretch)         ≤ 10 nA/V   50.74 nA/V  tt_m40, vcell 0 V                unmet
psrr_vcell_window (stretch)  ≥ 60 dB     36.42 dB    ff_m40, vcell −0.7 V             unmet
psrr_ictrl_window (stretch)  ≤ 10 nA/V   60.52 nA/V  ff_85, vcell +0.8 V              unmet
===========================  ==========  ==========  ===============================  ======

Every binding row that has a bench is met on the schematic, with 3.96° of
margin on the WE loop. The rows offset_we_hot_vcell0 and
offset_we_hot_vcell035 read OTA2's offset at vcell 0 and +0.35 V in one
transient run a sample (``benches/offset_hold.sp``, doc/ci_time.rst 3).
Their 40 samples give a mean of −0.13 mV to −0.14 mV and σ of 0.48 mV
to 0.49 mV at tt_85 and ff_85. The load-set rows (loads 1 to 4 of
doc/electrode_loads.rst at vcell −0.7, 0 and +0.8 V) miss as the study
found: the WE loop fails on the open WE, on cfm_disk and on the capacitive
loads (PM_we down to 7.25°, 73 of 144 points), and the RE loop on the
capacitive loads (PM_re down to 27.6°, peak_re up to 1.07). The step ring
stays within 0.5 mV at every load. The psrr rows miss at every point but
one (psrr_vcell 64.2 dB at one corner). Supply to I_ctrl follows the
current of the compensation units at a2 and of the PMOS input device's
well capacitance on WE (hand estimate 50.1 nA/V against 48.8 nA/V at
tt_27 and vcell 0, tests/test_psrr_estimate.py).

The same run applied the four faults to copies of the project.
``copy_double_width`` failed transfer_error with 52.5 % at ff_85
and victrl 0.3 V, at all 36 points, and
``ota_we_boost``, which raises the first stage's tail fourfold while fast
is high, failed step_ring_we_fast with 83.9 mV at ff_m40 and
vcell 0, at 21 of 36 points.

The figures of sections 3 to 6 (offsets with 500 samples, the noise
contributions and the split of the mismatch error) were not rerun for the
new stage.
