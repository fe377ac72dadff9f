#!/usr/bin/env python3
# ----------------------------------------------------------------------
# candidates.py  Writes the OTA2 netlists of the output-stage study
# ----------------------------------------------------------------------
# Candidate a is cand_a.spice, the netlist that assayfront.ota generated
# for views/ota_we.spice before stage c entered ota.OtaWe. Each
# other candidate keeps a's first stage, power switch, hold switches and
# bias, and replaces its output stage and class-AB control:
#
#   b  floating class-AB control: the summing branch of the first stage is
#      split into gp (PMOS output gate) and gn (NMOS output gate), joined
#      by a floating PMOS and NMOS whose gates are set by two translinear
#      bias stacks, so that both output gates are driven by the first
#      stage at once; compensation into the cascode sources of the
#      summing branch, with a small direct capacitor from each gate
#   c  b with output devices and copies of four times the gate area, for
#      matching and flicker noise, and the bias replicas scaled with them
#   d  b with the quiescent current raised by the translinear ratios
#   e  b with a Miller capacitor and nulling resistor from each gate in
#      place of its compensation (an attempt, loop bench only)
#   f  b without the small direct capacitors (an attempt, loop bench only)
#   g  c with four and three units of indirect compensation (an attempt)
#   h  c with direct capacitors of 12 um (an attempt)
#   i  c with five units at the PMOS cascode source (an attempt)
#   j  c with four units at the NMOS cascode source (an attempt)
#   k  c with six units at the NMOS cascode source (an attempt)
#   l  k with twice the quiescent current, by the outer translinear diodes
#      (an attempt)
#   m  c with twice the quiescent current, as l (an attempt)
#   n  k with direct capacitors of 5 um (an attempt)
#   o  l with direct capacitors of 5 um (an attempt)
#   p  o with the bottom mirror of the summing stage and its vcn replica
#      at four times the width (an attempt)
#   q  o with that mirror and replica at 4/20 um, five in series (an
#      attempt)
#   r  o with that mirror and replica at 6.4/20 um, six in series (an
#      attempt)
#   s  o with that mirror and replica at 5/20 um, five in series (an
#      attempt)
#   t  s with eight units at the NMOS cascode source
#
# Candidates p to t lower the source node b2 of the NMOS summing cascode,
# which runs in triode at 85 C in o (doc/ota2_stage.rst 6).
#
#   python3 studies/ota2_stage/candidates.py     writes cand_b.spice to cand_t.spice
#
# The netlists are generated; edit this file, not them.

from __future__ import annotations

import re
import sys
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[2]
STUDY = Path(__file__).resolve().parent
BASE  = STUDY / "cand_a.spice"

P, PL = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"
N, NL = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"

# device sizes (W, L in um) of each candidate; op and on are the output
# devices (and their copies), fp and fn the floating pair, bp1/bp2 and
# bn1/bn2 the translinear bias diodes, kn the replica that sets vcn2;
# comp "indirect" puts cc_p and cc_n capacitor units into the cascode
# sources a2 and b2, and cd_w is the side of a small direct capacitor
# from each gate to the output; bottom, where given, is the size and
# series count of the bottom mirror devices and of the vcn replica
SIZES = {
    "b": {"op": (200, 0.5), "on": (10, 2), "opc": (200, 0.5), "onc": (20, 1),
          "fp": (40, 4), "fn": (4, 4), "bp1": (45, 0.5), "bp2": (80, 4),
          "bn1": (1, 2), "bn2": (40, 4), "kn": (1, 2), "fn_model": NL,
          "comp": "indirect", "cc_p": 3, "cc_n": 2, "cd_w": 8},
}
SIZES["c"] = SIZES["b"] | {"op": (400, 1), "on": (20, 4), "bp1": (90, 1), "bn1": (2, 4), "kn": (2, 4)}
SIZES["d"] = SIZES["b"] | {"bp1": (15, 0.5), "bn1": (0.42, 2.5)}

# attempts on the way to b, run on the loop bench only
SIZES["e"] = SIZES["b"] | {"comp": "miller", "cd_w": 0}
SIZES["f"] = SIZES["b"] | {"cd_w": 0}

# attempts on c's margin on the test cell at the cold corners, run on the
# loop bench and on the supply-rejection deck at tt_27 only
# (doc/ota2_stage.rst 5)
SIZES["g"] = SIZES["c"] | {"cc_p": 4, "cc_n": 3}
SIZES["h"] = SIZES["c"] | {"cd_w": 12}
SIZES["i"] = SIZES["c"] | {"cc_p": 5}
SIZES["j"] = SIZES["c"] | {"cc_n": 4}
SIZES["k"] = SIZES["c"] | {"cc_n": 6}
SIZES["l"] = SIZES["k"] | {"bp1": (45, 1), "bn1": (1, 4)}
SIZES["m"] = SIZES["c"] | {"bp1": (45, 1), "bn1": (1, 4)}
SIZES["n"] = SIZES["k"] | {"cd_w": 5}
SIZES["o"] = SIZES["l"] | {"cd_w": 5}

