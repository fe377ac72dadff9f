Design review of the potentiostat plan
======================================

1 First review
--------------

The first review read the plan against the locked specification before
any cell was drawn. The table below keeps each finding with its failing case, its
severity, the fix that the plan took, and the test or run that covers it.
A row whose test or run is not built yet names the step that builds it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - E_Iref gated from behind R0 = 10 MΩ carries R0's 12 µV rms of
       thermal noise into I_ctrl through gm, about 137 pA against 100 pA.
       The res_xhigh_po body is noiseless in ngspice .noise, so a plain
       .noise run hides it.
     - serious
     - E_Iref is taken from the diode node ahead of R0. The noise bench adds
       the thermal noise of every res_xhigh_po body from its .ac transfer.
     - noise row and a hand check of the body term for one resistor. Not
       built yet: the noise bench comes with the OTA step. The laid-out
       bias_rc takes E_Iref from the held gate line ahead of R0, and its
       LVS against schematics/bias_rc.spice passed in the signoff run of
       4303b31.
   * - R2
     - The gate line pulled to vdd in sleep shares charge with C0 and wakes
       60 to 90 mV off, then decays with R0 (C0 + C1) of about 110 µs, so
       E_Iref is 4 to 12 nA off at 20 µs.
     - serious
     - Series switches in the mirror branches, pull-ups on the diode side,
       fast held until the bias line is within 0.1 %, final value read 1 ms
       after the edge, and a 10 ms sleep case.
     - wakeup and wakeup_long_sleep rows. Not built yet: the wakeup
       bench. bias_rc has its power-down switches in the output branches
       and the held gate line, and the rows eiref_wake, bias_line_wake and
       their long-sleep forms run after extraction (signoff run of
       4303b31, doc/bias_rc.rst 5). They stay unmet: the line is disturbed
       by the sample switch and then settles with a time constant of 5 to
       10 µs with R0 bypassed.
   * - R3
     - Leakage onto the filtered line moves E_Iref by gm·R0 times the
       leakage, 17 nA or more at ff and 85 °C with a minimum pull-up.
     - serious
     - E_Iref ahead of R0, and long or stacked pull-ups on the filtered line
       budgeted at 20 pA or less at ff and 85 °C.
     - transfer_error at ff_85 and tt_85 (not built yet, OTA step), and
       the row bias_line_leakage of bias_rc after extraction, met at all
       twelve corners with at most 0.57 pA (signoff run of 4303b31). The
       pull-up of bias_rc sits on the diode side (iref, L = 1 µm).
   * - R4
     - With the setpoint centre at 0.6 V one OTA loses its tail current for
       vcell within ±0.1 V, and a lower switch point puts both noisy NMOS
       pairs on at vcell = 0.
     - serious
     - vcm = max(0.35 V, 0.2 V + abs(vcell)/2), hand-over from a replica of the
       PMOS pair's headroom, NMOS inputs of about 1600 µm².
     - The loop, offset and transfer rows on the schematics
       (doc/ota_schematic.rst). The hand-over voltage is one V_SG of a dense
       pfet_01v8_lvt diode below vdda rather than a replica of the pair, and
       the NMOS pairs are 400 µm² each (doc/plan_changes.rst 9). At vcell = 0
       only the PMOS pairs conduct, and the noise there is 14.2 to 16.1 pA
       over the twelve corners (signoff run of af8ec12).
   * - R5
     - OTA1's class-A stage of 1 µA leaves 0.36 to 0.44 µA in the driven
       device at the window ends, which puts the output pole near 115 kHz
       and the phase margin near 40°.
     - serious
     - Class-A stage at 2 µA, load counted as 15 pF, unity-gain frequency
       at most 80 kHz.
     - phase_margin_re and phase_margin_re_fast at the five vcell points
       and twelve corners on the schematic, least 56.29° at ss_27 and
       vcell = −0.35 V (signoff run of af8ec12, doc/ota_schematic.rst).
       OTA1's class-A current is 2 µA and its loop's unity-gain frequency
       14.1 to 22.1 kHz.
   * - R6
     - OTA2 at 10 nA of quiescent current settles a 0.5 to 0.7 V wake-up
       step in 35 to 60 µs.
     - serious
     - WE and CE held at the setpoints in power-down, Miller capacitors keep
       their charge, OTA2 boosted while fast is high and checked in both
       states.
     - phase_margin_we_fast on the schematic, least 61.65° at ss_85 and
       vcell = 0 V (signoff run of af8ec12, doc/ota_schematic.rst). OTA2 is
       not boosted any more, because the boost made the WE loop oscillate
       (doc/plan_changes.rst 9, review E11). The wakeup rows have no bench
       yet, and the hold of the Miller nodes in sleep is open (review E5).
   * - R7
     - Unequal drain voltages of the E_Iref mirror and of the copy give 8 nA
       and 3 nA over an ictrl range of 0.3 to 0.9 V, 13 to 15 nA in all.
     - serious
     - Cascodes on both sides of E_Iref and of the copy, ictrl range cut to
       0.3 to 0.7 V, transfer row at three ictrl voltages.
     - transfer_error at victrl 0.3, 0.5 and 0.7 V on the schematic, at
       most 0.355 % (4.26 nA) at ff_85 and victrl 0.7 V (signoff run of
       af8ec12). For E_Iref, the row eiref_error of the cascoded bias_rc after
       extraction is met at all twelve corners, −0.74 nA to +0.49 nA against
       ±1.0 nA (signoff run of 4303b31).
   * - R8
     - σ = 0.64 mV gives 3σ = 1.92 mV, and the 40-sample mean ± 3s passes
       about half the time.
     - serious
     - σ budget of 0.5 mV and 0.15 mV of systematic offset.
     - offset_re and offset_we with 40 samples on the schematic, at most
       1.528 mV and 1.374 mV for the mean ± 3σ, σ up to 0.502 mV for OTA1
       (signoff run of af8ec12), and make mc N=500 (doc/ota_schematic.rst
       6).
   * - R9
     - An opened Miller capacitor can leave a plate with no DC path, and a
       singular matrix is no catch.
     - moderate
     - rshunt=1e15 in the project's spice options, and two fault entries.
     - rshunt=1e15 is set in signoff/potentiostat.toml. The two fault
       entries come with OTA1's layout.
   * - R10
     - Off lvt devices leak 0.2 to 0.8 nA each at ff and 85 °C, so 12 to 50
       of them exceed 10 nA.
     - moderate
     - Few, long or stacked power-down switches, budgeted one by one.
     - powerdown_current stretch row at ff_85 (not built yet, wakeup
       bench). bias_rc alone draws 1.20 nA at ff_85 in power-down after
       extraction (stretch row bias_powerdown_current, signoff run of
       4303b31), with its two pd switches of W 40 µm L 0.5 µm.
   * - R11
     - About 265 spec runs and 48 fault runs must fit 40 minutes on two
       cores.
     - moderate
     - Short bench forms, and the signoff run time recorded at each landing.
     - .ci/run prints the CPU seconds of the signoff run and of the
       whole run through tools/cputime.py. The run of .ci/run on a clean
       clone of 4c2165c took 13651 CPU s for the signoff run against 4800
       and 14260 CPU s in all against 7200 (2488 s of wall time on eight
       cores), so the bound is not met (doc/ci_time.rst, pending row
       assayfront:study:ci_time).

