"""Predictions beside the sign-off figures"""

import argparse
import csv
import fnmatch
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from sizer.predict import COLUMNS, LIMITS, MISMATCH, NO_NETLIST, NOT_MEASURED, PredictionError, read_rows, sha256

ROOT = Path(__file__).resolve().parent.parent
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
OUT_COLUMNS = COLUMNS + ("ratio", "verdict")
MISS_KEYS = ("block", "row", "figure", "corner", "temp", "reason")
SOURCE_COLUMNS = ("netlist", "netlist_sha256", "extracted", "extracted_sha256")
SHA256 = re.compile(r"[0-9a-f]{64}")

AGREE = "agree"
LISTED = "listed miss"
MISS = "miss"
PENDING = "pending"
NO_BENCH = "no bench yet"
MISSING = "missing"
STALE = "listed but agrees"
ERROR = "error"
CENSORED = "beyond the bound"
VERDICTS = (AGREE, LISTED, MISS, PENDING, NO_BENCH, CENSORED, MISSING, STALE, ERROR)
# the qcrit figures that a run without a flip up to its bound prints as a lower bound, or not at all
CENSORED_FLAG = "critical_charge_censored"
CENSORED_BOUND = "qcrit.critical_charge_fc"
CENSORED_ABSENT = ("qcrit.weakest_is_qb_stored_1",)
FAILING = (MISS, MISSING, STALE, ERROR)


class InputError(RuntimeError):
    pass


@dataclass
class Line:
    fields: dict
    predicted: float
    ngspice: str = NOT_MEASURED
    ratio: str = ""
    verdict: str = ""
    why: str = ""

    @property
    def point(self):
        f = self.fields
        return (f["block"], f["row"], f["figure"], f["corner"], f["temp"])

    def name(self):
        block, row, figure, corner, temp = self.point
        where = f"{corner} {temp} C" if corner else "layout"
        return f"{block} {row} {figure} at {where}"


def _number(text, path, what):
    try:
        return float(text)
    except ValueError:
        raise InputError(f"{path}: {what}: '{text}' is not a number") from None


def _text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text file") from None


def _toml(path):
    try:
        return tomllib.loads(_text(path))
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None


def _read_csv(path, header):
    text = _text(path)
    if not text.strip():
        raise InputError(f"{path}: the file is empty")
    rows = list(csv.reader(text.splitlines()))
    if tuple(rows[0]) != header:
        raise InputError(f"{path}: the header is '{','.join(rows[0])}', not '{','.join(header)}'")

    # refuse a short or long line rather than pad it
    body = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise InputError(f"{path}: line {number} has {len(row)} fields, not {len(header)}")
        body.append((number, dict(zip(header, row))))
    return body


def read_predictions(path):
    lines = []
    for number, fields in _read_csv(path, COLUMNS):
        if not fields["block"] or not fields["row"] or not fields["figure"]:
            raise InputError(f"{path}: line {number} lacks a block, row or figure")
        if bool(fields["corner"]) != bool(fields["temp"]):
            raise InputError(f"{path}: line {number} gives a corner without a temperature or the reverse")
        if fields["temp"]:
            try:
                fields["temp"] = str(int(fields["temp"]))
            except ValueError:
                raise InputError(f"{path}: line {number}: temperature '{fields['temp']}' is not a whole number") from None
        predicted = _number(fields["predicted"], path, f"line {number} predicted")

        # a view is named with its hash, or as none without one
        for view in ("netlist", "extracted"):
            name, digest = fields[view], fields[f"{view}_sha256"]
            if not name or (name == NO_NETLIST) != (digest == "") or (digest and not SHA256.fullmatch(digest)):
                raise InputError(f"{path}: line {number} gives {view} '{name}' with sha256 '{digest}', not a file and its sha256 or {NO_NETLIST}")
        fields["line"] = number
        lines.append(Line(fields, predicted))
    if not lines:
        raise InputError(f"{path}: the file has a header and no lines")
    return lines


