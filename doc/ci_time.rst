CI time of the sign-off
=======================

1 Budget
--------

The whole ``.ci/run`` must stay within 7200 CPU seconds (60 minutes on two
cores), and the signoff run within 4800 CPU seconds. ``.ci/run`` runs
``make test`` and then ``make signoff``, which runs the antenna and
geometry checks before ``signoff run``. ``tools/cputime.py`` prints the CPU
seconds (user and system of every waited-for descendant), the wall time and
the verdict against the target for the signoff run and for the whole run. A
target that is not met stays on ``signoff/pending`` as the row
``assayfront:study:ci_time`` with its figure.

Every bench prints ``rusage time`` after each analysis and ``rusage all``
at its end. ``tools/profile.py`` reads these lines from the run folders of
a signoff run and gives the CPU seconds by bench and by analysis
(section 4).

2 Operating points under ngbehavior=hsa
---------------------------------------

signoff runs ngspice with a ``.spiceinit`` that sets ``ngbehavior=hsa``,
``ng_nomodcheck``, ``norefvalue`` and ``numdgt=10``. Every study deck of
the project is run through ``signoff sim``, which writes that same file, so
a study times and measures what signoff does.

The runs below were made on the transfer deck that signoff wrote for
tt_27 and victrl 0.3 V, and on parts of it, with signoff's ``.spiceinit``.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Case
     - Result
   * - transfer deck, dc sweep of 31 points
     - 105 CPU s; every point prints "Dynamic gmin stepping failed" and is
       solved by true gmin stepping. Without ``ngbehavior=hsa`` it takes
       5.7 s and prints a different figure (0.2303 % against 0.2459 %),
       because the kit's models are read differently.
   * - one operating point of the potentiostat at vcell 0
     - direct Newton iteration does not converge at an iteration limit of
       300, 3000 or 20000; dynamic gmin stepping fails; true gmin stepping
       needs 2700 to 4400 iterations, about 3 s
   * - bias_rc alone
     - converges directly
   * - bias_rc with OTA1 or with OTA2, in its follower loop
     - each fails as the whole cell does
   * - OTA2's first stage alone, every port held by a source
     - 239 iterations of direct Newton, so it already needs gmin stepping at
       the default limit of 100; 51 iterations without the hand-over switch
       (device ``mps``), 26 with a 1 TΩ shunt on its drain node ``ns``
   * - res_xhigh_po and res_high_po replaced by linear resistors
     - no change
   * - rshunt 1e12 or 1e10 Ω in place of 1e15 Ω
     - no change; 1e8 Ω gives a second solution with WE at 1.19 V
   * - gminfactor 3, 30 or 100; itl2 20 or 100; itl4 50
     - no change
   * - nodesets of every node at the tt_27 solution
     - 13 iterations at tt_27, no help at ss_m40, ff_85 or another vcell
   * - source stepping, fixed gmin steps or the transient operating point
     - converge to states that are not physical (WE at 1.19 V or at
       0.089 V, a cascode midpoint of OTA2's output stage at 11 V, nodes
       below ground), because off devices carry less than abstol there

Two causes add up. Under ``ngbehavior=hsa``, ngspice's dc sweep starts a
full operating point from initial junction voltages at every point, in
place of iterating from the point before (``dctrcurv.c`` of ngspice calls
``CKTop`` at each point when its HSPICE compatibility flag is set). And the
operating point of this cell from a cold start is reached only by true gmin
stepping. Every ``op``, ``ac``, ``noise`` and ``tran`` analysis starts from
such a cold operating point, in any compatibility mode.

The cold operating point was not made to converge directly. The first stage
of each OTA converges slowly on its own, and the whole loop not at all,
while none of the three candidates of the issue (the res_xhigh_po body, a
node fed only through a switch or a body, the 1e15 Ω shunt) changes it. A
change of the cell that would help, such as a keep-alive current in the
NMOS half of the input stage, changes what the circuit does (the NMOS pair
is off at the rest point for its noise), so it is not made here.

The benches were therefore changed so that they need fewer cold operating
points. The transfer bench ramps the cell voltage in a transient at
1 mV/s, so each point is solved from the one before, and reads the largest
error over the ramp. A node of 15 pF carries 15 fA at that rate, against
the 120 pA of 0.01 % of full scale. Its dense form, ``transfer_dense.sp``,
is the dc sweep of 31 points.

3 Short and dense forms
-----------------------

