import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
STANDINS = ROOT / "benches" / "behavioural"
CIRCUITS = ROOT / "circuits"
BUILD = ROOT / "build" / "behavioural"
BLOCKS = ("rx_term", "bias", "ctle", "sampler", "demux", "rotator", "delayline")
PORTS = {
    "rx_term": "pad_p pad_n vcm vdd vss",
    "bias": "vdd vss ib_ctle ib_rot",
    "ctle": "inp inn outp outn long vdd vss bias",
    "sampler": "inp inn clk q qb vdd vss",
    "demux": " ".join([f"s{k}" for k in range(1, 9)] + [f"t{k}" for k in range(1, 9)]
                      + [f"d{k}" for k in range(16)] + ["clk250", "vdd", "vss"]),
    "rotator": " ".join([f"ph{k}" for k in range(8)] + [f"sa{k}" for k in range(4)] + [f"sb{k}" for k in range(4)]
                        + [f"w{k}" for k in range(13)] + ["bias", "clk_rot", "vdd", "vss"]),
    "delayline": " ".join(["clk_rot"] + [f"t{k}" for k in range(1, 9)] + [f"code{k}" for k in range(8)]
                          + ["pd_fine", "pd_coarse", "vdd", "vss"]),
}
CORNER = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
          "SIGNOFF_SEED": "1"}
MODELS = "/opt/pdk/sky130A/libs.tech/combined"
TT_HEADER = f"""* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {MODELS}/continuous/parameters_fet_tt.spice
.include {MODELS}/continuous/parameters_res_nom.spice
.include {MODELS}/continuous/parameters_cap_nom.spice
.include {MODELS}/continuous/models_global.spice
.include {MODELS}/continuous/models_fet.spice
.include {MODELS}/continuous/models_bjt.spice
.include {MODELS}/continuous/models_diodes.spice
.include {MODELS}/continuous/models_resistors.spice
.include {MODELS}/continuous/models_capacitors.spice
.include {MODELS}/corners/tt.spice
.include {MODELS}/corners/tt/specialized_cells.spice
.include {MODELS}/rescap/res_typical__cap_typical.spice
.include {MODELS}/rescap/res_typical__cap_typical__lin.spice
.option seed=1
.temp 27
.param vdd=1.8
"""
LOCK_CODE = 128
LANE_MINUTES = 10


class BlockError(RuntimeError):
    pass


