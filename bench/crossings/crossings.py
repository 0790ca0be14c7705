#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py    Benches at the crossings of the specification's ranges
# ----------------------------------------------------------------------------

import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "bench/crossings/crossings.toml"
CRITERIA = ROOT / "bench/crossings/criteria.toml"
LIMITS = ROOT / "signoff/turvel.limits.toml"
PROJECT = ROOT / "signoff/turvel.toml"
RUNS = ROOT / "build/crossings"
DOCUMENT = ROOT / "doc/crossings.rst"
COMMAND = "make crossings"

REFERENCE = "tt"
PARALLEL = 2
BLOCK_SECONDS = 1800
SIGNOFF_SECONDS = 3600

COUNTS = {1: "one", 2: "two", 3: "three", 4: "four"}

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(.*?)\s*$")
ERROR_LINE = re.compile(r"^\s*Error\b")


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    @property
    def words(self):
        return {"name": self.name, "process": self.process, "vdd": f"{self.vdd:g}",
                "temp": f"{self.temp:g}", "res": self.res, "cap": self.cap}


@dataclass
class Run:
    bench: str
    corner: str
    point: str = ""
    where: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)
    fault: str = ""
    lost: str = ""
    log: Path | None = None


class CannotSet(Exception):
    pass


def read_toml(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def corners_of(config):
    corners = []
    for entry in config["corner"]:
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                              entry.get("res", "typ"), entry.get("cap", "typ")))
    names = [corner.name for corner in corners]
    if REFERENCE not in names:
        raise SystemExit(f"{CONFIG} has no corner {REFERENCE}, which the factor criteria need")
    return [corners[names.index(REFERENCE)]] + [corner for corner in corners if corner.name != REFERENCE]


def rows_of():
    """Every [[spec]] row, with where it comes from."""
    rows = {}
    for path, origin in ((LIMITS, "specification"), (PROJECT, "project")):
        for row in read_toml(path).get("spec", []):
            rows[row["name"]] = row | {"origin": origin}
    return rows


def bench_rows(rows, bench):
    return [row for row in rows.values()
            if row["origin"] == "specification" and row["figure"].split(".")[0] == bench]


def points_of(rows):
    """Sweep points of a sign-off bench, from the `at` of its rows. The crossing sets vdd and temp."""
    sweep = {}
    for row in rows:
        for name, values in row.get("at", {}).items():
            if name not in ("vdd", "temp"):
                for value in values if isinstance(values, list) else [values]:
                    sweep.setdefault(name, [])
                    if value not in sweep[name]:
                        sweep[name].append(value)
    names = list(sweep)
    return sweep, [dict(zip(names, values)) for values in itertools.product(*sweep.values())]


def point_label(point):
    return ", ".join(f"{name} {value:g}" if isinstance(value, (int, float)) else f"{name} {value}"
                     for name, value in point.items())


# ----------------------------------------------------------------------------
# Deck corner lines
# ----------------------------------------------------------------------------
# A block bench sets its corner either on five netlist lines or, where it
# builds its circuit in the control section, on six lists of corners.

NETLIST_LINES = [
    (r"\.lib\s+cornerMOShv\.lib\s+mos_\w+", ".lib cornerMOShv.lib mos_{process}"),
    (r"\.lib\s+cornerRES\.lib\s+res_\w+", ".lib cornerRES.lib res_{res}"),
    (r"\.lib\s+cornerCAP\.lib\s+cap_\w+", ".lib cornerCAP.lib cap_{cap}"),
    (r"\.param\s+supply\s*=\s*\S+", ".param supply = {vdd}"),
    (r"\.temp\s+\S+", ".temp {temp}"),
]

CONTROL_LINES = [
    (r"set\s+corners\s*=\s*\(.*\)", "set corners     = ( {name} )"),
    (r"set\s+mos_corners\s*=\s*\(.*\)", "set mos_corners = ( mos_{process} )"),
    (r"set\s+res_corners\s*=\s*\(.*\)", "set res_corners = ( res_{res} )"),
    (r"set\s+cap_corners\s*=\s*\(.*\)", "set cap_corners = ( cap_{cap} )"),
    (r"set\s+supplies\s*=\s*\(.*\)", "set supplies    = ( {vdd} )"),
    (r"set\s+temps\s*=\s*\(.*\)", "set temps       = ( {temp} )"),
]


