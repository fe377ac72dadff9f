#!/usr/bin/env python3
# ----------------------------------------------------------------------
# run_study.py  E_Iref PMOS mirror sizing study runner
# ----------------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

STUDY     = Path(__file__).resolve().parent
DECKS     = STUDY / "decks"
LOGS      = STUDY / "logs"
RESULTS   = STUDY / "results.csv"

LIBRARY   = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "sky130A/libs.tech/combined/sky130.lib.spice")
DEVICE    = "sky130_fd_pr__pfet_01v8_lvt"

VDD       = 1.2        # V
IREF      = 750e-9     # A
GM_STEP   = 0.005      # relative step of the gm probe
MC_RUNS   = 200
MC_SEED   = 1000
A_VT      = 10.89e-3   # V um, sw_mm_vth0 of pfet_01v8_lvt
FINGER_W  = 20.0       # um, widest finger

NOISE_F0  = 1.0        # Hz
NOISE_F1  = 1e3        # Hz
NOISE_PTS = 50         # points per decade

SIGMA_MAX = 1.5e-9     # A
NOISE_MAX = 30e-12     # A rms
VDSAT_MAX = 0.22       # V at ss, -40 C

CORNERS = [
    ("ss", -40),
    ("tt",  27),
    ("ff",  85),
]

MAX_JOBS = 3

# ----------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------


@dataclass(frozen=True)
class Candidate:
    name:   str
    width:  float      # um, total width of one instance
    length: float      # um, length of one instance
    series: int        # same-gate instances in series

    @property
    def fingers(self):
        return max(1, math.ceil(self.width / FINGER_W - 1e-9))

    @property
    def area(self):
        return self.width * self.length * self.series


def build_candidates():
    candidates = []

    # L by area grid
    for length in (4, 8, 12, 20):
        for area in (480, 960, 1920, 3840, 7680):
            width = area / length
            candidates.append(Candidate(f"l{length}_a{area}", width, length, 1))

    # stacks of L = 20 um
    stacks = [
        (2, 20), (2, 40),
        (3, 30), (3, 40),
        (4, 32), (4, 36), (4, 40), (4, 48),
        (5, 40), (5, 48),
        (6, 48), (6, 60),
    ]
    for series, width in stacks:
        candidates.append(Candidate(f"s{series}_w{width}", width, 20, series))

    return candidates


# ----------------------------------------------------------------------
# Deck writers
# ----------------------------------------------------------------------


def banner(title, file_name, description):
    rule = "* " + "=" * 70
    return [title, rule, f"* {file_name}  {description}", rule]


def ruled(title):
    rule = "* " + "-" * 70
    return ["", rule, f"* {title}", rule]


def corner_label(corner, temp):
    return f"{corner}{temp:+d}".replace("+", "p").replace("-", "m")


# instance 0 of a chain sits at the drain
def composite(tag, drain, gate, candidate):
    nodes = [drain] + [f"{tag}s{j}" for j in range(1, candidate.series)] + ["vdd"]
    lines = []
    for j in range(candidate.series):
        lines.append(
            f"x{tag}{j} {nodes[j]} {gate} {nodes[j + 1]} vdd {DEVICE} "
            f"w={candidate.width:.4g} l={candidate.length:g} nf={candidate.fingers}"
        )
    return lines


def probe(tag, quantity):
    return f"@m.x{tag}0.m{DEVICE}[{quantity}]"


def drain_device_source(tag, candidate):
    return "vdd" if candidate.series == 1 else f"{tag}s1"