2 Second review
---------------

A second reading of the plan raised five cases. Each is given below with
the shortest run that was made for it and what became of it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 30 27

   * - Case
     - Failing case
     - Run and result
     - State
   * - 1
     - The transfer row has no mismatch samples and the plan's budget no
       mismatch line. An E_Iref mirror of 400 µm² per device has
       σ(ΔI) near 9 nA, so many chips miss 12 nA while every row passes.
     - The E_Iref sizing study measured σ(ΔI) with the kit's mismatch
       models over 200 samples. A single device of 480 µm² gives 4.3 nA
       to 8.5 nA, and the drawn cell gives 1.35 nA (doc/eiref_mirror.rst).
       The case held.
     - E_Iref resized for mismatch and the budget of section 5.2 split
       into systematic and random terms (doc/plan_changes.rst). The project
       row transfer_error_mismatch (40 samples, 3σ) is listed until the
       transfer bench exists. The copy's mismatch is open for the OTA step.
   * - 2
     - Held nodes leak towards a rail over sleeps far longer than 10 ms,
       so the stored charge that the wake-up budget relies on is gone.
     - Simulated for bias_rc only (schematic, all 12 corners, signoff sim
       of bench bias). The OTAs are not built.
     - The filtered line is restored through the R0 bypass
       (doc/plan_changes.rst 7). bias.sp with held_at_rail = ±1 starts the
       gate line, the filtered line and the main drains at a rail. E_Iref
       takes 94 to 567 µs and the line 737 to 987 µs on the schematic, so
       the case holds and the rows stay listed.
   * - 3
     - In power-down the setpoint pins carry the cell current, about
       ±640 nA, which the port table does not state.
     - studies/second_review/sleep_setpoint.sp on the lumped cell: 624 nA
       into vref at vcell = +0.8 V with 1 kΩ of source resistance, and
       541 nA with a 54 mV setpoint error at 100 kΩ. The case held.
     - Port rule added in doc/plan_changes.rst. The stretch row
       setpoint_sleep_current is listed until the wakeup bench exists.
   * - 4
     - The length of the fast window is not stated, and sections 4.1 and
       5.6 of the plan imply 8 µs and 14 µs.
     - Not simulated, because bias_rc and the OTAs are not built.
     - Window of 15 µs to 18 µs after pd falls and a budget line for
       settling after fast falls set in doc/plan_changes.rst, with the
       project row wakeup_fast_window at both ends. Not built yet.
   * - 5
     - Plain Miller compensation of OTA2 holds the supply rejection of WE
       near 38 to 44 dB at 1 kHz against the 60 dB stretch row.
     - Not simulated, because OTA2 is not built.
     - The rule is carried into the OTA step in doc/plan_changes.rst, and
       the psrr bench is to run on the OTA schematics (pending row
       assayfront:bench:psrr). Not built yet.

