import argparse
import dataclasses
import fnmatch
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow" / "estimate"
SDC = FLOW / "lane_logic.sdc"
OUT = ROOT / "build" / "timing-estimate"
# ABC's delay target, below the 4 ns clk250 period because ABC sees no wire and no load enable
ABC_DELAY_PS = 2500
UTILIZATION = 40
DENSITY = 0.6
# The platform's list of cells kept out of synthesis and repair; the cells whose stacks or pass gates
# are slow at ss -40 C 1.60 V: the OR and NOR gates of three or four inputs, the AOI and OAI gates with
# three or four transistors in series, the majority and three-input XOR gates and the multiplexers
# but the inverting one of two inputs; and the cells of drive 0
DONT_USE = ("sky130_fd_sc_hd__lpflow_*", "sky130_fd_sc_hd__probe*", "sky130_fd_sc_hd__or3*", "sky130_fd_sc_hd__or4*",
            "sky130_fd_sc_hd__nor3*", "sky130_fd_sc_hd__nor4*", "sky130_fd_sc_hd__a2111*", "sky130_fd_sc_hd__o2111*",
            "sky130_fd_sc_hd__a311*", "sky130_fd_sc_hd__o311*", "sky130_fd_sc_hd__a211*", "sky130_fd_sc_hd__a221*",
            "sky130_fd_sc_hd__a222*", "sky130_fd_sc_hd__maj3*", "sky130_fd_sc_hd__xor3*", "sky130_fd_sc_hd__xnor3*",
            "sky130_fd_sc_hd__mux2_*", "sky130_fd_sc_hd__mux4*", "sky130_fd_sc_hd__*_0")
TIMEOUT_S = 1800


@dataclasses.dataclass(frozen=True)
class Library:
    name: str
    condition: str
    launch_min_ns: float
    launch_max_ns: float


# d250 launch delays after the falling clk250 edge, launch_min_ns and launch_max_ns of the demux bench
# (clean-clone CI run of commit 4242826, schematic), ss for the slow libraries and ff for the fast one
LIBRARIES = (
    Library("ss_n40C_1v60", "ss -40 C 1.60 V", 0.1377, 0.1509),
    Library("ss_100C_1v60", "ss 100 C 1.60 V", 0.1377, 0.1509),
    Library("ff_n40C_1v95", "ff -40 C 1.95 V", 0.0756, 0.0833),
)
SECTIONS = ("setup", "hold", "worst setup", "worst hold", "clocks", "end")
# The constraints' groups of enabled registers, and for each the registers that make its enable false
# and the values that do: word_enable is the inverse of deser2's phase flop, and the watchdog's tick
# is a flop of its own with a copy for the force logic.
ENABLE_GROUPS = {"vote": (("u_deser2.phase", 1),), "word": (("u_deser2.phase", 1),),
                 "tick": (("u_watchdog.tick", 0), ("u_watchdog.force_tick", 0))}
PATTERNS = re.compile(r"^set (\w+)_registers \{([^}]*)\}", re.M)
HOLD_SCRIPT = """yosys -import
read_slang {sources} --top lane_logic
hierarchy -check -top lane_logic
yosys proc
flatten
yosys rename -wire
setattr -set keep 1 {{t:$dff}} {{t:$adff}} {{t:$aldff}} {{t:$dffe}} {{t:$adffe}}
opt_clean
{ties}
opt_expr -mux_undef
opt_clean
opt_expr -mux_undef
opt_clean
write_json {json}
"""


class EstimateError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class TimingPath:
    group: str
    start: str
    end: str
    slack: float


# REPORT PARSING
SECTION = re.compile(r"^estimate section (.+)$")
START = re.compile(r"^Startpoint: (\S+)(?: \(.*\))?$")
END = re.compile(r"^Endpoint: (\S+)(?: \(.*\))?$")
CONTINUED = re.compile(r"^\s+\((?:(?:rising|falling) edge-triggered flip-flop clocked by \S+"
                       r"|(?:recovery|removal) check against (?:rising|falling)-edge clock \S+"
                       r"|(?:input|output) port clocked by \S+)\)$")
