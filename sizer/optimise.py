"""RSP-14T sizing optimiser"""

import argparse
import datetime
import json
import math
import multiprocessing
import os
import re
import shutil
import socket
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from sizer import devices
from sizer.benches import BenchError, run_bench, write_bench
from sizer.equations import EquationError, spec_limits
from sizer.netlist import KitError
from sizer.predict import sha256
from sizer.qcrit import QcritError, Striker, bench_lines, check_candidates, corner_header
from sizer.screen import ScreenError, read_table, screen
from sizer.sizing import SizingError, load_sizing

ROOT = Path(__file__).resolve().parent.parent
STUDY_FILE = ROOT / "sizing" / "study.toml"
BUILD = ROOT / "build" / "study"
TRIALS = ROOT / "build" / "trials"
EXTRACTED = ROOT / "build" / "extracted"
SIZING_OUT = ROOT / "sizing" / "rsp14t.toml"
SMALL_OUT = ROOT / "sizing" / "rsp14t_small.toml"
SUMMARY = ROOT / "doc" / "optimise.rst"
CONFIG = ROOT / "signoff" / "rsp14t.toml"
PLACEMENT_LIMITS = ("signoff/rsp14t.placement.toml", "signoff/rsp14t.placement.project.toml")
JOURNAL_FILE = "journal.log"
GENERATOR = "python -m sizer.optimise"

# the seven free values: the devices that each sets, the key it sets and the range of the box it takes
VARIABLES = {
    "pullup_q_w_um": (("P2", "P3", "P4", "P6"), "w_um", "width_um"),
    "pullup_q_l_um": (("P2", "P3", "P4", "P6"), "l_um", "pullup_length_um"),
    "pullup_s_w_um": (("P0", "P1", "P5", "P7"), "w_um", "width_um"),
    "pullup_s_l_um": (("P0", "P1", "P5", "P7"), "l_um", "pullup_length_um"),
    "pulldown_q_w_um": (("N1", "N2"), "w_um", "width_um"),
    "pulldown_s_w_um": (("N0", "N3"), "w_um", "width_um"),
    "access_w_um": (("N4", "N5"), "w_um", "width_um"),
}
NMOS = ("N0", "N1", "N2", "N3", "N4", "N5")
DEVICE_ORDER = ("P6", "P4", "P3", "P2", "P0", "P1", "P7", "P5", "N2", "N1", "N0", "N3", "N5", "N4")
BENCHES = ("write_time", "snm", "write_trip", "leakage", "strike", "qcrit")
ROW_BENCH = {
    "hold_snm": "snm", "read_snm": "snm", "write_margin": "write_trip", "strike_q": "strike", "strike_s0": "strike",
    "strike_s1": "strike", "weakest_critical_charge": "qcrit", "weakest_candidates": "qcrit", "strike_charge": "strike",
    "write_time_twice": "write_time",
}
CRITICAL_CHARGE = "critical_charge"

# a stage that gives no figure counts this far outside its limit, in the row's unit
LARGE = 1000.0
NO_WRITE_PS = 1.0e5
AREA_STRETCH_UM2 = 25.0


def say(text):
    print(text, flush=True)


class StudyError(RuntimeError):
    pass


class TrialFailure(RuntimeError):
    pass


# ---------------------------------------------------------------- study file


@dataclass(frozen=True)
class Point:
    bench: str
    corner: str
    temp: int

    def text(self):
        return f"{self.bench} at {self.corner} {self.temp} C"


@dataclass(frozen=True)
class StudyConfig:
    name: str
    seed: int
    trials: int
    start: str
    width_um: tuple
    pullup_length_um: tuple
    nmos_length_um: float
    grid_um: float
    bound_fc: float
    bound_source: str
    candidates: int
    rounds: int
    extra_trials: int
    points: tuple

    def box(self, kind):
        return self.width_um if kind == "width_um" else self.pullup_length_um


