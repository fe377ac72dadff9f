OTA1, OTA2 and the potentiostat schematic
=========================================

1 Design
--------

``ota_re`` (OTA1) drives CE so that RE follows vin, and ``ota_we`` (OTA2)
holds WE at vref and copies its output current into ictrl.
``potentiostat`` joins them with ``bias_rc``, so that
I_ctrl = E_Iref + I_P,copy − I_N,copy = E_Iref + I_cell. The three cells are
schematics written from the typed objects ``ota.OtaRe``, ``ota.OtaWe`` and
``ota.Potentiostat`` (source ``src/assayfront/ota.py``), with every device
size a field of the object. They have no layout yet.

.. code-block:: python

   from assayfront import ota
   ota.Potentiostat().write(spice="out/potentiostat.spice")
   ota.OtaRe().write(spice="out/ota_re.spice")

Both OTAs share one input stage. A PMOS pair and an NMOS pair fold into one
summing stage with cascodes on both sides. The PMOS tail current comes from
the filtered bias line ``pbias`` of ``bias_rc``, and a steering device moves
it to the NMOS pair once the tail node comes within about 0.2 V of vdda, so
that only the PMOS pair conducts at the rest point. The steered current also
feeds the top sources of the summing stage, which therefore carry only a
small fixed current while the NMOS pair is off. The bottom sources are a
long nfet_01v8_lvt mirror. Each OTA derives its cascode and steering
voltages from the 250 nA that ``bias_rc`` sources into its ``ibn`` input.

OTA1 is compensated by a Miller capacitor from the output to the gate of
its output device, in series with a res_high_po_0p35 nulling resistor:
5 × cap_mim_m3_1 of 29 µm (8.4 pF) with 60 µm of resistor (61 kΩ at tt and
27 °C). OTA1 ends in a pfet_01v8_lvt output device with an nfet_01v8_lvt
sink of 2 µA (``doc/plan_changes.rst`` section 9).

OTA2 holds stage c of ``doc/ota2_stage.rst`` (``doc/plan_changes.rst``
section 10). Its summing branch ends in the two output gates, gp below
the PMOS cascode and gn above the NMOS cascode, joined by a floating
pfet_01v8_lvt (in a well tied to its source) and a floating
nfet_01v8_lvt. Two translinear stacks set their gates, so that the
quiescent current follows device ratios where the supply leaves the
floating pair its headroom: 26.3 nA in each output device at tt and 27 °C
and vcell 0, 4.1 nA at ss and −40 °C, where it is set by vdda, and 49.8 nA
at ff and 85 °C. OTA2 ends in a pfet_01v8 and an nfet_01v8 output device,
each with a cascode, and a copy of both with its own cascodes into ictrl.
Its compensation is indirect: 3 units of 29 µm from the output to a2, the
source of the PMOS summing cascode, 8 units to b2, the source of the NMOS
summing cascode, and one 5 µm unit from each gate to the output. Nothing in
OTA2 changes with ``fast``.

The NMOS summing cascode of OTA2 (gate vcn, drain gn, source b2) has gn,
the gate of the NMOS output device, as its drain, and gn falls to 0.30 V
at ff and 85 °C. OTA2's bottom mirror and the replica of its vcn stack
are therefore wider and shorter than OTA1's (5/100 against 1.6/220), so
that they saturate with less drain voltage, and b1 and b2 sit at 0.13 V
to 0.21 V over the corners. The cascode keeps at least 95 mV across it
at every corner and vcell point (least at ff and 85 °C and
vcell = +0.8 V), and b2 stays within 2.7 mV of b1, so that the two halves
of the bottom mirror carry equal currents (``studies/ota2_stage/results/headroom_t__12.txt``,
doc/ota2_stage.rst 6).

In power-down one pfet_01v8 switch opens the OTA's supply ``vdda``, and a
transmission gate ties the output to the setpoint input (CE to vin and WE
to vref).

2 Ports
-------

The ports of ``potentiostat`` are those of the plan and are listed below.
The setpoints follow one rule: vin = vcm − vcell/2 and
vref = vcm + vcell/2, with vcm = max(0.35 V, 0.2 V + abs(vcell)/2), each
within 0.2 V to 1.0 V. Every bench of the project drives them so, and the
loops are designed and checked only on this rule. Other splits of the same
vcell are not covered: with both setpoints at 1.0 V and vcell = 0, the WE
loop fails its 55° phase margin at ss and −40 °C.

======  =========  ===========================================================
Port    Direction  Description
======  =========  ===========================================================
vdd     supply     1.2 V
vss     supply     ground, substrate
vin     input      RE setpoint, vcm − vcell/2, within 0.2 V to 1.0 V
vref    input      WE setpoint, vcm + vcell/2, within 0.2 V to 1.0 V
re      input      reference electrode, sensed only
ce      output     counter electrode, OTA1 output
we      in/out     working electrode, OTA2 output
iref    input      750 nA drawn out of the pin by the chip reference
ictrl   output     I_ctrl, into a load held between 0.3 V and 0.7 V
pd      input      power-down, active high
fast    input      bypass of R0 while high
======  =========  ===========================================================

The OTAs have the ports below. ``vp`` is the non-inverting input and ``vn``
the inverting input, which ``potentiostat`` ties to RE for OTA1 and to WE
for OTA2.

======  ======  ======  ====================================================
ota_re  ota_we  Kind    Description
======  ======  ======  ====================================================
vdd     vdd     supply  1.2 V
vss     vss     supply  ground
vp      vp      input   setpoint, vin or vref
vn      vn      input   sensed electrode, RE or WE
out     out     output  CE or WE
\       ictrl   output  copy of the output current
pd      pd      input   power-down, active high
pbias   pbias   input   filtered PMOS bias line of ``bias_rc``
ibn     ibn     input   250 nA from ``bias_rc``
======  ======  ======  ====================================================

3 Main devices
--------------

The devices that set the figures are listed below.

=====================  ==================================  ================================
Device                 OTA1                                OTA2
=====================  ==================================  ================================
PMOS pair              pfet_01v8_lvt 75/20, body on vdda   the same
NMOS pair              nfet_01v8_lvt 40/10                 the same
tail from pbias        pfet_01v8_lvt 0.8/12, 100 nA        pfet_01v8_lvt 0.48/12, 60 nA
fixed top sources      pfet_01v8_lvt 2.1/120, 25 nA        pfet_01v8_lvt 1.26/126, 15 nA
bottom mirror          nfet_01v8_lvt 1.6/220               nfet_01v8_lvt 5/100
output                 pfet_01v8_lvt 8/1                   pfet_01v8 400/1, nfet_01v8 20/4
output cascodes        none                                pfet_01v8 200/0.5, nfet_01v8 20/1
copy                   none                                equal to the output and cascodes
floating pair          none                                pfet_01v8_lvt 40/4, nfet_01v8_lvt 4/4
translinear diodes     none                                pfet_01v8 45/1, pfet_01v8_lvt 80/4;
                                                           nfet_01v8 1/4, nfet_01v8_lvt 40/4
compensation           5 × cap_mim_m3_1 29 µm, 8.4 pF      3 units 29 µm at a2, 8 at b2,
                                                           5 µm from each gate
nulling resistor       res_high_po_0p35 l = 60 µm          none
supply switch          pfet_01v8 80/0.5                    the same
=====================  ==================================  ================================

Sizes are W/L in µm, and an L above 20 µm is a chain of series gates of
at most 20 µm. The sizing and its budgets are in ``doc/ota_sizing.rst``.
