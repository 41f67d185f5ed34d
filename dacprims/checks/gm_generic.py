import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from dacprims.errors import DacprimsError

# On libs.tech/ngspice the fixed-width res_xhigh_po names call a base model
# whose sheet resistance does not follow the corner, so every instance is run
# as the generic model at its drawn width and length.

ROOT = Path(__file__).resolve().parents[2]
LIBRARY = "sky130A/libs.tech/ngspice/sky130.lib.spice"
PARAMETER_FILE = ROOT / "benches/sky130.param"
OUTPUT = Path("build/gm_generic")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: int
    res: str


CORNERS = [
    Corner("tt", "tt", 1.8, 27, "typ"),
    Corner("slow_hot", "ss", 1.62, 85, "high"),
    Corner("fast_cold", "ff", 1.98, -40, "low"),
    Corner("slow_cold", "ss", 1.62, -40, "high"),
    Corner("fast_hot", "ff", 1.62, 85, "low"),
]

# passives against transistors, and slow and cold at high supply
CROSSINGS = [
    Corner("ss_low_r_85c_1v62", "ss", 1.62, 85, "low"),
    Corner("ss_low_r_85c_1v98", "ss", 1.98, 85, "low"),
    Corner("ff_high_r_m40c_1v98", "ff", 1.98, -40, "high"),
    Corner("ff_high_r_m40c_1v62", "ff", 1.62, -40, "high"),
    Corner("ss_high_r_m40c_1v98", "ss", 1.98, -40, "high"),
]

GM_LIMITS = (30.0, 50.0)
SUPPLY_LIMITS = (None, 250.0)


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    limits: tuple
    cases: tuple
    positive: bool = False


ROWS = [
    Row("gm_uav", "gm_uav", "uA/V", GM_LIMITS, tuple(corner.name for corner in CORNERS)),
    Row("gm_crossings_uav", "gm_uav", "uA/V", GM_LIMITS, tuple(corner.name for corner in CROSSINGS)),
    Row("supply_ua", "idd_ua", "uA", SUPPLY_LIMITS, tuple(corner.name for corner in CORNERS), True),
    Row("supply_crossings_ua", "idd_ua", "uA", SUPPLY_LIMITS, tuple(corner.name for corner in CROSSINGS), True),
]
FIGURES = ("gm_uav", "idd_ua")

# pending rows of this check are keyed PENDING_PREFIX + row name
PENDING_FILE = ROOT / "signoff/pending"
PENDING_PREFIX = "dacprims:gm_generic:"

# R over its tt value for the generic model on libs.tech/ngspice
UNIT_RATIOS = {"slow_cold": 1.275, "fast_hot": 0.785}
UNIT_TOLERANCE = 0.02

GENERIC = "sky130_fd_pr__res_xhigh_po"
WIDTHS = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}

# nets of the gm bench for each port of the cell
BENCH_NETS = {"inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn", "vcm": "vcm", "vdd": "vdd",
              "vss": "0", "vsub": "0"}

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
TIMEOUT = 300

GM_BENCH = """\
* supply and references
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}

* 1 V differential around vcm
vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac 0.5 180

* outputs held at vcm
voutp outp vcm 0
voutn outn vcm 0

* the replica nodes start near their working levels, as in the benches
.nodeset v(xdut.rc)={vcm + 0.13} v(xdut.ra)={vcm} v(xdut.rb)={vcm}

.control
set num_threads=1
op
let idd_ua = -1e6 * i(vdd)
print idd_ua

ac lin 1 10k 10k
let gm_uav = 1e6 * real(i(voutp) - i(voutn)) / 2
print gm_uav
.endc
.end
"""

