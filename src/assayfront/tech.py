# ----------------------------------------------------------------------
# tech.py  Kit lookup, layer numbers and layout rules
# ----------------------------------------------------------------------

from __future__ import annotations

import json
import os
from dataclasses import dataclass
from functools import lru_cache
from importlib import resources
from pathlib import Path

DEFAULT_KIT = "sky130A"

# GDS layer and datatype of sky130A
LAYERS: dict[str, tuple[int, int]] = {
    "nwell":      (64, 20),
    "diff":       (65, 20),
    "tap":        (65, 44),
    "poly":       (66, 20),
    "licon":      (66, 44),
    "li":         (67, 20),
    "li.pin":     (67, 16),
    "li.label":   (67, 5),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "met1.pin":   (68, 16),
    "met1.label": (68, 5),
    "via":        (68, 44),
    "met2":       (69, 20),
    "met2.pin":   (69, 16),
    "met2.label": (69, 5),
    "via2":       (69, 44),
    "met3":       (70, 20),
    "met3.pin":   (70, 16),
    "met3.label": (70, 5),
    "via3":       (70, 44),
    "met4":       (71, 20),
    "met4.pin":   (71, 16),
    "met4.label": (71, 5),
    "capm":       (89, 44),
    "poly.res":   (66, 13),
    "urpm":       (79, 20),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "npc":        (95, 20),
    "lvtn":       (125, 44),
    "hvi":        (75, 20),
    "lvid":       (81, 60),
    "boundary":   (235, 4),
}

METALS = ("li", "met1", "met2", "met3", "met4")


# ----------------------------------------------------------------------
# Rules, in nm
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Rules:
    grid:              int = 5
    diff_width:        int = 150
    diff_space:        int = 270
    gate_width_min:    int = 420
    poly_width:        int = 150
    poly_space:        int = 210
    poly_endcap:       int = 130
    poly_diff_space:   int = 75
    sd_extension:      int = 250
    licon:             int = 170
    licon_space:       int = 170
    licon_diff_enc:    int = 40
    licon_diff_enc_1:  int = 60
    licon_tap_enc_1:   int = 120
    licon_gate_space:  int = 55
    licon_poly_enc:    int = 50
    licon_poly_enc_1:  int = 80
    pc_pdiff_space:    int = 235
    npc_enc:           int = 100
    li_width:          int = 170
    li_space:          int = 170
    li_enc_1:          int = 80
    mcon:              int = 170
    mcon_space:        int = 190
    m1_enc_mcon:       int = 30
    m1_enc_mcon_1:     int = 60
    m1_width:          int = 140
    m1_space:          int = 140
    via:               int = 150
    via_space:         int = 170
    m1_enc_via:        int = 55
    m1_enc_via_1:      int = 85
    m2_enc_via:        int = 55
    m2_enc_via_1:      int = 85
    m2_width:          int = 140
    m2_space:          int = 140
    via2:              int = 200
    via2_space:        int = 200
    m2_enc_via2:       int = 40
    m2_enc_via2_1:     int = 85
    m3_enc_via2:       int = 65
    m3_width:          int = 300
    m3_space:          int = 300
    m3_area:           int = 240000
    nwell_width:       int = 840
    nwell_space:       int = 1270
    nwell_enc_diff:    int = 180
    nwell_ndiff_space: int = 340
    implant_enc:       int = 125
    implant_width:     int = 380
    lvtn_enc_gate:     int = 180
    hvi_enc_diff:      int = 180
    lvid_enc_diff:     int = 180


RULES = Rules()


# ----------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------

class KitError(RuntimeError):
    """A process kit that is not installed or not supported."""


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_path(kit: str = DEFAULT_KIT) -> Path:
    if kit != DEFAULT_KIT:
        raise KitError(f"kit '{kit}' is not supported; assayfront draws for "
                       f"{DEFAULT_KIT} only")
    path = pdk_root() / kit
    if not (path / "libs.tech").is_dir():
        raise KitError(f"kit '{kit}' is not installed under {pdk_root()}")
    return path


@lru_cache(maxsize=None)
def model_bins(kit: str = DEFAULT_KIT) -> dict[str, list[tuple[float, ...]]]:
    kit_path(kit)
    text = resources.files("assayfront.data").joinpath(f"bins_{kit}.json").read_text()
    table = json.loads(text)["devices"]
    return {name: [tuple(b) for b in bins] for name, bins in table.items()}


def snap(value_um: float) -> int:
    """Micrometres to nm on the manufacturing grid, refusing off-grid values."""
    nm = round(value_um * 1000)
    if abs(nm - value_um * 1000) > 1e-6 or nm % RULES.grid:
        raise ValueError(f"{value_um} um is not on the {RULES.grid} nm grid")
    return nm
