"""Wiring allowance of the storage nodes"""

import argparse
import json
import math
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from sizer.benches import BenchError, run_bench, write_bench
from sizer.netlist import KitError
from sizer.parasitics import ExtractionError, read_extracted, wiring_table, write_scaled_wiring
from sizer.predict import PredictionError, sha256
from sizer.topology import STORAGE_NODES

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "rsp14t.spice"
FOLDER = ROOT / "build" / "wiring"
PENDING = ROOT / "signoff" / "pending"
# a listed direction stands in the pending list as wiring:write_0 or wiring:write_1
KEY_PREFIX = "wiring:"
GENERATOR = "python -m sizer.wiring"

CORNER = "ss"
TEMP = -40
LIMIT = 1.25
TIMEOUT_S = 300

# each direction's bench figure and the node that rises in it
DIRECTIONS = {"write_0": "write_0_ps", "write_1": "write_1_ps"}
RISING = {"write_0": "QB", "write_1": "Q"}
# nodes that move in opposite directions in a write
OPPOSITE_PAIRS = (("Q", "QB"), ("S0", "S1"), ("QB", "S1"), ("Q", "S0"))
LARGEST = 3

SNAPSHOT_FILE = "rsp14t_extracted.spice"
COMPARED_FILE = "rsp14t_wireless.spice"
REPORT_FILE = "report.json"
RUNS = ("extracted", "wireless")

MET = "met"
OVER = "over"
LISTED = "listed miss"
STALE = "listed but met"


class WiringError(RuntimeError):
    pass


@dataclass(frozen=True)
class Judgement:
    extracted_ps: float
    wireless_ps: float
    ratio: float
    verdict: str

    @property
    def fails(self):
        return self.verdict in (OVER, STALE)


