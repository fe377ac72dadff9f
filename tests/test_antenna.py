# ----------------------------------------------------------------------
# test_antenna.py  Magic antenna check passes, fails and refuses
# ----------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from assayfront.blocks import CELLS
from assayfront.tech import LAYERS

from loader import load

TOOL = Path(__file__).parents[1] / "tools" / "antenna.py"

antenna = load(TOOL)

# met1 length in um around the 400 gate ratio of the wire cell
BELOW_LIMIT = 34.35
PAST_LIMIT  = 34.40


def check(gds, top, **env):
    return subprocess.run([sys.executable, str(TOOL), str(gds), top],
                          capture_output=True, text=True, env=dict(os.environ, **env))


def antenna_wire(path, length, layer="met1"):
    """One nfet whose gate is tied only to a long wire, no diffusion."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("antenna_wire")

    def box(name, x0, y0, x1, y1):
        layer_number, datatype = LAYERS[name]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))

    # device, W 0.42 L 0.15
    box("diff",  0.0,    0.0,   1.0,    0.42)
    box("nsdm", -0.125, -0.125, 1.125,  0.545)
    box("poly",  0.425, -0.13,  0.575,  1.5)

    # gate contact up to li and met1
    box("poly",  0.335,  1.0,   0.665,  1.33)
    box("licon", 0.415,  1.08,  0.585,  1.25)
    box("npc",   0.315,  0.98,  0.685,  1.35)
    box("li",    0.415,  1.0,   0.585,  1.33)
    box("mcon",  0.415,  1.08,  0.585,  1.25)
    box("met1",  0.355,  1.02,  0.645,  1.31)

    # antenna wire
    if layer == "met1":
        box("met1", 0.355, 1.02, 0.645 + length, 1.31)
    else:
        box("li",   0.415, 1.0,  0.585 + length, 1.33)
    lib.write_gds(path)
    return path


# ----------------------------------------------------------------------
# Real runs
# ----------------------------------------------------------------------

def test_library_cell_passes(tmp_path):
    gds = tmp_path / "sample_nfet_mirror.gds"
    CELLS["sample_nfet_mirror"]().write(gds=gds)
    done = check(gds, "sample_nfet_mirror")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "antenna sample_nfet_mirror: 0 violations"


def test_wire_below_limit_passes(tmp_path):
    done = check(antenna_wire(tmp_path / "w.gds", BELOW_LIMIT), "antenna_wire")
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1] == "antenna antenna_wire: 0 violations"


@pytest.mark.parametrize("layer, length, plane", [
    ("met1", PAST_LIMIT, "metal1"),
    ("met1", 400.0,      "metal1"),
    ("li",   200.0,      "locali"),
])
def test_wire_past_limit_fails(tmp_path, layer, length, plane):
    done = check(antenna_wire(tmp_path / "w.gds", length, layer), "antenna_wire")
    lines = done.stdout.splitlines()
    assert done.returncode == 1, done.stdout + done.stderr
    assert lines[-1] == "antenna antenna_wire: 1 violations"
    assert lines[0].startswith(f"antenna antenna_wire: {plane} ratio ")


def test_missing_gds(tmp_path):
    done = check(tmp_path / "none.gds", "none")
    assert done.returncode == 2 and "no such GDS file" in done.stderr


def test_garbled_gds(cases):
    done = check(cases / "garbled_gds.bin", "garbled")
    assert done.returncode == 2 and "could not read" in done.stderr


def test_truncated_gds(tmp_path):
    whole = tmp_path / "whole.gds"
    CELLS["sample_nfet_mirror"]().write(gds=whole)
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[:whole.stat().st_size // 2])
    done = check(cut, "sample_nfet_mirror")
    assert done.returncode == 2 and "could not read" in done.stderr


def test_wrong_top_cell(tmp_path):
    done = check(antenna_wire(tmp_path / "w.gds", PAST_LIMIT), "antenna_wir")
    assert done.returncode == 2 and "not in the GDS" in done.stderr


def test_magic_missing(tmp_path):
    done = check(tmp_path / "none.gds", "none", PATH=str(tmp_path))
    assert done.returncode == 2 and "magic is not on PATH" in done.stderr


def test_kit_missing(tmp_path):
    done = check(antenna_wire(tmp_path / "w.gds", PAST_LIMIT), "antenna_wire",
                 PDK_ROOT=str(tmp_path))
    assert done.returncode == 2 and "set-up not found" in done.stderr


def test_timeout_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(antenna, "TIMEOUT", 0.01)
    with pytest.raises(antenna.AntennaError, match="did not finish"):
        antenna.run(antenna_wire(tmp_path / "w.gds", PAST_LIMIT), "antenna_wire")


# ----------------------------------------------------------------------
# Captured outputs
# ----------------------------------------------------------------------

@pytest.fixture
def clean(cases):
    return (cases / "antenna_clean.txt").read_text()


@pytest.fixture
def one(cases):
    return (cases / "antenna_one.txt").read_text()


def test_capture_past_limit_counts_one(one):
    found = antenna.parse(one, "antenna_wire")
    assert len(found) == 1
    assert found[0].plane == "metal1" and not found[0].contact
    assert 400 < found[0].ratio < 401 and found[0].limit == 400
    assert found[0].gate == pytest.approx((0.425, 0.0, 0.575, 0.42))


def test_capture_clean_counts_zero(clean):
    assert antenna.parse(clean, "sample_nfet_mirror") == []


@pytest.mark.parametrize("drop", [antenna.FINISH, antenna.START, "ANT_END"])
def test_capture_without_end_fails(clean, one, drop):
    for text in (clean, one):
        cut = "\n".join(ln for ln in text.splitlines() if ln.strip() != drop)
        with pytest.raises(antenna.AntennaError):
            antenna.parse(cut, "x")


def test_capture_cut_inside_section_fails(one):
    cut = one[:one.index("Effective antenna ratio")]
    with pytest.raises(antenna.AntennaError):
        antenna.parse(cut, "antenna_wire")


@pytest.mark.parametrize("line", [
    "Antenna violation detected on plane metal1",
    "Effective antenna ratio 512 > limit 400",
    "Segmentation fault",
    "   gates analyzed",
])
def test_capture_unparsed_line_fails(clean, line):
    text = clean.replace(antenna.START, f"{antenna.START}\n{line}")
    with pytest.raises(antenna.AntennaError, match="unparsed line"):
        antenna.parse(text, "sample_nfet_mirror")


def test_capture_feedback_without_lines_fails(one):
    lines = one.splitlines()
    start = lines.index(antenna.START)
    text = "\n".join(lines[:start + 1] + lines[start + 6:])
    with pytest.raises(antenna.AntennaError, match="feedback"):
        antenna.parse(text, "antenna_wire")


def test_capture_read_error_fails(clean):
    text = clean.replace("ANT_TOP found", "Error while reading cell \"x\": Unexpected EOF.\n"
                                          "ANT_TOP found")
    with pytest.raises(antenna.AntennaError, match="could not read"):
        antenna.parse(text, "sample_nfet_mirror")
