# ----------------------------------------------------------------------
# test_gmid.py  gm/ID tables against ngspice and hand formulas
# ----------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from assayfront import gmid, sizing
from assayfront.gmid import COLUMNS, Curve, GmidError, Point

DEVICES   = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt")
BOLTZMANN = 1.380649e-23        # J/K
CHARGE    = 1.602176634e-19     # C
WIDTH     = 10.0                # um, of every table
VDS       = 0.6                 # V
VDD       = 1.2                 # V
TOLERANCE = 0.02                # table against .op
EDGE      = 1e-9                # relative step past a limit

# one point of each device for the .op check
OP_POINTS = {"nfet_01v8_lvt": (1.0, 15.0), "pfet_01v8_lvt": (1.0, 15.0),
             "nfet_03v3_nvt": (0.7, 15.0)}

# lengths whose weak-inversion slope the kit's model puts below n = 1.2
LOW_SLOPE = {("nfet_01v8_lvt", 4.0): "n = 1.18 from the kit's model at L = 4 um",
             ("nfet_01v8_lvt", 8.0): "n = 1.18 from the kit's model at L = 8 um",
             ("nfet_03v3_nvt", 0.7): "n = 1.13 from the kit's native model at L = 0.7 um",
             ("nfet_03v3_nvt", 0.9): "n = 1.13 from the kit's native model at L = 0.9 um"}


def thermal_voltage(celsius: float) -> float:
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def packaged_text(device: str, corner: str) -> str:
    return gmid.folder().joinpath(gmid.file_name(device, corner)).read_text()


def synthetic(gm_ids: list[float], densities: list[float] | None = None) -> str:
    """A one-length table of a made-up device in the packaged format."""
    densities = densities or [1e-9 * 10 ** k for k in range(len(gm_ids))]
    settings = {"kit": "sky130A", "library": "libs.tech/combined/sky130.lib.spice",
                "section": "tt", "temp_c": "27", "device": "sky130_fd_pr__nfet_01v8_lvt",
                "w_um": "10", "vds_v": "0.6", "vbs_v": "0", "vgs_step_v": "0.1",
                "simulator": "ngspice-45"}
    rows = [f"1,{0.1 * k:g},{density:g},{gm_id:g},0.1,5"
            for k, (gm_id, density) in enumerate(zip(gm_ids, densities))]
    return "\n".join([gmid.first_line(settings), ",".join(COLUMNS), *rows]) + "\n"


def one_curve(gm_ids: list[float], densities: list[float] | None = None) -> Curve:
    return gmid.parse(synthetic(gm_ids, densities)).curve(1)


# ----------------------------------------------------------------------
# Against an ngspice operating point
# ----------------------------------------------------------------------

def op_deck(device: str, length: float, vgs: float) -> str:
    model = gmid.PREFIX + device
    if device.startswith("p"):
        bias = [f"vdd s 0 {VDD}", f"vgs s g {vgs:.6f}", f"vds d 0 {VDD - VDS}",
                f"xm d g s s {model} w={WIDTH} l={length}"]
    else:
        bias = [f"vgs g 0 {vgs:.6f}", f"vds d 0 {VDS}",
                f"xm d g 0 0 {model} w={WIDTH} l={length}"]
    return "\n".join([f"* operating point of {model}", *sizing.section_lines("tt"),
                      ".temp 27", *bias, ".control", "op", "echo section op",
                      f"print @m.xm.m{model}[id] @m.xm.m{model}[gm] i(vds)",
                      ".endc", ".end"]) + "\n"


@pytest.mark.parametrize("device", DEVICES)
def test_table_matches_operating_point(device, tmp_path):
    length, target = OP_POINTS[device]
    point = gmid.at_gm_id(device, "tt_27", length, target)
    output = sizing.run_ngspice(op_deck(device, length, point.vgs), tmp_path)
    vector = f"@m.xm.m{gmid.PREFIX}{device}"
    names = [f"{vector}[id]", f"{vector}[gm]", "i(vds)"]
    values = sizing.read_sections(output, {"op": names})["op"]
    current, gm = values[names[0]], values[names[1]]
    print(f"{device} l={length:g} vgs={point.vgs:.4f}: id/W table "
          f"{point.current_density:.4e} op {current / WIDTH:.4e}, gm/id table "
          f"{point.gm_id:.3f} op {gm / current:.3f}")
    assert point.current_density == pytest.approx(current / WIDTH, rel=TOLERANCE)
    assert point.current_density == pytest.approx(abs(values["i(vds)"]) / WIDTH,
                                                  rel=TOLERANCE)
    assert point.gm_id == pytest.approx(gm / current, rel=TOLERANCE)


# ----------------------------------------------------------------------
# Weak inversion from hand formulas
# ----------------------------------------------------------------------