def read_values(path):
    values = {}
    for number, fields in _read_csv(path, VALUE_COLUMNS):
        key = (fields["row"], fields["where"])
        if key in values:
            raise InputError(f"{path}: line {number} repeats row {fields['row']} at {fields['where']}")
        values[key] = (fields["value"], _number(fields["value"], path, f"line {number} value"), fields["unit"])
    return values


def read_pending(path):
    keys = []
    for number, line in enumerate(_text(path).splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise InputError(f"{path}: line {number} gives key {parts[0]} without a reason")
        keys.append(parts[0])
    return keys


def read_misses(path):
    table = _toml(path)
    entries = table.get("miss", [])
    if set(table) - {"miss"} or not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise InputError(f"{path}: only [[miss]] entries belong here")

    # key each entry as predictions.csv names its point
    misses = {}
    for index, entry in enumerate(entries, start=1):
        if set(entry) != set(MISS_KEYS):
            raise InputError(f"{path}: entry {index} has keys {', '.join(sorted(entry))}, not {', '.join(MISS_KEYS)}")
        if not str(entry["reason"]).strip():
            raise InputError(f"{path}: entry {index} gives no reason")
        key = tuple(str(entry[name]) for name in MISS_KEYS[:-1])
        if key in misses:
            raise InputError(f"{path}: entry {index} repeats {' '.join(key)}")
        misses[key] = entry["reason"]
    return misses


def read_config(path):
    table = _toml(path)
    benches = table.get("bench", [])
    if not isinstance(benches, list) or not all(isinstance(bench, dict) and isinstance(bench.get("name"), str) for bench in benches):
        raise InputError(f"{path}: a [[bench]] entry has no name")
    cells = table.get("cell", [])
    if not isinstance(cells, list) or not all(isinstance(cell, dict) for cell in cells):
        raise InputError(f"{path}: a [[cell]] entry is not a table")
    return {bench["name"] for bench in benches}, {cell.get("name"): cell for cell in cells}


def read_report(path):
    # the sign-off run names each file it read with its sha256
    try:
        report = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: not JSON ({error})") from None
    inputs = report.get("inputs") if isinstance(report, dict) else None
    if not isinstance(inputs, dict):
        raise InputError(f"{path}: no 'inputs' object, so the files of the sign-off run are unknown")
    for name, digest in inputs.items():
        if not isinstance(digest, str) or not SHA256.fullmatch(digest):
            raise InputError(f"{path}: input {name} has '{digest}', not a sha256")
    return inputs


def read_log_figure(folder, name):
    # a figure may come from the deck, the post script or a command bench; all must agree if several print it
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)(\s.*)?$")
    found = []
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if not path.is_file():
            continue
        for number, text in enumerate(path.read_text(errors="replace").splitlines(), start=1):
            match = pattern.match(text)
            if match:
                found.append((match.group(1), _number(match.group(1), path, f"line {number} {name}"), path))
    if len({value for _, value, _ in found}) > 1:
        printed = ", ".join(f"{text} in {path}" for text, _, path in found)
        raise InputError(f"{folder}: {name} is printed with different values: {printed}")
    return found[0][:2] if found else None


def compare(predicted, measured, binary):
    if not all(math.isfinite(value) and value >= 0 for value in (predicted, measured)):
        return ERROR, "", f"a negative or non-finite value: predicted {predicted:g}, ngspice {measured:g}"
    ratio = f"{predicted / measured:.6g}" if measured else ""
    if binary:
        return (AGREE if predicted == measured else MISS), ratio, ""

    # a zero on the ngspice side agrees only with a zero prediction
    if measured == 0:
        return (AGREE if predicted == 0 else MISS), ratio, ""
    return (AGREE if 0.5 < predicted / measured < 2 else MISS), ratio, ""


def is_binary(row):
    return row.get("max") == 0 or row.get("min") == 1


