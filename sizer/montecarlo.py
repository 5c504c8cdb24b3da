"""RSP-14T Monte Carlo strikes"""

import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from sizer import qcrit

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/rsp14t.toml"
BUILD = ROOT / "build" / "mc"
TABLE = ROOT / "doc" / "montecarlo.rst"
STRIKE_SAMPLES = 500
QCRIT_SAMPLES = 100
STRIKE_CHARGE_FC = 24.0
TYPICAL = ("tt", 27)
FLIP = re.compile(r"^\s*flip_weakest\s*=\s*(\S+)\s*$")


class MonteCarloError(RuntimeError):
    pass


def clopper_pearson(failures, samples, confidence=0.95):
    # the exact two-sided interval of a binomial share
    from scipy.stats import beta

    counts = all(isinstance(value, int) and not isinstance(value, bool) for value in (failures, samples))
    if not counts or samples < 1 or not 0 <= failures <= samples:
        raise MonteCarloError(f"{failures} failures in {samples} samples is not a count")
    if not 0 < confidence < 1:
        raise MonteCarloError(f"confidence {confidence} is not between 0 and 1")
    alpha = 1.0 - confidence
    low = 0.0 if failures == 0 else float(beta.ppf(alpha / 2, failures, samples - failures + 1))
    high = 1.0 if failures == samples else float(beta.ppf(1 - alpha / 2, failures + 1, samples - failures))
    return low, high


def read_flip(log):
    # one flip_weakest of 0 or 1 a sample, or the sample fails
    if not log.is_file():
        raise MonteCarloError(f"{log}: missing, so the sample has no figure")
    values = []
    for line in log.read_text(errors="replace").splitlines():
        match = FLIP.match(line)
        if match:
            values.append(match.group(1))
    if len(values) != 1:
        raise MonteCarloError(f"{log}: {len(values)} values of flip_weakest, not one")
    try:
        value = float(values[0])
    except ValueError:
        raise MonteCarloError(f"{log}: flip_weakest reads '{values[0]}', not a number") from None
    if value not in (0.0, 1.0):
        raise MonteCarloError(f"{log}: flip_weakest reads {values[0]}, not 0 or 1")
    return int(value)


def read_flips(folder, samples):
    # each sample's run folder ends in _sample_N
    spec = Path(folder) / "spec" / "strike_mc"
    flips = []
    for sample in range(1, samples + 1):
        found = sorted(spec.glob(f"*_sample_{sample}"))
        if len(found) != 1:
            raise MonteCarloError(f"{spec}: {len(found)} run folders of sample {sample}, not one")
        flips.append(read_flip(found[0] / "run.log"))
    return flips