def weak_inversion_cases() -> list:
    cases = []
    for device in DEVICES:
        for length in gmid.load(device, "tt_27").lengths:
            reason = LOW_SLOPE.get((device, length))
            marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
            cases.append(pytest.param(device, length, marks=marks,
                                      id=f"{device}-l{length:g}"))
    return cases


@pytest.mark.parametrize("device,length", weak_inversion_cases())
def test_peak_gm_id_is_one_over_n_thermal_voltage(device, length):
    # gm/id = 1/(n U_T) in weak inversion, with n from 1.2 to 1.6
    low, high = gmid.gm_id_range(device, "tt_27", length)
    slope = 1 / (high * thermal_voltage(27))
    print(f"{device} l={length:g}: largest gm/id {high:.2f} /V, n = {slope:.3f}")
    assert 1.2 <= slope <= 1.6


@pytest.mark.parametrize("device", DEVICES)
def test_peak_gm_id_falls_with_temperature(device):
    for length in gmid.load(device, "tt_27").lengths:
        cold = gmid.gm_id_range(device, "tt_m40", length)[1]
        hot = gmid.gm_id_range(device, "tt_85", length)[1]
        assert cold > hot


def test_thermal_voltage_at_27_c():
    assert thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)


# ----------------------------------------------------------------------
# Limits of the look-up
# ----------------------------------------------------------------------

def test_gm_id_just_past_the_largest():
    low, high = gmid.gm_id_range("nfet_01v8_lvt", "tt_27", 1)
    inside = gmid.at_gm_id("nfet_01v8_lvt", "tt_27", 1, high * (1 - EDGE))
    assert inside.gm_id == pytest.approx(high * (1 - EDGE), rel=1e-12)
    assert gmid.at_gm_id("nfet_01v8_lvt", "tt_27", 1, high).gm_id == high
    with pytest.raises(GmidError, match="outside the tabled"):
        gmid.at_gm_id("nfet_01v8_lvt", "tt_27", 1, high * (1 + EDGE))


def test_gm_id_just_past_the_smallest():
    low, high = gmid.gm_id_range("pfet_01v8_lvt", "tt_27", 2)
    inside = gmid.at_gm_id("pfet_01v8_lvt", "tt_27", 2, low * (1 + EDGE))
    assert inside.gm_id == pytest.approx(low * (1 + EDGE), rel=1e-12)
    with pytest.raises(GmidError, match="outside the tabled"):
        gmid.at_gm_id("pfet_01v8_lvt", "tt_27", 2, low * (1 - EDGE))


def test_current_density_just_past_both_ends():
    table = gmid.load("nfet_03v3_nvt", "tt_27")
    low, high = table.curve(0.5).current_density_range
    for inside in (low * (1 + EDGE), high * (1 - EDGE)):
        gmid.at_current_density("nfet_03v3_nvt", "tt_27", 0.5, inside)
    for outside in (low * (1 - EDGE), high * (1 + EDGE)):
        with pytest.raises(GmidError, match="outside the tabled"):
            gmid.at_current_density("nfet_03v3_nvt", "tt_27", 0.5, outside)


def test_length_just_past_a_tabled_one():
    assert gmid.at_gm_id("nfet_01v8_lvt", "tt_27", 2 + 0.5 * gmid.MATCH, 10).gm_id == 10
    with pytest.raises(GmidError, match="no table of l=2"):
        gmid.at_gm_id("nfet_01v8_lvt", "tt_27", 2 + 2 * gmid.MATCH, 10)
    with pytest.raises(GmidError, match="no table of l=3"):
        gmid.at_gm_id("nfet_01v8_lvt", "tt_27", 3, 10)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), True, "10"])
def test_gm_id_not_a_number(value):
    with pytest.raises(GmidError, match="not a finite number"):
        gmid.at_gm_id("nfet_01v8_lvt", "tt_27", 1, value)


def test_look_up_and_inverse_agree():
    point = gmid.at_gm_id("pfet_01v8_lvt", "ss_m40", 4, 12)
    back = gmid.at_current_density("pfet_01v8_lvt", "ss_m40", 4, point.current_density)
    assert back.gm_id == pytest.approx(12, rel=1e-9)
    assert back.vgs == pytest.approx(point.vgs, rel=1e-9)


# ----------------------------------------------------------------------
# Largest gm/id and the branch above it
# ----------------------------------------------------------------------

def test_peak_rising_then_falling():
    curve = one_curve([20, 30, 10, 5])
    assert curve.peak == 1
    assert curve.gm_id_range == (5, 30)


def test_peak_falling_from_the_start():
    curve = one_curve([30, 20, 10, 5])
    assert curve.peak == 0
    assert curve.gm_id_range == (5, 30)


def test_peak_is_the_last_of_equal_ones():
    assert one_curve([30, 30, 10, 5]).peak == 1


def test_smallest_gm_id_is_the_top_of_the_branch_either_side():
    # the point below the peak is smaller, then larger, than the top
    assert one_curve([2, 30, 10, 5]).gm_id_range == (5, 30)
    assert one_curve([8, 30, 10, 5]).gm_id_range == (5, 30)
    with pytest.raises(GmidError, match="outside the tabled"):
        one_curve([2, 30, 10, 5]).at_gm_id(3)