3 Review of the changed plan
----------------------------

The changes in doc/plan_changes.rst alter the architecture, so a separate
review read only the locked specification, the plan and those changes, and
worked cases through them. Its findings are given below as it reported
them. The simulated figures come from its own short decks (ideal sources, no
cascodes, no layout), which were not rerun for this table. The last column
names the step that resolves each finding and, where work has been done,
the runs that now cover it. The pending list carries every finding that is
still open.

.. list-table::
   :header-rows: 1
   :widths: 5 45 10 10 30

   * - No.
     - Failing case
     - Severity
     - How shown
     - Step that resolves it
   * - C1
     - σ(ΔI) of the E_Iref mirror is 2.1 nA at tt and −40 °C and 2.2 to
       2.3 nA at ss and −40 °C with the output at 0.5 V, against the
       1.4 nA line. The budget sum becomes 12.9 nA, above the 12 nA limit.
     - serious
     - simulated
     - Budget re-derived at ss and −40 °C with σ = 1.8 nA for E_Iref
       (doc/plan_changes.rst 8, 11.9 nA), from the 40-sample runs of
       ``studies/eiref_wake/run_study.py``. The copy σ lines fall to 1.0
       and 0.5 nA for the OTA step. Rows eiref_error and eiref_mismatch
       hold E_Iref on bias_rc. Still open: listed as
       assayfront:study:review_c1_eiref_corners.
   * - C2
     - A margin of 0.9 nA on a random 3σ of 6.1 nA fails a point in about
       9 % of 40-sample runs at an exact budget.
     - moderate
     - by calculation
     - doc/plan_changes.rst 8 counts 1.2 × 3σ of the random part. The OTA
       step still owes the copy and offset lines with the same margin.
   * - C3
     - The mirror puts 21 to 24 pF on the diode node. From vdd, E_Iref
       reaches 1 % only 30 to 44 µs after pd falls, and from a held start
       the −0.7 V band takes 9.9 µs against the 3 µs line. Precharging
       the filtered line alone cannot meet wakeup_from_rail.
     - serious
     - simulated
     - Three E_Iref architectures were simulated (doc/eiref_wake.rst). The
       held gate line meets 14 µs from held nodes at ss and tt, and none
       wakes from a rail within its line. Rows eiref_wake and
       bias_line_wake on bias_rc are listed as unmet with their best
       figures.
   * - C4
     - fast may rise while pd is high, which shares the held line with
       the unheld diode node and turns every wake-up into the rail case.
     - serious
     - by calculation
     - The bypass of schematics/bias_rc.spice is enabled by fast AND NOT pd.
       Row eiref_wake_fast_early runs bias.sp with fast rising 3 µs before
       pd falls, and gives the same figures as eiref_wake from the held
       nodes (unmet at hot corners for the reason of C3).
   * - C5
     - The new wake-up budget has no margin (15 µs and 18 + 2 = 20 µs),
       and nothing supports the 2 µs line after fast falls.
     - moderate
     - by calculation
     - OTA step: derive the line and keep 3 µs of margin.
   * - C6
     - A first-stage node that leaked to a rail slews at about 34 mV/µs,
       so restoring 0.3 to 0.7 V takes 9 to 21 µs against the 6 µs line.
       Sleeping at vcell = 0 gives the same slew case.
     - moderate
     - by calculation
     - OTA step: reset of the first-stage output during precharge, and a
       row for or a ban of the vcell = 0 sleep state.
   * - C7
     - The 624 nA setpoint current in sleep is counted by no row, while
       powerdown_current reads vdd at vcell = 0 only.
     - moderate
     - by calculation
     - Datasheet step: state the rule, and the stretch row
       setpoint_sleep_current reports it.
   * - C8
     - Power-down transmission gates of 53 to 199 kΩ hold WE 33 to 56 mV
       from vref at vcell = +0.35 V, and the wakeup rows skip ±0.35 V.
     - moderate
     - simulated, with assumed switch sizes
     - bias_rc part covered: switches of the bias outputs lose at most 10 %
       of their current at ss and −40 °C, 6.8 % by
       studies/bias_rc/switch_current.sp (doc/plan_changes.rst 7). The WE
       and CE hold switches and ±0.35 V stay with the OTA step.
   * - C9
     - OTA1 with the same Miller supply path gives about 38 dB at RE and
       10 nA/V at I_ctrl, the whole psrr_ictrl limit.
     - moderate
     - by calculation
     - OTA step: the compensation rule for OTA1 too, or the psrr bench
       shows otherwise.
   * - C10
     - C0, R0, the input pairs and the E_Iref cell already take about
       32200 µm², so the 40000 µm² area stretch row is very likely lost.
     - minor
     - by calculation
     - OTA step floorplan estimate.

