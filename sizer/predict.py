"""Predicted figures of every specification row"""

import argparse
import csv
import hashlib
import math
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from sizer import devices, equations
from sizer.netlist import netlist_lines
from sizer.parasitics import ExtractionError, read_extracted
from sizer.sizing import SizingError, load_sizing
from sizer.strongarm import StrongArmError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = {
    "rsp14t": ROOT / "signoff" / "rsp14t.limits.toml",
    "strongarm": ROOT / "signoff" / "strongarm.limits.toml",
}
NOT_MEASURED = "not measured yet"
# a row with samples reads its figure over mismatch
MISMATCH = "#mismatch"
COLUMNS = (
    "block", "row", "figure", "corner", "temp", "predicted", "unit", "limit", "ngspice", "note",
    "netlist", "netlist_sha256", "extracted", "extracted_sha256",
)
# the source columns of a block whose prediction read no netlist
NO_NETLIST = "none"
NO_SOURCES = (NO_NETLIST, "", NO_NETLIST, "")


class PredictionError(RuntimeError):
    pass


def read_rows(block, path):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PredictionError(f"{path}: cannot read the specification ({error})") from error
    corners = [corner["name"] for corner in table.get("corner", [])]
    base_temps = {corner["name"]: corner["temp"] for corner in table.get("corner", [])}
    rows = table.get("spec", [])
    if not corners or not rows:
        raise PredictionError(f"{path}: the specification has no corners or no rows")

    # list every point at which each row is held
    points = []
    for row in rows:
        if "cell" not in row:
            points.append((block, row, None, None))
            continue
        for corner in row.get("corners", corners):
            if corner not in base_temps:
                raise PredictionError(f"{path}: row {row['name']} names corner {corner}, which the file does not define")
            for temp in row.get("at", {}).get("temp", [base_temps[corner]]):
                points.append((block, row, corner, int(temp)))
    return points


def _limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    if row.get("stretch"):
        parts.append("stretch")
    return " ".join(parts)


# continuous figures that stand beside a row: both write directions, and the strike rows'
# excursions and critical charge, through which a 0/1 row is compared
EXTRAS = {
    "write_time": ("write_time.write_0_ps", "write_time.write_1_ps"),
    "strike_mc": ("qcrit.critical_charge_fc", "qcrit.weakest_is_qb_stored_1"),
}
for _node, (_, _blocking) in equations.STRIKES.items():
    EXTRAS[f"strike_{_node.lower()}"] = (
        f"strike.{_node.lower()}_excursion_mv",
        f"strike.{_node.lower()}_blocking_{_blocking.lower()}_excursion_mv",
    )

UNITS = {"mv": "mV", "ps": "ps", "fc": "fC"}
# figures whose name ends in no unit
NO_UNIT = ("qcrit.weakest_is_qb_stored_1",)

# figures of the cell that each bench name needs
CELL_KINDS = {
    "snm": "snm",
    "write_trip": "write_margin",
    "write_time": "write_time",
    "strike": "strike",
    "strike_mc": "critical_charge",
    "leakage": "leakage",
}


def flips_at_row_charge(critical):
    # a strike of the row's charge flips the weakest node when its critical charge is no more
    if not critical.flipped:
        return 0.0
    return 1.0 if critical.charge_fc <= 1e15 * equations.STRIKE_CHARGE_C else 0.0


COMPARATOR_BENCHES = ("decision", "offset")