def test_branch_that_rises_again_is_refused():
    with pytest.raises(GmidError, match="does not fall in gm/id"):
        one_curve([30, 10, 20, 5])


def test_current_density_that_does_not_rise_is_refused():
    with pytest.raises(GmidError, match="rise in id/W"):
        one_curve([30, 20, 10], [1e-9, 1e-8, 1e-8])


def test_peak_at_the_top_is_refused():
    with pytest.raises(GmidError, match="largest at the top"):
        one_curve([5, 10, 30])


def test_interpolation_between_two_points():
    point = one_curve([30, 20, 10], [1e-9, 1e-7, 1e-5]).at_gm_id(25)
    assert point.vgs == pytest.approx(0.05, rel=1e-12)
    assert point.current_density == pytest.approx(1e-8, rel=1e-12)
    assert isinstance(point, Point)


# ----------------------------------------------------------------------
# Refused tables, devices, corners and kits
# ----------------------------------------------------------------------

def test_missing_table(tmp_path):
    with pytest.raises(GmidError, match="no gm/ID table"):
        gmid.load("nfet_01v8_lvt", "tt_27", path=tmp_path / "nfet_01v8_lvt_tt_27.csv")


def test_copied_table_reads(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text(packaged_text("nfet_01v8_lvt", "tt_27"))
    assert gmid.load("nfet_01v8_lvt", "tt_27", path=path) == \
        gmid.load("nfet_01v8_lvt", "tt_27")


def test_garbled_table(tmp_path):
    lines = packaged_text("nfet_01v8_lvt", "tt_27").splitlines()
    cells = lines[40].split(",")
    cells[3] = "abc"
    lines[40] = ",".join(cells)
    path = tmp_path / "table.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(GmidError, match=r"table.csv:41: a cell that is not a number"):
        gmid.load("nfet_01v8_lvt", "tt_27", path=path)


@pytest.mark.parametrize("change", ["first line", "columns", "cells", "empty"])
def test_malformed_table(tmp_path, change):
    lines = packaged_text("pfet_01v8_lvt", "tt_27").splitlines()
    if change == "first line":
        lines[0] = "# not the generator's header"
    elif change == "columns":
        lines[1] = lines[1].replace("gm_id_per_v", "gm_id")
    elif change == "cells":
        lines[10] += ",1"
    else:
        lines = []
    path = tmp_path / "table.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(GmidError):
        gmid.load("pfet_01v8_lvt", "tt_27", path=path)


def test_table_of_another_corner_is_refused(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text(packaged_text("nfet_01v8_lvt", "ss_27"))
    with pytest.raises(GmidError, match="not nfet_01v8_lvt tt_27"):
        gmid.load("nfet_01v8_lvt", "tt_27", path=path)


def test_unknown_corner():
    with pytest.raises(GmidError, match="corner 'tt_99'"):
        gmid.at_gm_id("nfet_01v8_lvt", "tt_99", 1, 10)


def test_unknown_device():
    with pytest.raises(GmidError, match="device 'nokit'"):
        gmid.at_gm_id("nokit", "tt_27", 1, 10)


def test_unknown_kit():
    with pytest.raises(GmidError, match="kit 'nokit'"):
        gmid.at_gm_id("nfet_01v8_lvt", "tt_27", 1, 10, kit="nokit")


def test_corner_object_and_name_agree():
    by_object = gmid.at_gm_id("nfet_03v3_nvt", sizing.Corner("ff", -40), 0.9, 20)
    by_name = gmid.at_gm_id("nfet_03v3_nvt", "ff_m40", 0.9, 20)
    assert by_object == by_name


def test_every_device_has_every_corner():
    corners = {f"{process}_{temp}" for process in ("tt", "ss", "ff")
               for temp in ("m40", "27", "37", "85")}
    tables = gmid.available()
    assert set(tables) == set(DEVICES)
    for device in DEVICES:
        assert set(tables[device]) == corners


def test_tables_are_small():
    total = sum(len(packaged_text(device, corner)) for device, corners
                in gmid.available().items() for corner in corners)
    assert total < 512 * 1024


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_command_prints_every_length(capsys):
    assert gmid.main(["--corner", "tt_27", "--densities", "1e-7,1e-3"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 + 13
    nfet = next(line.split() for line in lines if line.startswith("nfet_01v8_lvt   0.5"))
    assert nfet[3] == "out"
    assert float(nfet[2]) == pytest.approx(
        gmid.at_current_density("nfet_01v8_lvt", "tt_27", 0.5, 1e-7).gm_id, abs=0.05)


def test_command_refuses_an_unknown_corner(capsys):
    assert gmid.main(["--corner", "tt_99"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "corner 'tt_99'" in captured.err