GROUP = re.compile(r"^Path Group: (\S+)$")
TYPE = re.compile(r"^Path Type: (max|min)$")
HEADER = re.compile(r"^\s*Delay\s+Time\s+Description$")
RULE = re.compile(r"^-+$")
TIMING = re.compile(r"^\s*(?:-?\d+\.\d+\s+)?-?\d+\.\d+\s+(?:[v^] \S+ \((?:sky130_fd_sc_hd__\w+|in|out)\)"
                    r"|[v^] (?:input|output) external delay|clock \S+ \((?:rise|fall) edge\)"
                    r"|clock network delay(?: \((?:ideal|propagated)\))?|clock reconvergence pessimism"
                    r"|library (?:setup|hold|recovery|removal) time|data (?:arrival|required) time)$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")
WORST = re.compile(r"^worst slack (max|min) (-?\d+\.\d+)$")
NO_PATHS = "No paths found."


def split_sections(text, where):
    """Lines of each section of a report, in order; a missing, repeated or unknown section raises."""
    sections, name = {}, None
    for line in text.splitlines():
        match = SECTION.match(line)
        if match:
            name = match.group(1)
            if name not in SECTIONS or name in sections:
                raise EstimateError(f"{where}: unknown or repeated section '{name}'")
            sections[name] = []
        elif name is None:
            if line.strip():
                raise EstimateError(f"{where}: text before the first section: {line!r}")
        else:
            sections[name].append(line)
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise EstimateError(f"{where}: missing section {', '.join(missing)}")
    if any(line.strip() for line in sections["end"]):
        raise EstimateError(f"{where}: text after the end")
    return sections


def parse_paths(lines, kind, where):
    """The worst path of each path group from report_checks -format full; KIND is max or min."""
    paths, current = [], None
    for line in lines:
        if not line.strip() or RULE.match(line) or HEADER.match(line):
            continue
        if line.strip() == NO_PATHS:
            if current is not None:
                raise EstimateError(f"{where}: '{NO_PATHS}' inside a path")
            continue
        match = START.match(line)
        if match:
            if current is not None:
                raise EstimateError(f"{where}: path from {current['start']} has no slack")
            current = {"start": match.group(1)}
            continue
        if current is None:
            raise EstimateError(f"{where}: line outside a path: {line!r}")
        if match := END.match(line):
            current["end"] = match.group(1)
        elif match := GROUP.match(line):
            current["group"] = match.group(1)
        elif match := TYPE.match(line):
            if match.group(1) != kind:
                raise EstimateError(f"{where}: a {match.group(1)} path among the {kind} paths")
            current["type"] = kind
        elif match := SLACK.match(line):
            slack = float(match.group(1))
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise EstimateError(f"{where}: slack {slack} marked {match.group(2)}")
            missing = [key for key in ("end", "group", "type") if key not in current]
            if missing:
                raise EstimateError(f"{where}: path from {current['start']} has no {', '.join(missing)}")
            paths.append(TimingPath(current["group"], current["start"], current["end"], slack))
            current = None
        elif CONTINUED.match(line) or TIMING.match(line):
            continue
        else:
            raise EstimateError(f"{where}: line not understood: {line!r}")
    if current is not None:
        raise EstimateError(f"{where}: path from {current['start']} has no slack")
    groups = [path.group for path in paths]
    if len(set(groups)) != len(groups):
        raise EstimateError(f"{where}: a path group appears twice")
    return {path.group: path for path in paths}


def parse_worst(lines, kind, where):
    values = [line.strip() for line in lines if line.strip()]
    if len(values) != 1 or not WORST.match(values[0]) or WORST.match(values[0]).group(1) != kind:
        raise EstimateError(f"{where}: expected one 'worst slack {kind}' line, found {values}")
    return float(WORST.match(values[0]).group(2))


def parse_report(text, where):
    """Worst setup and hold path of each path group, checked against the report's own worst slacks."""
    sections = split_sections(text, where)
    setup = parse_paths(sections["setup"], "max", f"{where}, setup")
    hold = parse_paths(sections["hold"], "min", f"{where}, hold")
    if not setup or not hold:
        raise EstimateError(f"{where}: no setup or no hold path")
    for name, paths, kind in (("setup", setup, "max"), ("hold", hold, "min")):
        worst = parse_worst(sections[f"worst {name}"], kind, f"{where}, worst {name}")
        least = min(path.slack for path in paths.values())
        if abs(worst - least) > 0.0015:
            raise EstimateError(f"{where}: worst {name} slack {worst} is not the least of the groups ({least})")
    problems = [line.strip() for line in sections["clocks"] if line.strip()]
    if problems:
        raise EstimateError(f"{where}: the clock checks report {'; '.join(problems[:3])}")
    return {"setup": setup, "hold": hold}


