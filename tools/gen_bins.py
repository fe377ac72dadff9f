#!/usr/bin/env python3
# ----------------------------------------------------------------------
# gen_bins.py  Model bin table from the kit's FET models
# ----------------------------------------------------------------------
"""Write the W and L bins of the typed devices from the kit's models.

Usage: gen_bins.py KIT_ROOT OUT_JSON
"""

import json
import re
import sys
from pathlib import Path

DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt")

MODEL_FILE = "libs.tech/combined/continuous/models_fet.spice"

BIN = re.compile(
    r"\.model\s+{name}\.\d+\s+\w+\s*\n\+\s*level\s*=\s*\S+\s+"
    r"lmin\s*=\s*(\S+)\s+lmax\s*=\s*(\S+)\s+wmin\s*=\s*(\S+)\s*\n"
    r"\+\s*wmax\s*=\s*(\S+)")


# ----------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------

def device_bins(text: str, device: str) -> list[list[float]]:
    body = re.search(r"\.subckt\s+sky130_fd_pr__%s\s.*?\.ends" % device,
                     text, re.S)
    if body is None:
        raise SystemExit(f"gen_bins: no subcircuit for {device}")
    model = re.search(r"^M\S+(?:\s+\S+){4}\s+(\S+)", body.group(0), re.M)
    if model is None:
        raise SystemExit(f"gen_bins: no model line in {device}")
    pattern = re.compile(BIN.pattern.format(name=re.escape(model.group(1))))
    bins = set()
    for lmin, lmax, wmin, wmax in pattern.findall(body.group(0)):
        bins.add(tuple(round(float(v) * 1e6, 4) for v in (lmin, lmax, wmin, wmax)))
    if not bins:
        raise SystemExit(f"gen_bins: no bins found for {device}")
    return [list(b) for b in sorted(bins)]


def main() -> None:
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    root, out = Path(sys.argv[1]), Path(sys.argv[2])
    text = (root / MODEL_FILE).read_text()
    table = {
        "generated_by": "tools/gen_bins.py from " + MODEL_FILE,
        "units": "um, per finger, lmin lmax wmin wmax",
        "devices": {d: device_bins(text, d) for d in DEVICES},
    }
    lines = ["{",
             f' "generated_by": {json.dumps(table["generated_by"])},',
             f' "units": {json.dumps(table["units"])},',
             ' "devices": {']
    names = list(table["devices"])
    for i, name in enumerate(names):
        rows = ",\n".join("   " + json.dumps(b) for b in table["devices"][name])
        tail = "," if i < len(names) - 1 else ""
        lines.append(f'  "{name}": [\n{rows}\n  ]{tail}')
    lines += [" }", "}"]
    out.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
