OTA schematics against the rows
===============================

1 Results
---------

The rows of the potentiostat were run on the schematics ``ota_re``,
``ota_we`` and ``potentiostat`` (``doc/ota.rst``) with ``bias_rc`` as
drawn, before any OTA layout exists. Every figure below comes from one
signoff run of commit 09dbc20,
``signoff run signoff/potentiostat.toml --only spec``, which ran the four
benches with ``--schematic`` at the twelve corners of the specification and
the mismatch rows with 40 samples at tt and 27 °C. The worst point of each
row is given in the table below, with its corner and its margin to the
limit.

=========================  ==========  ==========  =========================  ========  ======
Row                        Limit       Worst       Worst point                Margin    State
=========================  ==========  ==========  =========================  ========  ======
phase_margin_re            ≥ 55°       56.29°      ss_27, vcell −0.35 V       1.29°     met
phase_margin_re_fast       ≥ 55°       56.21°      ss_27, vcell −0.35 V       1.21°     met
phase_margin_we            ≥ 55°       61.65°      ss_85, vcell 0 V           6.65°     met
phase_margin_we_fast       ≥ 55°       61.82°      tt_m40, vcell +0.35 V      6.82°     met
transfer_error             ≤ 1.0 %     0.355 %     ff_85, victrl 0.7 V        0.645 %   met
supply_current             ≤ 10 µA     7.513 µA    ff_85, victrl 0.3 V        2.49 µA   met
offset_re (mean ± 3σ)      ±2.0 mV     +1.528 mV   tt_27, vcell −0.7 V        0.47 mV   met
offset_we (mean ± 3σ)      ±2.0 mV     +1.667 mV   tt_27, vcell −0.7 V        0.33 mV   met
noise                      ≤ 100 pA    16.10 pA    ss_85, vcell 0 V           83.9 pA   met
transfer_error_mismatch    ≤ 1.0 %     4.747 %     tt_27, victrl 0.3 V        −3.75 %   unmet
noise_ends (stretch)       ≤ 100 pA    387.6 pA    ss_m40, vcell −0.7 V       −288 pA   unmet
=========================  ==========  ==========  =========================  ========  ======

The transfer error of 0.355 % is 4.26 nA of 1.2 µA. The rows stay open in
``signoff/pending`` until the layouts exist, because signoff holds a row
on a cell without layout open and reports its item on the schematic.

The rows wakeup, wakeup_long_sleep, wakeup_from_rail, wakeup_fast_window,
cv_model, psrr_vcell, psrr_ictrl, powerdown_current and
setpoint_sleep_current have no bench yet and were not run.

2 Phase margin
--------------

The loop bench breaks each follower loop with a probe (``benches/loop.sp``),
one in the wire from RE to OTA1's inverting input and one between WE and
OTA2's inverting input, and runs both at every point. The three
least margins of OTA1 are at vcell = −0.35 V, at ss_27, ss_37 and tt_m40
(56.2° to 57.3°), and its least margin at ff_85 is 58.5° at −0.7 V. Raising fast
changes the least margin of either loop by less than 1°.

3 Offset
--------

The mean and σ of the 40 samples at each vcell point are given below in mV.

========  =================  =================
vcell     OTA1 mean, σ       OTA2 mean, σ
========  =================  =================
−0.7 V    +0.020, 0.502      +0.065, 0.534
−0.35 V   −0.009, 0.388      +0.063, 0.534
0 V       −0.013, 0.464      +0.062, 0.534
+0.35 V   −0.011, 0.465      +0.050, 0.469
+0.8 V    −0.009, 0.465      +0.059, 0.434
========  =================  =================

The systematic part is at most 0.065 mV, within the 0.15 mV line of the
plan. The σ of OTA2 from 40 samples is 0.534 mV at three points, above the
0.5 mV line of the plan, while the rows hold with 0.33 mV to spare. The run
with 500 samples is given in section 6.

4 Noise
-------

At vcell = 0 V the cell current is zero and only the PMOS pairs conduct,
and the noise is 14.2 pA to 16.1 pA over the twelve corners, of which the
thermal term of the res_xhigh_po bodies (R0 and the two small resistors of
bias_rc, computed by ``benches/body_noise.py``) is 0.64 pA at tt and 27 °C.
At vcell = +0.8 V it is 58.4 pA to 68.4 pA. At vcell = −0.7 V it is
306 pA to 388 pA, and the stretch row noise_ends is unmet. One .noise run
of the signoff deck at tt_27 and vcell = −0.7 V, with ngspice's summary of
the contributions added and not kept as a bench, gives 338 pA in all, of
which 240 pA come from the flicker noise of OTA2's NMOS output device and
240 pA from its copy. Both are nfet_01v8 of W = 20 µm and L = 0.5 µm and
carry 560 nA. The loop corrects the output device's noise at the gate, so
the copy passes it on with its own.

5 Transfer with mismatch
------------------------

With mismatch the transfer error is 1.70 % ± 1.02 % (mean and σ of 40
samples) at victrl = 0.3 V, and 1.67 % ± 1.00 % and 1.65 % ± 0.99 % at
0.5 V and 0.7 V, against 1.0 % for the mean plus 3σ. The copy of OTA2 is in
weak inversion at the window ends, so its current error is its threshold
mismatch times g_m. The split of the error between the copy, E_Iref and
the input offsets was not run. The row
transfer_error_mismatch is unmet by a factor of 4.7, and the copy's
matching is left for the next OTA issue.

6 Offset with 500 samples
-------------------------

MC500