# attempts on the headroom of the NMOS summing cascode at 85 C, run on the
# offset bench with mismatch, the headroom deck and the loop bench
# (doc/ota2_stage.rst 6)
SIZES["p"] = SIZES["o"] | {"bottom": ((6.4, 20), 11)}
SIZES["q"] = SIZES["o"] | {"bottom": ((4, 20), 5)}
SIZES["r"] = SIZES["o"] | {"bottom": ((6.4, 20), 6)}
SIZES["s"] = SIZES["o"] | {"bottom": ((5, 20), 5)}
SIZES["t"] = SIZES["s"] | {"cc_n": 8}


def fet(name: str, d: str, g: str, s: str, b: str, model: str, size: tuple[float, float]) -> str:
    return f"X{name} {d} {g} {s} {b} {model} w={size[0]:g} l={size[1]:g} nf=1"


def stack(name: str, d: str, g: str, s: str, b: str, model: str, size: tuple[float, float], count: int) -> list[str]:
    """COUNT devices in series from s to d, all with gate g."""
    nodes = [s] + [f"{name}_n{i}" for i in range(count - 1)] + [d]
    return [fet(f"{name}_{i}", nodes[i + 1], g, nodes[i], b, model, size) for i in range(count)]


def subckt(text: str, name: str) -> str:
    found = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends {name}\n", text)
    if not found:
        raise SystemExit(f"candidates.py: no subckt {name} in {BASE}")
    return found.group(0)


def resize_stack(body: str, name: str, d: str, g: str, s: str, b: str, bottom) -> str:
    """The series stack NAME of a's netlist redrawn at the size and count of
    bottom, which is ((W, L), count)."""
    pattern = rf"(?m)^X{name}_0_\d+ .*\n"
    if not re.search(pattern, body):
        raise SystemExit(f"candidates.py: no stack {name} in {BASE}")
    size, count = bottom
    first = re.search(pattern, body).start()
    body = re.sub(pattern, "", body)
    lines = "".join(line + "\n" for line in stack(name, d, g, s, b, NL, size, count))
    return body[:first] + lines + body[first:]


def stage(text: str, s: dict) -> str:
    """a's first stage with its summing branch split into gp and gn."""
    body = subckt(text, "ota_we_stage")
    if "bottom" in s:
        body = resize_stack(body, "mna1", "b1", "o1", "vss", "vss", s["bottom"])
        body = resize_stack(body, "mna2", "b2", "o1", "vss", "vss", s["bottom"])
    lines = body.splitlines()
    if not lines[0].endswith(" o1 o2 pbias vcp vcn vsw"):
        raise SystemExit("candidates.py: ota_we_stage has other pins than expected")
    lines[0] = lines[0].replace(" o1 o2 ", " o1 gp gn vfp vfn ") + " a2 b2"
    out = []
    for line in lines:
        if line.startswith("Xmpc2 o2 "):
            line = line.replace("Xmpc2 o2 ", "Xmpc2 gp ")
        elif line.startswith("Xmnc2 o2 "):
            line = line.replace("Xmnc2 o2 ", "Xmnc2 gn ")
        elif " o2 " in line:
            raise SystemExit(f"candidates.py: o2 used elsewhere: {line}")
        out.append(line)
    return "\n".join(out) + "\n"