def judge(extracted_ps, wireless_ps, limit=LIMIT, listed=False):
    for name, value in (("extracted", extracted_ps), ("wireless", wireless_ps)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise WiringError(f"the {name} write time {value!r} is not a number")
        if value <= 0:
            raise WiringError(f"the {name} write time is {value:g} ps, which no write can take")

    ratio = extracted_ps / wireless_ps
    over = ratio > limit
    if listed:
        verdict = LISTED if over else STALE
    else:
        verdict = OVER if over else MET
    return Judgement(float(extracted_ps), float(wireless_ps), ratio, verdict)


def worse(judgements):
    # the direction with the greater ratio, write_0 first on a tie
    if not judgements:
        raise WiringError("no direction to judge")
    return max(judgements, key=lambda direction: (judgements[direction].ratio, direction == "write_0"))


def exit_code(judgements):
    return 1 if any(judgement.fails for judgement in judgements.values()) else 0


def read_misses(path):
    # the wiring rows of the pending list, a direction each, with the reason that the row gives
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WiringError(f"{path}: the pending list is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WiringError(f"{path}: cannot read the pending list ({error})") from None

    misses = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        key = parts[0]
        if len(parts) < 2 or not parts[1].strip():
            raise WiringError(f"{path}: line {number} gives key {key} without a reason")
        if ":" not in key.strip(":") or line[0].isspace():
            raise WiringError(f"{path}: line {number} does not begin with a key NAME:CHECK: {line.strip()!r}")
        if not key.startswith(KEY_PREFIX):
            continue
        direction = key[len(KEY_PREFIX):]
        if direction not in DIRECTIONS:
            raise WiringError(f"{path}: line {number} names direction {direction!r}, not {' or '.join(DIRECTIONS)}")
        if direction in misses:
            raise WiringError(f"{path}: line {number} lists {key} a second time")
        misses[direction] = parts[1].strip()
    return misses


def write_times(figures, run):
    # take exactly one finite value of each direction's figure
    times = {}
    for direction, name in DIRECTIONS.items():
        values = figures.get(name, [])
        if len(values) != 1:
            raise WiringError(f"the {run} bench printed {len(values)} values of {name}, not one")
        if not math.isfinite(values[0]):
            raise WiringError(f"the {run} bench printed {name} = {values[0]}, not a number")
        times[direction] = values[0]
    return times


def simulate(netlist, folder, timeout_s):
    deck = write_bench("write_time", CORNER, TEMP, cell=netlist, folder=folder)
    return run_bench("write_time", deck.parent, timeout_s=timeout_s)


def _run(job):
    run, label, netlist, folder, timeout_s = job
    print(f"running write_time at {CORNER} {TEMP} C on the {label} netlist in {folder}", flush=True)
    figures = simulate(netlist, folder, timeout_s)
    times = write_times(figures, label)
    print(f"{label}: write_0 {times['write_0']:.1f} ps, write_1 {times['write_1']:.1f} ps", flush=True)
    return run, times


def wiring_figures(extracted):
    wiring = {node: extracted.wiring_f(node) * 1e15 for node in STORAGE_NODES}
    largest = {
        node: {name.upper(): farads * 1e15 for name, farads in list(extracted.couplings(node).items())[:LARGEST]}
        for node in STORAGE_NODES
    }
    pairs = {f"{a}/{b}": extracted.coupling_f(a, b) * 1e15 for a, b in OPPOSITE_PAIRS}
    return wiring, largest, pairs


def prepare(netlist, folder, factor):
    # copy the netlist first, because the extraction may be rewritten while the benches run
    folder.mkdir(parents=True, exist_ok=True)
    snapshot = folder / SNAPSHOT_FILE
    try:
        shutil.copyfile(netlist, snapshot)
    except FileNotFoundError:
        raise WiringError(f"{netlist}: the extracted netlist is missing") from None
    except OSError as error:
        raise WiringError(f"{netlist}: cannot copy the extracted netlist ({error})") from None
    digest = sha256(snapshot)
    print(f"extracted netlist {netlist}, sha256 {digest}, copied to {snapshot}", flush=True)
    extracted = read_extracted(snapshot)

    # refuse a netlist without wiring on a storage node, whose ratio would measure nothing
    for node in STORAGE_NODES:
        if extracted.wiring_f(node) <= 0:
            raise WiringError(f"{netlist}: node {node} carries no wiring capacitance, so the netlist holds no extracted wiring")

    # write the comparison netlist, naming its generator under the title
    compared = folder / COMPARED_FILE
    changed = write_scaled_wiring(snapshot, compared, STORAGE_NODES, factor)
    lines = compared.read_text().split("\n")
    note = f"* wiring of {', '.join(STORAGE_NODES)} scaled by {factor:g} ({changed} capacitors), written by {GENERATOR}"
    compared.write_text("\n".join(lines[:1] + [note] + lines[1:]))
    copy = read_extracted(compared)
    left = {node: copy.wiring_f(node) for node in STORAGE_NODES}
    expected = {node: factor * extracted.wiring_f(node) for node in STORAGE_NODES}
    if any(not math.isclose(left[node], expected[node], rel_tol=1e-6, abs_tol=1e-24) for node in STORAGE_NODES):
        raise WiringError(f"{compared}: the copy keeps {left}, not {factor:g} of the extracted wiring")
    return snapshot, digest, extracted, compared, changed


def print_wiring(extracted, pairs):
    print("\n".join(wiring_table(extracted, STORAGE_NODES)))
    print("coupling of the pairs that move in opposite directions in a write, fF")
    for name, value in pairs.items():
        print(f"  {name:<6}{value:>8.2f}")


def print_directions(judgements, misses, compared_label):
    print(f"\nwrite time at {CORNER} {TEMP} C, ps")
    print(f"{'direction':<22}{'extracted':>10}{compared_label:>12}{'ratio':>8}  verdict")
    for direction, judgement in judgements.items():
        name = f"{direction} ({RISING[direction]} rises)"
        print(f"{name:<22}{judgement.extracted_ps:>10.1f}{judgement.wireless_ps:>12.1f}{judgement.ratio:>8.3f}  {judgement.verdict}")
    for direction, judgement in judgements.items():
        if judgement.verdict == LISTED:
            print(
                f"listed miss: {direction}: extracted {judgement.extracted_ps:.1f} ps, {compared_label} {judgement.wireless_ps:.1f} ps, "
                f"ratio {judgement.ratio:.3f} over {LIMIT:g}; {misses[direction]}"
            )


def verdict_line(judgements, pending_path):
    direction = worse(judgements)
    judgement = judgements[direction]
    over = [name for name, entry in judgements.items() if entry.verdict == OVER]
    stale = [name for name, entry in judgements.items() if entry.verdict == STALE]
    listed = [name for name, entry in judgements.items() if entry.verdict == LISTED]
    line = f"wiring allowance at {CORNER} {TEMP} C: worse direction {direction}, ratio {judgement.ratio:.3f} against {LIMIT:g}"
    if over:
        line += f", {' and '.join(over)} over"
    if stale:
        rows = " and ".join(KEY_PREFIX + name for name in stale)
        line += f", {' and '.join(stale)} listed as a miss but within {LIMIT:g}, so the row {rows} must be removed from {pending_path}"
    if over or stale:
        return f"{line}: FAIL"
    if listed:
        return f"{line}, {' and '.join(listed)} a listed miss: OPEN"
    return f"{line}: PASS"


def write_report(path, report):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=2) + "\n")