def set_corner(text, corner):
    for lines in (NETLIST_LINES, CONTROL_LINES):
        counts = [len(re.findall(rf"(?im)^[ \t]*{pattern}[ \t]*$", text)) for pattern, _ in lines]
        if not any(counts):
            continue
        if counts != [1] * len(lines):
            wrong = [pattern for (pattern, _), count in zip(lines, counts) if count != 1]
            raise CannotSet("the deck's corner lines are incomplete or repeated: " + ", ".join(wrong))
        for pattern, line in lines:
            text = re.sub(rf"(?im)^[ \t]*{pattern}[ \t]*$", line.format(**corner.words), text)
        return text
    raise CannotSet("the deck has no corner lines to set")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def environment():
    return os.environ | {"PDK": "ihp-sg13g2", "ROOT": str(ROOT), "OMP_NUM_THREADS": "1"}


def read_figures(text):
    """Figures printed as name = number. A name printed without one, or twice over, is left out."""
    values, unread = {}, []
    for line in text.splitlines():
        if match := FIGURE_LINE.match(line):
            name, word = match.groups()
            try:
                reading = float(word)
            except ValueError:
                reading = math.nan
            if math.isnan(reading) or math.isinf(reading):
                unread.append(name)
            elif name in values and values[name] != reading:
                unread.append(name)
            else:
                values[name] = reading
    return {name: value for name, value in values.items() if name not in unread}


def missing_figures(values, expected):
    lost = [name for name in expected if name not in values]
    return "no number for " + ", ".join(lost) if lost else ""


def run_block(bench, corner):
    folder = RUNS / corner.name / bench["name"]
    run = Run(bench["name"], corner.name, log=folder / "run.log")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = ROOT / bench["deck"]
    try:
        if "PDK_ROOT" not in os.environ:
            raise CannotSet("PDK_ROOT is not set")
        (folder / deck.name).write_text(set_corner(deck.read_text(), corner))
        shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    except (OSError, CannotSet) as error:
        run.fault = f"not started: {error}"
        return [run]

    try:
        with open(run.log, "w") as log:
            process = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment(),
                                     stdout=log, stderr=subprocess.STDOUT, timeout=BLOCK_SECONDS)
    except subprocess.TimeoutExpired:
        run.fault = f"timed out after {BLOCK_SECONDS} s"
        return [run]
    except OSError as error:
        run.fault = f"ngspice did not start: {error}"
        return [run]

    # A failed measure costs its own figures, and the run still counts as failed.
    text = run.log.read_text(errors="replace")
    run.values = read_figures(text)
    errors = [" ".join(line.split()) for line in text.splitlines() if ERROR_LINE.match(line)]
    lost = missing_figures(run.values, [figure["name"] for figure in bench["figures"]])
    if process.returncode:
        run.fault = f"ngspice exited with status {process.returncode}"
    elif not run.values:
        run.fault = "printed no figure" + f" ({errors[0]})" * bool(errors)
    elif lost:
        run.lost = lost + f" ({errors[0]})" * bool(errors)
    elif errors:
        run.fault = f"ngspice printed {errors[0]}"
    return [run]