def read_reports(folder, libraries=LIBRARIES):
    """Parsed report of each library in FOLDER; a missing report raises."""
    results = {}
    for library in libraries:
        path = Path(folder) / f"report_{library.name}.txt"
        if not path.is_file():
            raise EstimateError(f"no report for {library.condition} ({path})")
        results[library.name] = parse_report(path.read_text(), path.name)
    return results


def worst(results, check):
    """(library, path) of the least CHECK slack over every library and path group."""
    pairs = [(name, path) for name, result in results.items() for path in result[check].values()]
    return min(pairs, key=lambda pair: pair[1].slack)


def table(results, libraries=LIBRARIES):
    """Markdown table of setup and hold slack by library and path group."""
    conditions = {library.name: library.condition for library in libraries}
    lines = ["| Library | Path group | Setup slack (ns) | Worst setup path | Hold slack (ns) | Worst hold path |",
             "|---|---|---|---|---|---|"]
    for name, result in results.items():
        for group in sorted(set(result["setup"]) | set(result["hold"])):
            cells = [conditions.get(name, name), group]
            for check in ("setup", "hold"):
                path = result[check].get(group)
                cells += [f"{path.slack:+.3f}", f"{path.start} to {path.end}"] if path else ["", ""]
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


# ENABLED REGISTERS
def register_patterns(text):
    """{group: [pattern]} of the constraints' enabled registers."""
    found = {name: body.split() for name, body in PATTERNS.findall(text)}
    missing = [group for group in ENABLE_GROUPS if not found.get(group)]
    if missing:
        raise EstimateError(f"the constraints name no {', '.join(missing)} registers")
    return {group: found[group] for group in ENABLE_GROUPS}


def holding(sources, ties, work):
    """{register: whether it holds} for every flop of lane_logic with each register of TIES, pairs of a
    register and its value, tied to that value, from Yosys."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    name = "_".join(register for register, _ in ties)
    script = work / f"hold_{name}.tcl"
    netlist = work / f"hold_{name}.json"
    script.write_text(HOLD_SCRIPT.format(sources=" ".join(str(Path(source).resolve()) for source in sources),
                                         ties="\n".join(f"connect -set {register} 1'b{value}"
                                                        for register, value in ties),
                                         json=netlist))
    run(["yosys", "-q", "-c", str(script)], work, f"hold_{name}.log", dict(os.environ, TMPDIR="/tmp"))
    try:
        cells = json.loads(netlist.read_text())["modules"]["lane_logic"]["cells"]
    except (OSError, ValueError, KeyError) as error:
        raise EstimateError(f"no netlist from the hold check: {error}") from None
    flops = {name.split("$")[0]: cell["connections"]["D"] == cell["connections"]["Q"]
             for name, cell in cells.items() if cell["type"] in ("$dff", "$adff", "$aldff", "$dffe", "$adffe")}
    if not flops or any(not name or name.startswith("$") for name in flops):
        raise EstimateError("the hold check found unnamed flops or none")
    return flops


FLOP_NAME = re.compile(r"^((?:[A-Za-z_]\w*\.)*[A-Za-z_]\w*)(?:\[\d+\])?\$_[A-Z0-9_]+$")


def check_flop_names(names, registers, merged=()):
    """Raise unless every flop of the netlist carries the name of a register of the RTL and every register has a
    flop or was MERGED into one, so that the constraints' patterns find the registers that the hold check
    proved."""
    found = set(merged)
    for name in names:
        match = FLOP_NAME.match(name)
        register = match.group(1) if match else None
        if register not in registers:
            raise EstimateError(f"flop {name} is named after no register of the RTL")
        found.add(register)
    missing = sorted(set(registers) - found)
    if missing:
        raise EstimateError(f"registers without a flop in the netlist: {', '.join(missing[:8])}")


def check_enabled_registers(text, sources, work):
    """Raise unless every pattern of the constraints names a register and every register named holds while its
    group's enable is false; return {group: registers named} and every register of the RTL."""
    named, cache = {}, {}
    for group, patterns in register_patterns(text).items():
        ties = ENABLE_GROUPS[group]
        if ties not in cache:
            cache[ties] = holding(sources, ties, work)
        flops = cache[ties]
        named[group] = set()
        for pattern in patterns:
            matched = {name for name in flops if fnmatch.fnmatchcase(name, pattern)}
            if not matched:
                raise EstimateError(f"{group} pattern {pattern} names no register")
            named[group] |= matched
        loading = sorted(name for name in named[group] if not flops[name])
        if loading:
            tied = " and ".join(f"{register} is {value}" for register, value in ties)
            raise EstimateError(f"{group} registers that load while {tied}: {', '.join(loading)}")
    return named, set(next(iter(cache.values())))