UNIT_BENCH = """\
vunit unit 0 10m
xunit unit 0 0 {model} w={width} l={length}

.control
set num_threads=1
op
let r_unit = -v(unit)/i(vunit)
print r_unit
.endc
.end
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

ASSIGNMENT = re.compile(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|\{[^}]*\}|\S+)")

ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such command|unable to open|could not find|undefined parameter|unknown subckt|"
                    r"too (few|many) parameters for subcircuit", re.I)


class CheckError(DacprimsError):
    """The check could not run, which is never a pass."""


@dataclass(frozen=True)
class Resistor:
    name: str
    nodes: tuple
    model: str
    width: float
    length: float
    parameters: tuple

    def generic(self):
        """The instance line with the generic model at this width and length."""
        kept = [f"{key}={value}" for key, value in self.parameters if key.lower() not in ("w", "l")]
        return " ".join([self.name, *self.nodes, GENERIC, f"w={self.width:.12g}", f"l={self.length:.12g}", *kept])


@dataclass(frozen=True)
class Verdict:
    passed: bool
    worst: str
    value: float
    margin: float


def number(text):
    """A SPICE number with an optional scale suffix, or None."""
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.strip().strip("'\"").lower())
    if not match:
        return None
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def logical_lines(text):
    """Groups of physical lines, each a card with its continuation lines."""
    groups = []
    for line in text.split("\n"):
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def joined(group):
    return " ".join([group[0], *(line[1:] for line in group[1:])])


def resistor(card):
    """The res_xhigh_po instance on a card, or None if the card is something else."""
    pattern = rf"^(x\S*)\s+(.*?)\s*\b({GENERIC}(?:_(?:{'|'.join(WIDTHS)}))?)(?=\s|$)(.*)$"
    match = re.match(pattern, card, re.I)
    if not match:
        # refused because a res_xhigh_po passed through unmapped would not run as the generic model
        if "res_xhigh_po" in card.lower() and not card.lstrip().startswith("*"):
            raise CheckError(f"{card.split()[0]} names res_xhigh_po in a form that cannot be mapped to {GENERIC}")
        return None
    name, nodes, model, rest = match[1], tuple(match[2].split()), match[3].lower(), match[4]
    if len(nodes) != 3:
        raise CheckError(f"{name} has {len(nodes)} nodes, and res_xhigh_po has 3")
    parameters = tuple(ASSIGNMENT.findall(rest))
    if ASSIGNMENT.sub("", rest).strip():
        raise CheckError(f"{name} has words that are no parameter: {rest.strip()}")
    given = {key.lower(): value for key, value in parameters}

    length = number(given.get("l", ""))
    if length is None or not length > 0:
        raise CheckError(f"{name} has no length that can be read (l={given.get('l')})")
    if model == GENERIC:
        width = number(given.get("w", ""))
        if width is None or not width > 0:
            raise CheckError(f"{name} has no width that can be read (w={given.get('w')})")
    else:
        width = WIDTHS[model.rsplit("_", 1)[1]]
        drawn = number(given["w"]) if "w" in given else width
        if drawn is None or abs(drawn - width) > 0.005:
            raise CheckError(f"{name} is {model} but gives w={given['w']}")
    return Resistor(name, nodes, model, width, length, parameters)


def map_resistors(text):
    """The netlist with every res_xhigh_po instance as the generic model, and those instances."""
    lines, found = [], []
    for group in logical_lines(text):
        card = joined(group)
        unit = resistor(card)
        if unit is None:
            lines += group
        else:
            lines.append(unit.generic())
            found.append(unit)
    return "\n".join(lines), found


def subcircuits(text):
    """{name: (ports, cards)} of every .subckt in a netlist, names in lower case."""
    found, current = {}, None
    for group in logical_lines(text):
        card = joined(group)
        words = card.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise CheckError("a .subckt line has no name")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = found.setdefault(words[1].lower(), (ports, []))
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current[1].append(card)
    return found


def cell_resistors(text, cell):
    """The ports of the cell and the res_xhigh_po instances in it and in the subcircuits it calls."""
    blocks = subcircuits(text)
    if cell.lower() not in blocks:
        raise CheckError(f"the netlist has no .subckt {cell}")

    found, seen, pending = [], set(), [cell.lower()]
    while pending:
        name = pending.pop()
        if name in seen or name not in blocks:
            continue
        seen.add(name)
        for card in blocks[name][1]:
            unit = resistor(card)
            if unit is not None:
                found.append(unit)
            elif card[:1].lower() == "x":
                pending.append(ASSIGNMENT.sub("", card).split()[-1].lower())
    if not found:
        raise CheckError(f"{cell} holds no res_xhigh_po instance, so the check has nothing to judge")
    return blocks[cell.lower()][0], found


def section(path, name):
    """The cards of a model library's section, with whole paths, and the sections it calls written out."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read the model library {path}: {error.strerror}") from None
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise CheckError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(Path(path).parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {Path(path).parent / words[1]}"
        elif line.startswith("."):
            yield line


def corner_models(library, process, res):
    """The model cards of a process section with its resistor and capacitor files moved to the res corner."""
    # the kit pairs res and cap corners with tt transistors only, so they are swapped into the process section
    text = "\n".join(section(library, process))
    if res == "typ":
        return text
    count = sum(text.count(name) for name in ("res_nom", "res_typical__cap_typical"))
    if not count:
        raise CheckError(f"section {process} of {library} names no typical resistor file to move to {res}")
    text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{res}")
    return text.replace("res_typical__cap_typical", f"res_{res}__cap_{res}")


def parameter_lines(path):
    """The .param cards of the bench parameter file, and the value of vcm."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    cards = [joined(group) for group in logical_lines(text)]
    cards = [card for card in cards if card.lower().startswith(".param")]
    values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(card[6:] for card in cards)))
    vcm = number(values["vcm"]) if "vcm" in values else None
    if vcm is None or not math.isfinite(vcm):
        raise CheckError(f"{path} gives no vcm that can be read")
    return "\n".join(cards), vcm


def gm_deck(cell, ports, netlist, models, corner, parameters):
    nets = []
    for port in ports:
        if port not in BENCH_NETS:
            raise CheckError(f"port {port} of {cell} has no net in the gm bench")
        nets.append(BENCH_NETS[port])
    missing = sorted(set(BENCH_NETS) - set(ports))
    if missing:
        raise CheckError(f"{cell} lacks the ports {' '.join(missing)}")
    lines = [f"gm of {cell} at 10 kHz with the generic res_xhigh_po, {corner.name}", models,
             f".temp {corner.temp}", f".param vdd={corner.vdd}", parameters,
             "", netlist.strip(), "", f"xdut {' '.join(nets)} {cell}", ""]
    return "\n".join(lines) + GM_BENCH


def unit_deck(unit, models, corner):
    lines = [f"one res_xhigh_po unit as the generic model, {corner.name}", models, f".temp {corner.temp}", ""]
    sizes = {"width": f"{unit.width:.12g}", "length": f"{unit.length:.12g}"}
    return "\n".join(lines) + UNIT_BENCH.format(model=GENERIC, **sizes)


def read_figure(log, name):
    """The one value printed as 'name = number' in an ngspice log."""
    found = re.findall(rf"^\s*{name}\s*=\s*(.*?)\s*$", log, re.M | re.I)
    if not found:
        raise CheckError(f"no {name} in the log")
    if len(found) > 1:
        raise CheckError(f"{name} is printed {len(found)} times in the log")
    if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
        raise CheckError(f"{name} = {found[0]} is no number")
    return float(found[0])


def read_log(log, figure):
    """The figure of an ngspice log, or {name: value} for a tuple of names, refused if the log shows any error."""
    for line in log.split("\n"):
        if ERRORS.search(line):
            raise CheckError(f"ngspice failed: {line.strip()}")
    if isinstance(figure, str):
        return read_figure(log, figure)
    return {name: read_figure(log, name) for name in figure}


def simulate(folder, deck, figure, timeout=TIMEOUT):
    """Run one deck in its own folder and return the figure it prints."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder.resolve())}
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=environment, timeout=timeout)
    except FileNotFoundError:
        raise CheckError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice took over {timeout:g} s in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    try:
        value = read_log(log, figure)
    except CheckError as error:
        raise CheckError(f"{error} in {folder}") from None
    if result.returncode:
        raise CheckError(f"ngspice exited with {result.returncode} in {folder}")
    return value