class Signoff:
    def __init__(self, folder, configs, pending, misses):
        self.folder = Path(folder)
        self.configs = Path(configs)
        self.pending = read_pending(pending)
        self.misses = misses
        self.values, self.benches, self.cells, self.rows = {}, {}, {}, {}

    def load(self, block):
        if block in self.rows:
            return
        if block not in LIMITS:
            raise InputError(f"predictions name block {block}, which has no specification")
        try:
            self.rows[block] = {row["name"]: row for _, row, _, _ in read_rows(block, LIMITS[block])}
        except PredictionError as error:
            raise InputError(str(error)) from None
        self.benches[block], self.cells[block] = read_config(self.configs / f"{block}.toml")
        path = self.folder / block / "spec" / "values.csv"
        self.values[block] = read_values(path) if path.exists() else None

    def check_sources(self, block, lines, predictions):
        # every line of a block names the same netlist and extraction
        sources = {}
        for line in lines:
            sources.setdefault(tuple(line.fields[name] for name in SOURCE_COLUMNS), line)
        if len(sources) > 1:
            first, second = list(sources.values())[:2]
            raise InputError(
                f"{predictions}: lines {first.fields['line']} and {second.fields['line']} of {block} name different netlists or extractions"
            )
        netlist, netlist_sha, extracted, extracted_sha = next(iter(sources))

        # a run that measured something must say what it read
        report_path = self.folder / block / "report.json"
        if not report_path.exists():
            if self.values[block] is not None:
                raise InputError(f"{report_path}: missing, so the netlist of the sign-off run beside values.csv is unknown")
            return
        inputs = read_report(report_path)

        # match the schematic against the run's inputs
        cell = self.cells[block].get(block)
        if cell is None:
            raise InputError(f"{self.configs / f'{block}.toml'}: no [[cell]] named {block}, so its schematic is unknown")
        schematic = cell.get("schematic", "")
        listed = inputs.get(schematic)
        if netlist == NO_NETLIST and listed is not None:
            raise InputError(f"{block}: the predictions used no netlist, but the sign-off run read {schematic} (sha256 {listed})")
        if netlist != NO_NETLIST and listed != netlist_sha:
            run_side = f"{schematic} (sha256 {listed})" if listed else f"no {schematic or 'schematic'}"
            raise InputError(f"{block}: the predictions were made from {netlist} (sha256 {netlist_sha}), but the sign-off run from {run_side}")

        # match the extraction against the run's own extracted cell
        own = self.folder / block / "netlists" / f"{block}.spice"
        try:
            own_sha = sha256(own) if own.exists() else None
        except PredictionError as error:
            raise InputError(str(error)) from None
        if extracted == NO_NETLIST and own_sha is not None:
            raise InputError(f"{block}: the predictions used no extracted netlist, but the sign-off run measured {own} (sha256 {own_sha})")
        if extracted != NO_NETLIST and own_sha != extracted_sha:
            run_side = f"{own} (sha256 {own_sha})" if own_sha else f"no extracted cell {own}"
            raise InputError(f"{block}: the predictions were made from {extracted} (sha256 {extracted_sha}), but the sign-off run measured {run_side}")

    def is_pending(self, block, row):
        return any(fnmatch.fnmatchcase(f"{block}:spec:{row}", key) for key in self.pending)

    def find(self, line):
        # the row's own figure stands in values.csv; the others only in the run's logs
        block, row, figure, corner, temp = line.point
        spec = self.rows[block].get(row)
        if spec is None:
            raise InputError(f"predictions name row {row}, which the {block} specification does not hold")
        base = figure.removesuffix(MISMATCH)
        values = self.values[block] or {}
        if not corner:
            found = [entry for (name, _), entry in values.items() if name == row]
            if len(found) > 1:
                raise InputError(f"values.csv of {block} gives row {row} {len(found)} times")
            return (found[0][0], found[0][1], found[0][2]) if found else None
        if base == spec["figure"]:
            where = f"{corner} temp={temp}"
            if "samples" not in spec:
                return values.get((row, where))

            if "statistic" not in spec:
                return self.worst_sample(block, row, spec, where)

            # a row over mismatch names its statistic after the point (tt temp=27, mean of 40 samples)
            statistic = f"{where}, {spec['statistic']} of {spec['samples']} samples"
            found = [entry for (name, place), entry in values.items() if name == row and place in (where, statistic)]
            if len(found) > 1:
                raise InputError(f"values.csv of {block} gives row {row} at {where} {len(found)} times")
            return found[0] if found else None
        bench, _, name = base.partition(".")
        found = read_log_figure(self.folder / block / "spec" / bench / f"{corner}_temp_{temp}", name)
        return (found[0], found[1], None) if found else None

    def worst_sample(self, block, row, spec, where):
        # a row that every sample must hold gives one value a sample (tt temp=27 sample 7); take the worst
        values = self.values[block] or {}
        found = {}
        for (name, place), entry in values.items():
            sample = place.removeprefix(f"{where} sample ")
            if name == row and place != sample and sample.isdigit():
                found[int(sample)] = entry
        if not found:
            return None
        expected = set(range(1, spec["samples"] + 1))
        if set(found) != expected:
            missing = sorted(expected - set(found))
            extra = sorted(set(found) - expected)
            raise InputError(
                f"values.csv of {block} gives row {row} at {where} for {len(found)} samples, not samples 1 to {spec['samples']}"
                f" (missing {missing[:5]}, beyond {extra[:5]})"
            )
        if ("min" in spec) == ("max" in spec):
            raise InputError(f"row {row} of {block} needs exactly one of min and max to pick its worst sample")
        pick = max if "max" in spec else min
        return pick(found.values(), key=lambda entry: entry[1])

    def censored(self, block, corner, temp):
        # whether the qcrit run at this point found no flip up to its bound
        if not corner:
            return False
        found = read_log_figure(self.folder / block / "spec" / "qcrit" / f"{corner}_temp_{temp}", CENSORED_FLAG)
        if found is None:
            return False
        if found[1] not in (0.0, 1.0):
            raise InputError(f"{block} qcrit at {corner} {temp} C prints {CENSORED_FLAG} = {found[0]}, not 0 or 1")
        return found[1] == 1.0

    def judge_censored(self, line, found):
        # the run's figure is a lower bound: a prediction of no flip, or one above half the bound, may hold
        block, _, figure, corner, temp = line.point
        base = figure.removesuffix(MISMATCH)
        if base in CENSORED_ABSENT and found is None:
            return CENSORED, "the run found no flip up to its bound, so it prints no such figure"
        if base == CENSORED_BOUND and found is not None:
            text, bound, _ = found
            line.ngspice = text
            if line.predicted == math.inf or (math.isfinite(line.predicted) and line.predicted > bound / 2):
                return CENSORED, f"ngspice holds at its bound of {bound:g} fC, a lower bound; predicted {line.predicted:g}"
            return MISS, f"ngspice holds at its bound of {bound:g} fC, more than twice the prediction of {line.predicted:g}"
        return None

    def judge(self, line):
        block, row, figure, corner, temp = line.point
        spec = self.rows[block].get(row, {})
        found = self.find(line)
        listed = line.point in self.misses
        if figure.removesuffix(MISMATCH).startswith("qcrit.") and self.censored(block, corner, temp):
            verdict = self.judge_censored(line, found)
            if verdict is not None:
                return verdict

        # fail a missing figure of a configured bench even on a pending row, which may miss its limit but not its figure
        if found is None:
            bench = figure.removesuffix(MISMATCH).split(".")[0]
            if corner and bench in self.benches[block]:
                return MISSING, f"no ngspice figure, though bench {bench} is configured"
            if self.is_pending(block, row):
                return PENDING, ""
            if corner:
                return NO_BENCH, ""
            return MISSING, "no ngspice figure, and the row is not pending"

        text, measured, unit = found
        line.ngspice = text
        if unit is not None and unit != line.fields["unit"]:
            return ERROR, f"the unit is {unit!r} in values.csv and {line.fields['unit']!r} in predictions.csv"
        binary = is_binary(spec) and figure.removesuffix(MISMATCH) == spec["figure"] and "samples" not in spec
        if binary and not {line.predicted, measured} <= {0.0, 1.0}:
            return ERROR, f"a 0/1 figure reads predicted {line.predicted:g}, ngspice {measured:g}"
        verdict, line.ratio, why = compare(line.predicted, measured, binary)
        if verdict == MISS and listed:
            return LISTED, self.misses[line.point]
        if verdict == AGREE and listed:
            return STALE, "listed as a miss but agrees: remove it from the list"
        return verdict, why


