"""RSP-14T critical charge"""

import argparse
import csv
import datetime
import math
import multiprocessing
import os
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from sizer.benches import CELL_FILE, BenchError, fill_folder, run_bench, under_title
from sizer.netlist import KitError
from sizer.predict import PredictionError, sha256

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "strike_node.sp"
EXTRACTED = ROOT / "build" / "extracted" / "rsp14t.spice"
BUILD = ROOT / "build" / "qcrit"
REPORT = ROOT / "build" / "report" / "qcrit.csv"
TABLE = ROOT / "doc" / "qcrit.rst"

NODES = ("Q", "QB", "S0", "S1")
HIGH = {1: ("Q", "S1"), 0: ("QB", "S0")}
NODE_STATES = tuple((node, stored) for stored in (1, 0) for node in NODES)
# the mirror pair that the layout's asymmetry alone orders
CANDIDATES = (("QB", 1), ("Q", 0))
CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)

# one run at the bound, then nine halvings of 0 to 240 fC, to 0.47 fC
BOUND_FC = 240.0
RUNS = 10
HELD = 0.9
HELD_STATE = "held"
UPSET = "upset"
NOT_RESTORED = "not restored"
REPORT_COLUMNS = ("node", "stored", "corner", "temp", "critical_charge_fc", "low_fc", "high_fc", "runs", "end", "extracted_sha256")


class QcritError(RuntimeError):
    pass


def pull(node, stored):
    # a node at VDD is pulled down from its nMOS drain, a node at 0 V pushed up from its pMOS drain
    if node not in NODES or stored not in HIGH:
        raise QcritError(f"no node-state {node} with a stored {stored}")
    return 1 if node in HIGH[stored] else -1


def state_name(node, stored):
    return f"{node.lower()}_stored_{stored}"


@dataclass
class Critical:
    node: str
    stored: int
    flipped: bool
    low_fc: float
    high_fc: float
    runs: int
    # the end state of the run at the least charge that flipped it
    end: str = ""

    @property
    def charge_fc(self):
        return 0.5 * (self.low_fc + self.high_fc) if self.flipped else math.nan

    def text(self, bound_fc=BOUND_FC):
        return f"{self.charge_fc:.1f} fC" if self.flipped else f"no flip up to {bound_fc:g} fC"


def bisect(flips, node="QB", stored=1, bound_fc=BOUND_FC, runs=RUNS):
    # strike at the bound first, and bisect 0 to the bound only when it flips
    if runs < 2:
        raise QcritError(f"a bisection needs at least 2 runs, not {runs}")
    if not (math.isfinite(bound_fc) and bound_fc > 0):
        raise QcritError(f"the bound must be a positive charge, not {bound_fc}")
    if not flips(bound_fc):
        return Critical(node, stored, False, bound_fc, math.inf, 1)
    low, high = 0.0, bound_fc
    for _ in range(runs - 1):
        middle = 0.5 * (low + high)
        if flips(middle):
            high = middle
        else:
            low = middle
    return Critical(node, stored, True, low, high, runs)


def weakest(results):
    # the least critical charge; a node-state with no flip up to the bound is never the weakest
    flipping = [result for result in results if result.flipped]
    if not flipping:
        raise QcritError("no node-state flips up to the bound, so none is the weakest")
    return min(flipping, key=lambda result: (result.charge_fc, result.node, result.stored))


