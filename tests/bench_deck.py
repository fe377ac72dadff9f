# ----------------------------------------------------------------------
# bench_deck.py  One project bench on the committed views, in ngspice
# ----------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from assayfront.sizing import SPICEINIT

ROOT    = Path(__file__).resolve().parents[1]
LIBRARY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
           / "sky130A/libs.tech/combined/sky130.lib.spice")
TIMEOUT = 600               # s, one ngspice run


def run_bench(folder: Path, title: str, body: str) -> subprocess.CompletedProcess:
    """body, a bench without its title line, at tt and 27 C on
    schematics/bias_rc.spice and the committed views of the OTAs and the
    potentiostat, with signoff's options and .spiceinit."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    body = body.replace(".include benches/", f".include {ROOT / 'benches'}/")
    deck = "\n".join([
        f"* {title}",
        f".lib {LIBRARY} tt",
        ".option seed=1 rshunt=1e15",
        f".include {ROOT / 'schematics/bias_rc.spice'}",
        f".include {ROOT / 'views/ota_re.spice'}",
        f".include {ROOT / 'views/ota_we.spice'}",
        f".include {ROOT / 'views/potentiostat.spice'}",
        body,
        ".end", ""])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "run.sp").write_text(deck)
    return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, text=True,
                          capture_output=True, timeout=TIMEOUT)
