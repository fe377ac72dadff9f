# assayfront

assayfront is a typed Python library of SKY130 layout primitives and the blocks built from them for a duty-cycled dopamine potentiostat front end at 1.2 V. Every view of a cell (GDS, SPICE netlist and LEF abstract) is written from one typed object, and geometry is drawn by the library's own gdstk code on the layer numbers of sky130A.

## 1 Set-up

The two commands below build every view from source, run the library's tests and sign the cells off.

    make test
    make signoff

`make test` is the test command of the project and runs the pytest suite in `tests/` against a fresh `pip install .` in `.venv`. `make signoff` writes every view under `build/`, runs the antenna and geometry checks first and then runs `signoff run signoff/potentiostat.toml`. A failure of either check stops it before the sign-off. The antenna check (`make antenna`, `tools/antenna.py`) runs Magic's antenna check with the kit's rules on every built GDS, because `signoff` checks no antennas. The geometry check (`make geometry`, `tools/geometry.py`, `doc/geometry.rst`) checks every built mirror row for its declared common-centroid pattern, dummies and unit orientation, and every guard ring for a closed, contacted tap, because `signoff` checks no matching geometry. Both checks can also be run on their own.

`.ci/run` removes `build/` and runs the same two commands. It prints the CPU seconds of the signoff run and of the whole run, each beside its wall time and its target, through `tools/cputime.py`.

## 2 Tools

The project needs the tools below on PATH. They come with the machine and are not installed by the project.

| Tool | Use |
| --- | --- |
| `signoff` | the project's sign-off, configured in `signoff/potentiostat.toml` |
| ngspice, Magic, Netgen, KLayout | called by `signoff` |
| sky130A under `$PDK_ROOT` | layer numbers, rules and models |
| Python 3.11 or newer | the library, with gdstk and pytest from PyPI |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, each with its reason, and the design is not signed off while that list holds a row.

## 3 Cells

The cells below are built and listed in the sign-off configuration.

| Cell | Content |
| --- | --- |
| `eiref_mirror` | iref diode and E_Iref output of `bias_rc`, pfet_01v8_lvt in ABBA with dummies, ntap guard ring |
| `eiref_cascode` | the E_Iref mirror with a pfet_01v8_lvt cascode on each drain, each cascode in its own well, ntap guard ring around the main row |
| `sample_nfet_mirror` | 1:2 nfet_01v8_lvt mirror in BBAABB, ptap guard ring |
| `sample_nvt_mirror` | 1:1 nfet_03v3_nvt mirror in ABBA, ptap guard ring |
| `sample_pfet_ratio` | 1:1:2 pfet_01v8_lvt mirror in CABCCBAC, ntap guard ring |
| `sample_resistor` | 220 µm res_xhigh_po_0p35 in five bars, ptap guard ring (`doc/resistor.rst`) |
| `sample_resistor_r0` | R0 of `bias_rc`, 1750 µm res_xhigh_po_0p35 in 40 bars, ptap guard ring |
| `sample_switch_tg` | transmission gate of the R0 bypass, nfet_01v8 and pfet_01v8 W 0.42 L 0.15, own taps (`doc/switch.rst`) |
| `sample_switch_p` | power-down switch of a bias output, pfet_01v8 W 40 L 0.5 in 8 fingers, own taps |
| `sample_inverter` | inverter of the control logic, nfet_01v8 and pfet_01v8 W 0.42 L 0.5, own ptap and ntap (`doc/logic.rst`) |
| `sample_nor2` | 2-input NOR of the control logic, series pfets, same devices and taps |
| `sample_cascode_mirror` | 1:1 pfet_01v8_lvt mirror in ABBA with cascodes whose bodies are their sources, ntap guard ring around the main row |
| `sample_capacitor` | 2 × 2 cap_mim_m3_1 units of 12 µm × 10 µm, pins on met2 (doc/capacitor.rst) |
| `bias_rc` | held-gate-line E_Iref with cascodes, R0, C0, the fast bypass and two OTA bias outputs, drawn by `blocks.BiasRC` and checked against `schematics/bias_rc.spice`; benches `benches/bias.sp` and `benches/bias_ac.sp` (`doc/bias_rc.rst`) |
| `ota_re` | OTA1, schematic only: complementary input pairs into a folded cascode, class-A output of 2 µA (`ota.OtaRe`, `doc/ota.rst`) |
| `ota_we` | OTA2, schematic only: the same input stage, class-AB output with a cascoded 1:1 copy into ictrl (`ota.OtaWe`) |
| `potentiostat` | schematic only: `bias_rc`, `ota_re` and `ota_we` joined (`ota.Potentiostat`); benches `benches/loop.sp`, `step.sp`, `offset.sp`, `offset_hold.sp`, `noise.sp`, `transfer.sp` and `psrr.sp`; results on the schematics in `doc/ota_schematic.rst` |