def end_state(figures, stored):
    # held, upset or not restored: both stored differences at 0.9 VDD, both reversed, or neither
    needed = ("supply_v", "q_before", "qb_before", "s0_before", "s1_before", "q_end", "qb_end", "s0_end", "s1_end")
    values = {}
    for name in needed:
        found = figures.get(name, [])
        if len(found) != 1 or not math.isfinite(found[0]):
            raise QcritError(f"the strike run printed {len(found)} values of {name}, not one number")
        values[name] = found[0]
    if stored not in HIGH:
        raise QcritError(f"no stored value {stored}; a cell stores 1 or 0")
    if values["supply_v"] <= 0:
        raise QcritError(f"the strike run printed a supply of {values['supply_v']} V")
    sign = 1 if stored == 1 else -1
    good = HELD * values["supply_v"]

    def kept(when, sense):
        return (
            sense * (values[f"q_{when}"] - values[f"qb_{when}"]) >= good
            and sense * (values[f"s1_{when}"] - values[f"s0_{when}"]) >= good
        )

    if not kept("before", sign):
        raise QcritError(f"the cell does not hold its stored {stored} before the strike")
    if kept("end", sign):
        return HELD_STATE
    return UPSET if kept("end", -sign) else NOT_RESTORED


def outcome(figures, stored):
    # anything but a held end, a half-way state included, is a flip
    return end_state(figures, stored) != HELD_STATE


def corner_header(corner, temp, seed=None):
    if corner not in ("tt", "ss", "ff", "sf", "fs"):
        raise QcritError(f"no corner {corner!r}")
    section = f"mos_{corner}_mismatch" if seed is not None else f"mos_{corner}"
    lines = [f".lib cornerMOSlv.lib {section}"]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines.append(f".temp {float(temp):g}")
    return lines


def deck_text(header, node, stored, charge_fc, template=TEMPLATE):
    lines = Path(template).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise QcritError(f"{template}: a deck begins with its title line")
    pulls = {f"pull_{name.lower()}": (pull(node, stored) if name == node else 0) for name in NODES}
    params = " ".join([f"charge={charge_fc:.6g}f", f"stored={stored}"] + [f"{key}={value}" for key, value in pulls.items()])

    # put the models, the cell and the run's parameters under the title's comment block
    return under_title(lines, list(header) + [f".include {CELL_FILE}", f".param {params}"])


class Striker:
    # run strikes one after another in one folder, counting the runs
    def __init__(self, folder, cell, header):
        self.folder = Path(folder)
        self.cell = Path(cell)
        self.header = list(header)
        self.runs = 0
        self.ends = {}
        if not self.cell.is_file():
            raise QcritError(f"the cell's netlist is missing: {self.cell}")

    def flips(self, node, stored, charge_fc):
        fill_folder(self.folder, self.cell, deck_text(self.header, node, stored, charge_fc))
        self.runs += 1
        try:
            figures = run_bench("strike_node", self.folder)
        except BenchError as error:
            raise QcritError(f"{state_name(node, stored)} at {charge_fc:.6g} fC: {error}") from None
        self.ends[(node, stored, charge_fc)] = end_state(figures, stored)
        return self.ends[(node, stored, charge_fc)] != HELD_STATE

    def critical(self, node, stored, bound_fc=BOUND_FC, runs=RUNS):
        result = bisect(lambda charge: self.flips(node, stored, charge), node, stored, bound_fc, runs)
        if result.flipped:
            result.end = self.ends[(node, stored, result.high_fc)]
        return result


@dataclass
class CandidateCheck:
    candidates: list
    charge_fc: float
    others: dict = field(default_factory=dict)

    @property
    def weakest(self):
        return weakest(self.candidates)

    @property
    def other_flips(self):
        return sum(self.others.values())


def check_candidates(critical, flips, bound_fc=BOUND_FC):
    # bisect the two candidates, then strike every other node-state once at the least charge that flipped one
    candidates = [critical(node, stored) for node, stored in CANDIDATES]
    flipping = [result for result in candidates if result.flipped]
    charge = min((result.high_fc for result in flipping), default=bound_fc)
    others = {}
    for node, stored in NODE_STATES:
        if (node, stored) not in CANDIDATES:
            others[(node, stored)] = bool(flips(node, stored, charge))
    return CandidateCheck(candidates, charge, others)


# ---------------------------------------------------------------- process pool


_WORKER = {}


def _start_worker(base, counter):
    with counter.get_lock():
        counter.value += 1
        _WORKER["folder"] = Path(base) / f"worker_{counter.value}"