def run_all(jobs, timeout=TIMEOUT):
    """Run (key, folder, deck, figure) jobs two at a time, each ngspice on one thread."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [(key, pool.submit(simulate, folder, deck, figure, timeout)) for key, folder, deck, figure in jobs]
        try:
            return {key: future.result() for key, future in futures}
        except BaseException:
            for _, future in futures:
                future.cancel()
            raise


def library_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise CheckError(f"model library {path} not found")
    return path


def unit_jobs(unit, corners, library, output):
    return [(("unit", corner.name), Path(output) / "unit" / corner.name,
             unit_deck(unit, corner_models(library, corner.process, corner.res), corner), "r_unit")
            for corner in corners]


def unit_resistances(unit, corners, output, timeout=TIMEOUT):
    """{corner name: R in Ohm} of one unit as the generic model."""
    results = run_all(unit_jobs(unit, corners, library_path(), output), timeout)
    return {name: value for (_, name), value in results.items()}


def judge(figures, limits=GM_LIMITS, name="gm", positive=False):
    """Pass if every figure lies within the limits, where None is no limit. The worst case has the least margin
    to either limit. A figure that must be positive and is not cannot be judged, since it tells of a bench read
    the wrong way round."""
    if not figures:
        raise CheckError(f"no {name} figure to judge")
    low, high = limits
    margins = {}
    for case, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"{name} at {case} is {value}, not a number")
        if positive and not value > 0:
            raise CheckError(f"{name} at {case} is {value}, not a positive number")
        margins[case] = min(math.inf if low is None else value - low, math.inf if high is None else high - value)
    worst = min(margins, key=margins.get)
    return Verdict(margins[worst] >= 0, worst, figures[worst], margins[worst])


def judge_rows(figures, rows=ROWS):
    """{row name: Verdict} of every row, from {case: {figure: value}}. A case of a row without its figure cannot
    be judged."""
    verdicts = {}
    for row in rows:
        values = {}
        for case in row.cases:
            if case not in figures or row.figure not in figures[case]:
                raise CheckError(f"row {row.name} has no {row.figure} at {case}")
            values[case] = figures[case][row.figure]
        verdicts[row.name] = judge(values, row.limits, row.figure, row.positive)
    return verdicts


def pending_rows(path=PENDING_FILE, rows=ROWS):
    """{row name: reason} of the rows of this check that the pending list holds."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read the pending list {path}: {error.strerror}") from None
    names = {row.name for row in rows}
    listed = {}
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split(None, 1)
        if not words or not words[0].startswith(PENDING_PREFIX):
            continue
        name = words[0][len(PENDING_PREFIX):]
        if name not in names:
            raise CheckError(f"line {number} of {path} lists {words[0]}, which is no row of this check")
        if len(words) < 2 or not words[1].strip():
            raise CheckError(f"line {number} of {path} lists {words[0]} without a reason")
        if name in listed:
            raise CheckError(f"line {number} of {path} lists {words[0]} a second time")
        listed[name] = words[1].strip()
    return listed