# FLOP NAMES
FLOP_TYPES = ("$dff", "$adff", "$aldff", "$dffe", "$adffe")


def instance_path(module):
    """Instance path of a module that the SystemVerilog front end made for one instance, as in the flattened
    design: sync2$lane_logic.u_dl_cal.u_fine is u_dl_cal.u_fine, and the top has none."""
    path = module.split("$", 1)[1] if "$" in module else ""
    return path.split(".", 1)[1] if "." in path else ""


def module_registers(netlist):
    """{module: register names} from the Yosys netlist right after proc, where every flop is named after the
    register that it drives."""
    registers = {}
    for module, body in netlist["modules"].items():
        registers[module] = {name.lstrip("\\").split("$")[0] for name, cell in body["cells"].items()
                             if cell["type"] in FLOP_TYPES}
    return registers


def flop_renames(netlist, registers):
    """Yosys commands that name each one-bit flop of NETLIST after its register and bit, as rename -wire would,
    and {module: {register: register kept}} for registers that synthesis merged into an equal flop, which takes
    the first name; a flop whose bit belongs to no register raises."""
    commands, merged = [], {}
    for module, body in netlist["modules"].items():
        bits = {}
        for name, net in body["netnames"].items():
            for index, bit in enumerate(net["bits"]):
                bits.setdefault(bit, []).append((name.lstrip("\\"), index, len(net["bits"])))
        renames = []
        for cell_name, cell in body["cells"].items():
            if not cell["type"].startswith(("$_DFF", "$_SDFF", "$_ALDFF")):
                continue
            (bit,) = cell["connections"]["Q"]
            owners = {(name, index, width) for name, index, width in bits.get(bit, [])
                      if name in registers.get(module, ())}
            if not owners:
                raise EstimateError(f"flop {cell_name} of {module} drives no register")
            name, index, width = min(owners)
            for other, _, _ in owners:
                if other != name:
                    merged.setdefault(module, {})[other] = name
            bit_name = f"{name}[{index}]" if width > 1 else name
            renames.append(f"rename {cell_name} \\{bit_name}{cell['type']}")
        if renames:
            commands += [f"cd {module}", *renames, "cd .."]
    return "\n".join(commands) + "\n", merged


# FLOW
def tool_paths():
    pdk = os.environ.get("PDK_ROOT")
    flow = os.environ.get("FLOW_HOME")
    if not pdk or not flow:
        raise EstimateError("PDK_ROOT and FLOW_HOME must name the kit and the OpenROAD flow")
    cells = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    platform = Path(flow) / "platforms" / "sky130hd"
    paths = {"liberty": cells / "lib", "tech_lef": cells / "techlef" / "sky130_fd_sc_hd__nom.tlef",
             "cell_lef": cells / "lef" / "sky130_fd_sc_hd.lef", "rc": platform / "setRC.tcl",
             "tracks": platform / "make_tracks.tcl"}
    for name in ("tech_lef", "cell_lef", "rc", "tracks"):
        if not paths[name].is_file():
            raise EstimateError(f"missing {paths[name]}")
    for library in LIBRARIES:
        if not liberty_file(paths, library).is_file():
            raise EstimateError(f"missing {liberty_file(paths, library)}")
    return paths


def liberty_file(paths, library):
    return paths["liberty"] / f"sky130_fd_sc_hd__{library.name}.lib"