def _study_task(job):
    cell, corner, temp, seed, node, stored, bound_fc, runs = job
    striker = Striker(_WORKER["folder"], cell, corner_header(corner, temp, seed))
    return corner, temp, seed, striker.critical(node, stored, bound_fc, runs)


def run_pool(jobs, workers, base):
    if workers < 1:
        raise QcritError(f"at least one worker is needed, not {workers}")
    base = Path(base)
    if base.exists():
        shutil.rmtree(base)
    base.mkdir(parents=True)
    context = multiprocessing.get_context("fork")
    counter = context.Value("i", 0)
    results = []
    with ProcessPoolExecutor(workers, mp_context=context, initializer=_start_worker, initargs=(str(base), counter)) as pool:
        for corner, temp, seed, result in pool.map(_study_task, jobs):
            where = f"{corner} {temp} C" + (f" sample {seed}" if seed is not None else "")
            print(f"  {where}: {state_name(result.node, result.stored)}: {result.text()} ({result.runs} runs)", flush=True)
            results.append((corner, temp, seed, result))
    return results


# ---------------------------------------------------------------- study table


def study_jobs(cell, corners=CORNERS, temps=TEMPS, bound_fc=BOUND_FC, runs=RUNS):
    return [
        (str(cell), corner, temp, None, node, stored, bound_fc, runs)
        for corner in corners for temp in temps for node, stored in NODE_STATES
    ]


def write_report(results, path, digest):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(REPORT_COLUMNS)
        for corner, temp, _, result in results:
            charge = f"{result.charge_fc:.2f}" if result.flipped else "none"
            high = f"{result.high_fc:.3f}" if result.flipped else "none"
            writer.writerow([result.node, result.stored, corner, temp, charge, f"{result.low_fc:.3f}", high, result.runs, result.end or "none", digest])


def weakest_of_study(results):
    # the least critical charge of the study and where it is, or None when nothing flips up to the bound
    if not any(result.flipped for _, _, _, result in results):
        return None, None
    least = weakest([result for _, _, _, result in results])
    return least, next((corner, temp) for corner, temp, _, result in results if result is least)


def weakest_sentence(least, where, bound_fc=BOUND_FC):
    if least is None:
        return (f"No node-state flips up to {bound_fc:g} fC at any point, so every critical charge is at least {bound_fc:g} fC. "
                "That figure is a lower bound, and how far above it each node-state lies is not measured.")
    return f"The weakest node-state is {least.node} with a stored {least.stored}, at {least.charge_fc:.1f} fC ({where[0]}, {where[1]} °C)."


def table_text(results, digest, command, date, bound_fc=BOUND_FC):
    least, where = weakest_of_study(results)
    runs = sum(result.runs for _, _, _, result in results)
    lines = [
        f".. generated by {command} (python -m sizer.qcrit study); rerun it to rewrite this file",
        "",
        "Critical charge of every storage node",
        "=====================================",
        "",
        f"The table was written by ``{command}`` on {date}, on the extracted cell with sha256 ``{digest}``, in {runs} ngspice runs.",
        f"Each node is struck by the double exponential of the strike rows (200 ps and 50 ps), pulled down when it stores VDD and pushed up when it stores 0 V.",
        f"The charge is bisected from 0 to {bound_fc:g} fC in at most {RUNS} runs, to {bound_fc / 2 ** (RUNS - 1):.2f} fC.",
        f"A node-state that holds at {bound_fc:g} fC reads \"no flip up to {bound_fc:g} fC\".",
        "A strike flips the cell unless Q - QB and S1 - S0 are both still at least 0.9 VDD in the stored sense 2.1 ns after the onset.",
        "The last column gives the end of the window at the least charge that flipped the node-state: upset when both differences are reversed, not restored when the cell is still on its way back.",
        "",
        weakest_sentence(least, where, bound_fc),
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Node",
        "     - Stored",
        "     - Corner",
        "     - Temperature (°C)",
        "     - Critical charge",
        "     - End of the window",
    ]
    for corner, temp, _, result in results:
        lines += [
            f"   * - {result.node}",
            f"     - {result.stored}",
            f"     - {corner}",
            f"     - {temp}",
            f"     - {result.text(bound_fc)}",
            f"     - {result.end or 'held'}",
        ]
    return "\n".join(lines) + "\n", least, where