Every bench has a short form, which signoff runs, and a dense form for
reference runs. The dense form is selected with ``--at dense=1``, or for
transfer with the bench ``transfer_dense``. The forms are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Bench
     - Short form
     - Dense form
   * - transfer
     - transient ramp of vcell over 1500 s, step limit 10 s (577 points)
     - dc sweep in steps of 50 mV (``transfer_dense.sp``)
   * - loop
     - 100 AC points a decade
     - 200 AC points a decade
   * - noise
     - 10 points a decade
     - 50 points a decade
   * - offset
     - operating point at the default tolerance
     - operating point at reltol 1e-5
   * - step
     - step limit 200 ns, trapezoidal integration
     - step limit 20 ns (the earlier form)
   * - bias
     - step limit 500 ns, gear, reltol 1e-5, vntol 1e-8 V, abstol 1e-15 A
     - step limit 200 ns, same tolerances
   * - psrr
     - one AC point at 1 kHz at the default tolerance
     - the same point with the operating point at reltol 1e-5
   * - offset_hold
     - transient from the operating point at vcell 0, a 50 µs ramp to
       +0.35 V and 2.5 ms of hold, the mean of V(we) − vref over the first
       and the last 200 µs
     - an operating point at each of the two points at reltol 1e-5
       (``offset_hold_dense.sp``)

The tolerances between the forms are 0.5° of phase margin, 2 % of
unity-gain frequency and of loop peak, 2 % or 0.2 µs of a settling time,
0.01 % of full scale of transfer error, 2 % of noise, 0.02 mV of a ring
figure, 0.05 nA of E_Iref error, 2 % of a supply current, 1 pA of leakage
and 0.01 mV of offset. The runs were made on the schematics with
``studies/ci_time/short_dense.py`` (groups ``ota`` and ``bias_step``),
which writes ``studies/ci_time/short_dense_ota.txt`` and
``studies/ci_time/short_dense_bias_step.txt``. Every figure of every run is
inside its tolerance. The closest points are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Point
     - Figure
     - Short
     - Dense
     - Tolerance
   * - loop, ss_27, vcell −0.35 V
     - peak_re
     - 0.33009
     - 0.33676
     - 0.00674
   * - loop, ss_27, vcell −0.35 V (least phase margin)
     - pm_re_deg
     - 56.374
     - 56.375
     - 0.5
   * - transfer, ff_85, victrl 0.7 V (least margin)
     - err_pct_fs
     - 0.35492
     - 0.35492
     - 0.01
   * - noise, ss_85, vcell 0 (largest)
     - in_rms_pa
     - 16.102
     - 16.103
     - 0.322
   * - bias, tt_27, 100 µs of sleep
     - t_line_us
     - 88.12
     - 88.58
     - 1.77
   * - step, ss_m40, vcell −0.7 V
     - ring_we_mv
     - 0.0940
     - 0.0939
     - 0.02

At 50 AC points a decade the loop bench read peak_re 3 % low at tt_27 and
vcell 0 (0.373 against 0.385), so the short form has 100. The peak_re of
ss_27 at vcell −0.35 V is the same at 50 and at 100 points a decade and
lies 2.0 % below the dense form.

The bias bench's bands (0.1 % of the line, 1 nA of E_Iref) lie inside
ngspice's default tolerances, so with those tolerances t_line_us at tt_27
moved between 45 and 127 µs with the step limit alone. Both forms now use
reltol 1e-5, vntol 1e-8 V and abstol 1e-15 A, with which 50 ns and 200 ns
agree within 0.2 µs. The figures of the bias rows therefore differ from
those recorded before this change (t_line_us at tt_27 after 100 µs of
sleep from 48.5 to 88.1 µs on the schematic).

The step bench keeps trapezoidal integration and a limit of 200 ns,
because longer steps damp an oscillation. Fault ota_we_boost read
ring_we_mv 2.72 mV at 200 ns, 2.22 mV at 500 ns and 1.35 mV at 1 µs,
against 2.79 mV in the dense form, and it fails step_ring_we_fast with the
short form (scratch clone, ``short_dense.py --fault``).

The bench bias_ac is run by no row, so signoff does not run it. It keeps
its single form of 100 AC points a decade and was not compared.

The faults run the same decks as their rows, so each fault run costs what
a run of its row's short form costs.

4 Profile
---------

The profile below is the output of ``tools/profile.py`` on the run
folders of the signoff run of ``.ci/run`` on a clean clone of 4c2165c, with
an empty HOME, on eight cores. It counts ngspice's CPU seconds of each
analysis, each with its own cold operating point, and of reading the
netlist. Eight runs shared the machine, so a cold operating point took 8 to
9 s here against about 3 s alone.