def run_signoff(bench, corner, sweep, points):
    folder = RUNS / corner.name / bench["name"]
    log = RUNS / corner.name / f"{bench['name']}.log"
    if folder.exists() and not (folder / ".signoff").exists():
        shutil.rmtree(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench["name"], "--corner", corner.name,
               "--out", os.path.relpath(folder, ROOT), "-j", "1"]
    command += [f"--at={name}={','.join(str(value) for value in values)}" for name, values in sweep.items()]
    runs = {point_label(point): Run(bench["name"], corner.name, point_label(point), point, log=log)
            for point in points}
    try:
        with open(log, "w") as stream:
            process = subprocess.run(command, cwd=ROOT, env=environment(), stdout=stream,
                                     stderr=subprocess.STDOUT, timeout=SIGNOFF_SECONDS)
    except subprocess.TimeoutExpired:
        for run in runs.values():
            run.fault = f"timed out after {SIGNOFF_SECONDS} s"
        return list(runs.values())
    except OSError as error:
        for run in runs.values():
            run.fault = f"signoff did not start: {error}"
        return list(runs.values())

    # One summary line per point, as "BENCH CORNER[ NAME=VALUE]: figures or fault".
    expected = [figure["name"] for figure in bench["figures"]]
    heading = re.compile(rf"^{re.escape(bench['name'])} {re.escape(corner.name)}(?: (.+?))?: (.*)$")
    seen, text = set(), log.read_text(errors="replace")
    last = next((line.strip() for line in reversed(text.splitlines()) if line.strip()), "no output")
    for line in text.splitlines():
        if not (match := heading.match(line)):
            continue
        words = dict(word.split("=", 1) for word in (match[1] or "").split() if "=" in word)
        label = point_label({name: float(value) if re.fullmatch(r"[-+]?[\d.]+(e[-+]?\d+)?", value) else value
                             for name, value in words.items()})
        if label not in runs:
            continue
        run, parts = runs[label], match[2].split(", ")
        if all(re.fullmatch(r"[a-z]\w*=\S+", part) for part in parts):
            run.values = read_figures("\n".join(part.replace("=", " = ", 1) for part in parts))
            run.fault = "" if run.values else "printed no figure"
            run.lost = missing_figures(run.values, expected)
        else:
            run.fault = match[2]
        seen.add(label)

    for label, run in runs.items():
        if label not in seen:
            run.fault = f"signoff printed no result for it (status {process.returncode}, {last})"
        elif process.returncode and not (run.fault or run.lost):
            run.fault = f"signoff exited with status {process.returncode}"
    return list(runs.values())


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

@dataclass
class Criterion:
    text: str
    test: object = None
    factor: float = 0.0
    rows: list = field(default_factory=list)


def row_applies(row, corner, point):
    if "corners" in row and corner not in row["corners"]:
        return False
    for name, values in row.get("at", {}).items():
        if name in point and point[name] not in (values if isinstance(values, list) else [values]):
            return False
    return True


def bound_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"≥ {low:g}" if low is not None else f"≤ {high:g}"


def criterion_of(figure, rows, bench):
    if "row" in figure:
        if figure["row"] not in rows:
            raise SystemExit(f"{CRITERIA.name}: {bench} {figure['name']} names no row {figure['row']}")
        chosen = [rows[figure["row"]]]
    else:
        chosen = [row for row in bench_rows(rows, bench) if row["figure"] == f"{bench}.{figure['name']}"]
    if chosen:
        text = "; ".join(f"{bound_text(row.get('min'), row.get('max'))}, {row['origin']} row {row['name']}"
                         + " (stretch)" * bool(row.get("stretch")) for row in chosen)
        return Criterion(text, rows=chosen)
    if "factor" in figure:
        factor = float(figure["factor"])
        return Criterion(f"{1 / factor:.2g} to {factor:g} × tt", factor=factor)
    if "within" in figure:
        limit = float(figure["within"])
        return Criterion(f"±{limit:g}", lambda value: abs(value) <= limit)
    if "min" in figure:
        return Criterion(f"≥ {figure['min']:g}", lambda value: value >= figure["min"])
    if "max" in figure:
        return Criterion(f"≤ {figure['max']:g}", lambda value: value <= figure["max"])
    return Criterion("")


def verdict(criterion, value, reference, corner, point):
    """met, missed, shown, or failed where no figure or no reference was printed."""
    if value is None:
        return "failed"
    if criterion.rows:
        rows = [row for row in criterion.rows if row_applies(row, corner, point)]
        if not rows:
            return "shown"
        inside = all(row.get("min", -math.inf) <= value <= row.get("max", math.inf) for row in rows)
        return "met" if inside else "missed"
    if criterion.factor:
        if reference is None or reference <= 0:
            return "failed"
        ratio = value / reference
        return "met" if 1 / criterion.factor <= ratio <= criterion.factor else "missed"
    if criterion.test:
        return "met" if criterion.test(value) else "missed"
    return "shown"


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def number(value):
    if value == 0:
        return "0"
    if 1e-3 <= abs(value) < 1e5:
        return f"{value:.4g}"
    mantissa, exponent = f"{value:.3e}".split("e")
    return f"{mantissa}e{int(exponent)}"