def _number(path, name, value, whole=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{path}: {name} = {value!r} is not a number")
    if whole and (not isinstance(value, int) or value < 1):
        raise StudyError(f"{path}: {name} = {value!r} is not a whole number of at least 1")
    return value


def _range(path, name, value, grid):
    if not isinstance(value, list) or len(value) != 2:
        raise StudyError(f"{path}: {name} must be [least, greatest]")
    low, high = (_number(path, name, item) for item in value)
    least = devices.MIN_WIDTH_UM if name == "width_um" else devices.MIN_LENGTH_UM
    if not least <= low < high:
        raise StudyError(f"{path}: {name} = {value} is not an ordered range inside the kit's model range")
    for item in (low, high):
        if abs(item / grid - round(item / grid)) > 1e-6:
            raise StudyError(f"{path}: {name} = {value} is off the {grid} um grid")
    return (float(low), float(high))


def read_study(path=STUDY_FILE):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise StudyError(f"{path}: the study file is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: cannot read the study file ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}") from None

    # check the keys of each section
    expected = {"name", "seed", "trials", "start", "box", "critical_charge", "acceptance", "point"}
    if set(table) != expected:
        raise StudyError(f"{path}: keys {', '.join(sorted(table))}, not {', '.join(sorted(expected))}")
    box, charge, acceptance = table["box"], table["critical_charge"], table["acceptance"]
    sections = {
        "box": (box, {"width_um", "pullup_length_um", "nmos_length_um", "grid_um"}),
        "critical_charge": (charge, {"row_fc", "sigma_fc", "sigmas", "bound_fc", "source"}),
        "acceptance": (acceptance, {"candidates", "rounds", "extra_trials"}),
    }
    for name, (section, keys) in sections.items():
        if not isinstance(section, dict) or set(section) != keys:
            raise StudyError(f"{path}: [{name}] must hold exactly {', '.join(sorted(keys))}")

    # the grid and the box
    grid = _number(path, "grid_um", box["grid_um"])
    if not math.isclose(grid, devices.GRID_UM):
        raise StudyError(f"{path}: grid_um = {grid}, not the kit's {devices.GRID_UM} um grid")
    width = _range(path, "width_um", box["width_um"], grid)
    length = _range(path, "pullup_length_um", box["pullup_length_um"], grid)
    nmos_length = float(_number(path, "nmos_length_um", box["nmos_length_um"]))
    if nmos_length < devices.MIN_LENGTH_UM:
        raise StudyError(f"{path}: nmos_length_um = {nmos_length} is under the kit minimum")

    # the critical-charge bound must be the row plus the stated sigmas, to the file's two decimals
    for key in ("row_fc", "sigma_fc", "sigmas", "bound_fc"):
        _number(path, key, charge[key])
    expected_bound = charge["row_fc"] + charge["sigmas"] * charge["sigma_fc"]
    if round(charge["bound_fc"], 2) != round(expected_bound, 2):
        raise StudyError(f"{path}: bound_fc = {charge['bound_fc']} is not row_fc + sigmas x sigma_fc = {expected_bound:.2f}")
    if not isinstance(charge["source"], str) or not charge["source"].strip():
        raise StudyError(f"{path}: the critical-charge bound names no source")

    # the stage-3 points
    points = []
    if not isinstance(table["point"], list) or not table["point"]:
        raise StudyError(f"{path}: no [[point]] entries")
    for index, entry in enumerate(table["point"], start=1):
        if not isinstance(entry, dict) or set(entry) != {"bench", "corner", "temp"}:
            raise StudyError(f"{path}: point {index} must give bench, corner and temp")
        if entry["bench"] not in BENCHES:
            raise StudyError(f"{path}: point {index} names bench {entry['bench']!r}, not one of {', '.join(BENCHES)}")
        if entry["corner"] not in ("tt", "ss", "ff", "sf", "fs"):
            raise StudyError(f"{path}: point {index} names corner {entry['corner']!r}")
        if isinstance(entry["temp"], bool) or not isinstance(entry["temp"], int):
            raise StudyError(f"{path}: point {index} gives temp {entry['temp']!r}, not a whole number")
        point = Point(entry["bench"], entry["corner"], entry["temp"])
        if point in points:
            raise StudyError(f"{path}: point {index} repeats {point.text()}")
        points.append(point)
    if not any(point.bench == "write_time" for point in points):
        raise StudyError(f"{path}: no write_time point, so the study has no objective")

    if not isinstance(table["name"], str) or not re.fullmatch(r"[A-Za-z0-9_.-]+", table["name"]):
        raise StudyError(f"{path}: name = {table['name']!r} is not a plain name")
    if not isinstance(table["start"], str):
        raise StudyError(f"{path}: start must name a sizing file")
    return StudyConfig(
        name=table["name"],
        seed=_number(path, "seed", table["seed"], whole=True),
        trials=_number(path, "trials", table["trials"], whole=True),
        start=table["start"],
        width_um=width,
        pullup_length_um=length,
        nmos_length_um=nmos_length,
        grid_um=float(grid),
        bound_fc=float(charge["bound_fc"]),
        bound_source=charge["source"].strip(),
        candidates=_number(path, "candidates", acceptance["candidates"], whole=True),
        rounds=_number(path, "rounds", acceptance["rounds"], whole=True),
        extra_trials=_number(path, "extra_trials", acceptance["extra_trials"], whole=True),
        points=tuple(points),
    )


# ---------------------------------------------------------------- sizing of a trial


def snap(value, grid):
    # round to the grid and to whole nanometres, so that the text of the sizing file is exact
    return round(round(value / grid) * grid, 3)


def params_of(sizing):
    # the seven free values of a symmetric sizing
    params = {}
    for name, (names, key, _) in VARIABLES.items():
        values = {getattr(sizing.devices[device], key) for device in names}
        if len(values) != 1:
            raise StudyError(f"{', '.join(names)} differ in {key} ({sorted(values)}), so the sizing is not one of the study's")
        params[name] = values.pop()
    return params


def in_box(params, config):
    # refuse values outside the box or off the grid
    for name, (_, _, kind) in VARIABLES.items():
        if name not in params:
            raise StudyError(f"no value of {name}")
        low, high = config.box(kind)
        value = params[name]
        if not low - 1e-9 <= value <= high + 1e-9:
            raise StudyError(f"{name} = {value} um lies outside the box {low} to {high} um")
        if abs(value / config.grid_um - round(value / config.grid_um)) > 1e-6:
            raise StudyError(f"{name} = {value} um is off the {config.grid_um} um grid")
    if set(params) - set(VARIABLES):
        raise StudyError(f"unknown values {', '.join(sorted(set(params) - set(VARIABLES)))}")


def device_sizes(params, config):
    sizes = {}
    for name, (names, key, _) in VARIABLES.items():
        for device in names:
            sizes.setdefault(device, {})[key] = params[name]
    for device in NMOS:
        sizes[device]["l_um"] = config.nmos_length_um
    return sizes


def sizing_text(params, config, header):
    sizes = device_sizes(params, config)
    lines = [f"# {line}" if line else "#" for line in header]
    lines += [f'kit = "{devices.KIT}"', 'cell = "rsp14t"', "", "[devices]"]
    for device in DEVICE_ORDER:
        lines.append(f"{device} = {{ w_um = {sizes[device]['w_um']:g}, l_um = {sizes[device]['l_um']:g} }}")
    return "\n".join(lines) + "\n"


def suggest(trial, config):
    # draw each free value on the grid of its range
    params = {}
    for name, (_, _, kind) in VARIABLES.items():
        low, high = config.box(kind)
        params[name] = snap(trial.suggest_float(name, low, high, step=config.grid_um), config.grid_um)
    return params


# ---------------------------------------------------------------- trial


@dataclass
class TrialResult:
    number: int
    params: dict
    stage: str = "screen"
    area_um2: float = math.nan
    write_ps: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    violations: dict = field(default_factory=dict)
    missed: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    runs: int = 0
    seconds: float = 0.0

    @property
    def objective_ps(self):
        # the worse write time over every write-time point, or a large value without all of them
        times = list(self.write_ps.values())
        if not times or any(not math.isfinite(value) for value in times):
            return NO_WRITE_PS
        return max(times)

    @property
    def feasible(self):
        return not self.missed and all(value <= 0 for value in self.violations.values())

    def as_dict(self):
        return {
            "number": self.number, "params": self.params, "stage": self.stage, "area_um2": self.area_um2,
            "write_ps": self.write_ps, "figures": self.figures, "violations": self.violations,
            "missed": self.missed, "errors": self.errors, "objective_ps": self.objective_ps, "feasible": self.feasible,
            "runs": self.runs, "seconds": self.seconds,
        }


def run_command(command, cwd, timeout_s=600):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout_s,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
    except subprocess.TimeoutExpired:
        raise TrialFailure(f"{' '.join(command[:4])} ran past {timeout_s} s") from None
    except OSError as error:
        raise TrialFailure(f"{command[0]}: {error}") from None
    return result.returncode, result.stdout + result.stderr


def draw_views(sizing_path, cell, folder):
    # write the trial's netlist and layout under its own cell name
    python = sys.executable
    netlist, gds = folder / f"{cell}.spice", folder / f"{cell}.gds"
    for command in (
        [python, "-m", "sizer.netlist", "--sizing", str(sizing_path), "--cell", cell, "--out", str(netlist)],
        [python, "-m", "sizer.layout.rsp14t", "--sizing", str(sizing_path), "--cell", cell, "--out", str(gds)],
    ):
        code, output = run_command(command, ROOT)
        if code != 0:
            raise TrialFailure(f"{command[2]} exited {code}: {output.strip().splitlines()[-1] if output.strip() else ''}")
    return netlist, gds


def trial_config(folder, cell, netlist, gds):
    # a configuration that lists the trial's cell alone, because extraction refuses cells it does not list
    path = folder / "signoff.toml"
    path.write_text(
        f"# trial cell, written by {GENERATOR}\n"
        'include = "signoff/rsp14t.limits.toml"\n'
        f'name = "{cell}"\n\n'
        "[[cell]]\n"
        f'name = "{cell}"\n'
        f'layout = "{gds.resolve()}"\n'
        f'schematic = "{netlist.resolve()}"\n'
        'ports = "BL BLB WL VDD VSS"\n'
        'parasitics = "rc"\n'
    )
    return path


def boundary_area_um2(gds, cell):
    library = gdstk.read_gds(str(gds))
    tops = [top for top in library.top_level() if top.name == cell]
    if not tops:
        raise TrialFailure(f"{gds.name}: no top cell {cell}")
    (x0, y0), (x1, y1) = tops[0].bounding_box()
    return (x1 - x0) * (y1 - y0)


def extract(folder, cell, netlist, gds):
    config = trial_config(folder, cell, netlist, gds)
    code, output = run_command(["signoff", "extract", str(config.resolve()), cell], ROOT)
    (folder / "extract.txt").write_text(output)
    written = EXTRACTED / f"{cell}.spice"
    if code != 0 or not written.is_file():
        first = next((line for line in output.splitlines() if line.strip()), "no output")
        raise TrialFailure(f"extraction exited {code}: {first[:300]}")

    # rename the subcircuit to the cell's own name, so that the benches instantiate it
    text = written.read_text()
    written.unlink()
    renamed, count = re.subn(rf"^\.subckt {re.escape(cell)} ", ".subckt rsp14t ", text, flags=re.M | re.I)
    if count != 1:
        raise TrialFailure(f"the extracted netlist holds {count} subcircuits named {cell}, not one")
    path = folder / "rsp14t.spice"
    path.write_text(renamed)
    return path


def placement(folder, cell, gds):
    command = [sys.executable, "-m", "sizer.layout.placement", "--gds", str(gds), "--cell", cell, "--out", str(folder / "placement.json")]
    for limits in PLACEMENT_LIMITS:
        command += ["--limits", limits]
    code, output = run_command(command, ROOT)
    (folder / "placement.txt").write_text(output)
    if code != 0:
        raise TrialFailure(f"placement check exited {code}")


def project_rows(config_path=CONFIG):
    # the project's own rows of the sign-off configuration, which acceptance holds too
    try:
        table = tomllib.loads(Path(config_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{config_path}: cannot read the configuration ({error})") from None
    return {row["name"]: row for row in table.get("spec", [])}


def row_limits(limits_path=None, config_path=CONFIG):
    # the binding rows that a stage-3 bench measures, with their figure and bound
    rows = dict(spec_limits() if limits_path is None else spec_limits(limits_path))
    rows.update(project_rows(config_path))
    bound = {}
    for name, row in rows.items():
        if row.get("stretch") or "samples" in row or name == "write_time":
            continue
        bench, _, figure = row["figure"].partition(".")
        if bench not in BENCHES or not figure:
            continue
        bound[name] = (bench, figure, row.get("min"), row.get("max"), row.get("unit", ""))
    return bound


def violation(value, least, greatest):
    # how far a figure lies outside its row, in the row's unit; 0 or less is met
    parts = []
    if least is not None:
        parts.append(least - value)
    if greatest is not None:
        parts.append(value - greatest)
    if not parts:
        raise StudyError("a row without a bound")
    return max(parts)


def bench_point(point, cell, folder, bound_fc):
    # run one stage-3 point and return its printed figures
    where = folder / f"{point.bench}_{point.corner}_{point.temp}"
    if point.bench == "qcrit":
        # bisect both candidates and strike the other six, as the qcrit bench of sign-off does
        striker = Striker(where, cell, corner_header(point.corner, point.temp))
        check = check_candidates(striker.critical, striker.flips)
        figures = {}
        for line in bench_lines(check):
            name, equals, value = line.partition(" = ")
            if equals:
                figures.setdefault(name, []).append(float(value))
        figures["strike_runs"] = [striker.runs]
        return figures
    deck = write_bench(point.bench, point.corner, point.temp, cell=cell, folder=where)
    return run_bench(point.bench, deck.parent)


def judge_points(result, point_figures, rows, bound_fc):
    # fold each point's figures into the worst of each row, and each row's violation
    worst = {}
    for point, figures in point_figures:
        if figures is None:
            continue
        if point.bench == "write_time":
            values = figures.get("write_time_ps", [])
            result.write_ps[f"{point.corner} {point.temp}"] = values[0] if len(values) == 1 else math.nan
        if point.bench == "qcrit":
            values = figures.get("critical_charge_fc", [])
            if len(values) == 1 and math.isfinite(values[0]):
                previous = worst.get(CRITICAL_CHARGE)
                if previous is None or values[0] < previous[0]:
                    worst[CRITICAL_CHARGE] = (values[0], point)
        for name, (bench, figure, least, greatest, _) in rows.items():
            if bench != point.bench:
                continue
            values = figures.get(figure, [])
            if len(values) != 1 or not math.isfinite(values[0]):
                result.errors.append(f"{point.text()} printed no single figure {figure}")
                result.violations[name] = LARGE
                continue
            score = violation(values[0], least, greatest)
            previous = worst.get(name)
            if previous is None or score > previous[1]:
                worst[name] = (values[0], score, point)

    for name, entry in worst.items():
        if name == CRITICAL_CHARGE:
            value, point = entry
            result.figures[name] = {"value": value, "where": f"{point.corner} {point.temp}"}
            result.violations[name] = max(result.violations.get(name, -math.inf), bound_fc - value)
        else:
            value, score, point = entry
            result.figures[name] = {"value": value, "where": f"{point.corner} {point.temp}"}
            result.violations[name] = max(result.violations.get(name, -math.inf), score)


def evaluate(job):
    # time the trial, for the study's record of its cost
    start = time.perf_counter()
    result = evaluate_stages(job)
    result.seconds = time.perf_counter() - start
    return result


def evaluate_stages(job):
    # screen, draw and extract one trial, then run its stage-3 points
    number, params = job["number"], job["params"]
    config = job["config"]
    folder = Path(job["trials"]) / str(number)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    cell = f"rsp14t_t{number}"
    result = TrialResult(number, dict(params))

    sizing_path = folder / "rsp14t.toml"
    sizing_path.write_text(sizing_text(params, config, [f"trial {number} of study {config.name}, written by {GENERATOR}"]))
    sizing = load_sizing(sizing_path)

    # stage 1: the screen
    check = screen(sizing, job["table"])
    result.figures["screen"] = {
        "read_ratio": check.read_ratio, "least_read_ratio": check.least_read_ratio,
        "write_ratio": check.write_ratio, "greatest_write_ratio": check.greatest_write_ratio,
    }
    if not check.passed:
        limits = job["rows"]
        for name, shortfall in (("read_snm", check.read_shortfall), ("write_margin", check.write_excess)):
            if name in check.missed:
                # the screen's relative miss taken as a share of the row's limit
                result.violations[name] = max(limits[name][2] * shortfall, 1.0)
        result.missed = list(check.missed)
        return result

    # stage 2: views, placement and extraction
    result.stage = "drawing"
    try:
        netlist, gds = job["draw"](sizing_path, cell, folder)
        result.area_um2 = boundary_area_um2(gds, cell)
        placement(folder, cell, gds)
        extracted = extract(folder, cell, netlist, gds)
    except TrialFailure as error:
        result.errors.append(str(error))
        result.violations["drawing"] = LARGE
        result.missed = ["drawing"]
        return result

    # stage 3: the benches on the trial's extracted cell
    result.stage = "benches"
    point_figures = []
    for point in job["points"]:
        try:
            figures = bench_point(point, extracted, folder / "benches", job["bound_fc"])
            result.runs += int(figures.get("strike_runs", [1])[0])
        except (BenchError, QcritError, KitError) as error:
            result.errors.append(f"{point.text()}: {error}")
            figures = None
            for name, (bench, *_rest) in job["rows"].items():
                if bench == point.bench:
                    result.violations[name] = LARGE
            if point.bench == "qcrit":
                result.violations[CRITICAL_CHARGE] = LARGE
            if point.bench == "write_time":
                result.write_ps[f"{point.corner} {point.temp}"] = math.nan
        point_figures.append((point, figures))
    judge_points(result, point_figures, job["rows"], job["bound_fc"])
    if not math.isfinite(result.objective_ps) or result.objective_ps >= NO_WRITE_PS:
        result.violations["write_time"] = LARGE
    result.missed = sorted(name for name, value in result.violations.items() if value > 0)
    result.stage = "done"
    return result


# ---------------------------------------------------------------- study


CONSTRAINT_NAMES = ("drawing", "write_time", "hold_snm", "read_snm", "write_margin", CRITICAL_CHARGE)


def constraint_values(result, rows):
    # every row a trial can miss, each in its own unit; a row that was not reached carries none
    names = list(CONSTRAINT_NAMES) + [name for name in rows if name not in CONSTRAINT_NAMES]
    return {name: float(result.violations.get(name, 0.0)) for name in names}


def open_study(storage_dir, config, seed):
    import optuna
    from optuna.storages import JournalStorage
    from optuna.storages.journal import JournalFileBackend

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    storage_dir = Path(storage_dir)
    storage_dir.mkdir(parents=True, exist_ok=True)
    storage = JournalStorage(JournalFileBackend(str(storage_dir / JOURNAL_FILE)))
    sampler = optuna.samplers.TPESampler(seed=seed)
    study = optuna.create_study(study_name=config.name, storage=storage, sampler=sampler, direction="minimize",
                                load_if_exists=True)
    return study


def finished(study):
    from optuna.trial import TrialState

    return [trial for trial in study.get_trials(deepcopy=False) if trial.state == TrialState.COMPLETE]


def best_feasible(study):
    # the feasible finished trials in order of write time, the lower number first on a tie
    trials = [trial for trial in finished(study) if trial.user_attrs.get("result", {}).get("feasible")]
    return sorted(trials, key=lambda trial: (trial.value, trial.number))


def progress_line(result, best):
    status = "feasible" if result.feasible else f"infeasible ({', '.join(result.missed) or 'no figure'})"
    write = f"{result.objective_ps:.1f} ps" if result.objective_ps < NO_WRITE_PS else "none"
    area = f"{result.area_um2:.2f} um2" if math.isfinite(result.area_um2) else "not drawn"
    best_text = f"{best.value:.1f} ps (trial {best.number})" if best is not None else "none feasible yet"
    return f"trial {result.number:>4}: write {write}, area {area}, {status}, best {best_text}"


def record_seed(study, seed):
    # keep the seed of every machine that joins the study, since two samplers with one seed draw the same trials
    seeds = study.user_attrs.get("seeds", [])
    if seed not in seeds:
        study.set_user_attr("seeds", seeds + [seed])
        study.set_user_attr(f"seed_{seed}_host", socket.gethostname())


def close_stale(study, seed, out):
    # fail this seed's trials that a stopped run left running, and leave other machines' trials alone
    from optuna.trial import TrialState

    for trial in study.get_trials(deepcopy=False, states=(TrialState.RUNNING,)):
        if trial.user_attrs.get("seed") == seed:
            study.tell(trial.number, state=TrialState.FAIL)
            out(f"trial {trial.number}: left running by a stopped run with seed {seed}, marked failed")


def added_points(study):
    return [Point(*entry) for entry in study.user_attrs.get("added_points", [])]


def run_study(config, storage_dir, trials_dir, trials, jobs, seed, table, rows=None, draw=draw_views, evaluate_trial=evaluate,
              out=say):
    import optuna

    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise StudyError(f"jobs = {jobs!r} is not a whole number of at least 1")
    rows = row_limits() if rows is None else rows
    study = open_study(storage_dir, config, seed)
    record_seed(study, seed)
    close_stale(study, seed, out)

    # start a new study from the committed sizing
    if not study.get_trials(deepcopy=False):
        start = ROOT / config.start
        params = params_of(load_sizing(start))
        in_box(params, config)
        study.enqueue_trial(params, skip_if_exists=True)
        out(f"new study {config.name}: the first trial is {config.start}")

    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(jobs, mp_context=context) as pool:
        while len(finished(study)) < trials:
            points = tuple(config.points) + tuple(point for point in added_points(study) if point not in config.points)
            batch = min(jobs, trials - len(finished(study)))
            asked = [study.ask() for _ in range(batch)]
            work = []
            for trial in asked:
                trial.set_user_attr("seed", seed)
                params = suggest(trial, config)
                work.append({
                    "number": trial.number, "params": params, "config": config, "trials": str(trials_dir),
                    "table": table, "rows": rows, "points": points, "bound_fc": config.bound_fc, "draw": draw,
                })

            # tell the results in trial order, so that a seed and a batch size repeat on one machine
            try:
                results = list(pool.map(evaluate_trial, work))
            except BaseException:
                for trial in asked:
                    study.tell(trial, state=optuna.trial.TrialState.FAIL)
                raise
            for trial, result in zip(asked, results):
                for name, value in constraint_values(result, rows).items():
                    trial.set_constraint(name, value)
                trial.set_user_attr("result", result.as_dict())
                study.tell(trial, result.objective_ps)
                ranked = best_feasible(study)
                out(progress_line(result, ranked[0] if ranked else None))
    return study


# ---------------------------------------------------------------- acceptance


def scratch_root(folder, sizing_path):
    # a copy of the project's configuration with the trial's views under the committed cell's names
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copytree(ROOT / "signoff", folder / "signoff")
    for name in ("benches", ".venv"):
        (folder / name).symlink_to(ROOT / name)
    (folder / "sizing").mkdir()
    shutil.copyfile(sizing_path, folder / "sizing" / "rsp14t.toml")
    python = sys.executable
    for command in (
        [python, "-m", "sizer.netlist", "--sizing", "sizing/rsp14t.toml", "--out", "build/netlist/rsp14t.spice"],
        [python, "-m", "sizer.layout.rsp14t", "--sizing", "sizing/rsp14t.toml", "--out", "build/gds/rsp14t.gds"],
    ):
        code, output = run_command(command, folder)
        if code != 0:
            raise TrialFailure(f"{command[2]} in {folder} exited {code}: {output.strip()[-300:]}")
    return folder


WHERE = re.compile(r" at (tt|ss|ff|sf|fs) temp=(-?\d+)")


def failed_rows(report_path):
    # the rows that sign-off failed outside the pending list, each with its worst point
    try:
        report = json.loads(Path(report_path).read_text())
        items = report["checks"]["spec"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise StudyError(f"{report_path}: no spec section to read ({error})") from None
    failed = []
    for item in items:
        status = item.get("status")
        if status in ("pass",) or (status == "fail" and item.get("pending")):
            continue
        match = WHERE.search(item.get("text", ""))
        where = (match.group(1), int(match.group(2))) if match else None
        failed.append((item.get("name"), status, where, item.get("text", "")))
    return failed


SIGNOFF_SPEC = ("signoff", "run", "signoff/rsp14t.toml", "--only", "spec")


def rerun_in_scratch(trial, sizing_path, folder, out):
    # run sign-off's specification group on the trial's views in a scratch project
    scratch_root(folder, sizing_path)
    out(f"acceptance: trial {trial.number} ({trial.value:.1f} ps) through {' '.join(SIGNOFF_SPEC)} in {folder}")
    code, output = run_command(list(SIGNOFF_SPEC), folder, timeout_s=7200)
    (folder / "signoff.txt").write_text(output)
    return code, failed_rows(folder / "build" / "signoff" / "rsp14t" / "report.json")


def accept(study, config, out=say, base=None, trials_dir=TRIALS, rerun=rerun_in_scratch):
    # rerun the best feasible trials at every point of every row until one meets every binding row
    base = Path(base or BUILD / "accept")
    ranked = best_feasible(study)[: config.candidates]
    if not ranked:
        out("acceptance: no feasible trial")
        return None, []
    added = []
    for trial in ranked:
        sizing_path = Path(trials_dir) / str(trial.number) / "rsp14t.toml"
        if not sizing_path.is_file():
            sizing_path = base / f"trial_{trial.number}.toml"
            sizing_path.parent.mkdir(parents=True, exist_ok=True)
            sizing_path.write_text(sizing_text(trial.params, config, [f"trial {trial.number}"]))
        code, rows = rerun(trial, sizing_path, base / str(trial.number), out)
        if code == 0 and not rows:
            out(f"acceptance: trial {trial.number} meets every binding row at every point")
            return trial, added
        if not rows:
            out(f"acceptance: trial {trial.number}: sign-off exited {code} without a failed row, so it is not accepted")
        for name, status, where, text in rows:
            out(f"acceptance: trial {trial.number} {status} {name}: {text}")
            bench = ROW_BENCH.get(name)
            if bench and where and Point(bench, *where) not in config.points + tuple(added_points(study)) + tuple(added):
                added.append(Point(bench, *where))
    if added:
        entries = [[p.bench, p.corner, p.temp] for p in added_points(study) + added]
        study.set_user_attr("added_points", entries)
        out("acceptance: every candidate failed; stage 3 now also runs " + ", ".join(point.text() for point in added))
    return None, added


# ---------------------------------------------------------------- front and summary


def front(results):
    # the feasible trials that no smaller cell writes faster than
    feasible = sorted((r for r in results if r["feasible"]), key=lambda r: (r["area_um2"], r["objective_ps"], r["number"]))
    kept, best = [], math.inf
    for entry in feasible:
        if entry["objective_ps"] < best:
            kept.append(entry)
            best = entry["objective_ps"]
    return kept


def trial_results(study):
    return [trial.user_attrs["result"] for trial in finished(study) if "result" in trial.user_attrs]


def params_text(params):
    return ", ".join(f"{name} {params[name]:g}" for name in VARIABLES)


def summary_text(study, config, accepted, rounds_run, command, date):
    results = trial_results(study)
    feasible = [r for r in results if r["feasible"]]
    missed = {}
    for r in results:
        if not r["feasible"]:
            key = ", ".join(r["missed"]) or "no figure"
            missed[key] = missed.get(key, 0) + 1
    points = tuple(config.points) + tuple(p for p in added_points(study) if p not in config.points)
    seeds = study.user_attrs.get("seeds", [])
    lines = [
        f".. generated by {command} ({GENERATOR}); rerun it to rewrite this file",
        "",
        "Sizing study results",
        "====================",
        "",
        f"The study ``{config.name}`` was run by ``{command}`` on {date}, with seeds {', '.join(str(x) for x in seeds)}.",
        f"It holds {len(results)} finished trials, {len(feasible)} of them feasible.",
        cost_text(results),
        f"Widths lie from {config.width_um[0]:g} to {config.width_um[1]:g} um and pull-up lengths from {config.pullup_length_um[0]:g} to {config.pullup_length_um[1]:g} um on the {config.grid_um * 1000:g} nm grid, and the nMOS lengths are {config.nmos_length_um:g} um.",
        f"The critical charge of the weaker candidate must be at least {config.bound_fc:g} fC ({config.bound_source}).",
        "Stage 3 runs " + ", ".join(point.text() for point in points) + ".",
    ]
    if added_points(study):
        lines.append("The acceptance added " + ", ".join(p.text() for p in added_points(study)) + " to stage 3, because every candidate had failed there.")
    lines.append("")
    if missed:
        lines += ["Infeasible trials by the rows that they missed:", "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Rows missed", "     - Trials"]
        for key, count in sorted(missed.items(), key=lambda item: (-item[1], item[0])):
            lines += [f"   * - {key}", f"     - {count}"]
        lines.append("")
    if accepted is not None:
        r = accepted.user_attrs["result"]
        lines.append(f"Trial {accepted.number} was accepted after {rounds_run} acceptance round(s): {r['objective_ps']:.1f} ps at worst on its extracted cell, {r['area_um2']:.2f} um2, with {params_text(r['params'])} um.")
        lines.append("It was written to ``sizing/rsp14t.toml``.")
    else:
        lines.append(f"No trial was accepted after {rounds_run} acceptance round(s).")
    lines += ["", "Front of write time against area", "--------------------------------", "",
              "Each feasible trial below writes faster than every feasible trial with a smaller cell.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Trial", "     - Area (um2)", "     - Worst write time (ps)", "     - Free values (um)"]
    for r in front(results):
        lines += [f"   * - {r['number']}", f"     - {r['area_um2']:.2f}", f"     - {r['objective_ps']:.1f}",
                  f"     - {params_text(r['params'])}"]
    small = smallest_under(results)
    lines.append("")
    if small is None:
        lines.append(f"No feasible trial is smaller than {AREA_STRETCH_UM2:g} um2.")
    else:
        lines.append(f"The smallest feasible trial under {AREA_STRETCH_UM2:g} um2 is trial {small['number']} at {small['area_um2']:.2f} um2 and {small['objective_ps']:.1f} ps, kept as ``sizing/rsp14t_small.toml``.")
    return "\n".join(lines) + "\n"


def cost_text(results):
    # the mean cost of a trial at each stage where trials stopped
    parts = []
    for stage, label in (("done", "reached the benches"), ("drawing", "stopped at the drawing"), ("screen", "were turned away by the screen")):
        chosen = [r for r in results if r.get("stage") == stage]
        if not chosen:
            continue
        seconds = sum(r.get("seconds", 0.0) for r in chosen) / len(chosen)
        runs = sum(r.get("runs", 0) for r in chosen) / len(chosen)
        parts.append(f"{len(chosen)} trials {label}, at {seconds:.1f} s and {runs:.0f} ngspice runs each on average")
    return "Of these, " + "; ".join(parts) + " (one worker a trial)." if parts else "No trial has finished."


def smallest_under(results, limit=AREA_STRETCH_UM2):
    # the smallest feasible cell under the area stretch row, the faster first on a tie
    small = [r for r in results if r["feasible"] and r["area_um2"] < limit]
    return min(small, key=lambda r: (r["area_um2"], r["objective_ps"], r["number"])) if small else None


def write_sizing(path, params, config, header):
    in_box(params, config)
    Path(path).write_text(sizing_text(params, config, header))
    load_sizing(path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Minimise the RSP-14T write time under the margin rows.")
    parser.add_argument("--study", default=str(STUDY_FILE))
    parser.add_argument("--storage", default=str(BUILD), help="folder of the study's journal, which several machines may share")
    parser.add_argument("--trials", type=int, help="finished trials the study must hold (default: the study file's)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--seed", type=int, help="this machine's seed (default: the study file's); every further machine needs its own")
    parser.add_argument("--no-accept", action="store_true", help="run the trials only, and write nothing under sizing/ or doc/")
    parser.add_argument("--command", default="make size", help="the command named in the written files")
    args = parser.parse_args(argv)
    try:
        config = read_study(args.study)
        table = read_table()
        seed = config.seed if args.seed is None else args.seed
        trials = config.trials if args.trials is None else args.trials
        study = run_study(config, args.storage, TRIALS, trials, args.jobs, seed, table)
        if args.no_accept:
            return 0

        # accept, or run more trials with the failing points added
        accepted, rounds_run = None, 0
        for _ in range(config.rounds):
            rounds_run += 1
            accepted, added = accept(study, config)
            if accepted is not None or not added:
                break
            trials = len(finished(study)) + config.extra_trials
            study = run_study(config, args.storage, TRIALS, trials, args.jobs, seed, table)

        date = datetime.date.today().isoformat()
        if accepted is not None:
            result = accepted.user_attrs["result"]
            header = [
                f"RSP-14T sizing written by {args.command} ({GENERATOR}) on {date}",
                f"study {config.name}, trial {accepted.number} of {len(finished(study))}, seeds {study.user_attrs.get('seeds')}",
                f"worst write time {result['objective_ps']:.1f} ps at ss on the trial's extracted cell; every binding row met at every point",
            ]
            write_sizing(SIZING_OUT, accepted.params, config, header)
            say(f"wrote {SIZING_OUT}")
        small = smallest_under(trial_results(study))
        if small is not None:
            header = [f"smallest feasible RSP-14T sizing under {AREA_STRETCH_UM2:g} um2, written by {args.command} ({GENERATOR}) on {date}",
                      f"study {config.name}, trial {small['number']}, {small['area_um2']:.2f} um2, {small['objective_ps']:.1f} ps"]
            write_sizing(SMALL_OUT, small["params"], config, header)
            say(f"wrote {SMALL_OUT}")
        SUMMARY.write_text(summary_text(study, config, accepted, rounds_run, args.command, date))
        say(f"wrote {SUMMARY}")
        return 0 if accepted is not None else 1
    except (StudyError, ScreenError, SizingError, EquationError, TrialFailure) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
