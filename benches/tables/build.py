#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "tables"

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss": ("ss", 1.71, 125),
    "ff": ("ff", 1.89, -40),
}

WIDTH = 2.0
VDS = 0.9
VGS_STEP = 0.005
DIFFUSION = 0.29

DEVICES = [
    ("nfet_01v8", "n", 0.15),
    ("nfet_01v8", "n", 0.3),
    ("nfet_01v8", "n", 0.5),
    ("nfet_01v8_lvt", "n", 0.15),
    ("nfet_01v8_lvt", "n", 0.3),
    ("nfet_01v8_lvt", "n", 0.5),
    ("pfet_01v8", "p", 0.15),
    ("pfet_01v8", "p", 0.3),
    ("pfet_01v8", "p", 0.5),
]

GMID_POINTS = (8, 12, 16, 20)

FANOUTS = (1, 2, 4, 8)
LOADS_FF = (0, 5, 10, 20, 50, 100)
STARVE_UA = (5, 10, 20, 40, 80, 160)
STARVE_LOADS_FF = (5, 20)

INVERTER_N = 1.0
INVERTER_P = 2.0
STARVE_N = 2.0
STARVE_P = 4.0
STARVE_L = 0.5


def junctions(width):
    area = DIFFUSION * width
    perimeter = 2 * (width + DIFFUSION)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def mos(name, drain, gate, source, body, model, width, length):
    return (f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} "
            f"w={width} l={length} {junctions(width)}")


def device_tag(model, length):
    return f"{model}_l{int(round(length * 100)):03d}"


def header(corner):
    process, vdd, temp = CORNERS[corner]
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        sys.exit(f"kit models not found: {library}")
    return f".lib {library} {process}\n.temp {temp}\n", vdd