def run(predictions, signoff, pending, misses_path, configs, out):
    lines = read_predictions(predictions)
    misses = read_misses(misses_path)
    board = Signoff(signoff, configs, pending, misses)
    for line in lines:
        board.load(line.fields["block"])

    # tie each block's predictions to the views of its sign-off run
    for block in sorted({line.fields["block"] for line in lines}):
        board.check_sources(block, [line for line in lines if line.fields["block"] == block], predictions)

    # check that each listed miss names a predicted point
    points = {line.point for line in lines}
    for key in misses:
        if key not in points:
            raise InputError(f"{misses_path}: the listed miss {' '.join(key)} names no line of {predictions}")

    # allow a block without values.csv only while none of its figures can be there
    for block in sorted({line.fields["block"] for line in lines}):
        if board.values[block] is not None:
            continue
        for line in (line for line in lines if line.fields["block"] == block):
            verdict, _ = board.judge(line)
            if verdict not in (PENDING, NO_BENCH):
                path = board.folder / block / "spec" / "values.csv"
                raise InputError(f"{path}: missing, yet {line.name()} is neither pending nor without a bench")

    for line in lines:
        line.verdict, line.why = board.judge(line)

    # write the joined table
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(OUT_COLUMNS)
        for line in lines:
            writer.writerow([line.ngspice if name == "ngspice" else line.fields[name] for name in COLUMNS] + [line.ratio, line.verdict])
    return lines, out