def check(netlist, folder, pending_path, jobs, factor=0.0, timeout_s=TIMEOUT_S):
    folder = Path(folder)
    report_path = folder / REPORT_FILE
    label = "wireless" if factor == 0 else f"wiring x{factor:g}"
    report = {
        "generator": GENERATOR, "netlist": str(netlist), "corner": CORNER, "temp": TEMP, "limit": LIMIT, "factor": factor,
    }

    # remove the last report, so that a run that stops early leaves none that passed
    if report_path.exists():
        report_path.unlink()
    try:
        if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
            raise WiringError(f"--jobs {jobs!r} is not a whole number of at least 1")
        misses = read_misses(pending_path)
        snapshot, digest, extracted, compared, changed = prepare(Path(netlist), folder, factor)
        wiring, largest, pairs = wiring_figures(extracted)
        report.update(netlist_sha256=digest, capacitors_scaled=changed, wiring_ff=wiring, largest_couplings_ff=largest, pairs_ff=pairs)
        print_wiring(extracted, pairs)
        print(f"comparison netlist {compared}: {changed} capacitors on {', '.join(STORAGE_NODES)} scaled by {factor:g}", flush=True)

        # run the two benches, one folder a worker
        runs = {"extracted": snapshot, "wireless": compared}
        labels = {"extracted": "extracted", "wireless": label}
        jobs_list = [(run, labels[run], runs[run], folder / run, timeout_s) for run in RUNS]
        with ThreadPoolExecutor(max_workers=min(jobs, len(jobs_list))) as pool:
            times = dict(pool.map(_run, jobs_list))

        judgements = {
            direction: judge(times["extracted"][direction], times["wireless"][direction], LIMIT, direction in misses)
            for direction in DIRECTIONS
        }
    except (WiringError, ExtractionError, PredictionError, BenchError, KitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        report.update(verdict="error", exit=2, error=str(error))
        try:
            write_report(report_path, report)
        except OSError as report_error:
            print(f"error: no report written ({report_error})", file=sys.stderr)
        print(f"wiring allowance at {CORNER} {TEMP} C: cannot be judged: FAIL")
        return 2

    # print the two directions and the verdict
    print_directions(judgements, misses, label)
    report["directions"] = {
        direction: {
            "rising": RISING[direction], "extracted_ps": entry.extracted_ps, "wireless_ps": entry.wireless_ps,
            "ratio": entry.ratio, "verdict": entry.verdict, "reason": misses.get(direction, ""),
        }
        for direction, entry in judgements.items()
    }
    if factor != 0:
        # a copy that keeps wiring checks the bench, not the allowance, so it never passes
        line = f"no verdict: the comparison netlist keeps {factor:g} of the storage nodes' wiring, so this run is not the wiring allowance"
        code = 2
    else:
        line = verdict_line(judgements, pending_path)
        code = exit_code(judgements)
    report.update(verdict=line, exit=code)
    write_report(report_path, report)
    print(line)
    print(f"wrote {report_path}")
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sizer.wiring",
        description=f"Compare the write time of the extracted cell with its storage nodes' wiring removed, at {CORNER} and {TEMP} C.",
    )
    parser.add_argument("--netlist", default=str(EXTRACTED), help="extracted netlist of the cell")
    parser.add_argument("--jobs", type=int, default=2, help="benches run at once (two in all)")
    parser.add_argument("--folder", default=str(FOLDER), help="folder of the run folders and the report")
    parser.add_argument("--pending", default=str(PENDING), help="the pending list, whose wiring:write_0 and wiring:write_1 rows are the listed misses")
    parser.add_argument("--factor", type=float, default=0.0,
                        help="scale of the storage nodes' wiring in the comparison netlist; any value but 0 checks the bench and gives no verdict")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds that one ngspice run may take")
    args = parser.parse_args(argv)
    return check(args.netlist, args.folder, args.pending, args.jobs, args.factor, args.timeout)


if __name__ == "__main__":
    sys.exit(main())