The sample cells hold the primitives to the kit's DRC and LVS in each device flavour. The three schematic cells have no layout yet, so `signoff` runs their rows on the schematic and holds each row open until the layout exists. `make mc N=500` runs the offset bench with N mismatch samples at the five vcell points.

## 4 Use

A device, a mirror and a ring are built and written as follows.

    from assayfront import dev, prims
    unit = dev.nfet_01v8_lvt(w=2, l=4)
    mirror = prims.Mirror(ref=unit, ratio=(1, 1), pattern="ABBA", dummies=2)
    ring = prims.GuardRing(around=mirror, kind="ptap")
    ring.write(spice="out/m.spice", gds="out/m.gds", lef="out/m.lef")

A cascode device puts one cascode per letter in a second row above the main row. The main drains become the cascode sources, the cascode drains are the outputs, and with `cascode_body="source"` each cascode gets an n-well of its own tied to its source. `blocks.ring_main_row` draws the tap ring around the main row alone, so that those wells stay out of the ring's well.

    cascode = dev.pfet_01v8_lvt(w=2, l=0.5)
    mirror = prims.Mirror(ref=dev.pfet_01v8_lvt(w=2, l=1), ratio=(1, 1), pattern="ABBA",
                          drains=("x1", "x2"), gate="g", source="vdd", cascode=cascode,
                          cascode_gate="vc", outputs=("in", "out"), cascode_body="source")

The OTAs and the potentiostat are schematics written from typed objects, with every device size a field.

    from assayfront import ota
    ota.Potentiostat().write(spice="out/potentiostat.spice")
    ota.OtaWe(miller_units=4).write(spice="out/ota_we.spice")

The block `bias_rc` is built and written in one call.

    from assayfront import blocks
    b = blocks.BiasRC(iref=750e-9, r="res_xhigh_po", c="cap_mim_m3_1", fast_settle=True)
    b.write(spice="out/bias.spice", gds="out/bias.gds", lef="out/bias.lef")

Sizes are in micrometres. A device checks W, L and nf against the kit's model bins on construction, and a mirror checks its pattern against its ratio.

## 5 Layout of the repository

The folders are listed below.

| Folder | Content |
| --- | --- |
| `src/assayfront` | the library (`dev`, `prims`, `logic`, `route`, `bias`, `blocks`, `ota`, `sizing`, `gmid`, `ota_sizing`, `geometry`, `views`, `readback`, `build`), its gm/ID tables (`doc/gmid.rst`) and the OTA hand sizing (`doc/ota_sizing.rst`) |
| `signoff` | sign-off configuration, the locked specification and the pending list |
| `schematics` | SPICE schematics drawn apart from the layouts, against which `signoff` checks them |
| `benches` | ngspice benches run by `signoff`, and their measurement scripts; each bench has a short form and a dense form (`doc/ci_time.rst`) |
| `studies` | design studies with their generators and results |
| `views` | committed SPICE and LEF views, compared with fresh ones by `signoff` |
| `tests` | pytest suite, own inputs in `tests/cases`, planted faults in `tests/faults` |
| `tools` | generators of committed data files, the project's own antenna and geometry checks, and the CPU-time wrapper and profile of CI (`doc/ci_time.rst`) |
| `doc` | design notes and the design review table |