def row_states(verdicts, listed):
    """{row name: state}: pass, open (failed and listed), FAIL (failed and not listed) or LISTED BUT MET."""
    states = {}
    for name, verdict in verdicts.items():
        if verdict.passed:
            states[name] = "LISTED BUT MET" if name in listed else "pass"
        else:
            states[name] = "open" if name in listed else "FAIL"
    return states


def judge_unit(resistances, expected=UNIT_RATIOS, tolerance=UNIT_TOLERANCE):
    """Pass if R over its tt value lies within the tolerance of each expected ratio. The worst corner is the
    farthest from its ratio, and the margin is what is left of the tolerance there."""
    for corner in ("tt", *expected):
        value = resistances.get(corner)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
            raise CheckError(f"unit R at {corner} is {value}, not a positive number")
    ratios = {corner: resistances[corner] / resistances["tt"] for corner in expected}
    errors = {corner: abs(ratios[corner] - expected[corner]) for corner in expected}
    worst = max(errors, key=errors.get)
    return Verdict(errors[worst] <= tolerance, worst, ratios[worst], tolerance - errors[worst])


def check(netlist, cell="feedforward_ota", parameters=PARAMETER_FILE, output=OUTPUT, timeout=TIMEOUT):
    """Simulate gm and the supply current at every corner and crossing, and the unit at tt, slow_cold and
    fast_hot. Returns what report() prints."""
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice is not on PATH")
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CheckError(f"cannot read the netlist {netlist}: {error.strerror}") from None
    library = library_path()
    cards, vcm = parameter_lines(parameters)
    ports, units = cell_resistors(text, cell)
    mapped, _ = map_resistors(text)

    # a closing .end in the netlist would hide the bench below it
    mapped = "\n".join(line for line in mapped.split("\n") if line.strip().lower() != ".end")

    output = Path(output) / cell
    jobs = [(("gm", corner.name), output / corner.name,
             gm_deck(cell, ports, mapped, corner_models(library, corner.process, corner.res), corner, cards), FIGURES)
            for corner in [*CORNERS, *CROSSINGS]]
    unit_corners = [corner for corner in CORNERS if corner.name in ("tt", *UNIT_RATIOS)]
    jobs += unit_jobs(units[0], unit_corners, library, output)
    results = run_all(jobs, timeout)

    figures = {name: value for (kind, name), value in results.items() if kind == "gm"}
    resistances = {name: value for (kind, name), value in results.items() if kind == "unit"}
    return {"cell": cell, "library": library, "vcm": vcm, "units": units, "figures": figures,
            "resistances": resistances, "rows": judge_rows(figures), "unit": judge_unit(resistances)}


def limit_text(limits, unit):
    low, high = limits
    if low is None:
        return f"at most {high:g} {unit}"
    if high is None:
        return f"at least {low:g} {unit}"
    return f"{low:g} to {high:g} {unit}"