The review found no fault in the budget sums, the E_Iref noise figure
(11.5 pA rms in its own .noise run), the setpoint figures and the device
size. It did not check the cascode headroom, the copy mismatch lines or any
OTA figure.

4 Review of the E_Iref wake-up architecture and the worst-corner budget
-----------------------------------------------------------------------

Sections 7 and 8 of doc/plan_changes.rst change the architecture, so a
separate review read only the locked specification, the plan,
doc/plan_changes.rst and doc/eiref_wake.rst, and worked cases through them
with short decks of its own (rebuilt from the documents, not the project's
netlists). Its findings are given below with what became of each.

.. list-table::
   :header-rows: 1
   :widths: 5 42 9 10 34

   * - No.
     - Failing case
     - Severity
     - How shown
     - State
   * - D1
     - The held line leaks towards vss at hot corners (9.0 pA at ff and
       85 °C, mostly through the g-side sample device), so after 10 ms of
       sleep E_Iref starts 11.4 nA high and reaches 1 nA only at about
       21 µs. No row sleeps 10 ms with the E_Iref band of vcell = −0.7 V.
     - serious
     - simulated and by calculation
     - Row eiref_wake_long_sleep added (bias.sp with sleep_us = 10000). It
       gives 4.9 µs at ss_m40 to 29.5 µs at ff_85 on the schematic (20.4 µs
       at tt_27, met at 3 of the 12 corners) and 5.2 µs to 30.7 µs after
       extraction (met at 4, signoff run of 4303b31), and is listed as
       unmet, with bias_line_wake_long_sleep beside it. The leakage budget
       of the line is not set yet.
   * - D2
     - The minimum bypass gate is 109 to 623 kΩ over corners, and the gate
       line shares the node while fast is high, so the joined line settles
       with about 7 µs and the 8 µs line of the bias current holds only from
       a line already within 0.25 %.
     - serious
     - simulated and by calculation
     - The case holds. A bypass of nfet_01v8_lvt and pfet_01v8_lvt W = 4 µm,
       L = 0.35 µm was tried on the schematic and made E_Iref and the line
       slower at tt_27, ss_85, ff_85 and ss_m40 (charge at the opening of
       the gate), so the minimum gate stays. bias_line_wake is listed as
       unmet. After layout the hand sizing (doc/bias_sizing.rst) gives 106
       to 604 kΩ of bypass and 27 pF of E_Iref gates on the gate line, so
       even an ideal bypass leaves (C0 + C_g)/g_m near 6.6 µs, and the
       extracted rows stay unmet (doc/bias_rc.rst 6).
   * - D3
     - At vcell = −0.7 V the 1 nA line of E_Iref and the 0.95 nA allowed at
       the fall of fast leave 0.05 nA of the 1.9 nA band for the loops and
       the copy.
     - moderate
     - by calculation
     - Open for the OTA step, which must divide the band explicitly (for
       example 0.8 nA, 0.5 nA and 0.6 nA) and tighten the rows.
   * - D4
     - A class-AB copy with σ = 0.5 nA at 10 nA of quiescent current has
       about 5 % relative mismatch, so the fall of fast moves I_ctrl by 5 %
       of the boost, and the boost is bounded nowhere.
     - moderate
     - by calculation
     - OTA2 has no boost (doc/plan_changes.rst 9), so the fall of fast
       leaves the copied stage's current alone. wakeup_fast_window with
       mismatch has no bench yet.
   * - D5
     - eiref_mismatch ran at tt_27 against a limit built from the ss_m40 σ
       of 1.8 nA, so it passed σ up to about 2.1 nA at tt, which is 2.7 nA
       at ss_m40 and a budget of 15 nA.
     - serious
     - by calculation
     - Limit tightened to ±5.2 nA (1.0 nA + 3 × 1.8 nA / 1.29, the tt to
       ss_m40 ratio of the study). The schematic gives −3.33 to +3.62 nA.
       The 95 % upper bound of a 40-sample σ is still not covered.
   * - D6
     - The copy σ lines of 1.0 nA and 0.5 nA have no sizing behind them. At
       640 nA the copy needs about 7600 µm² a device, which with E_Iref and
       the input pairs fills the 40000 µm² area row.
     - moderate
     - by calculation
     - The case holds on the OTA schematics, where transfer_error_mismatch
       is unmet (doc/ota_schematic.rst 5, review E4 and F2).
   * - D7
     - The switch current-loss rule holds at 1.2 V but the same switch loses
       13.8 % at ss_m40 and 1.14 V, and the rule must not apply to the E_Iref
       branches, where 0.5 % is 3.75 nA.
     - moderate
     - simulated
     - Open. The rule is to be stated at 1.14 V. A source-side switch
       (0.5 % to 1.0 % loss in the review's deck) couples the source swing
       of sleep onto C0 through C_gs and was not tried.
   * - D8
     - The root sum of the noise budget of the plan (section 5.3) is
       67.1 pA, not 69 pA, and doc/eiref_wake.rst quoted τ = 4.84 µs from
       27.2 pF without its g_m.
     - minor
     - by calculation
     - doc/eiref_wake.rst now gives g_m = 5.62 µS with it. The plan's noise
       sum sits in the shared plan and is noted here.
   * - D9
     - The iref pin sits about 0.1 V below the line, 0.20 V at ss_m40, and
       every run uses an ideal sink. The held value also depends on the
       sample switch opening before the pin pull-up acts at the rising edge
       of pd.
     - minor
     - simulated and by calculation
     - Open. The compliance of the chip reference and the order of events
       at the rising edge of pd are not benched.

The review found no fault in the arithmetic of section 8 and of the path
sums of section 7, in the choice of ss and −40 °C as the worst σ corner
(its own σ of 1.27, 1.30, 1.47 and 1.67 nA at tt_27, ss_27, tt_m40 and
ss_m40), in the gating of the bypass, or in the charge of the bypass at the
fall of fast (about 0.03 nA). It did not check the OTA loops, the Miller
nodes, the setpoint rule, supply rejection, gate leakage or a transient of
the whole bias_rc. Its own rebuild of the cascoded mirror gave −1.21 nA at
ss_85 with ictrl at 0.7 V where the project's schematic gives −0.64 nA,
which it did not count as a fault.

5 Review of the OTA circuits (plan change 9)
--------------------------------------------

Section 9 of doc/plan_changes.rst changes the OTA circuits of the plan, so a
separate review read only the locked specification, the plan and
doc/plan_changes.rst, and worked cases through them by calculation; it
ran no simulation. It read the first form of the change, in which each
Miller capacitor returned into the source of the NMOS folding cascode. Its
findings are given below with what became of each, and E10 and E11 add the
faults that later runs found. The figures of the State column come
from the signoff run of the schematics named in doc/ota_schematic.rst.

.. list-table::
   :header-rows: 1
   :widths: 5 42 9 10 34

   * - No.
     - Failing case
     - Severity
     - How shown
     - State
   * - E1
     - OTA2 sinks the cell current at vcell = −0.7 V through its NMOS output,
       whose largest current is α I_push = 800 nA at tt and 27 °C against 560
       nA. If the push current or α falls at a corner, the sink saturates and
       WE leaves vref.
     - serious
     - by calculation
     - The transfer rows sweep I_cell to −560 nA at all twelve corners and
       victrl 0.3, 0.5 and 0.7 V, and meet the limit everywhere (worst 0.355 %,
       4.26 nA, at ff_85 and victrl 0.7 V, signoff run of af8ec12). The margin
       of the push current itself is not printed by a bench.
   * - E2
     - Near the quiescent point the NMOS output is driven through the push
       diode and the mirrored PMOS current, a slow path that may leave the WE
       loop with little phase margin around vcell = 0.
     - moderate
     - by calculation
     - phase_margin_we and phase_margin_we_fast at the five vcell points and
       twelve corners, least 61.65° at ss_85 and vcell = 0 V, and step_ring_we
       and step_ring_we_fast at −0.7, 0 and +0.8 V, at most 0.097 mV 50 µs
       after a 1 mV step (signoff run of af8ec12). The step bench was added
       after the boost of the push current made this path oscillate with fast
       high (E11).
   * - E3
     - The copy's drain follows victrl while the output's drain follows WE;
       with cascodes of finite gain the residual drain error reaches about 1 nA
       at 85 °C against the 0.5 nA line of section 8.
     - moderate
     - by calculation
     - transfer_error at tt_85, ss_85 and ff_85 (at most 0.355 % at ff_85 and
       victrl 0.7 V, signoff run of af8ec12). The copy's drain error is not
       benched on its own, so the 0.5 nA line is not checked.
   * - E4
     - The copy conducts up to 640 nA in weak inversion, so its σ of current is
       σ(V_T) g_m; for 1 nA at 640 nA the copy would need about 100000 µm² of
       gate, far beyond the area row.
     - serious
     - by calculation
     - The case holds. transfer_error_mismatch is unmet (4.705 % for the mean
       and 3σ of 40 samples at tt_27 and victrl 0.3 V, signoff run of af8ec12).
       Dynamic element matching or a calibration of the copy is proposed for
       the second OTA issue.
   * - E5
     - With one supply switch per OTA, the Miller capacitors lose their charge
       through the output devices in a long sleep, and the nodes start from a
       rail at wake-up.
     - serious
     - by calculation
     - Open. No wakeup bench exists yet; the second OTA issue adds it with a
       reset of the Miller nodes.
   * - E6
     - The copy's sources must be the same nets as the output devices' sources,
       or a switch drop enters only one of them.
     - moderate
     - by calculation
     - test_output_devices_and_copies_share_their_source_nets in
       tests/test_ota.py reads the netlists of both OTAs.
   * - E7
     - R0 is a res_xhigh_po body like the nulling resistor that gave a spurious
       DC solution, and its far end carries only gates and C0.
     - moderate
     - by calculation
     - The loop bench stops with an error if WE or RE is more than 20 mV off
       its setpoint at the operating point, the offset bench prints that
       deviation, and the transfer bench would show it as error. The noise
       bench has no such check. No run of this issue showed the spurious
       solution on R0.
   * - E8
     - The hand noise takes the flicker coefficient of nfet_01v8_lvt from 536
       pA/√Hz at 1 µA, 10 Hz and 100 µm², while plan change 9 states 8.3 pA/√Hz
       for the same device, so one of the two bases is wrong.
     - moderate
     - by calculation
     - The hand sizing takes the flicker figures of the combined library from
       studies/ota/flicker.sh (2.01 and 8.31 pA/√Hz), and a test compares them
       with the study. No record names the library that gave 536 pA/√Hz; the
       combined library and libs.tech/ngspice both give 8.31 pA/√Hz.
   * - E9
     - Text of the plan changes and of doc/ota.rst described the earlier
       compensation and sizes.
     - minor
     - by reading
     - doc/ota.rst and section 9 of doc/plan_changes.rst describe the Miller
       compensation with its nulling resistor.
   * - E10
     - The return of each Miller capacitor into the folding cascode's source
       formed an inner loop with \|T\| peaking at 7.6 near 1.78 MHz in OTA1 and
       at 8.3 near 112 kHz in OTA2, above the unity-gain frequency, and a 1 mV
       step swung the output from rail to rail.
     - serious
     - simulated (loop .ac and transient of the sizing runs)
     - Found after the review. The capacitors run to the gates of the output
       devices through res_high_po_0p35 nulling resistors, and the loop rows
       are met (signoff run of af8ec12, doc/ota_schematic.rst); the largest \|T\|
       above the UGF is checked by tests/test_ota_sizing.py.
   * - E11
     - With the push current of OTA2 raised fourfold while fast was high, a 1
       mV step of vref grew into an oscillation of WE at tt and 27 °C, 178 kHz
       at vcell = 0 and 363 mV peak to peak at −0.7 V, while the loop bench
       gave 77° at the first crossing. The probe does not cut the loop through
       the sensed-current path into the NMOS gate.
     - serious
     - simulated (transients of the signoff decks with a step added)
     - Found after the review. OTA2 is not boosted (doc/plan_changes.rst 9),
       the step bench and rows step_ring run at every corner, and the fault
       ota_we_boost puts the boost back and must fail step_ring_we_fast.

6 Review of the OTA circuits as built
-------------------------------------

After the compensation moved to the gates of the output devices, a second
separate review read only the locked specification, the plan,
doc/plan_changes.rst and doc/ota.rst, and worked cases through them with
decks of its own: single devices and pairs at the documented sizes, and a
model of both loops rebuilt from the documents with ideal folding and
class-AB stages. Its findings are given below with what became of each.

.. list-table::
   :header-rows: 1
   :widths: 5 42 9 10 34

   * - No.
     - Failing case
     - Severity
     - How shown
     - State
   * - F1
     - The PMOS copy at vcell = +0.8 V (640 nA, 0.2 V between WE and vdda) errs
       by 39 to 98 nA over the twelve corners at the best shared cascode bias
       of the review's deck, and by 38 to 45 nA more from victrl 0.3 V to 0.7
       V.
     - serious
     - simulated
     - Not seen on the project's schematic. The transfer bench sweeps I_cell to
       +640 nA at all twelve corners and victrl 0.3, 0.5 and 0.7 V with the
       schematic's own cascode bias, and transfer_error is met with at most
       0.355 %, 4.26 nA, at ff_85 and victrl 0.7 V, signoff run of af8ec12. The
       difference between the two decks was not traced.
   * - F2
     - The copy's σ is 11.6 nA for the PMOS pair at 640 nA and 19.3 nA for the
       NMOS pair at 560 nA (40 seeds, tt and 27 °C), 12 to 19 times the σ line
       of 1.0 nA. Area alone needs 13500 µm² and 3700 µm² a device.
     - serious
     - simulated
     - The case holds, as E4. transfer_error_mismatch is unmet (4.705 % for the
       mean and 3σ of 40 samples at tt_27 and victrl 0.3 V, signoff run of
       af8ec12).
   * - F3
     - The fall of fast moves OTA2's quiescent current from 24 nA to 6 nA, its
       PMOS gate by 44 to 57 mV across 8.4 pF, and I_ctrl by 24 nA, which is
       still 10 to 13 nA off 5 µs later at five corners.
     - serious
     - simulated on the review's model
     - OTA2 is no longer boosted while fast is high. The boost also made the WE
       loop oscillate (doc/plan_changes.rst 9), and the fault ota_we_boost puts
       it back and must fail step_ring_we_fast.
   * - F4
     - With one supply switch per OTA the Miller nodes are not held in sleep.
       They slew at 7.1 mV/µs in OTA2, a shift of 20 to 50 mV keeps I_ctrl out
       of its band until 53 to 58 µs, and a leak of 0.2 to 0.8 nA moves them by
       0.24 to 0.95 V in 10 ms.
     - serious
     - by calculation and on the review's model
     - Open, as E5. The wakeup bench and a hold or precharge of the Miller
       nodes are the next OTA issue's.
   * - F5
     - Miller compensation to the gate gives a supply rejection of 29 to 30 dB
       at 1 kHz against the 60 dB of psrr_vcell, and 38 to 43 nA/V against the
       10 nA/V of psrr_ictrl.
     - moderate
     - simulated on the review's model
     - Open. Both rows are stretch rows without a bench; the psrr bench is the
       next OTA issue's.
   * - F6
     - At ss and −40 °C the PMOS tail node at vcm = 0.35 V sits at the
       hand-over point and the pair keeps 95.5 % of its tail, against the rule
       of architecture 4.2 that only the PMOS pair conducts at rest.
     - moderate
     - simulated on the pair and its tail
     - Open. offset_re and offset_we were run at tt_27 only. The noise at vcell
       = 0 is 14.3 pA at ss_m40 (signoff run of af8ec12), so the share of the
       NMOS pairs there does not threaten the noise row.
   * - F7
     - OTA2's PMOS gate must reach 0.27 V at ss and −40 °C and 0.85 V at ff and
       85 °C at the window ends, while the first stage stays saturated only
       from 0.31 V to 0.78 V.
     - moderate
     - by calculation from simulated device figures
     - Open. The offset at the window ends at those corners was not run.
       transfer_error is met there, but it bounds an offset of WE only to about
       10 mV, at 0.8 nA per mV through 1.25 MΩ.
   * - F8
     - Section 5.3 of the plan still gives 536 pA/√Hz for nfet_01v8_lvt, where
       the combined library gives 8 to 9 pA/√Hz.
     - minor
     - simulated
     - The plan is not the project's to edit. The hand sizing takes its flicker
       figures from studies/ota/flicker.sh (E8).

The review found no fault in OTA2's sink at vcell = −0.7 V (560 nA at
WE = 0.2 V at all twelve corners, margin 1.43 to the largest sink), in the
noise of the class-AB devices at vcell = 0 (5.2 pA), in the quiescent
current set by ratios (5 to 7.5 nA for ±20 % drain error in the α mirror)
or in the pair headroom at vcm 0.2 V and 1.0 V. Its loop model gave phase
margins of 83° and more, without a pole in OTA2's NMOS control path, and so
did not show the oscillation with fast high. It did not check the
internal poles of the folding stage, the res_high_po and MIM corners, the
offset rows, the power-down current, the sleep-node trajectories, the
crossing corners at 1.14 V, area, layout or E_Iref.