def subckt_ports(text, name):
    """Ports of .subckt NAME in TEXT, continuation lines joined; BlockError if absent or never closed."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            ports = [port for port in ports if "=" not in port]
            if not re.search(rf"^\.ends\s+{name}\s*$", text, re.MULTILINE | re.IGNORECASE):
                raise BlockError(f".subckt {name} has no .ends {name}")
            return ports
    raise BlockError(f"no .subckt {name}")


def check_block(path, name):
    if not path.is_file():
        raise BlockError(f"{path} does not exist")
    ports = subckt_ports(path.read_text(), name)
    if ports != PORTS[name].split():
        raise BlockError(f"{path}: ports {' '.join(ports)} differ from {PORTS[name]}")
    return path


def block_files(transistor):
    return {name: check_block((CIRCUITS if name in transistor else STANDINS) / f"{name}.spice", name)
            for name in BLOCKS}


def find_header():
    """A tt header at 27 C and 1.8 V from an earlier signoff run, or None."""
    for path in sorted((ROOT / "build" / "signoff").glob("*/spec/*/tt/header.spice")):
        text = path.read_text()
        if re.search(r"^\.temp\s+27(\.0*)?\s*$", text, re.MULTILINE) and re.search(r"vdd=1\.8\s*$", text, re.MULTILINE):
            return path
    return None


def lane_top(folder):
    """circuits/lane.spice, with any sampler qb net that shorts a lane port renamed in a private copy."""
    text = (CIRCUITS / "lane.spice").read_text()
    ports = set(subckt_ports(text, "lane"))
    renamed = []

    def rename(match):
        words = match.group(0).split()
        if words[-1] == "sampler" and len(words) == 9 and words[5] in ports:
            renamed.append(words[5])
            words[5] = f"qb_{words[0][1:]}"
        return " ".join(words)

    fixed = re.sub(r"^x\S+ [^\n]* sampler\s*$", rename, text, flags=re.MULTILINE)
    if not renamed:
        return CIRCUITS / "lane.spice", renamed
    path = folder / "lane.spice"
    path.write_text(fixed)
    return path, renamed


def prepare(folder, files):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f"* {name} from {path.relative_to(ROOT)}\n{path.read_text()}\n"
                               for name, path in files.items()))
    found = find_header()
    header = folder / "header.spice"
    header.write_text(found.read_text() if found else TT_HEADER)
    return netlist, header, found


def finish(spice, job, minutes):
    proc = job[0]
    try:
        return spice.finish(job, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        proc.kill()
        proc.wait()
        job[1].close()
        raise spice.SimulationError(f"{job[2].name} ran past {minutes} minutes and was stopped")


def rotator_phases(ctx, transistor, table):
    """Rising-edge delay of clk_rot after ph0 per code, in seconds."""
    if table:
        return np.loadtxt(table) * 1e-12
    if "rotator" not in transistor:
        return np.arange(104) * 2e-9 / 104
    from benches import rotator
    phases = np.asarray(rotator.phase_table(ctx))
    np.savetxt(ctx.dir / "phase_table.txt", phases, fmt="%.3f")
    return phases * 1e-12


def delayline_code(ctx, transistor, code):
    if code is not None:
        return code
    if "delayline" not in transistor:
        return LOCK_CODE
    from benches import delayline
    if not hasattr(delayline, "calibrate"):
        raise BlockError("benches.delayline has no calibrate(): give --dl-code")
    return delayline.calibrate(ctx)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lane PRBS run on a mix of transistor blocks and behavioural stand-ins")
    parser.add_argument("--transistor", default="", help="blocks taken from circuits/, comma separated")
    parser.add_argument("--dl-code", type=int, help="delay-line code instead of calibrate() or the stand-in's 128")
    parser.add_argument("--phase-table", help="rotator phase per code in ps, one a line, instead of phase_table()")
    parser.add_argument("--rot-code", type=int, help="rotator code for both channels instead of the chosen one")
    parser.add_argument("--minutes", type=float, default=LANE_MINUTES, help="limit on each lane transient")
    args = parser.parse_args(argv)

    transistor = [name for name in args.transistor.split(",") if name]
    unknown = sorted(set(transistor) - set(BLOCKS))
    if unknown:
        parser.error(f"unknown blocks {', '.join(unknown)}")
    transistor = [name for name in BLOCKS if name in transistor]
    mix = "-".join(transistor) or "standin"
    folder = BUILD / mix

    try:
        files = block_files(transistor)
    except BlockError as error:
        print(f"behavioural: {error}", file=sys.stderr)
        return 1
    netlist, header, found = prepare(folder, files)
    top, renamed = lane_top(folder)
    os.environ.update(CORNER, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    print(f"mix = {mix}")
    print(f"header = {found.relative_to(ROOT) if found else 'tt written here'}")

    from model import lane, prbs, spice

    if renamed:
        print(f"lane_top = {top.relative_to(ROOT)}, sampler qb nets {' '.join(renamed)} renamed off the lane ports")
        lane.INCLUDES = (str(top),) + tuple(path for path in lane.INCLUDES if path != "circuits/lane.spice")

    try:
        ctx = spice.Context()
        dl_code = delayline_code(ctx, transistor, args.dl_code)
        phases = rotator_phases(ctx, transistor, args.phase_table)
        base = lane.clock_times(ctx, dl_code, 0)
        print(f"dl_code = {dl_code}")
        print(f"data_tap_ps = {base * 1e12:.1f}")

        plan = {}
        for channel in lane.CHANNELS:
            time, pulse, low = lane.pulse_response(ctx, channel)
            centre, eye = lane.eye_centre(time, pulse, low, prbs.prbs7(147))
            target = np.mod(lane.TX_START + centre - lane.APERTURE, lane.UI)
            code, miss = lane.choose_code(phases, base, 0, target)
            plan[channel] = code if args.rot_code is None else args.rot_code
            print(f"centre_{channel}_ps = {centre * 1e12:.1f}")
            print(f"pulse_eye_{channel}_ui = {eye.width:.3f}")
            print(f"rot_code_{channel} = {plan[channel]}")
            print(f"rot_miss_{channel}_ps = {miss * 1e12:.1f}")

        bits = prbs.prbs7(lane.LANE_BITS)
        jobs = {channel: spice.start(ctx, f"lane_{channel}", lane.lane_deck(ctx, channel, bits, plan[channel], dl_code))
                for channel in lane.CHANNELS}
        try:
            logs = {channel: finish(spice, job, args.minutes) for channel, job in jobs.items()}
        finally:
            for proc, out, log in jobs.values():
                if proc.poll() is None:
                    proc.kill()
                    proc.wait()
                    out.close()

        total_errors = total_bits = 0
        for channel in lane.CHANNELS:
            errors, compared, balance = lane.compare(ctx, channel, bits)
            total_errors += errors
            total_bits += compared
            supply = spice.measures(logs[channel]).get("supply")
            print(f"errors_{channel} = {errors}")
            print(f"bits_{channel} = {compared}")
            print(f"vote_balance_{channel} = {balance:.3f}")
            if supply is not None:
                print(f"power_{channel}_mw = {-supply * ctx.vdd * 1e3:.3f}")
        print(f"prbs_errors = {total_errors}")
        print(f"prbs_bits = {total_bits}")
    except (spice.SimulationError, BlockError, ValueError) as error:
        print(f"behavioural: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