def report(result, states):
    """The table lines and a verdict line for each row."""
    units, unit = result["units"], result["units"][0]
    widths = sorted({resistor.width for resistor in units})
    lines = [f"gm and supply of {result['cell']} on {result['library']}, res_xhigh_po as {GENERIC},"
             f" vcm {result['vcm']:g} V",
             f"{len(units)} res_xhigh_po instances mapped, w {' '.join(f'{width:g}' for width in widths)} um",
             "",
             f"{'case':20} {'process':7} {'vdd (V)':>7} {'temp (C)':>8} {'res':>4} {'gm (uA/V)':>10} {'':4}"
             f" {'idd (uA)':>9}"]
    for corner in [*CORNERS, *CROSSINGS]:
        figures = result["figures"][corner.name]
        flags = {}
        for row in ROWS:
            if corner.name in row.cases:
                low, high = row.limits
                value = figures[row.figure]
                inside = (low is None or value >= low) and (high is None or value <= high)
                flags[row.figure] = "" if inside else "out"
        if corner is CROSSINGS[0]:
            lines.append("")
        lines.append(f"{corner.name:20} {corner.process:7} {corner.vdd:7.2f} {corner.temp:8d} {corner.res:>4}"
                     f" {figures['gm_uav']:10.2f} {flags['gm_uav']:4} {figures['idd_ua']:9.1f} {flags['idd_ua']}"
                     .rstrip())

    lines += ["", f"unit {unit.name} as {GENERIC} w={unit.width:g} l={unit.length:g}",
              f"{'case':20} {'R (kOhm)':>9} {'R/R_tt':>7} {'expected':>9}  result"]
    typical = result["resistances"]["tt"]
    for corner in CORNERS:
        if corner.name not in result["resistances"]:
            continue
        value = result["resistances"][corner.name]
        row = f"{corner.name:20} {value / 1e3:9.3f} {value / typical:7.3f}"
        if corner.name in UNIT_RATIOS:
            expected = UNIT_RATIOS[corner.name]
            verdict = "pass" if abs(value / typical - expected) <= UNIT_TOLERANCE else "fail"
            row += f" {expected:9.3f}  {verdict}"
        lines.append(row)

    lines.append("")
    for row in ROWS:
        verdict = result["rows"][row.name]
        where = "the five corners" if row.cases == tuple(corner.name for corner in CORNERS) else "the crossings"
        lines.append(f"{row.name} {states[row.name]}: {limit_text(row.limits, row.unit)} at {where}, least margin"
                     f" {verdict.margin:.2f} {row.unit} at {verdict.worst} ({verdict.value:.2f} {row.unit})")
    ratio = result["unit"]
    lines.append(f"unit {'pass' if ratio.passed else 'FAIL'}: R/R_tt within {UNIT_TOLERANCE:g} of"
                 f" {' and '.join(f'{value:g} at {name}' for name, value in UNIT_RATIOS.items())}, worst"
                 f" {ratio.value:.3f} at {ratio.worst}")
    for name, state in states.items():
        if state == "open":
            lines.append(f"open: {PENDING_PREFIX}{name} is listed in signoff/pending")
        elif state == "LISTED BUT MET":
            lines.append(f"{PENDING_PREFIX}{name} is listed in signoff/pending but met: remove its row")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dacprims.checks.gm_generic",
                                     description="gm and supply current of a sky130 cell at the five corners and "
                                                 "the crossings on the kit's libs.tech/ngspice models, with "
                                                 "res_xhigh_po as its generic model")
    parser.add_argument("netlist", help="SPICE netlist that holds the cell's .subckt")
    parser.add_argument("--cell", default="feedforward_ota")
    parser.add_argument("--parameters", default=str(PARAMETER_FILE), help="bench parameter file with vcm")
    parser.add_argument("--pending", default=str(PENDING_FILE), help="pending list whose rows are open")
    parser.add_argument("--out", default=str(OUTPUT), help="folder for the decks and logs")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds allowed for each ngspice run")
    arguments = parser.parse_args(argv)
    try:
        listed = pending_rows(arguments.pending)
        result = check(arguments.netlist, arguments.cell, arguments.parameters, arguments.out, arguments.timeout)
    except CheckError as error:
        print(f"gm_generic: cannot run: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # any other failure must still read as a check that did not run, never as a verdict
        print(f"gm_generic: cannot run: {type(error).__name__}: {error}".split("\n")[0], file=sys.stderr)
        return 2
    states = row_states(result["rows"], listed)
    for line in report(result, states):
        print(line)
    failed = [name for name, state in states.items() if state not in ("pass", "open")]
    return 1 if failed or not result["unit"].passed else 0


if __name__ == "__main__":
    sys.exit(main())