def gmid_deck(corner):
    models, vdd = header(corner)
    lines = [f"* gm/ID sweep at VDS = {VDS} V, {corner}", models,
             f"vsup sup 0 {vdd}", "vgs g 0 0", f"vdn dn 0 {VDS}", f"vdp dp 0 {vdd - VDS}",
             "egp gp 0 sup g 1"]
    vectors = []
    for index, (model, kind, length) in enumerate(DEVICES):
        name = f"m{index}"
        if kind == "n":
            lines.append(mos(name, "dn", "g", "0", "0", model, WIDTH, length))
        else:
            lines.append(mos(name, "dp", "gp", "sup", "sup", model, WIDTH, length))
        inner = f"@m.x{name}.msky130_fd_pr__{model}"
        vectors += [f"{inner}[{field}]" for field in ("id", "gm", "gds", "cgg")]
    lines += [".control", "save " + " ".join(vectors),
              f"dc vgs 0 {vdd} {VGS_STEP}",
              "wrdata gmid.dat " + " ".join(vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_deck(corner):
    models, vdd = header(corner)
    period = 16e-9
    lines = [f"* inverter delay tables, {corner}", models, f"vsup sup 0 {vdd}",
             f"vin in 0 pulse(0 {vdd} 1n 50p 50p {period / 2 - 50e-12:.4g} {period:.4g})"]

    def inverter(name, a, y, n=INVERTER_N, p=INVERTER_P, low="0", high="sup"):
        return [mos(name + "n", y, a, low, "0", "nfet_01v8", n, 0.15),
                mos(name + "p", y, a, high, "sup", "pfet_01v8", p, 0.15)]

    cases = []

    def driven(tag):
        """A unit inverter loaded by fanout 4 shapes the input edge of each case."""
        lines.extend(inverter(f"s{tag}", "in", f"a{tag}"))
        lines.extend(inverter(f"d{tag}", f"a{tag}", f"i{tag}"))
        for k in range(3):
            lines.extend(inverter(f"f{tag}_{k}", f"i{tag}", f"z{tag}_{k}"))
        return f"i{tag}"

    for fanout in FANOUTS:
        tag = f"fo{fanout}"
        a = driven(tag)
        lines.extend(inverter(f"u{tag}", a, f"y{tag}"))
        for k in range(fanout):
            lines.extend(inverter(f"l{tag}_{k}", f"y{tag}", f"q{tag}_{k}"))
        cases.append(("fanout", fanout, a, f"y{tag}"))

    for load in LOADS_FF:
        tag = f"c{load}"
        a = driven(tag)
        lines.extend(inverter(f"u{tag}", a, f"y{tag}"))
        if load:
            lines.append(f"cl{tag} y{tag} 0 {load}f")
        cases.append(("load_ff", load, a, f"y{tag}"))

    for current in STARVE_UA:
        for load in STARVE_LOADS_FF:
            tag = f"i{current}c{load}"
            a = driven(tag)
            lines += [f"ir{tag} sup bn{tag} {current}u",
                      mos(f"rn{tag}", f"bn{tag}", f"bn{tag}", "0", "0", "nfet_01v8", STARVE_N, STARVE_L),
                      f"ip{tag} bp{tag} 0 {current}u",
                      mos(f"rp{tag}", f"bp{tag}", f"bp{tag}", "sup", "sup", "pfet_01v8", STARVE_P, STARVE_L),
                      mos(f"tn{tag}", f"sn{tag}", f"bn{tag}", "0", "0", "nfet_01v8", STARVE_N, STARVE_L),
                      mos(f"tp{tag}", f"sp{tag}", f"bp{tag}", "sup", "sup", "pfet_01v8", STARVE_P, STARVE_L)]
            lines.extend(inverter(f"u{tag}", a, f"y{tag}", low=f"sn{tag}", high=f"sp{tag}"))
            lines.extend(inverter(f"l{tag}", f"y{tag}", f"q{tag}"))
            lines.append(f"cl{tag} y{tag} 0 {load}f")
            cases.append((f"starve_ua_c{load}ff", current, a, f"y{tag}"))

    half = vdd / 2
    lines += [".control", f"tran 2p {2 * period + 1e-9:.4g} 0 5p"]
    for index, (_, _, a, y) in enumerate(cases):
        lines.append(f"meas tran tr{index} trig v({a}) val={half} fall=2 targ v({y}) val={half} rise=2")
        lines.append(f"meas tran tf{index} trig v({a}) val={half} rise=2 targ v({y}) val={half} fall=2")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", cases


def run(deck_name, text, folder):
    deck = folder / deck_name
    deck.write_text(text)
    log = folder / (deck.stem + ".log")
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    bad = re.search(r"^(Error.*|.*could not find a valid modelname.*|.*Timestep too small.*)$",
                    output, re.IGNORECASE | re.MULTILINE)
    if proc.returncode or bad:
        sys.exit(f"ngspice failed on {deck}: {bad.group(0) if bad else proc.returncode} (see {log})")
    return output


def gmid_tables(folder):
    data = np.loadtxt(folder / "gmid.dat")
    vgs = data[:, 0]
    tables = {}
    for index, (model, kind, length) in enumerate(DEVICES):
        column = 1 + 8 * index
        current = np.abs(data[:, column])
        gm = np.abs(data[:, column + 2])
        gds = np.abs(data[:, column + 4])
        cgg = np.abs(data[:, column + 6])
        with np.errstate(divide="ignore", invalid="ignore"):
            table = {
                "vgs": vgs,
                "id_ua": current * 1e6,
                "gm_id": gm / current,
                "id_w_ua_um": current * 1e6 / WIDTH,
                "ft_ghz": gm / (2 * math.pi * cgg) * 1e-9,
                "gds_id": gds / current,
                "gm_gds": gm / gds,
            }
        tables[device_tag(model, length)] = table
        columns = list(table)
        rows = np.column_stack([table[c] for c in columns])
        np.savetxt(folder / f"gmid_{device_tag(model, length)}.csv", rows, delimiter=",",
                   header=",".join(columns), comments="", fmt="%.6g")
    return tables


def at_gmid(table, target):
    """Figures at the highest VGS where gm/ID still reaches TARGET, with at least 10 nA/um."""
    gm_id = table["gm_id"]
    reached = np.flatnonzero(np.isfinite(gm_id) & (gm_id >= target) & (table["id_w_ua_um"] > 0.01))
    if reached.size == 0 or reached[-1] + 1 >= gm_id.size:
        return None
    k = reached[-1]
    share = (gm_id[k] - target) / (gm_id[k] - gm_id[k + 1])
    return {name: values[k] + share * (values[k + 1] - values[k]) for name, values in table.items()}


def delay_tables(folder, log, cases):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(t[rf]\d+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    groups = {}
    for index, (table, x, _, _) in enumerate(cases):
        rise, fall = values.get(f"tr{index}"), values.get(f"tf{index}")
        if rise is None or fall is None:
            sys.exit(f"delay measure {index} ({table} {x}) missing in {folder / 'delay.log'}")
        groups.setdefault(table, []).append((x, rise * 1e12, fall * 1e12, (rise + fall) / 2 * 1e12))
    for table, rows in groups.items():
        np.savetxt(folder / f"delay_{table}.csv", np.array(rows), delimiter=",",
                   header=("starve_current_ua" if table.startswith("starve") else table) + ",rise_ps,fall_ps,mean_ps",
                   comments="", fmt="%.5g")
    return groups


def summary(corner, tables, delays):
    process, vdd, temp = CORNERS[corner]
    lines = [f"gm/ID tables, {corner} ({process}, {vdd} V, {temp} C), VDS = {VDS} V, W = {WIDTH} um, schematic devices",
             f"{'device':24s} {'gm/ID':>5s} {'|VGS| V':>7s} {'ID/W uA/um':>10s} {'ft GHz':>7s} {'gm/gds':>7s}"]
    for tag, table in tables.items():
        for target in GMID_POINTS:
            point = at_gmid(table, target)
            if point is None:
                lines.append(f"{tag:24s} {target:5d}   out of range")
                continue
            lines.append(f"{tag:24s} {target:5d} {point['vgs']:7.3f} {point['id_w_ua_um']:10.2f} "
                         f"{point['ft_ghz']:7.2f} {point['gm_gds']:7.1f}")
    lines.append("")
    lines.append(f"Inverter delay, nfet {INVERTER_N}/0.15 pfet {INVERTER_P}/0.15, input edge from a fanout-4 stage, "
                 "rise/fall/mean ps")
    for table, rows in delays.items():
        if table.startswith("starve"):
            label = (f"starved ({STARVE_N}/{STARVE_L} n, {STARVE_P}/{STARVE_L} p mirrors) "
                     f"+ 1 inverter + {table.split('_c')[1]}, by current uA")
        else:
            label = "by fanout" if table == "fanout" else "by load fF"
        lines.append(f"  {label}: " + "  ".join(f"{x:g}: {r:.0f}/{f:.0f}/{m:.0f}" for x, r, f, m in rows))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    args = parser.parse_args()
    folder = OUT if args.corner == "tt" else OUT / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    run("gmid.sp", gmid_deck(args.corner), folder)
    tables = gmid_tables(folder)

    text, cases = delay_deck(args.corner)
    log = run("delay.sp", text, folder)
    delays = delay_tables(folder, log, cases)

    report = summary(args.corner, tables, delays)
    (folder / "summary.txt").write_text(report + "\n")
    print(report)


if __name__ == "__main__":
    main()