def print_table(lines):
    print(f"{'block':<9} {'row':<16} {'figure':<44} {'corner':<6} {'temp':>5} {'predicted':>10} {'ngspice':>10} {'unit':<4} {'ratio':>7}  verdict")
    for line in lines:
        f = line.fields
        ngspice = f"{float(line.ngspice):.4g}" if line.ngspice != NOT_MEASURED else "-"
        ratio = f"{float(line.ratio):.3g}" if line.ratio else "-"
        print(
            f"{f['block']:<9} {f['row']:<16} {f['figure']:<44} {f['corner']:<6} {f['temp']:>5} "
            f"{f['predicted']:>10} {ngspice:>10} {f['unit']:<4} {ratio:>7}  {line.verdict}"
        )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizer.predictions", description="Set the predicted figures beside the sign-off figures.")
    parser.add_argument("--predictions", default=str(ROOT / "build" / "report" / "predictions.csv"))
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff"), help="folder holding each configuration's sign-off run")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--misses", default=str(ROOT / "sizer" / "prediction_misses.toml"))
    parser.add_argument("--configs", default=str(ROOT / "signoff"), help="folder of the configurations, one BLOCK.toml each")
    parser.add_argument("--out", default=str(ROOT / "build" / "report" / "predictions_vs_ngspice.csv"))
    args = parser.parse_args(argv)

    try:
        lines, out = run(args.predictions, args.signoff, args.pending, args.misses, args.configs, args.out)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print_table(lines)

    # name every point that fails or is listed
    print()
    for line in lines:
        if line.verdict in FAILING or line.verdict == LISTED:
            why = f"; {line.why}" if line.why else ""
            print(f"{line.verdict}: {line.name()}: predicted {line.fields['predicted']}, ngspice {line.ngspice}, ratio {line.ratio or '-'}{why}")

    counts = {verdict: sum(line.verdict == verdict for line in lines) for verdict in VERDICTS}
    failed = any(counts[verdict] for verdict in FAILING)
    summary = ", ".join(f"{verdict} {counts[verdict]}" for verdict in VERDICTS)
    print(f"wrote {out}: {len(lines)} lines")
    print(f"predictions beside ngspice: {summary}: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