def cell_point(job):
    # all cell figures at one corner and temperature, in one worker
    sizing_path, extracted_path, corner, temp, kinds = job
    sizing = load_sizing(sizing_path)
    extracted = read_extracted(extracted_path) if extracted_path else None
    cell = equations.Cell(sizing, corner, temp, extracted=extracted)
    figures, notes, extras = {}, {}, {}
    if "snm" in kinds:
        figures["snm.hold_snm_mv"] = equations.snm_mv(cell, read=False)
        figures["snm.read_snm_mv"] = equations.snm_mv(cell, read=True)
    if "write_margin" in kinds:
        figures["write_trip.write_margin_mv"] = equations.write_margin_mv(cell)
    if "write_time" in kinds:
        writes = [equations.write_time(cell, value) for value in (0, 1)]
        worst = equations.worst_write(writes)
        figures["write_time.write_time_ps"] = worst.time_ps
        for write in writes:
            figures[f"write_time.write_{write.value}_ps"] = write.time_ps
            phases = ", ".join(f"{p:.0f}" for p in write.phases_ps)
            notes[f"write_time.write_{write.value}_ps"] = (
                f"phases {phases} ps, undershoot {1000 * write.undershoot_v:.0f} mV"
            )
        notes["write_time.write_time_ps"] = f"worse direction: a {worst.value} written"

        # load each storage node with 1 fF more in turn
        _, extras["sensitivity"] = equations.write_time_sensitivity(sizing, corner, temp, extracted=extracted)
        extras["writes"] = {write.value: write.time_ps for write in writes}
    if "strike" in kinds:
        for node, result in equations.peak_excursions(cell).items():
            name = node.lower()
            figures[f"strike.flip_{name}"] = 1.0 if result["flipped"] else 0.0
            figures[f"strike.{name}_excursion_mv"] = result["struck_mv"]
            figures[f"strike.{name}_blocking_{result['blocking'].lower()}_excursion_mv"] = result["blocking_mv"]
    if "critical_charge" in kinds:
        # the lesser of the two candidates, as the sign-off bench qcrit bisects them
        critical, stored = equations.weakest_candidate(cell)
        figures["qcrit.critical_charge_fc"] = critical.charge_fc if critical.flipped else math.inf
        figures["qcrit.weakest_is_qb_stored_1"] = 1.0 if (critical.node, stored) == ("QB", 1) else 0.0
        figures["strike_mc.flip_weakest" + MISMATCH] = flips_at_row_charge(critical)
        notes["qcrit.critical_charge_fc"] = f"{critical.node}, stored {stored}: {critical.note}"
        notes["qcrit.weakest_is_qb_stored_1"] = f"the equations' weakest is {critical.node} with a stored {stored}"
        notes["strike_mc.flip_weakest" + MISMATCH] = "nominal devices, no mismatch in the model"
    if "leakage" in kinds:
        result = equations.leakage(cell)
        figures["leakage.leakage_pa"] = result.total_pa
        notes["leakage.leakage_pa"] = (
            f"channel {result.channel_pa:.1f} pA, gate {result.gate_pa:.1f} pA, stack factor {result.stack_factor:.1f}"
        )
    return corner, temp, figures, notes, extras


def comparator_point(job):
    sizing_path, corner, temp, kinds = job
    sizing = load_sizing(sizing_path, cell="strongarm")
    figures, notes = {}, {}
    if "decision" in kinds:
        decision_ps, parts = equations.decision_time_ps(sizing, corner, temp)
        verdict = equations.decides(sizing, corner, temp)
        figures["decision.decision_ps"] = decision_ps
        figures["decision.correct"] = float(verdict.decides)
        figures["decision.correct" + MISMATCH] = verdict.decides_mismatch
        notes["decision.decision_ps"] = (
            f"integrate {parts.integrate_ps:.0f}, fall {parts.fall_ps:.0f}, regenerate {parts.regenerate_ps:.0f}, "
            f"inverter {parts.inverter_ps:.0f} ps"
        )
        notes["decision.correct" + MISMATCH] = "probability that all 40 samples decide right"
    if "offset" in kinds:
        sigma, breakdown = equations.offset_sigma_mv(sizing, corner, temp)
        figures["offset.offset_mv" + MISMATCH] = sigma
        notes["offset.offset_mv" + MISMATCH] = (
            f"pair {breakdown.pair_mv:.1f}, latch nMOS {breakdown.latch_n_mv:.1f}, latch pMOS {breakdown.latch_p_mv:.1f}, "
            f"rest {breakdown.rest_mv:.1f} mV"
        )
    return corner, temp, figures, notes, {}