def top(name: str, s: dict) -> str:
    lines = [
        ".subckt ota_we vdd vss vp vn out ictrl pd pbias ibn",
        "* power switch and the hold of WE at vref in power-down, as in a",
        fet("msup", "vdda", "pd", "vdd", "vdd", P, (80, 0.5)),
        fet("mip", "pdb", "pd", "vdd", "vdd", P, (0.42, 0.5)),
        fet("min", "pdb", "pd", "vss", "vss", N, (0.42, 0.5)),
        fet("mhn", "out", "pd", "vp", "vss", N, (1, 0.15)),
        fet("mhp", "out", "pdb", "vp", "vdd", P, (1, 0.15)),
        "* output devices with their cascodes, and the 1:1 copy into ictrl",
        fet("mop", "xp", "gp", "vdda", "vdda", P, s["op"]),
        fet("mopc", "out", "vcp2", "xp", "vdda", P, s["opc"]),
        fet("mon", "xn", "gn", "vss", "vss", N, s["on"]),
        fet("monc", "out", "vcn2", "xn", "vss", N, s["onc"]),
        fet("mcp", "yp", "gp", "vdda", "vdda", P, s["op"]),
        fet("mcpc", "ictrl", "vcp2", "yp", "vdda", P, s["opc"]),
        fet("mcn", "yn", "gn", "vss", "vss", N, s["on"]),
        fet("mcnc", "ictrl", "vcn2", "yn", "vss", N, s["onc"]),
        "* cascode gates, as in a, with the NMOS replica scaled to mon",
        fet("mq2", "r", "vcp2", "vdda", "vdda", P, (2, 0.5)),
        fet("mq1", "vcp2", "vcp2", "r", "vdda", P, (10, 0.5)),
        fet("mqs", "vcp2", "ibn", "vss", "vss", NL, (1.6, 8)),
        fet("mk2", "s", "vcn2", "vss", "vss", N, s["kn"]),
        fet("mk1", "vcn2", "vcn2", "s", "vss", N, (2, 0.5)),
        fet("mks", "vcn2", "pbias", "vdda", "vdda", PL, (0.8, 12)),
        "* translinear bias of the floating pair: vdda - vfp is a replica of",
        "* mop's and mfp's source-gate voltages, vfn one of mon's and mfn's;",
        "* mbp2 and mfp sit in wells of their own tied to their sources, as",
        "* their body effect would leave the PMOS loop no headroom at ss -40 C",
        fet("mbp1", "n1", "n1", "vdda", "vdda", P, s["bp1"]),
        fet("mbp2", "vfp", "vfp", "n1", "n1", PL, s["bp2"]),
        *stack("mbps", "vfp", "ibn", "vss", "vss", NL, (0.42, 13), 2),
        fet("mbn1", "m1", "m1", "vss", "vss", N, s["bn1"]),
        fet("mbn2", "vfn", "vfn", "m1", "vss", s.get("fn_model", N), s["bn2"]),
        *stack("mbns", "vfn", "pbias", "vdda", "vdda", PL, (0.42, 12), 8),
        "* floating class-AB pair between the two output gates",
        fet("mfp", "gn", "vfp", "gp", "gp", PL, s["fp"]),
        fet("mfn", "gp", "vfn", "gn", "vss", s.get("fn_model", N), s["fn"]),
    ]
    if s.get("comp", "miller") == "miller":
        lines += ["* one Miller capacitor with its nulling resistor from each gate",
                  "Xrzp gp zp vss sky130_fd_pr__res_high_po_0p35 l=250",
                  "Xrzn gn zn vss sky130_fd_pr__res_high_po_0p35 l=250"]
        top_node, bottom_node = "zp", "zn"
    else:
        lines.append("* compensation into the cascode sources of the summing branch")
        top_node, bottom_node = "a2", "b2"
    lines += [f"Xccp{i} {top_node} out sky130_fd_pr__cap_mim_m3_1 w=29 l=29" for i in range(s["cc_p"])]
    lines += [f"Xccn{i} {bottom_node} out sky130_fd_pr__cap_mim_m3_1 w=29 l=29" for i in range(s["cc_n"])]
    if s.get("cd_w"):
        lines.append("* small direct capacitors from the gates damp the cascode loop")
        lines += [f"Xcdp gp out sky130_fd_pr__cap_mim_m3_1 w={s['cd_w']:g} l={s['cd_w']:g}",
                  f"Xcdn gn out sky130_fd_pr__cap_mim_m3_1 w={s['cd_w']:g} l={s['cd_w']:g}"]
    lines += [
        "Xb vdda vss ibn pbias vcp vcn vsw ota_we_bias",
        "Xs vdda vss vp vn o1 gp gn vfp vfn pbias vcp vcn vsw a2 b2 ota_we_stage",
        ".ends ota_we",
    ]
    return "\n".join(lines) + "\n"


def netlist(name: str) -> str:
    text = BASE.read_text()
    head = [
        "* " + "-" * 70,
        f"* cand_{name}.spice  OTA2 candidate {name} of the output-stage study",
        "* " + "-" * 70,
        "* Generated by studies/ota2_stage/candidates.py from cand_a.spice;",
        "* do not edit.",
        "",
    ]
    bias = subckt(text, "ota_we_bias")
    if "bottom" in SIZES[name]:
        bias = resize_stack(bias, "mcn2", "m", "vcn", "vss", "vss", SIZES[name]["bottom"])
    return "\n".join(head) + stage(text, SIZES[name]) + "\n" + bias + "\n" + top(name, SIZES[name])



def main() -> int:
    for name in SIZES:
        (STUDY / f"cand_{name}.spice").write_text(netlist(name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