.. code-block:: text

   ========  ====  =========  ====  ====  ====  ======  =======  =======  =============
   bench     runs  netlist s  op s  dc s  ac s  tran s  noise s  total s  largest run s
   ========  ====  =========  ====  ====  ====  ======  =======  =======  =============
   bias       124         90                      2421              2511           92.9
   loop       120        157  1050        4540                      5746          110.0
   noise       36         40   140         551              148      880           41.2
   offset     200        243   771                                  1014           10.1
   step        72         88                       610               698           15.2
   transfer   168        200                      1539              1739           15.5
   all        720        818  1961        5091    4570      148    12588          110.0
   ========  ====  =========  ====  ====  ====  ======  =======  =======  =============

The same run printed the CPU time of the landing through
``tools/cputime.py``, given in the following table with the figures of the
review of bd94bf8 for comparison.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run
     - CPU s, 4c2165c
     - Target
     - CPU s, bd94bf8
   * - signoff run (with antenna and geometry)
     - 13651
     - 4800
     - not printed
   * - whole ``.ci/run``
     - 14260
     - 7200
     - 18780
   * - wall time of the whole run
     - 2488 s
     -
     - 4183 s

Of the whole run, ``make test`` took about 750 CPU s and the antenna check
about 350 CPU s (runs of ``tools/cputime.py`` on two cores). The spec check
took 1582 s of wall time and the faults 179 s. Transfer fell from 12984 s
of run time in the review of bd94bf8 to 1739 CPU s, but loop, bias and
offset hold about 9300 CPU s, so neither target is met.

5 Open items
------------

The cold operating point of the potentiostat still costs 3 to 9 s, and it
is paid once per analysis. A loop run holds five of them (the setpoint
guard and four AC runs of Tian's method), a noise run six, and an offset,
step or transfer run one. Loop alone takes 5746 CPU s. The bias bench
costs 2511 CPU s on the extracted bias_rc with its tighter tolerances. The
row ``assayfront:study:ci_time`` keeps both figures until the targets are
met.

6 Loop bench with four operating points, and the load-set rows
---------------------------------------------------------------

The electrode load set adds 144 loop runs and 144 step runs (four loads,
three vcell points, twelve corners) and the psrr rows 60 runs. They were
budgeted on a signoff run of the working tree of this step with the old
loop bench, taken in a scratch copy with ``tools/cputime.py`` on eight
cores: the signoff run took 8198 CPU s, 4344 s of them in 264 loop runs,
against 6081 CPU s for the whole signoff run of c95a46e. That would have
taken the whole ``.ci/run`` past 7200 CPU s.

The loop bench was therefore changed, without changing its figures'
definitions:

- ``.option keepopinfo`` keeps the operating point of each AC run as the
  plot ``opN`` before ``acN``. The separate ``op`` of the setpoint guard is
  gone, and the guard now reads the operating point of each of the four AC
  runs (a run without its op plot stops, tests/test_loop_bench.py).
- ``noopiter`` skips direct iteration, which never converges on this cell
  (section 2), and ``klu`` factors the matrix. Step and psrr take the same
  two options.

On one loop run (tt_27, vcell 0, load 0, ngspice alone on the machine)
the old bench took 13.2 CPU s, KLU alone 11.1 s and KLU with noopiter
10.5 s, with the same four figures to the printed digits; the changed bench
took 12.2 CPU s for the two runs at fast 0 and 1. It read pm_re_deg 66.329
and pm_we_deg 65.452 against 66.334 and 65.463 of the old bench: every AC
run now starts its own cold operating point without the guard's op before
it, and the two solutions differ within the solver's tolerances. The step
bench read the same ring figures to four digits at tt_27, vcell 0.8 V and
load 1, and the psrr bench the same figures at tt_27 and vcell 0.

At the least margin of the WE loop on the test cell (ss_m40, vcell 0,
load 0) the short form read pm_we_deg 55.639 and peak_we 0.5484, the dense
form of 200 AC points a decade 55.642 and 0.5533: 0.003° and 0.9 %, inside
the 0.5° and 2 % of section 3 (``signoff sim ... loop --at dense=0`` and
``--at dense=1`` on the working tree of this step).

The signoff run of the same working tree with the changed benches took
5852 CPU s (``cputime: signoff run: 5852.31 s CPU, 932.64 s wall, 8 cores,
target 4800 s CPU, over``). Its profile (``tools/profile.py``) is:

.. code-block:: text

   ========  ====  =========  ====  ====  ====  ======  =======  =======  =============
   bench     runs  netlist s  op s  dc s  ac s  tran s  noise s  total s  largest run s
   ========  ====  =========  ====  ====  ====  ======  =======  =======  =============
   bias       124         42                      1123              1165           40.4
   loop       264        189              2081                      2270           25.3
   noise       36         29    63         247               61      400           20.1
   offset     200        130   286                                   416            3.2
   psrr        60         38                69                       107            2.7
   step       252        156                       523               679            4.2
   transfer   204        125                       489               614            4.8
   all       1140        709   349        2397    2135       61     5650           40.4
   ========  ====  =========  ====  ====  ====  ======  =======  =======  =============

The signoff run of ``.ci/run`` on a clean clone of cd99d65, with an empty
HOME and eight cores, printed ``cputime: signoff run: 5950.11 s CPU,
939.84 s wall, 8 cores, target 4800 s CPU, over`` and ``cputime: ci run:
6251.58 s CPU, 1168.84 s wall, 8 cores, target 7200 s CPU, within``. The
run on a clean clone of b065092, which changed no bench, printed 6426.99 s
and 6758.38 s CPU for the same two lines, and the run on a clean clone of
edfc81b, which changed no bench either, 7585.95 s and 7999.39 s, over the
7200 s of the whole run. In that run every bench took about 30 % more CPU
than in the scratch run of section 6 (loop 3006 s against 2270 s, bias
1585 s against 1165 s, by ``tools/profile.py``), with the same runs and
figures, so the CPU seconds of one run on this machine vary by that much.
The cause was not found.

Two more benches were tried with ``noopiter`` and ``klu`` at one point
each and left unchanged: ngspice refuses a noise analysis under KLU, and
the offset bench's figure moved in its third digit (vos_re 2.3517e-05 mV
against 2.3368e-05 mV at tt_27 and vcell −0.7 V) without a gain in time.