def cell(value, state):
    if state == "failed":
        return "failed" if value is None else f"{number(value)} (no tt)"
    return number(value) + " (miss)" * (state == "missed")


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0] or '..'}")
        lines += [f"     - {text}" if text else "     - .." for text in row[1:]]
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def paragraph(text, first="", indent=""):
    lines, words, prefix = [], [], first
    for word in text.split():
        if words and len(prefix) + len(" ".join(words + [word])) > 79:
            lines.append(prefix + " ".join(words))
            prefix, words = indent, []
        words.append(word)
    return lines + [prefix + " ".join(words), ""]


def bullets(items):
    lines = []
    for item in items:
        lines += paragraph(item, "- ", "  ")[:-1]
    return lines + [""]


def names(items):
    items = [f"{item}" for item in items]
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired):
        return "ngspice"
    match = re.search(r"ngspice-\S+", text)
    return match[0] if match else "ngspice"


def design_state():
    """The revision that the circuits and layout come from, with any of their files changed since."""
    try:
        revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                  capture_output=True, text=True, timeout=60).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "circuit", "layout"], cwd=ROOT,
                                 capture_output=True, text=True, timeout=60).stdout.splitlines()
    except (OSError, subprocess.TimeoutExpired):
        return "The revision of the circuits could not be read from git."
    if not revision:
        return "The revision of the circuits could not be read from git."
    text = f"The circuits were those of revision {revision}"
    if changed:
        text += " with uncommitted changes to " + names(line[3:] for line in changed)
    return text + "."


def relative(text):
    return text.replace(str(ROOT) + "/", "")


def judge(corners, benches, results, rows):
    """One table row per figure and point, with the verdicts and misses that go with it."""
    found = {(run.bench, run.corner, run.point): run for run in results}
    tables, verdicts, misses = [], [], []
    for bench in benches:
        table = []
        labels = dict.fromkeys(run.point for run in results if run.bench == bench["name"])
        for figure, label in itertools.product(bench["figures"], labels):
            criterion = criterion_of(figure, rows, bench["name"])
            reference = found[bench["name"], REFERENCE, label]
            reference = None if reference.fault else reference.values.get(figure["name"])
            unit = "\\" + figure["unit"] if figure["unit"] in ("%", "%/V") else figure["unit"]
            shown = figure["name"] + f", {label}" * bool(label)
            row = [f"``{figure['name']}``" + f", {label}" * bool(label), unit, criterion.text]
            for corner in corners:
                run = found[bench["name"], corner.name, label]
                value = None if run.fault else run.values.get(figure["name"])
                state = verdict(criterion, value, reference, corner.name, run.where)
                row.append(cell(value, state))
                verdicts.append((corner.name, state))
                if state == "missed":
                    misses.append([bench["name"], shown, corner.name, number(value), criterion.text])
            table.append(row)
        tables.append((bench, table))
    return tables, verdicts, misses