def write_spiceinit():
    # the kit asks for HSPICE mode so that nf bins on W/nf
    (DECKS / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")


def mirror(diode, output, gate, drain, candidate):
    """Diode and output composites sharing one gate."""
    return (composite(diode, gate, gate, candidate)
            + composite(output, drain, gate, candidate))


def corner_deck(candidates, corner, temp):
    label = corner_label(corner, temp)
    file_name = f"corner_{label}.sp"
    lines = banner(f"E_Iref mirror corner deck {corner} {temp} C", file_name,
                   "operating point, gm probe and output sweep")

    lines += ruled("models and supply")
    lines += [f".lib {LIBRARY} {corner}", f".temp {temp}", f"vdd vdd 0 {VDD}",
              "vsw vsw 0 0.7"]

    prints = []
    for k, candidate in enumerate(candidates):
        c = f"c{k}"
        lines += ruled(f"{candidate.name}")

        # mirror with drain held at VSG
        lines.append(f"ir{c} {c}g 0 {IREF:.6g}")
        lines += mirror(f"{c}a", f"{c}b", f"{c}g", f"{c}d", candidate)
        lines.append(f"e{c} {c}d 0 {c}g 0 1")

        # diode gm probe
        lines.append(f"il{c} {c}gl 0 {IREF * (1 - GM_STEP):.6g}")
        lines += composite(f"{c}l", f"{c}gl", f"{c}gl", candidate)
        lines.append(f"ih{c} {c}gh 0 {IREF * (1 + GM_STEP):.6g}")
        lines += composite(f"{c}h", f"{c}gh", f"{c}gh", candidate)

        # mirror on the swept drain
        lines.append(f"ip{c} {c}gp 0 {IREF:.6g}")
        lines += mirror(f"{c}p", f"{c}q", f"{c}gp", f"{c}dq", candidate)
        lines.append(f"vm{c} {c}dq vsw 0")

        source = drain_device_source(f"{c}b", candidate)
        prints.append(
            f"print v({c}g) v({c}gl) v({c}gh) i(e{c}) v({source}) "
            f"{probe(c + 'b', 'vdsat')} {probe(c + 'b', 'gm')}"
        )

    sweep = " ".join(f"i(vmc{k})" for k in range(len(candidates)))
    lines += ruled("control")
    lines += [".control", "set num_threads=1", "op"] + prints
    lines += [f"dc vsw {VDD} 0 -0.005", f"wrdata ../logs/sweep_{label}.txt {sweep}",
              ".endc", ".end"]
    return file_name, lines


def noise_deck(candidates):
    file_name = "noise_tt27.sp"
    lines = banner("E_Iref mirror noise deck tt 27 C", file_name,
                   "output current noise, drain held at VSG")

    lines += ruled("models and supply")
    lines += [f".lib {LIBRARY} tt", ".temp 27", f"vdd vdd 0 {VDD}"]

    for k, candidate in enumerate(candidates):
        c = f"c{k}"
        lines += ruled(f"{candidate.name}")
        lines.append(f"ir{c} {c}g 0 dc {IREF:.6g} ac 1")
        lines += mirror(f"{c}a", f"{c}b", f"{c}g", f"{c}d", candidate)

        # 1 V/A drain current sense
        lines.append(f"vh{c} {c}d 0 dc 0.6")
        lines.append(f"hh{c} {c}o 0 vh{c} 1")

    control = [".control", "set num_threads=1", "op"]

    # drains held at diode voltage
    for k in range(len(candidates)):
        control += [f"let vgc{k} = v(c{k}g)", f"alter vhc{k} dc = vgc{k}"]
    control.append("op")
    control += [f"print v(c{k}g) v(c{k}d) i(vhc{k})" for k in range(len(candidates))]

    # plot numbers run on across analyses, so the spectrum is found by
    # stepping back from the integrated plot that noise leaves current
    for k in range(len(candidates)):
        control += [
            f"noise v(c{k}o) irc{k} dec {NOISE_PTS} {NOISE_F0:g} {NOISE_F1:g}",
            f"echo noise_total c{k} $&onoise_total",
            "setplot previous",
            f"wrdata ../logs/noise_spectrum_c{k}.txt onoise_spectrum",
        ]

    lines += ruled("control")
    lines += control + [".endc", ".end"]
    return file_name, lines


def mismatch_deck(candidate, seed):
    file_name = f"mc_{candidate.name}.sp"
    lines = banner(f"E_Iref mirror mismatch deck {candidate.name}", file_name,
                   "tt_mm mismatch samples of the held mirror")

    lines += ruled("models and supply")
    lines += [f".lib {LIBRARY} tt_mm", ".temp 27", f"vdd vdd 0 {VDD}"]

    lines += ruled("mirror with drain held at VSG")
    lines.append(f"iref g 0 {IREF:.6g}")
    lines += mirror("a", "b", "g", "d", candidate)
    lines.append("ehold d 0 g 0 1")

    sample = "print i(ehold)"
    if candidate.series == 1:
        sample += f" {probe('a', 'vth')} {probe('b', 'vth')}"

    # reset re-expands the netlist, so every instance draws a new AGAUSS
    lines += ruled("control")
    lines += [".control", "set num_threads=1", f"setseed {seed}", "let run = 0",
              f"while run < {MC_RUNS}", "reset", "op", sample,
              "let run = run + 1", "end", ".endc", ".end"]
    return file_name, lines


# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------


def run_deck(file_name):
    log = LOGS / (Path(file_name).stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", file_name], cwd=DECKS,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {file_name}, see {log}")
    return log


def write_decks(candidates):
    DECKS.mkdir(exist_ok=True)
    LOGS.mkdir(exist_ok=True)
    write_spiceinit()

    decks = []
    for corner, temp in CORNERS:
        decks.append(corner_deck(candidates, corner, temp))
    decks.append(noise_deck(candidates))
    # Every deck uses the same seed. Candidates with the same instance
    # count then share their draws and compare free of sampling noise.
    for candidate in candidates:
        decks.append(mismatch_deck(candidate, MC_SEED))

    for file_name, lines in decks:
        (DECKS / file_name).write_text("\n".join(lines) + "\n")
    return [file_name for file_name, _ in decks]


def simulate(deck_names):
    with ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        for log in pool.map(run_deck, deck_names):
            print(f"done {log.name}")


# ----------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------

ASSIGNMENT = re.compile(r"^(\S+) = (\S+)$")


def read_assignments(log):
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = ASSIGNMENT.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def read_sequence(log, name):
    samples = []
    for line in log.read_text(errors="replace").splitlines():
        match = ASSIGNMENT.match(line.strip())
        if match and match.group(1) == name:
            samples.append(float(match.group(2)))
    return np.array(samples)


# lowest VSD within 1 % of the held current
def vsd_1pct(vsd, current, reference):
    target = 0.99 * reference
    above = np.nonzero(current >= target)[0]
    first = above[0]
    if first == 0:
        return vsd[0]
    v0, v1 = vsd[first - 1], vsd[first]
    i0, i1 = current[first - 1], current[first]
    return v0 + (target - i0) * (v1 - v0) / (i1 - i0)


def parse_corner(candidates, corner, temp):
    label = corner_label(corner, temp)
    values = read_assignments(LOGS / f"corner_{label}.log")
    sweep = np.loadtxt(LOGS / f"sweep_{label}.txt")
    vsd = VDD - sweep[:, 0]
    order = np.argsort(vsd)

    rows = []
    for k, candidate in enumerate(candidates):
        c = f"c{k}"
        vsg = VDD - values[f"v({c}g)"]
        step = values[f"v({c}gl)"] - values[f"v({c}gh)"]
        gm_composite = 2 * GM_STEP * IREF / step
        source = drain_device_source(f"{c}b", candidate)
        upper_drop = 0.0 if source == "vdd" else VDD - values[f"v({source})"]
        vdsat = upper_drop + abs(values[probe(c + "b", "vdsat")])

        current = sweep[:, 2 * k + 1][order]
        reference = np.interp(vsg, vsd[order], current)
        rows.append({
            "vsg":      vsg,
            "gm":       gm_composite,
            "gm_model": values[probe(c + "b", "gm")],
            "vdsat":    vdsat,
            "vsd_1pct": vsd_1pct(vsd[order], current, reference),
            "i_vsd05":  np.interp(0.5, vsd[order], current),
            "i_vsd09":  np.interp(0.9, vsd[order], current),
        })
    return rows


def parse_noise(candidates):
    log = (LOGS / "noise_tt27.log").read_text(errors="replace")
    values = read_assignments(LOGS / "noise_tt27.log")
    totals = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "noise_total":
            totals[fields[1]] = float(fields[2])

    rows = []
    for k in range(len(candidates)):
        total = totals[f"c{k}"]

        # gate leakage shifts the diode a few uV once the drain is held
        if abs(values[f"v(c{k}d)"] - values[f"v(c{k}g)"]) > 1e-4:
            raise RuntimeError(f"noise deck drain of c{k} is not held at VSG")

        # total against spectrum
        spectrum = np.loadtxt(LOGS / f"noise_spectrum_c{k}.txt")
        frequency, density = spectrum[:, 0], spectrum[:, 1]
        integral = math.sqrt(np.trapezoid(density ** 2, frequency))
        if abs(integral / total - 1) > 0.02:
            raise RuntimeError(f"noise total of c{k} disagrees with its spectrum")

        rows.append({"noise": total, "density_1hz": density[0]})
    return rows


# upper 95 % bound of a sample sigma, Wilson-Hilferty
def sigma_upper_95(sigma, samples):
    k = samples - 1
    chi2_low = k * (1 - 2 / (9 * k) - 1.959964 * math.sqrt(2 / (9 * k))) ** 3
    return sigma * math.sqrt(k / chi2_low)


def parse_mismatch(candidate):
    log = LOGS / f"mc_{candidate.name}.log"
    current = read_sequence(log, "i(ehold)")
    if len(current) != MC_RUNS:
        raise RuntimeError(f"{log.name} holds {len(current)} samples")

    error = current - IREF
    sigma = error.std(ddof=1)
    row = {"sigma": sigma, "upper": sigma_upper_95(sigma, MC_RUNS), "mean": error.mean(),
           "sensitivity": float("nan")}

    # current sensitivity to vth
    if candidate.series == 1:
        vth_in = read_sequence(log, probe("a", "vth"))
        vth_out = read_sequence(log, probe("b", "vth"))
        slope = np.polyfit(vth_out - vth_in, error, 1)[0]
        row["sensitivity"] = abs(slope)
    return row


# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

COLUMNS = [
    "name", "series", "w_um", "l_um", "nf", "w_finger_um", "area_um2",
    "gm_us_tt27", "gm_id_tt27", "gm_model_us_tt27",
    "vdsat_ss_m40", "vdsat_tt_27", "vdsat_ff_85",
    "vsd1pct_ss_m40", "vsd1pct_tt_27", "vsd1pct_ff_85",
    "vsg_ss_m40", "vsg_tt_27", "vsg_ff_85",
    "sigma_di_na", "sigma_di_u95_na", "mean_di_na", "sigma_hand_na", "sens_over_gm",
    "noise_pa_rms", "noise_density_1hz_pa",
    "di_ictrl07_na_tt27", "di_ictrl03_na_tt27",
    "pass_sigma", "pass_noise", "pass_vdsat",
]


def collect(candidates):
    corners = {corner_label(c, t): parse_corner(candidates, c, t) for c, t in CORNERS}
    noise = parse_noise(candidates)

    table = []
    for k, candidate in enumerate(candidates):
        ss, tt, ff = corners["ssm40"][k], corners["ttp27"][k], corners["ffp85"][k]
        mc = parse_mismatch(candidate)
        hand = tt["gm"] * math.sqrt(2) * A_VT / math.sqrt(candidate.area)

        table.append({
            "name":                 candidate.name,
            "series":               candidate.series,
            "w_um":                 f"{candidate.width:.4g}",
            "l_um":                 f"{candidate.length:g}",
            "nf":                   candidate.fingers,
            "w_finger_um":          f"{candidate.width / candidate.fingers:.3g}",
            "area_um2":             f"{candidate.area:.0f}",
            "gm_us_tt27":           f"{tt['gm'] * 1e6:.3f}",
            "gm_id_tt27":           f"{tt['gm'] / IREF:.2f}",
            "gm_model_us_tt27":     f"{tt['gm_model'] * 1e6:.3f}"
                                    if candidate.series == 1 else "",
            "vdsat_ss_m40":         f"{ss['vdsat']:.3f}",
            "vdsat_tt_27":          f"{tt['vdsat']:.3f}",
            "vdsat_ff_85":          f"{ff['vdsat']:.3f}",
            "vsd1pct_ss_m40":       f"{ss['vsd_1pct']:.3f}",
            "vsd1pct_tt_27":        f"{tt['vsd_1pct']:.3f}",
            "vsd1pct_ff_85":        f"{ff['vsd_1pct']:.3f}",
            "vsg_ss_m40":           f"{ss['vsg']:.3f}",
            "vsg_tt_27":            f"{tt['vsg']:.3f}",
            "vsg_ff_85":            f"{ff['vsg']:.3f}",
            "sigma_di_na":          f"{mc['sigma'] * 1e9:.3f}",
            "sigma_di_u95_na":      f"{mc['upper'] * 1e9:.3f}",
            "mean_di_na":           f"{mc['mean'] * 1e9:.3f}",
            "sigma_hand_na":        f"{hand * 1e9:.3f}",
            "sens_over_gm":         f"{mc['sensitivity'] / tt['gm']:.3f}"
                                    if candidate.series == 1 else "",
            "noise_pa_rms":         f"{noise[k]['noise'] * 1e12:.2f}",
            "noise_density_1hz_pa": f"{noise[k]['density_1hz'] * 1e12:.3f}",
            "di_ictrl07_na_tt27":   f"{(tt['i_vsd05'] - IREF) * 1e9:.2f}",
            "di_ictrl03_na_tt27":   f"{(tt['i_vsd09'] - IREF) * 1e9:.2f}",
            "pass_sigma":           int(mc["sigma"] <= SIGMA_MAX),
            "pass_noise":           int(noise[k]["noise"] <= NOISE_MAX),
            "pass_vdsat":           int(ss["vdsat"] <= VDSAT_MAX),
        })
    return table


def write_results(table):
    with open(RESULTS, "w", newline="") as handle:
        handle.write("# generated by run_study.py from the ngspice logs in logs/, "
                     "do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(table)


def print_summary(table):
    header = (f"{'name':10} {'area':>6} {'gm/Id':>6} {'vdsat':>6} {'vsg ss':>7} "
              f"{'vsg tt':>7} {'vsg ff':>7} {'sigma':>6} {'hand':>6} {'noise':>6}  pass")
    print(header)
    for row in table:
        flags = f"{row['pass_sigma']}{row['pass_noise']}{row['pass_vdsat']}"
        print(f"{row['name']:10} {row['area_um2']:>6} {row['gm_id_tt27']:>6} "
              f"{row['vdsat_ss_m40']:>6} {row['vsg_ss_m40']:>7} {row['vsg_tt_27']:>7} "
              f"{row['vsg_ff_85']:>7} {row['sigma_di_na']:>6} {row['sigma_hand_na']:>6} "
              f"{row['noise_pa_rms']:>6}  {flags}")


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------


def main():
    parser = argparse.ArgumentParser(description="E_Iref mirror sizing study")
    parser.add_argument("--parse-only", action="store_true",
                        help="rebuild results.csv from existing logs")
    arguments = parser.parse_args()

    candidates = build_candidates()
    deck_names = write_decks(candidates)
    if not arguments.parse_only:
        simulate(deck_names)

    table = collect(candidates)
    write_results(table)
    print_summary(table)


if __name__ == "__main__":
    main()