def sha256(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise PredictionError(f"{path}: cannot read ({error.strerror})") from None


def check_netlist(sizing_path, netlist_path, cell="rsp14t"):
    # write the schematic from the sizing in memory and compare it with the file
    try:
        data = Path(netlist_path).read_bytes()
    except OSError as error:
        raise PredictionError(f"{netlist_path}: cannot read ({error.strerror})") from None
    try:
        expected = netlist_lines(load_sizing(sizing_path, cell=cell))
    except ValueError as error:
        raise PredictionError(f"{sizing_path}: cannot write its netlist ({error})") from None
    written = data.decode(errors="replace").split("\n")
    if written != expected + [""]:
        last = min(len(written), len(expected) + 1) + 1
        number = next((n for n, (a, b) in enumerate(zip(written, expected + [""]), start=1) if a != b), last)
        found = written[number - 1] if number <= len(written) else "(end of file)"
        option = "" if cell == "rsp14t" else " --comparator"
        raise PredictionError(
            f"{netlist_path}: not the netlist of {sizing_path}: line {number} reads '{found.strip()}'; "
            f"write it with python -m sizer.netlist{option} --sizing {sizing_path} --out {netlist_path}"
        )
    return hashlib.sha256(data).hexdigest()


def check_extracted(extracted_path, sources):
    # refuse an extraction older than a view it is made from, as make would remake it
    try:
        extracted_time = Path(extracted_path).stat().st_mtime_ns
    except OSError as error:
        raise PredictionError(f"{extracted_path}: cannot read ({error.strerror})") from None
    for source in sources:
        try:
            source_time = Path(source).stat().st_mtime_ns
        except OSError as error:
            raise PredictionError(f"{source}: cannot read ({error.strerror}), so the age of {extracted_path} cannot be checked") from None
        if extracted_time < source_time:
            raise PredictionError(f"{extracted_path} is older than {source}, so it may be the wiring of another sizing; extract the cell again")
    return sha256(extracted_path)


def cell_sources(cell_sizing, netlist_path, extracted_path, gds_path):
    # name and hash the views that the cell's predictions read
    netlist_sha = check_netlist(cell_sizing, netlist_path) if netlist_path else ""
    extracted_sha = ""
    if extracted_path:
        extracted_sha = check_extracted(extracted_path, [path for path in (netlist_path, gds_path) if path])
    return (
        str(netlist_path) if netlist_path else NO_NETLIST, netlist_sha,
        str(extracted_path) if extracted_path else NO_NETLIST, extracted_sha,
    )


def comparator_sources(comparator_sizing, netlist_path):
    # the comparator has a schematic and no layout in this release, so no extraction
    if not netlist_path:
        return NO_SOURCES
    return (str(netlist_path), check_netlist(comparator_sizing, netlist_path, cell="strongarm"), NO_NETLIST, "")


def layout_area(sizing_path):
    from sizer.layout.rsp14t import build

    (x0, y0), (x1, y1) = build(load_sizing(sizing_path)).bounding_box()
    return (x1 - x0) * (y1 - y0)


def predict(cell_sizing, comparator_sizing, extracted_path, jobs, netlist_path=None, gds_path=None, comparator_netlist=None):
    points = read_rows("rsp14t", LIMITS["rsp14t"]) + read_rows("strongarm", LIMITS["strongarm"])

    # check the views of both blocks before the long run
    sources = {
        "rsp14t": cell_sources(cell_sizing, netlist_path, extracted_path, gds_path),
        "strongarm": comparator_sources(comparator_sizing, comparator_netlist),
    }

    # gather the kinds of figure needed at each corner and temperature
    cell_jobs, comparator_jobs = {}, {}
    for block, row, corner, temp in points:
        bench = row["figure"].split(".")[0]
        if corner is None:
            continue
        if block == "rsp14t":
            if bench not in CELL_KINDS:
                raise PredictionError(f"row {row['name']}: the equations have no prediction for bench {bench}")
            cell_jobs.setdefault((corner, temp), set()).add(CELL_KINDS[bench])
        else:
            if bench not in COMPARATOR_BENCHES:
                raise PredictionError(f"row {row['name']}: the equations have no prediction for bench {bench}")
            comparator_jobs.setdefault((corner, temp), set()).add(bench)

    results, extras = {}, {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [
            pool.submit(cell_point, (str(cell_sizing), extracted_path and str(extracted_path), c, t, sorted(k)))
            for (c, t), k in sorted(cell_jobs.items())
        ]
        futures += [
            pool.submit(comparator_point, (str(comparator_sizing), c, t, sorted(k)))
            for (c, t), k in sorted(comparator_jobs.items())
        ]
        for future in futures:
            corner, temp, figures, notes, more = future.result()
            if more:
                extras[(corner, temp)] = more
            entry = results.setdefault((corner, temp), ({}, {}))
            entry[0].update(figures)
            entry[1].update(notes)
            print(f"predicted {corner} {temp} C: {len(figures)} figures", flush=True)

    # write one line per row and point, then the continuous figures that stand beside 0/1 rows
    lines = []
    area = layout_area(cell_sizing)
    for block, row, corner, temp in points:
        figure = row["figure"]
        if corner is None:
            lines.append((block, row["name"], figure, "", "", area, row.get("unit", ""), _limit_text(row), NOT_MEASURED, "bounding box of the generated layout") + sources[block])
            continue
        figures, notes = results[(corner, temp)]
        key = figure + MISMATCH if "samples" in row else figure
        if key not in figures:
            raise PredictionError(f"no prediction of {figure} for row {row['name']} at {corner} {temp} C")
        lines.append((block, row["name"], figure, corner, temp, figures[key], row.get("unit", ""), _limit_text(row), NOT_MEASURED, notes.get(key, "")) + sources[block])
        for extra in EXTRAS.get(row["name"], ()):
            unit = "" if extra in NO_UNIT else UNITS[extra.rsplit("_", 1)[-1]]
            lines.append((block, row["name"], extra, corner, temp, figures[extra], unit, "", NOT_MEASURED, notes.get(extra, "")) + sources[block])

    # refuse views that changed while the workers read them
    if sources["rsp14t"] != cell_sources(cell_sizing, netlist_path, extracted_path, gds_path):
        raise PredictionError("the netlist or the extracted netlist of the cell changed while the predictions ran")
    if sources["strongarm"] != comparator_sources(comparator_sizing, comparator_netlist):
        raise PredictionError("the netlist of the comparator changed while the predictions ran")
    return lines, extras


def write_csv(lines, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for line in lines:
            values = list(line)
            if isinstance(values[5], float):
                values[5] = f"{values[5]:.4g}"
            writer.writerow(values)
    return path


def print_table(lines):
    print(f"{'row':<16} {'figure':<44} {'corner':<6} {'temp':>5} {'predicted':>11} {'unit':<4} {'limit':<16} ngspice")
    for block, row, figure, corner, temp, value, unit, limit, measured, *_ in lines:
        text = f"{value:.4g}" if isinstance(value, float) else str(value)
        print(f"{row:<16} {figure:<44} {corner:<6} {str(temp):>5} {text:>11} {unit:<4} {limit:<16} {measured}")


def print_sensitivity(extras):
    # write-time cost of 1 fF more on each storage node
    print("\nwrite time and its change for 1 fF more on one storage node (ps/fF)")
    print(f"{'corner':<6} {'temp':>5} {'written':>7} {'time ps':>8} " + " ".join(f"{node:>7}" for node in equations.STORAGE_NODES))
    for (corner, temp), more in sorted(extras.items()):
        if "sensitivity" not in more:
            continue
        for value in (0, 1):
            cells = " ".join(f"{more['sensitivity'][(node, value)]:7.1f}" for node in equations.STORAGE_NODES)
            print(f"{corner:<6} {temp:5d} {value:7d} {more['writes'][value]:8.0f} {cells}")


def print_capacitance(cell_sizing, extracted_path):
    sizing = load_sizing(cell_sizing)
    extracted = read_extracted(extracted_path) if extracted_path else None
    cell = equations.Cell(sizing, "ss", -40, extracted=extracted)
    print(f"\nnode capacitance at ss and -40 C (fF); wiring from: {cell.caps.wiring_source}")
    print(f"{'node':<5} {'gate':>6} {'overlap':>8} {'junction':>9} {'wiring':>7} {'total':>7}")
    for node in equations.STORAGE_NODES:
        c = cell.caps.nodes[node]
        print(f"{node:<5} {c.gate_f * 1e15:6.2f} {c.overlap_f * 1e15:8.2f} {c.junction_f * 1e15:9.2f} {c.wiring_f * 1e15:7.2f} {c.total_f * 1e15:7.2f}")


def tightest(lines, row):
    # the corner and temperature of the least predicted figure of a row held at a least value
    points = [(line[5], line[3], line[4]) for line in lines if line[1] == row and line[7]]
    if not points:
        raise PredictionError(f"no prediction of row {row} to pick the tightest point from")
    _, corner, temp = min(points, key=lambda point: (point[0], point[1], point[2]))
    return corner, temp


def print_ratios(cell_sizing, lines):
    sizing = load_sizing(cell_sizing)
    ratios = equations.ratios(sizing)
    print("\nratios of the sizing (W/L over W/L)")
    for name, value in ratios.items():
        print(f"  {name:<16} {value:.3f}")

    # find the least read ratio and the greatest write ratio at the tightest point of each row
    limits = equations.spec_limits()
    corner, temp = tightest(lines, "read_snm")
    least = equations.least_read_ratio(sizing, corner, temp, limits["read_snm"]["min"])
    print(f"  least read ratio for read SNM of {limits['read_snm']['min']} mV at {corner} {temp} C: {least:.3f}")
    corner, temp = tightest(lines, "write_margin")
    greatest = equations.greatest_write_ratio(sizing, corner, temp, limits["write_margin"]["min"])
    print(f"  greatest write ratio for write margin of {limits['write_margin']['min']} mV at {corner} {temp} C: {greatest:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizer.predict", description="Predict every specification row from the sizings.")
    parser.add_argument("--sizing", default="sizing/rsp14t.toml")
    parser.add_argument("--comparator", default="sizing/strongarm.toml")
    parser.add_argument("--comparator-netlist", default="build/netlist/strongarm.spice",
                        help="schematic netlist written from the comparator's sizing; 'none' records none")
    parser.add_argument("--netlist", default="build/netlist/rsp14t.spice", help="schematic netlist written from the sizing; 'none' records none")
    parser.add_argument("--gds", default="build/gds/rsp14t.gds", help="layout that the extracted netlist must not be older than")
    parser.add_argument("--extracted", default="build/extracted/rsp14t.spice", help="extracted netlist of the current layout; 'none' leaves the wiring out")
    parser.add_argument("--out", default="build/report/predictions.csv")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    extracted = None if args.extracted == NO_NETLIST else args.extracted
    netlist = None if args.netlist == NO_NETLIST else args.netlist
    comparator_netlist = None if args.comparator_netlist == NO_NETLIST else args.comparator_netlist
    if extracted is None:
        print("note: no extracted netlist, so the predictions leave out the wiring of the drawn cell")
    if netlist is None:
        print("note: no schematic netlist, so predictions.csv ties the cell's figures to no netlist")
    if comparator_netlist is None:
        print("note: no comparator netlist, so predictions.csv ties the comparator's figures to no netlist")
    try:
        lines, extras = predict(args.sizing, args.comparator, extracted, args.jobs, netlist_path=netlist, gds_path=args.gds,
                                comparator_netlist=comparator_netlist)
        path = write_csv(lines, args.out)
        print_table(lines)
        print_ratios(args.sizing, lines)
        print_capacitance(args.sizing, extracted)
        print_sensitivity(extras)
    except (PredictionError, equations.EquationError, StrongArmError, SizingError, ExtractionError, devices.DeviceTableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"\nwrote {path}: {len(lines)} lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())