def write_document(corners, benches, results, rows, signoff_corners):
    crossings = [corner for corner in corners if corner.name != REFERENCE]
    drivers = names(bench["name"] for bench in benches if bench.get("signoff"))
    lines = [
        ".. " + "-" * 76,
        ".. crossings.rst    Benches at the crossings of the ranges",
        ".. " + "-" * 76,
        ".. Generated by bench/crossings/crossings.py, which make crossings runs.",
        "",
        "=" * 38,
        "Turvel benches at the range crossings",
        "=" * 38,
        "",
    ]
    lines += paragraph(
        f"Turvel is signed off at the corners {names(name for name, *_ in signoff_corners)}. The "
        "specification's supply, temperature and process ranges also cross in ways that these corners do "
        f"not reach. Each block bench and the whole driver's {drivers} decks were run once at the "
        "crossings listed below, outside CI, with the command that follows. The block benches simulate "
        f"the schematic netlists. The {drivers} decks simulate the drawn op-amp core, extracted with its "
        "capacitance, and the schematic of every other block, as sign-off does. The "
        f"{REFERENCE} column repeats the typical corner as the reference. "
        + design_state())
    lines += ["::", "", f"    {COMMAND}", ""]

    # ---- crossings ----------------------------------------------------------
    lines += heading("1 Crossings", "=")
    lines += paragraph(f"The crossings are given in the table below, with {REFERENCE} first.")
    lines += list_table(
        ["Name", "MOS", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors"],
        [[corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", corner.res, corner.cap]
         for corner in corners])
    typical = [corner.name for corner in crossings if corner.res == corner.cap == "typ"]
    if typical:
        lines += paragraph(
            f"Typical passives are kept at {names(typical)}, so that these crossings show the transistors, "
            "supply and temperature alone.")
    pairings = [tuple(pairing) for _, *pairing in signoff_corners]
    unpaired = [corner.name for corner in crossings if corner.name not in typical
                and (corner.process, corner.res, corner.cap) not in pairings]
    if unpaired:
        lines += paragraph(
            f"{names(unpaired)} pair a MOS corner with a passive corner that no sign-off corner pairs it "
            "with. The kit's bipolar corner follows the passives, but the driver contains no bipolar device.")

    # ---- method -------------------------------------------------------------
    lines += heading("2 Method", "=")
    lines += heading("2.1 Runs", "-")
    lines += paragraph(
        "Each block bench is copied into a run folder of its own, ``build/crossings/CROSSING/BENCH``, "
        "with its MOS, resistor and capacitor sections, supply and temperature set to the crossing's, and "
        f"is run there in batch mode with {ngspice_version()}. The {drivers} decks run through "
        f"``signoff sim`` with the configuration ``{CONFIG}``, which has the same cells and simulator "
        "options as the sign-off configuration and the crossings as its corners. A deck that the "
        "specification's rows judge at several points (the loop at each gain) runs at each of them. Every "
        f"simulation uses one thread, and at most {COUNTS.get(PARALLEL, PARALLEL)} run at a time.")
    lines += paragraph(
        "A run fails when the simulator exits with an error, prints no figure, prints an error beside its "
        "figures or runs past its time-out. Each figure of such a run reads failed. A run that leaves out a "
        "figure that it owes, for example because a measure found no crossing, fails as well, but its other "
        "figures are kept. Either way the script exits with a non-zero status.")

    lines += heading("2.2 Criteria", "-")
    named = [f"The {bench['name']} figure ``{figure['name']}`` is judged against the "
             f"{rows[figure['row']]['origin']}'s row {figure['row']}. "
             for bench in benches for figure in bench["figures"] if "row" in figure]
    lines += paragraph(
        f"The {drivers} figures are judged against the rows of the specification's limits that name them. "
        + "".join(named)
        + "The other block figures are judged against the working criteria given in the criterion column "
        "of each table:")
    lines += bullets([
        f"Currents, transconductances, the op-amp's unity-gain frequency and the reservoir's times must stay "
        f"within a factor of their {REFERENCE} value. The bias tracks process and temperature by design, so "
        "a larger shift points to a bias or sizing fault rather than to the expected spread.",
        "Every stage-1 and stage-2 device of the op-amp must be saturated, with its Vds above the model's "
        "Vdsat by a margin, at the operating point of the unity-gain follower with the output at vref.",
        "The sinks must carry more than the tail, so that the folding cascodes keep conducting when the "
        "whole tail current is steered to one side.",
        "The start-up kick must be off once the core runs, and the core current must move little with "
        "supply.",
        "The open-loop gain, the switch on-resistances, the tap ratio, the feedback factor at 20 MHz and the "
        "sampler's tracking and pedestals must stay within fixed bounds taken from the block designs.",
        "A figure without a criterion is shown for reference and is not judged.",
    ])
    lines += paragraph(
        f"A figure that misses its criterion is marked (miss). A factor criterion whose {REFERENCE} run gave "
        f"no figure is marked (no {REFERENCE}) and counted as failed.")

    # ---- results ------------------------------------------------------------
    tables, verdicts, misses = judge(corners, benches, results, rows)
    failures = [[run.corner, run.bench + f", {run.point}" * bool(run.point), relative(run.fault or run.lost)]
                for run in results if run.fault or run.lost]

    lines += heading("3 Results", "=")
    lines += heading("3.1 Summary", "-")
    lines += paragraph("The table below counts the runs and the judged figures at each crossing.")
    counts = []
    for corner in corners:
        states = [state for name, state in verdicts if name == corner.name]
        ran = [run for run in results if run.corner == corner.name]
        failed = sum(bool(run.fault or run.lost) for run in ran)
        judged = sum(state in ("met", "missed") for state in states)
        counts.append([corner.name, len(ran), failed, judged, states.count("met"), states.count("missed"),
                       states.count("failed")])
    lines += list_table(["Crossing", "Runs", "Failed runs", "Judged", "Met", "Missed", "Failed figures"],
                        [[str(count) for count in row] for row in counts])

    decks = {entry["name"]: entry["deck"] for entry in read_toml(ROOT / CONFIG)["bench"]}
    for section, (bench, table) in enumerate(tables, 2):
        lines += heading(f"3.{section} {bench['title']}", "-")
        source = bench.get("deck") or decks[bench["name"]]
        lines += paragraph(f"The figures printed by ``{source}`` at each crossing are given below.")
        lines += list_table(["Figure", "Unit", "Criterion", *(corner.name for corner in corners)], table)

    # ---- misses and failures ------------------------------------------------
    lines += heading("4 Misses and failures", "=")
    if misses:
        lines += paragraph("The judged figures that missed their criterion are listed below.")
        lines += list_table(["Bench", "Figure", "Crossing", "Value", "Criterion"],
                            [[bench, f"``{figure}``", *rest] for bench, figure, *rest in misses])
    else:
        lines += paragraph("Every judged figure met its criterion.")
    if failures:
        lines += paragraph("The runs that failed are listed below.")
        lines += list_table(["Crossing", "Run", "Reason"], failures)
    else:
        lines += paragraph("No run failed.")

    DOCUMENT.write_text("\n".join(lines).rstrip() + "\n")
    return misses, failures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    config = read_toml(ROOT / CONFIG)
    corners = corners_of(config)
    benches = read_toml(CRITERIA)["bench"]
    rows = rows_of()
    signoff_corners = [(entry["name"], entry["process"], entry.get("res", "typ"), entry.get("cap", "typ"))
                       for entry in read_toml(LIMITS).get("corner", [])]

    # Every figure that a row of the limits judges is owed, listed or not.
    for bench in benches:
        for row in bench_rows(rows, bench["name"]) if bench.get("signoff") else []:
            name = row["figure"].split(".", 1)[1]
            if name not in [figure["name"] for figure in bench["figures"]]:
                bench["figures"].append({"name": name, "unit": row.get("unit", "")})

    jobs = []
    for corner in corners:
        for bench in benches:
            if bench.get("signoff"):
                jobs.append((run_signoff, bench, corner, *points_of(bench_rows(rows, bench["name"]))))
            else:
                jobs.append((run_block, bench, corner))

    results = []
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        for runs in pool.map(lambda job: job[0](*job[1:]), jobs):
            for run in runs:
                state = "ran"
                if run.fault or run.lost:
                    state = f"failed: {relative(run.fault or run.lost)}, see {os.path.relpath(run.log, ROOT)}"
                print(f"{run.corner:<12} {run.bench + (', ' + run.point if run.point else ''):<16} {state}")
            results += runs

    misses, failures = write_document(corners, benches, results, rows, signoff_corners)
    print(f"wrote {os.path.relpath(DOCUMENT, ROOT)}: {len(misses)} figures missed, {len(failures)} runs failed")
    for bench, figure, corner, value, criterion in misses:
        print(f"missed  {corner:<12} {bench:<9} {figure} = {value}, against {criterion}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