def run_strike_mc(corner, temp, samples, jobs, out):
    out = Path(out)
    shown = out.relative_to(ROOT) if out.is_relative_to(ROOT) else out
    command = [
        "signoff", "sim", CONFIG, "strike_mc", "--corner", corner, "--at", f"temp={temp}",
        "--samples", str(samples), "-j", str(jobs), "--out", str(shown),
    ]
    print(f"  {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "sim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MonteCarloError(f"signoff sim exited with {result.returncode}; see {Path(out) / 'sim.log'}")
    return read_flips(out, samples), " ".join(command)


def weakest_point(report, cell):
    # the study's least critical charge, read from a table made on this extraction
    path = Path(report)
    if not path.is_file():
        raise MonteCarloError(f"{path}: missing; run make qcrit first")
    digest = qcrit.sha256(cell)
    lines = list(csv.reader(path.read_text().splitlines()))
    if len(lines) < 2 or tuple(lines[0]) != qcrit.REPORT_COLUMNS:
        raise MonteCarloError(f"{path}: not a critical charge table of {', '.join(qcrit.REPORT_COLUMNS)}")
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(qcrit.REPORT_COLUMNS):
            raise MonteCarloError(f"{path}: line {number} has {len(line)} fields, not {len(qcrit.REPORT_COLUMNS)}")
    rows = [dict(zip(qcrit.REPORT_COLUMNS, line)) for line in lines[1:]]
    if any(row["extracted_sha256"] != digest for row in rows):
        raise MonteCarloError(f"{path}: made on another extraction than {cell}; run make qcrit again")
    flipping = []
    for row in rows:
        if row["critical_charge_fc"] == "none":
            continue
        try:
            charge = float(row["critical_charge_fc"])
            flipping.append((charge, row["node"], int(row["stored"]), row["corner"], int(row["temp"])))
        except ValueError:
            charge = math.nan
        if not math.isfinite(charge):
            raise MonteCarloError(f"{path}: the line of {row['node']} {row['corner']} {row['temp']} is garbled")
    if not flipping:
        raise MonteCarloError(f"{path}: no node-state flips up to the bound")
    charge, node, stored, corner, temp = min(flipping)
    return node, stored, corner, temp, charge


def qcrit_statistics(results):
    # each sample's least critical charge over the two candidates
    by_seed = {}
    for _, _, seed, result in results:
        by_seed.setdefault(seed, []).append(result)
    least, censored, weaker = [], 0, {}
    for seed in sorted(by_seed):
        flipping = [result for result in by_seed[seed] if result.flipped]
        if flipping:
            first = min(flipping, key=lambda result: (result.charge_fc, result.node, result.stored))
            least.append(first.charge_fc)
            name = qcrit.state_name(first.node, first.stored)
            weaker[name] = weaker.get(name, 0) + 1
        else:
            censored += 1
    if len(least) < 2:
        raise MonteCarloError(f"only {len(least)} samples flip up to the bound, too few for a spread")
    values = np.array(least)
    if not values.std(ddof=1) > 0:
        raise MonteCarloError(f"all {len(least)} samples give the same critical charge, so the mismatch did not reach the cell")
    return {
        "samples": len(by_seed),
        "flipping": len(least),
        "censored": censored,
        "mean_fc": float(values.mean()),
        "sigma_fc": float(values.std(ddof=1)),
        "least_fc": float(values.min()),
        "below_row": int(np.sum(values <= STRIKE_CHARGE_FC)),
        "runs": sum(result.runs for _, _, _, result in results),
        "weaker": dict(sorted(weaker.items())),
    }


def table_text(strikes, distribution, point, digest, date):
    node, stored, corner, temp, charge = point
    lines = [
        ".. generated by make mc (python -m sizer.montecarlo); rerun it to rewrite this file",
        "",
        "Monte Carlo strikes",
        "===================",
        "",
        f"The figures were written by ``make mc`` on {date}, on the extracted cell with sha256 ``{digest}``.",
        f"The critical charge study puts the weakest node-state at {node} with a stored {stored}, {charge:.1f} fC at {corner} and {temp} °C.",
        "",
        "Strike on the weakest candidates",
        "--------------------------------",
        "",
        "Each sample strikes QB with a stored 1 and Q with a stored 0 by 24 fC (the ``strike_mc`` bench), through ``signoff sim`` with the kit's mismatch sections and one fixed seed a sample.",
        "The bound is the upper end of the two-sided 95% Clopper-Pearson interval of the share of samples that flip.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Temperature (°C)",
        "     - Samples",
        "     - Flipped",
        "     - 95% upper bound",
        "     - Command",
    ]
    for (where_corner, where_temp), entry in strikes.items():
        lines += [
            f"   * - {where_corner}",
            f"     - {where_temp}",
            f"     - {entry['samples']}",
            f"     - {entry['failures']}",
            f"     - {100 * entry['high']:.2f} %",
            f"     - ``{entry['command']}``",
        ]
    lines += [
        "",
        "Critical charge under mismatch",
        "------------------------------",
        "",
        f"At {corner} and {temp} °C each of {distribution['samples']} samples (seeds 1 to {distribution['samples']}, ``mos_{corner}_mismatch``) bisects both candidates with the study's source and bound, in {distribution['runs']} ngspice runs through a process pool (``python -m sizer.montecarlo``), and keeps the lesser of the two.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Value",
        f"   * - samples that flip up to {qcrit.BOUND_FC:g} fC",
        f"     - {distribution['flipping']} of {distribution['samples']}",
        "   * - mean",
        f"     - {distribution['mean_fc']:.1f} fC",
        "   * - sigma",
        f"     - {distribution['sigma_fc']:.2f} fC",
        "   * - least",
        f"     - {distribution['least_fc']:.1f} fC",
        f"   * - samples at or under {STRIKE_CHARGE_FC:g} fC",
        f"     - {distribution['below_row']}",
        "   * - margin of the mean to 24 fC",
        f"     - {(distribution['mean_fc'] - STRIKE_CHARGE_FC) / distribution['sigma_fc']:.1f} sigma",
    ]
    for name, count in distribution["weaker"].items():
        node, _, stored = name.partition("_stored_")
        lines += [f"   * - samples in which {node.upper()} with a stored {stored} is the weaker", f"     - {count}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizer.montecarlo", description="Monte Carlo strikes of the RSP-14T cell.")
    parser.add_argument("--cell", default=str(qcrit.EXTRACTED))
    parser.add_argument("--report", default=str(qcrit.REPORT), help="the critical charge study's table")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--strike-samples", type=int, default=STRIKE_SAMPLES)
    parser.add_argument("--qcrit-samples", type=int, default=QCRIT_SAMPLES)
    parser.add_argument("--table", default=str(TABLE))
    args = parser.parse_args(argv)

    try:
        point = weakest_point(args.report, args.cell)
        node, stored, corner, temp, charge = point
        print(f"weakest point of the study: {node} with a stored {stored}, {charge:.1f} fC at {corner} {temp} C", flush=True)

        # strike the candidates at the weakest point and at the typical one
        strikes = {}
        for where in dict.fromkeys([(corner, temp), TYPICAL]):
            print(f"strike_mc: {args.strike_samples} samples at {where[0]} {where[1]} C", flush=True)
            flips, command = run_strike_mc(where[0], where[1], args.strike_samples, args.jobs, BUILD / f"strike_{where[0]}_{where[1]}")
            failures = sum(flips)
            low, high = clopper_pearson(failures, len(flips))
            strikes[where] = {"samples": len(flips), "failures": failures, "low": low, "high": high, "command": command}
            print(f"  {where[0]} {where[1]} C: {failures} of {len(flips)} samples flip; 95% Clopper-Pearson interval {100 * low:.2f} to {100 * high:.2f} %", flush=True)

        # bisect both candidates in every sample at the weakest point
        print(f"critical charge: {args.qcrit_samples} samples at {corner} {temp} C", flush=True)
        jobs = [
            (str(args.cell), corner, temp, seed, candidate, candidate_stored, qcrit.BOUND_FC, qcrit.RUNS)
            for seed in range(1, args.qcrit_samples + 1) for candidate, candidate_stored in qcrit.CANDIDATES
        ]
        results = qcrit.run_pool(jobs, args.jobs, BUILD / "qcrit")
        distribution = qcrit_statistics(results)
        print(
            f"  mean {distribution['mean_fc']:.1f} fC, sigma {distribution['sigma_fc']:.2f} fC, least {distribution['least_fc']:.1f} fC, "
            f"{distribution['below_row']} at or under {STRIKE_CHARGE_FC:g} fC, {distribution['censored']} with no flip up to {qcrit.BOUND_FC:g} fC"
        )
        text = table_text(strikes, distribution, point, qcrit.sha256(args.cell), datetime.date.today().isoformat())
        Path(args.table).write_text(text)
        print(f"wrote {args.table}")
    except (MonteCarloError, qcrit.QcritError, qcrit.PredictionError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