def run(command, out, log, environment):
    try:
        done = subprocess.run(command, cwd=out, env=environment, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise EstimateError(f"{command[0]}: {error}") from None
    except subprocess.TimeoutExpired:
        raise EstimateError(f"{command[0]} did not finish in {TIMEOUT_S} s") from None
    (out / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise EstimateError(f"{command[0]} exited with {done.returncode}, see {out / log}")


def estimate(out, sdc=SDC, rtl=ROOT / "rtl"):
    """Synthesis, placement, repair and one report a library into OUT."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    paths = tool_paths()
    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources:
        raise EstimateError(f"no SystemVerilog sources in {rtl}")
    _, registers = check_enabled_registers(Path(sdc).read_text(), sources, out)
    for stale in out.glob("report_*.txt"):
        stale.unlink()
    environment = dict(os.environ, TMPDIR="/tmp", ESTIMATE_OUT=str(out), ESTIMATE_SDC=str(Path(sdc).resolve()),
                       ESTIMATE_DONT_USE=" ".join(DONT_USE), ESTIMATE_ABC_DELAY_PS=str(ABC_DELAY_PS))
    slow = liberty_file(paths, LIBRARIES[0])
    run(["yosys", "-q", "-c", str(FLOW / "elaborate.tcl")], out, "elaborate.log",
        dict(environment, ESTIMATE_RTL=" ".join(map(str, sources))))
    try:
        renames, merged = flop_renames(json.loads((out / "coarse.json").read_text()),
                                       module_registers(json.loads((out / "registers.json").read_text())))
    except (OSError, ValueError, KeyError) as error:
        raise EstimateError(f"elaboration left no readable netlist: {error}") from None
    (out / "flop_names.ys").write_text(renames)
    run(["yosys", "-q", "-c", str(FLOW / "mapping.tcl")], out, "mapping.log",
        dict(environment, ESTIMATE_LIBERTY=str(slow)))

    corners = " ".join(f"{library.name} {liberty_file(paths, library)}" for library in LIBRARIES)
    environment.update(ESTIMATE_LIBERTIES=corners, ESTIMATE_TECH_LEF=str(paths["tech_lef"]),
                       ESTIMATE_CELL_LEF=str(paths["cell_lef"]), ESTIMATE_RC=str(paths["rc"]),
                       ESTIMATE_TRACKS=str(paths["tracks"]), ESTIMATE_UTILIZATION=str(UTILIZATION),
                       ESTIMATE_DENSITY=str(DENSITY))
    run(["openroad", "-exit", "-no_init", str(FLOW / "place.tcl")], out, "place.log", environment)
    try:
        flops = (out / "flops.txt").read_text().split()
    except OSError as error:
        raise EstimateError(f"placement wrote no list of flops: {error}") from None
    check_flop_names(flops, registers, {".".join(filter(None, (instance_path(module), register)))
                                        for module, registers_merged in merged.items() for register in registers_merged})
    for library in LIBRARIES:
        run(["openroad", "-exit", "-no_init", str(FLOW / "report.tcl")], out, f"report_{library.name}.log",
            dict(environment, ESTIMATE_LIBERTY=str(liberty_file(paths, library)),
                 ESTIMATE_LAUNCH_MIN=str(library.launch_min_ns), ESTIMATE_LAUNCH_MAX=str(library.launch_max_ns),
                 ESTIMATE_REPORT=str(out / f"report_{library.name}.txt")))


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pre-layout timing estimate of lane_logic on sky130_fd_sc_hd.")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--sdc", type=Path, default=SDC)
    parser.add_argument("--reports-only", action="store_true", help="parse the reports already in OUT")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.reports_only:
            estimate(arguments.out, arguments.sdc)
        results = read_reports(arguments.out)
    except EstimateError as error:
        print(f"timing estimate failed: {error}", file=sys.stderr)
        return 1
    text = table(results)
    (arguments.out / "table.md").write_text(text + "\n")
    print(text)
    for check in ("setup", "hold"):
        name, path = worst(results, check)
        print(f"worst_{check}_ns = {path.slack:.3f}  ({name}, {path.group}, {path.start} to {path.end})")
    if not arguments.reports_only:
        print(f"cpu_seconds = {cpu_seconds():.1f}")
    negative = [(name, check) for name, result in results.items() for check in ("setup", "hold")
                if min(path.slack for path in result[check].values()) < 0]
    if negative:
        print(f"timing estimate: negative slack in {', '.join(f'{name} {check}' for name, check in negative)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
