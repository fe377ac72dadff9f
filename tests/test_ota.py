# ----------------------------------------------------------------------
# test_ota.py  Schematic netlists of OTA1, OTA2 and potentiostat
# ----------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from assayfront import dev
from assayfront.blocks import SCHEMATICS
from assayfront.tech import KitError
from assayfront.ota import (Circuit, Mim, OtaRe, OtaWe, Potentiostat, SchematicError,
                            miller)

PORTS = "vdd vss vin vref re ce we iref ictrl pd fast".split()


def subckts(text):
    return {m.group(1): m.group(2).split()
            for m in re.finditer(r"^\.subckt (\S+) (.*)$", text, re.M)}


# ----------------------------------------------------------------------
# Ports and structure
# ----------------------------------------------------------------------

def test_potentiostat_ports_follow_the_plan():
    assert subckts(Potentiostat().netlist())["potentiostat"] == PORTS


def test_potentiostat_closes_the_we_follower():
    line = next(l for l in Potentiostat().netlist().splitlines() if l.startswith("Xwe "))
    nodes = line.split()[1:-1]
    assert nodes[3] == nodes[4] == "we"


@pytest.mark.parametrize("cls", [OtaRe, OtaWe])
def test_every_subckt_is_own_and_closed(cls):
    text = cls().netlist()
    names = subckts(text)
    assert all(name.startswith(cls().name) for name in names)
    assert text.count(".subckt") == text.count(".ends")


@pytest.mark.parametrize("cls", [OtaRe, OtaWe])
def test_no_ideal_element_and_no_multiplier(cls):
    for line in cls().netlist().splitlines():
        if line[:1].isalpha():
            assert line[0] in "X.", line
        assert "res_xhigh_po" not in line
        assert " m=" not in line


def test_series_devices_are_spelt_out():
    text = OtaRe().netlist()
    bottom = [l for l in text.splitlines() if l.startswith("Xmna1_")]
    assert len(bottom) == 11
    assert all("l=20 " in l for l in bottom)


def test_miller_capacitor_of_ota1_reaches_the_gate_through_the_nulling_resistor():
    lines = OtaRe().netlist().splitlines()
    caps = [l for l in lines if "cap_mim_m3_1" in l]
    assert len(caps) == OtaRe().miller_units
    assert all(l.split()[1:3] == ["z", "out"] for l in caps)
    rz = [l for l in lines if l.startswith("Xrz ")]
    assert len(rz) == 1 and rz[0].split()[1:5] == ["o2", "z", "vss",
                                                    "sky130_fd_pr__res_high_po_0p35"]


def test_ota2_compensation_goes_into_the_cascode_sources():
    ota = OtaWe()
    lines = ota.netlist().splitlines()
    caps = [l.split() for l in lines if "cap_mim_m3_1" in l]
    ends = [tuple(c[1:3]) for c in caps]
    assert ends.count(("a2", "out")) == ota.comp_p_units
    assert ends.count(("b2", "out")) == ota.comp_n_units
    assert ends.count(("gp", "out")) == ends.count(("gn", "out")) == 1
    assert len(ends) == ota.comp_p_units + ota.comp_n_units + 2
    assert not [l for l in lines if "res_high_po" in l]


def test_ota2_summing_branch_is_split_into_both_gates():
    text = OtaWe().netlist()
    stage = text[text.index(".subckt ota_we_stage"):text.index(".ends ota_we_stage")]
    drains = {l.split()[0]: l.split()[1] for l in stage.splitlines() if l.startswith("X")}
    assert drains["Xmpc2"] == "gp" and drains["Xmnc2"] == "gn"
    assert " o2 " not in stage
    # OTA1 keeps one summing node
    assert "Xmpc2 o2 " in OtaRe().netlist() and "Xmnc2 o2 " in OtaRe().netlist()


def test_ota2_floating_pair_joins_the_gates_with_its_wells_on_its_sources():
    lines = {l.split()[0]: l.split() for l in OtaWe().netlist().splitlines()
             if l.startswith("X")}
    # drain gate source body
    assert lines["Xmfp"][1:5] == ["gn", "vfp", "gp", "gp"]
    assert lines["Xmfn"][1:5] == ["gp", "vfn", "gn", "vss"]
    assert lines["Xmbp2"][1:5] == ["vfp", "vfp", "n1", "n1"]
    assert lines["Xmbp1"][1:5] == ["n1", "n1", "vdda", "vdda"]
    assert lines["Xmbn1"][1:5] == ["m1", "m1", "vss", "vss"]
    assert lines["Xmbn2"][1:5] == ["vfn", "vfn", "m1", "vss"]


def test_ota2_without_a_compensation_unit_is_refused():
    with pytest.raises(SchematicError):
        OtaWe(comp_p_units=0).netlist()
    with pytest.raises(SchematicError):
        OtaWe(comp_n_units=0).netlist()
    OtaWe(comp_p_units=1, comp_n_units=1).netlist()


def normalised(text, subckt):
    """Device lines of one subckt, sorted, with the names of series stacks
    reduced to their position, so that two generators can be compared."""
    body = text[text.index(f".subckt {subckt} "):text.index(f".ends {subckt}\n")]
    lines = []
    for line in body.splitlines()[1:]:
        if line.startswith("X"):
            line = re.sub(r"_0_(\d+)\b", r"_\1", line)
            line = re.sub(r"_n0_(\d+)\b", r"_n\1", line)
            lines.append(line)
    return sorted(lines)