7 Review of OTA2's output stage (plan change 10)
------------------------------------------------

Section 10 of doc/plan_changes.rst changes the architecture of OTA2, so a
separate review read only the locked specification, the plan and
doc/plan_changes.rst, with section 10 as the change under review, and
worked cases through them with short decks of its own, rebuilt from the
documents with the combined library (kept in a scratch folder of the
review, not in the project). Its findings are given below with what became
of each. Figures marked as estimates are the review's.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 20 28

   * - No.
     - Failing case
     - Severity
     - How shown
     - State
   * - G1
     - The copy's σ(ΔI) with pfet_01v8 W 400 L 1 µm and nfet_01v8 W 20 L
       4 µm is 5.59 nA at +640 nA and 6.89 nA at −560 nA at tt and 27 °C
       (7.56 nA at ss and −40 °C) against the 1.0 nA line of section 8, and
       σ = 1.0 nA would need about 34000 µm² for the four devices, as the
       0.2 V of headroom keeps them in weak inversion. Section 10 did not
       list transfer_error_mismatch among its misses.
     - serious
     - simulated, 200 pairs a corner on the review's decks
     - Open. transfer_error_mismatch is unmet at 1.669 % (doc/ota_schematic.rst
       7) and listed in signoff/pending; section 10 now lists it. A scheme
       that exchanges or trims the copy is not tried.
   * - G2
     - At −40 °C V_SG(op) + V_GS(on) at the quiescent current is 1.14 to
       1.19 V, which leaves the floating pair 6 to 60 mV, so the quiescent
       current is set by vdda and not by the ratios, and the PMOS
       translinear stack has no headroom at any −40 °C corner. At 1.14 V
       (the crossing study of section 7.4) the quiescent current falls to
       about 1.5 nA (estimate), where the WE margin is likely below 55°.
     - moderate
     - simulated on the review's decks
     - Open, listed as assayfront:study:review_g1_to_g6. The op of the psrr
       deck at ss_m40 agrees: vfp 13 mV above vss and 0.5 nA in the floating
       PMOS (doc/ota2_stage.rst 5). Section 10 now states the supply-limited
       mode. The 1.14 V case was not run.
   * - G3
     - The NMOS output and copy at 560 nA give 127 pA at tt and 27 °C and
       144 pA at ss and −40 °C at vcell −0.7 V against 100 pA.
     - moderate (stretch row)
     - simulated, .noise on the review's decks
     - Open. noise_ends reads 131.2 pA at ff_m40 (doc/ota_schematic.rst 7),
       listed. The review's W 40 L 8 µm (about 64 pA by estimate) was not
       tried, as it lowers the output pole that the WE margin of 0.62° rests
       on.
   * - G4
     - The compensation units sit on a2 and b2, folding nodes that float in
       sleep behind the single supply switch. Their restore current flows
       through the output devices and the copy into I_ctrl, and a drift of
       59 mV at b2 or 120 mV at a2 uses the wake-up line (estimate).
     - moderate
     - by calculation
     - Open, for the wake-up step (the hold of first-stage nodes in sleep).
   * - G5
     - The area items of the plan sum to 39245 µm² of the 40000 µm² stretch
       row before the output stage, switches and routing.
     - minor (stretch row)
     - by calculation
     - Open with the area row.
   * - G6
     - Section 10 cited the noise line as section 5.5 (it is 5.3), said the
       quiescent current follows the ratios at every corner, and left the
       10 nA premise of sections 4.2 and 5.3 standing.
     - minor
     - by reading
     - Corrected in section 10.

