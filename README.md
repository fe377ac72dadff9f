# assayfront

assayfront is a typed Python library of SKY130 layout primitives and the blocks built from them for a duty-cycled dopamine potentiostat front end at 1.2 V. Every view of a cell (GDS, SPICE netlist and LEF abstract) is written from one typed object, and geometry is drawn by the library's own gdstk code on the layer numbers of sky130A.

## 1 Set-up

The two commands below build every view from source, run the library's tests and sign the cells off.

    make test
    make antenna
    make geometry
    make signoff

`make test` is the test command of the project and runs the pytest suite in `tests/` against a fresh `pip install .` in `.venv`. `make antenna` runs Magic's antenna check with the kit's rules on every built GDS (`tools/antenna.py`), because `signoff` checks no antennas. `make geometry` checks every built mirror row for its declared common-centroid pattern, dummies and unit orientation, and every guard ring for a closed, contacted tap (`tools/geometry.py`, `doc/geometry.rst`), because `signoff` checks no matching geometry. `make signoff` writes every view under `build/` and runs `signoff run signoff/potentiostat.toml`.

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
| `sample_nfet_mirror` | 1:2 nfet_01v8_lvt mirror in BBAABB, ptap guard ring |
| `sample_nvt_mirror` | 1:1 nfet_03v3_nvt mirror in ABBA, ptap guard ring |
| `sample_pfet_ratio` | 1:1:2 pfet_01v8_lvt mirror in CABCCBAC, ntap guard ring |
| `bias_rc` | schematic only (`schematics/bias_rc.spice`): held-gate-line E_Iref with cascodes, R0, C0, the fast bypass and two OTA bias outputs, run by the bench `benches/bias.sp` |

The sample cells hold the primitives to the kit's DRC and LVS in each device flavour.

## 4 Use

A device, a mirror and a ring are built and written as follows.

    from assayfront import dev, prims
    unit = dev.nfet_01v8_lvt(w=2, l=4)
    mirror = prims.Mirror(ref=unit, ratio=(1, 1), pattern="ABBA", dummies=2)
    ring = prims.GuardRing(around=mirror, kind="ptap")
    ring.write(spice="out/m.spice", gds="out/m.gds", lef="out/m.lef")

Sizes are in micrometres. A device checks W, L and nf against the kit's model bins on construction, and a mirror checks its pattern against its ratio.

## 5 Layout of the repository

The folders are listed below.

| Folder | Content |
| --- | --- |
| `src/assayfront` | the library (`dev`, `prims`, `blocks`, `views`, `readback`, `build`) |
| `signoff` | sign-off configuration, the locked specification and the pending list |
| `schematics` | SPICE schematics of cells that have no layout yet |
| `benches` | ngspice benches run by `signoff`, and their measurement scripts |
| `studies` | design studies with their generators and results |
| `views` | committed SPICE and LEF views, compared with fresh ones by `signoff` |
| `tests` | pytest suite, own inputs in `tests/cases`, planted faults in `tests/faults` |
| `tools` | generators of committed data files, and the project's own antenna and geometry checks |
| `doc` | design notes and the design review table |