def test_ota2_is_the_chosen_candidate_of_the_output_stage_study():
    # the library's OTA2 and studies/ota2_stage/cand_t.spice hold the same
    # devices on the same nets; the stage's ports differ only in order and
    # in two pins that the candidate's stage leaves unconnected
    root = Path(__file__).resolve().parents[1]
    candidate = (root / "studies/ota2_stage/cand_t.spice").read_text()
    library = OtaWe().netlist()
    for name in ("ota_we_stage", "ota_we_bias"):
        assert normalised(library, name) == normalised(candidate, name), name
    top_l = [l for l in normalised(library, "ota_we") if not l.startswith("Xs ")]
    top_c = [l for l in normalised(candidate, "ota_we") if not l.startswith("Xs ")]
    assert top_l == top_c
    ports_l = subckts(library)["ota_we_stage"]
    ports_c = subckts(candidate)["ota_we_stage"]
    assert sorted(ports_l) == sorted(set(ports_c) - {"vfp", "vfn"})


def test_copy_matches_the_output_devices():
    ota = OtaWe()
    lines = {l.split()[0]: l for l in ota.netlist().splitlines() if l.startswith("X")}
    for out, copy in (("Xmop", "Xmcp"), ("Xmon", "Xmcn"), ("Xmopc", "Xmcpc"), ("Xmonc", "Xmcnc")):
        assert lines[out].split()[5:] == lines[copy].split()[5:]


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

def test_mim_side_just_past_the_limit_is_refused():
    Mim("c", "a", "b", 30.0)
    with pytest.raises(SchematicError):
        Mim("c", "a", "b", 30.01)
    with pytest.raises(SchematicError):
        Mim("c", "a", "b", 1.99)


def test_no_miller_unit_is_refused():
    with pytest.raises(SchematicError):
        miller(Circuit("x", ("g", "out")), "g", 0, 20, 60)


def test_nulling_resistor_just_past_its_limits_is_refused():
    miller(Circuit("x", ("g", "out")), "g", 1, 20, 1000)
    with pytest.raises(SchematicError):
        miller(Circuit("x", ("g", "out")), "g", 1, 20, 1000.5)
    with pytest.raises(SchematicError):
        miller(Circuit("x", ("g", "out")), "g", 1, 20, 0.9)


def test_duplicate_instance_name_is_refused():
    c = Circuit("x", ("a", "b"))
    c.fet("m1", "a", "b", "a", "a", dev.nfet_01v8_lvt(1, 1))
    c.fet("m1", "b", "a", "b", "b", dev.nfet_01v8_lvt(1, 1))
    with pytest.raises(SchematicError):
        c.lines()


def test_device_outside_the_kit_is_refused():
    with pytest.raises(dev.DeviceError):
        OtaRe(output=dev.pfet_01v8_lvt(8, 0.15))
    with pytest.raises(KitError):
        dev.Mosfet("pfet_01v8_lvt", 1, 1, kit="nokit")


# ----------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------

def test_build_writes_every_schematic(tmp_path):
    from assayfront.build import main
    assert main(["--out", str(tmp_path)] + sorted(SCHEMATICS)) == 0
    for name in SCHEMATICS:
        text = (tmp_path / "views" / f"{name}.spice").read_text()
        assert "Generated by assayfront.ota" in text
        assert name in subckts(text)


def test_netlists_parse_in_ngspice(tmp_path):
    from assayfront.sizing import section_lines
    deck = ["parse"] + section_lines("tt") + [
        ".include schematics_bias.spice", ".include ota.spice",
        "vdd vdd 0 1.2", "vin vin 0 0.35", "vref vref 0 0.35", "iref iref 0 750n",
        "vpd pd 0 0", "vfast fast 0 0", "vctrl ictrl 0 0.5",
        "xdut vdd 0 vin vref re ce we iref ictrl pd fast potentiostat",
        "rwe we sol 1.25meg", "rce ce sol 10k", "rre re sol 10k", "cce ce 0 10p",
        ".control", "set num_threads=1", "op", "print v(we) v(re) i(vctrl)", ".endc", ".end"]
    root = Path(__file__).resolve().parents[1]
    shutil.copy(root / "schematics/bias_rc.spice", tmp_path / "schematics_bias.spice")
    (tmp_path / "ota.spice").write_text(OtaRe().netlist() + OtaWe().netlist()
                                        + Potentiostat().netlist())
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n"
                                         "set ng_nomodcheck\n")
    (tmp_path / "d.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    values = dict(re.findall(r"^(\S+) = (\S+)$", run.stdout, re.M))
    assert abs(float(values["v(we)"]) - 0.35) < 1e-3
    assert abs(float(values["v(re)"]) - 0.35) < 1e-3
    assert abs(float(values["i(vctrl)"]) - 750e-9) < 5e-9


def test_output_devices_and_copies_share_their_source_nets():
    lines = {l.split()[0]: l.split() for l in OtaWe().netlist().splitlines()
             if l.startswith("X")}
    # drain gate source body
    assert lines["Xmop"][3] == lines["Xmcp"][3] == "vdda"
    assert lines["Xmon"][3] == lines["Xmcn"][3] == "vss"
    assert lines["Xmop"][2] == lines["Xmcp"][2] == "gp"
    assert lines["Xmon"][2] == lines["Xmcn"][2] == "gn"
    assert lines["Xmopc"][2] == lines["Xmcpc"][2] == "vcp2"
    assert lines["Xmonc"][2] == lines["Xmcnc"][2] == "vcn2"