The review found no fault in the noise of the class-AB devices at vcell 0
(9.5 pA at tt and 27 °C, 14.9 pA at ff and 85 °C against the 40 pA line),
in the headroom at the sinking end, in the quiescent current of 4.2 nA at
ss and −40 °C, or in the arithmetic of section 8. It did not check the
phase margins or the supply rejection (the summing-branch currents are not
in the documents), the supply and power-down currents, the wake-up
transient, the reversal error, the offsets, OTA1 or extracted parasitics.

7.1 Earlier findings with the new stage
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Finding
     - Case
     - Run and state
   * - Second review, case 5
     - Plain Miller compensation of OTA2 holds the supply rejection of WE
       near 38 to 44 dB at 1 kHz.
     - benches/psrr.sp now runs at every corner and the five vcell points.
       With indirect compensation the cell voltage is rejected by 42.2 dB
       to 57.8 dB at vcell 0 and by 26.8 dB at its least (ss_m40, +0.8 V),
       against 60 dB (signoff run of .ci/run on a clean clone of cd99d65, doc/ota_schematic.rst 7).
       The case holds; psrr_vcell and psrr_vcell_window are listed.
   * - C2
     - A margin of 0.9 nA on a random 3σ of 6.1 nA fails a point in about
       9 % of 40-sample runs.
     - The copy line of the budget is not met at all: mean and 3σ of the
       transfer error is 1.669 % (20.0 nA) at tt_27 and victrl 0.3 V
       (signoff run of .ci/run on a clean clone of cd99d65). The margin question stays open behind
       transfer_error_mismatch.
   * - C9
     - OTA1 with the same Miller supply path gives about 38 dB at RE and
       10 nA/V at I_ctrl.
     - The psrr bench measures the cell voltage, RE against WE, and I_ctrl.
       Supply to I_ctrl is 46.1 to 51.9 nA/V at vcell 0 and up to 68.7 nA/V
       at +0.8 V (signoff run of .ci/run on a clean clone of cd99d65). A probe of the split ictrl pin
       at tt_27 and vcell 0 on stage c (a scratch deck of this step, not
       kept) gave 1.0 nA/V from bias_rc and 49.0 nA/V from OTA2's copy, so
       OTA1 does not reach I_ctrl directly; its share of the cell voltage
       was not separated. Listed under psrr_ictrl.
   * - E4 and F2
     - The copy of OTA2 in weak inversion misses the mismatch line.
     - Four times the gate area of the study's stage b: 1.669 % against
       4.705 %, still unmet (G1).
   * - F5
     - Miller compensation to the gate gives 29 to 30 dB and 38 to 43 nA/V.
     - As case 5 and C9: 42.2 dB at vcell 0 at its least and 26.8 dB at
       +0.8 V; 46 to 69 nA/V.
   * - Offset at 85 °C (project issue)
     - OTA2's NMOS summing cascode had 3 mV to 6 mV at tt_85 and ff_85, so
       its offset reached 2.41 mV against 2 mV.
     - Mended by the bottom mirror of attempt t (doc/ota2_stage.rst 6);
       rows offset_we_hot_vcell0 and _vcell035 read 1.61 mV and 1.58 mV.
   * - Documents (project issue)
     - The port table allowed any setpoint pair; wake-up, sleep-current and
       crossings texts said less than the runs showed.
     - Setpoint rule, failed wakeup rows, partial sleep current and the RE
       loop's crossed-corner miss are stated.