The psrr bench's two forms read the same figures at its least point
(ss_m40, vcell 0.8 V): vcell_db 26.795 and ictrl_na_per_v 62.498 in both
(``signoff sim ... psrr --at dense=0`` and ``--at dense=1``).

The signoff target of 4800 CPU s stays unmet (row
``assayfront:study:ci_time``). The noise, transfer and offset benches were
not changed, and their ops still start with direct iteration.

7 Offset rows at 85 °C
----------------------

The project rows offset_we_hot_vcell0 and offset_we_hot_vcell035 draw 40
samples at tt_85 and ff_85. Both read the same runs of
``benches/offset_hold.sp``, which holds vcell 0 and then +0.35 V in one
transient, so they add 80 runs where rows on the offset bench at each
vcell point would add 160 operating points. One run took 3.3 to 3.9 CPU s
in ``signoff sim`` alone and 2.2 s of it in ngspice, against 4.1 to 4.9 s
for the dense form's two operating points
(``studies/ci_time/short_dense_offset_hold.txt``). With six mismatch
samples at ff_85 the two forms differed by 0.42 µV at most
(``signoff sim ... offset_hold`` and ``offset_hold_dense`` with
``--samples 6``, not kept). A probe of one such sample with a hold of
1 ms in place of 2.5 ms left a tail of 14 µV at +0.35 V.

The signoff run of ``.ci/run`` on a clean clone of c8a4c5b, with an empty
HOME and eight cores and nothing else running, printed ``cputime: signoff
run: 10359.59 s CPU, 1566.32 s wall, 8 cores, target 4800 s CPU, over`` and
``cputime: ci run: 10884.19 s CPU, 1987.70 s wall, 8 cores, target 7200 s
CPU, over``. Its profile (``tools/profile.py``) is given below.

.. code-block:: text

   ===========  ====  =========  ====  ====  ====  ======  =======  =======  =============
   bench        runs  netlist s  op s  dc s  ac s  tran s  noise s  total s  largest run s
   ===========  ====  =========  ====  ====  ====  ======  =======  =======  =============
   bias          124         72                      1774              1845           66.2
   loop          264        277              4435                      4712           35.6
   noise          36         35    79         314               75      503           17.3
   offset        200        199   431                                   630            5.0
   offset_hold    80         72                       172               245            4.6
   psrr           60         54                96                       150            3.5
   step          252        235                       858              1092            6.5
   transfer      204        190                       756               946            6.7
   all          1220       1133   509        4845    3560       75    10123           66.2
   ===========  ====  =========  ====  ====  ====  ======  =======  =======  =============

A scratch signoff run earlier the same day, with the rows at 85 °C still
on the offset bench (160 runs) and the bottom mirror of attempt s, took
6849 CPU s for the signoff run, with bias at 1287 s and loop at 2900 s.
The bias bench runs bias_rc alone, which this step did not change, and it
took 43 % more CPU in the clean-clone run; loop, step and transfer took 49
to 62 % more. One loop run of each netlist alone gave 41.2 CPU s for six
points with attempt o and 38.8 s with attempt t. The rise is therefore
the machine's and not the bench's, as with the run of edfc81b in section 6,
and its cause was not found. The whole run is over 7200 CPU s and stays on
``signoff/pending`` as the row ``assayfront:study:ci_time``.