def print_results(results):
    print(f"{'node':<5} {'stored':>6} {'corner':<6} {'temp':>5}  critical charge")
    for corner, temp, _, result in results:
        print(f"{result.node:<5} {result.stored:>6} {corner:<6} {temp:>5}  {result.text()}")


# ---------------------------------------------------------------- command line


def study(args):
    cell = Path(args.cell)
    if not cell.is_file():
        raise QcritError(f"the cell's netlist is missing: {cell}")
    digest = sha256(cell)
    jobs = study_jobs(cell)
    print(f"critical charge study: {len(jobs)} node-states and points, {args.jobs} workers, at most {len(jobs) * RUNS} runs", flush=True)
    results = run_pool(jobs, args.jobs, BUILD / "study")
    print_results(results)
    write_report(results, args.report, digest)
    command = "make qcrit"
    text, least, where = table_text(results, digest, command, datetime.date.today().isoformat())
    Path(args.table).write_text(text)
    print(weakest_sentence(least, where).replace("°C", "C"))
    print(f"wrote {args.report} and {args.table}")
    return 0


def bench_lines(check, bound_fc=BOUND_FC):
    # the figures of the command bench; when neither candidate flips, the bound stands as a censored lower bound
    lines = []
    for result in check.candidates:
        if result.flipped:
            lines.append(f"critical_charge_{state_name(result.node, result.stored)}_fc = {result.charge_fc:.6g}")
        else:
            lines.append(f"{state_name(result.node, result.stored)}: {result.text(bound_fc)}")
    if any(result.flipped for result in check.candidates):
        least = check.weakest
        lines += [
            f"critical_charge_fc = {least.charge_fc:.6g}",
            "critical_charge_censored = 0",
            f"weakest_is_qb_stored_1 = {int((least.node, least.stored) == ('QB', 1))}",
        ]
    else:
        lines += [
            f"no candidate flips up to {bound_fc:g} fC, so the critical charge is at least the bound",
            f"critical_charge_fc = {bound_fc:.6g}",
            "critical_charge_censored = 1",
        ]
    lines.append(f"other_strike_fc = {check.charge_fc:.6g}")
    for (node, stored), flipped in check.others.items():
        lines.append(f"flip_{state_name(node, stored)} = {int(flipped)}")
    lines.append(f"other_flips = {check.other_flips}")
    return lines


def bench(args):
    # run under sign-off as a command bench, at the corner, temperature and sample that it sets
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise QcritError(f"{', '.join(missing)} not set: run this under sign-off")
    folder = Path(os.environ["SIGNOFF_DIR"]) / "strike"
    header = [f".include {Path(os.environ['SIGNOFF_HEADER']).resolve()}"]
    striker = Striker(folder, os.environ["SIGNOFF_NETLIST"], header)
    check = check_candidates(striker.critical, striker.flips)
    for line in bench_lines(check):
        print(line)
    print(f"strike_runs = {striker.runs}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizer.qcrit", description="Bisect the critical charge of the RSP-14T storage nodes.")
    commands = parser.add_subparsers(dest="command", required=True)
    sub = commands.add_parser("study", help="every node-state at tt, ss and ff and three temperatures, through a process pool")
    sub.add_argument("--cell", default=str(EXTRACTED), help="the cell's netlist (default: the extracted cell)")
    sub.add_argument("--jobs", type=int, default=2)
    sub.add_argument("--report", default=str(REPORT))
    sub.add_argument("--table", default=str(TABLE))
    commands.add_parser("bench", help="the two candidates and a strike of the six others, as a sign-off command bench")
    args = parser.parse_args(argv)
    try:
        return study(args) if args.command == "study" else bench(args)
    except (QcritError, KitError, PredictionError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
