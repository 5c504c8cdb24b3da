"""Ratio screen of trial sizings"""

import argparse
import datetime
import math
import multiprocessing
import os
import sys
import time
from bisect import bisect_right
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path
from types import MappingProxyType

from sizer import devices, equations
from sizer.measure import MeasureError
from sizer.sizing import Device, Sizing, SizingError, load_sizing

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "sizing" / "screen.csv"
# the devices that the grid does not set (S0/S1 stacks, N0/N3, and N1/N2 of the read search) are the committed sizing's
BASE_SIZING = ROOT / "sizing" / "rsp14t.toml"

# the grid spans the study box, widths 0.15 to 3 um
ACCESS_WIDTHS_UM = (0.15, 0.3, 0.6, 1.2, 2.0, 3.0)
PULLUP_WIDTHS_UM = (0.15, 0.3, 0.6, 1.2, 2.0, 3.0)
PULLUP_LENGTH_UM = 0.13
NMOS_LENGTH_UM = 0.13
# the equations' own searches widen the devices up to these widths
WIDEST_PULLDOWN_UM = 20.0
WIDEST_PULLUP_UM = 20.0
WRITE_STEP_V = 0.01

# the worst points of the two rows
READ_ROW = "read_snm"
WRITE_ROW = "write_margin"
READ_POINTS = (("ff", 125), ("fs", 125))
WRITE_POINT = ("sf", -40)
TOLERANCE = 0.10

COLUMNS = (
    "access_w_um",
    "pullup_w_um",
    "least_read_ratio_ff",
    "least_read_ratio_fs",
    "least_read_ratio",
    "pulldown_w_um",
    "greatest_write_ratio",
)
READ_COLUMNS = tuple(f"least_read_ratio_{corner}" for corner, _ in READ_POINTS)

# devices that a symmetric sizing holds equal, and the nMOS whose length the table assumes
SYMMETRIC = (("N4", "N5"), ("N1", "N2"), ("P2", "P3", "P4", "P6"))
TABLE_LENGTH_DEVICES = ("N1", "N2", "N4", "N5")

# a point this close to the grid's edge, relative to the width, counts as on it
EDGE = 1e-9
THREAD_VARIABLES = ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")


class ScreenError(ValueError):
    pass


# ---------------------------------------------------------------- table


@dataclass(frozen=True)
class ScreenTable:
    path: str
    access_w_um: tuple
    pullup_w_um: tuple
    least: tuple
    greatest: tuple

    def least_read_ratio(self, access_w_um, pullup_w_um):
        return self._interpolate(self.least, access_w_um, pullup_w_um)

    def greatest_write_ratio(self, access_w_um, pullup_w_um):
        return self._interpolate(self.greatest, access_w_um, pullup_w_um)

    def _interpolate(self, values, access_w_um, pullup_w_um):
        # interpolate bilinearly in the logarithm of both widths
        i, t = _place(self.access_w_um, access_w_um, "access width")
        j, u = _place(self.pullup_w_um, pullup_w_um, "pull-up width")
        return (
            (1 - t) * (1 - u) * values[i][j]
            + t * (1 - u) * values[i + 1][j]
            + (1 - t) * u * values[i][j + 1]
            + t * u * values[i + 1][j + 1]
        )


def _place(axis, value, label):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ScreenError(f"{label} {value!r} is not a positive number")
    if value < axis[0] * (1 - EDGE) or value > axis[-1] * (1 + EDGE):
        raise ScreenError(f"{label} {value:g} um is outside the table's {axis[0]:g} to {axis[-1]:g} um")
    value = min(max(value, axis[0]), axis[-1])
    i = min(bisect_right(axis, value) - 1, len(axis) - 2)
    return i, math.log(value / axis[i]) / math.log(axis[i + 1] / axis[i])


def greater_of(first, second):
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in (first, second)):
        raise ScreenError(f"a least read ratio is not a number: {first}, {second}")
    return max(first, second)


def read_table(path=TABLE):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ScreenError(f"{path}: cannot read the screen table ({error.strerror})") from error

    # skip the generator's note and blank lines
    lines = [(n, line) for n, line in enumerate(text.splitlines(), 1) if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise ScreenError(f"{path}: no header line")
    header = tuple(field.strip() for field in lines[0][1].split(","))
    if header != COLUMNS:
        raise ScreenError(f"{path}:{lines[0][0]}: the columns are {', '.join(header)}, expected {', '.join(COLUMNS)}")

    # read each row as positive finite numbers
    rows = {}
    for number, line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise ScreenError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        row = {}
        for name, field in zip(COLUMNS, fields):
            try:
                value = float(field)
            except ValueError:
                raise ScreenError(f"{path}:{number}: {name} = {field.strip()!r} is not a number") from None
            if not math.isfinite(value) or value <= 0:
                raise ScreenError(f"{path}:{number}: {name} = {field.strip()} is not a positive finite number")
            row[name] = value
        if row["least_read_ratio"] != greater_of(*(row[c] for c in READ_COLUMNS)):
            raise ScreenError(f"{path}:{number}: least_read_ratio is not the greater of {' and '.join(READ_COLUMNS)}")
        key = (row["access_w_um"], row["pullup_w_um"])
        if key in rows:
            raise ScreenError(f"{path}:{number}: access {key[0]:g} um, pull-up {key[1]:g} um is repeated")
        rows[key] = row

    # check that the grid is complete
    access = tuple(sorted({key[0] for key in rows}))
    pullup = tuple(sorted({key[1] for key in rows}))
    for label, axis in (("access", access), ("pull-up", pullup)):
        if len(axis) < 2:
            raise ScreenError(f"{path}: {len(axis)} {label} width(s), at least 2 are needed")
    missing = [(a, p) for a in access for p in pullup if (a, p) not in rows]
    if missing:
        first = ", ".join(f"access {a:g} um with pull-up {p:g} um" for a, p in missing[:3])
        raise ScreenError(f"{path}: the grid is incomplete, {len(missing)} point(s) missing ({first})")

    least = tuple(tuple(rows[(a, p)]["least_read_ratio"] for p in pullup) for a in access)
    greatest = tuple(tuple(rows[(a, p)]["greatest_write_ratio"] for p in pullup) for a in access)
    return ScreenTable(str(path), access, pullup, least, greatest)


# ---------------------------------------------------------------- screen


@dataclass(frozen=True)
class Screen:
    read_ratio: float
    least_read_ratio: float
    write_ratio: float
    greatest_write_ratio: float
    read_shortfall: float
    write_excess: float
    passed: bool
    missed: tuple


def _check_symmetric(sizing):
    found = sizing.devices
    for group in SYMMETRIC:
        for name in group:
            if name not in found:
                raise ScreenError(f"the sizing has no device {name}")
        first = found[group[0]]
        for name in group[1:]:
            other = found[name]
            if abs(other.w_um - first.w_um) > EDGE or abs(other.l_um - first.l_um) > EDGE:
                raise ScreenError(
                    f"{name} is {other.w_um:g}/{other.l_um:g} um but {group[0]} is {first.w_um:g}/{first.l_um:g} um;"
                    " the screen holds only a symmetric cell"
                )
    for name in TABLE_LENGTH_DEVICES:
        if abs(found[name].l_um - NMOS_LENGTH_UM) > EDGE:
            raise ScreenError(f"{name} is {found[name].l_um:g} um long, but the table holds nMOS {NMOS_LENGTH_UM} um long")


def screen(sizing, table, tolerance=TOLERANCE):
    if isinstance(tolerance, bool) or not isinstance(tolerance, (int, float)) or not 0 <= tolerance < 1:
        raise ScreenError(f"tolerance {tolerance!r} is not a fraction from 0 to under 1")
    _check_symmetric(sizing)

    # look the limits up at N4's access width and P2's pull-up width
    access_w_um = sizing.devices["N4"].w_um
    pullup_w_um = sizing.devices["P2"].w_um
    least = table.least_read_ratio(access_w_um, pullup_w_um)
    greatest = table.greatest_write_ratio(access_w_um, pullup_w_um)

    ratios = equations.ratios(sizing)
    read_ratio = ratios["read_ratio"]
    write_ratio = ratios["write_ratio_qb"]
    missed = []
    if read_ratio < (1 - tolerance) * least:
        missed.append(READ_ROW)
    if write_ratio > (1 + tolerance) * greatest:
        missed.append(WRITE_ROW)
    return Screen(
        read_ratio=read_ratio,
        least_read_ratio=least,
        write_ratio=write_ratio,
        greatest_write_ratio=greatest,
        read_shortfall=max(0.0, 1.0 - read_ratio / least),
        write_excess=max(0.0, write_ratio / greatest - 1.0),
        passed=not missed,
        missed=tuple(missed),
    )


# ---------------------------------------------------------------- equations at the grid points


def row_limit(rows, name):
    if name not in rows or "min" not in rows[name]:
        raise ScreenError(f"the limits file has no least value for row {name}")
    return float(rows[name]["min"])


def grid_sizing(base, access_w_um, pullup_w_um, pulldown_w_um=None):
    # set the access and Q/QB pull-up widths, and the Q/QB pull-downs when given, on the base sizing
    widths = dict(base.devices)
    for name in ("N4", "N5"):
        widths[name] = Device(w_um=access_w_um, l_um=NMOS_LENGTH_UM)
    for name in ("P2", "P3", "P4", "P6"):
        widths[name] = Device(w_um=pullup_w_um, l_um=PULLUP_LENGTH_UM)
    if pulldown_w_um is not None:
        for name in ("N1", "N2"):
            widths[name] = Device(w_um=pulldown_w_um, l_um=NMOS_LENGTH_UM)
    return Sizing(base.kit, base.cell, MappingProxyType(widths))


def read_snm_or_miss(sizing, corner, temp):
    return equations.read_snm_or_miss(sizing, corner, temp)


def least_read_ratio(sizing, corner, temp, limit_mv, grid=12, steps=8):
    # widen N1 and N2 over the same range and steps as the equations' own search
    names = ("N1", "N2")
    narrowest = devices.MIN_WIDTH_UM / min(sizing.devices[n].w_um for n in names)
    widest = WIDEST_PULLDOWN_UM / max(sizing.devices[n].w_um for n in names)

    def read_snm(factor):
        return read_snm_or_miss(equations._scaled(sizing, names, factor), corner, temp)

    # keep the ratio of the least or the widest pull-down when the row is met at the one or not up to the other;
    # neither bound can make the screen reject a sizing that the kit allows and the row admits
    factor, _ = equations._first_change(read_snm, narrowest, widest, limit_mv, False, grid, steps)
    if factor is None:
        factor = narrowest
    if math.isinf(factor):
        factor = widest
    return equations.ratios(equations._scaled(sizing, names, factor))["read_ratio"]


def write_margin_fine(sizing, corner, temp):
    # step BL by 10 mV, because after a 50 mV step the Newton solve can fail well before the flip and count as one
    # (250.4 mV against 185.8 mV on the bench with 0.3 um access and 1.2 um pull-ups at sf -40 C)
    return equations.write_margin_mv(equations.Cell(sizing, corner, temp), step_v=WRITE_STEP_V)


def greatest_write_ratio(sizing, corner, temp, limit_mv, grid=12, steps=8):
    # widen the Q/QB pull-ups over the same range and steps as the equations' own search
    names = ("P2", "P3", "P4", "P6")
    narrowest = devices.MIN_WIDTH_UM / min(sizing.devices[n].w_um for n in names)
    widest = WIDEST_PULLUP_UM / max(sizing.devices[n].w_um for n in names)

    def margin(factor):
        return write_margin_fine(equations._scaled(sizing, names, factor), corner, temp)

    # keep the ratio of the least or the widest pull-up when the row is missed at the one or met up to the other;
    # the widest lies far beyond the box, so neither bound can make the screen reject a sizing inside it that meets the row
    factor, _ = equations._first_change(margin, narrowest, widest, limit_mv, True, grid, steps)
    if factor is None:
        factor = narrowest
    if math.isinf(factor):
        factor = widest
    return equations.ratios(equations._scaled(sizing, names, factor))["write_ratio_qb"]


def grid_point(task):
    base_path, access_w_um, pullup_w_um, read_limit_mv, write_limit_mv = task
    started = time.monotonic()
    base = load_sizing(base_path)
    sizing = grid_sizing(base, access_w_um, pullup_w_um)

    # find the least read ratio at each read point and keep the greater
    reads = {corner: least_read_ratio(sizing, corner, temp, read_limit_mv) for corner, temp in READ_POINTS}
    least = greater_of(*reads.values())

    # find the greatest write ratio with the pull-downs at the least read ratio
    pulldown_w_um = least * access_w_um
    corner, temp = WRITE_POINT
    greatest = greatest_write_ratio(grid_sizing(base, access_w_um, pullup_w_um, pulldown_w_um), corner, temp, write_limit_mv)

    row = {
        "access_w_um": access_w_um,
        "pullup_w_um": pullup_w_um,
        **{f"least_read_ratio_{c}": value for c, value in reads.items()},
        "least_read_ratio": least,
        "pulldown_w_um": pulldown_w_um,
        "greatest_write_ratio": greatest,
    }
    return row, time.monotonic() - started


def _format(value):
    return f"{value:.6g}"


def table_text(rows, note):
    lines = list(note)
    lines.append(",".join(COLUMNS))
    for row in rows:
        lines.append(",".join(_format(row[name]) for name in COLUMNS))
    return "\n".join(lines) + "\n"


def note_lines(command, base_path, read_limit_mv, write_limit_mv):
    read_points = " and ".join(f"{corner} {temp} C" for corner, temp in READ_POINTS)
    return [
        f"# generated by {command} on {datetime.date.today().isoformat()}; rerun it to rewrite this file",
        f"# base sizing {base_path}, with N4 = N5 = access_w_um and P2 = P3 = P4 = P6 = pullup_w_um"
        f" (length {PULLUP_LENGTH_UM} um)",
        f"# least read ratio N1/N4 (W/L) for read SNM of {read_limit_mv:g} mV at {read_points}, the greater of the two",
        f"# greatest write ratio, series P3/P2 over N4 (W/L), for write margin of {write_limit_mv:g} mV"
        f" at {WRITE_POINT[0]} {WRITE_POINT[1]} C, with N1 = N2 = pulldown_w_um, the least read ratio times the access width",
        f"# a pulldown_w_um of {devices.MIN_WIDTH_UM:g} um meets read SNM at the kit's least width, and one of {WIDEST_PULLDOWN_UM:g} um"
        " misses it up to that width, so the least read ratio there is a bound",
    ]


def write_table(out, jobs, base_path=BASE_SIZING, command=None):
    rows_limits = equations.spec_limits()
    read_limit_mv = row_limit(rows_limits, READ_ROW)
    write_limit_mv = row_limit(rows_limits, WRITE_ROW)
    load_sizing(base_path)
    shown = Path(base_path).resolve()
    shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
    points = [(a, p) for a in ACCESS_WIDTHS_UM for p in PULLUP_WIDTHS_UM]
    tasks = [(str(base_path), a, p, read_limit_mv, write_limit_mv) for a, p in points]
    print(f"screen table: {len(tasks)} grid points, {jobs} at once", flush=True)

    # start the workers afresh with one thread each, because numpy's BLAS would otherwise spread over every core
    for variable in THREAD_VARIABLES:
        os.environ[variable] = "1"
    context = multiprocessing.get_context("spawn")

    started = time.monotonic()
    results = {}
    with ProcessPoolExecutor(jobs, mp_context=context) as pool:
        futures = {pool.submit(grid_point, task): task for task in tasks}
        for done, future in enumerate(as_completed(futures), 1):
            row, seconds = future.result()
            results[(row["access_w_um"], row["pullup_w_um"])] = row
            reads = ", ".join(f"{row[c]:.3f} ({c.rsplit('_', 1)[1]})" for c in READ_COLUMNS)
            print(
                f"[{done}/{len(tasks)}] access {row['access_w_um']:g} um, pull-up {row['pullup_w_um']:g} um:"
                f" least read ratio {reads}, greatest write ratio {row['greatest_write_ratio']:.3f}"
                f" with N1 {row['pulldown_w_um']:.3f} um ({seconds:.1f} s)",
                flush=True,
            )

    # write the rows in grid order, and read them back as the optimiser will before the old table is replaced
    command = command or f"python -m sizer.screen table --jobs {jobs}"
    text = table_text([results[point] for point in points], note_lines(command, shown, read_limit_mv, write_limit_mv))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fresh = out.with_name(out.name + ".new")
    fresh.write_text(text)
    read_table(fresh)
    fresh.replace(out)
    print(f"screen table: wrote {out} in {time.monotonic() - started:.0f} s", flush=True)
    return out


# ---------------------------------------------------------------- command line


def print_screen(result):
    for name in ("read_ratio", "least_read_ratio", "read_shortfall", "write_ratio", "greatest_write_ratio", "write_excess"):
        print(f"{name} = {getattr(result, name):.6g}")
    if result.passed:
        print("screen: PASS")
    else:
        print(f"screen: FAIL (missed {', '.join(result.missed)})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizer.screen",
                                     description="Write the screen table of the read and write ratios, or screen one sizing.")
    commands = parser.add_subparsers(dest="command", required=True)
    sub = commands.add_parser("table", help="compute the table over access and pull-up width with the equations")
    sub.add_argument("--jobs", type=int, default=2, help="grid points computed at once, one process each")
    sub.add_argument("--out", default=str(TABLE), help="table to write (default sizing/screen.csv)")
    sub.add_argument("--sizing", default=str(BASE_SIZING), help="base sizing of the devices that the grid leaves fixed")
    sub = commands.add_parser("check", help="print the screen of one sizing")
    sub.add_argument("--sizing", required=True, help="sizing file, e.g. sizing/rsp14t.toml")
    sub.add_argument("--table", default=str(TABLE), help="screen table (default sizing/screen.csv)")
    sub.add_argument("--tolerance", type=float, default=TOLERANCE, help="relative miss that the screen allows")
    args = parser.parse_args(argv)

    try:
        if args.command == "table":
            if args.jobs < 1:
                parser.error("--jobs must be at least 1")
            command = f"python -m sizer.screen table --jobs {args.jobs}"
            if Path(args.out).resolve() != TABLE:
                command += f" --out {args.out}"
            if Path(args.sizing).resolve() != BASE_SIZING:
                command += f" --sizing {args.sizing}"
            write_table(args.out, args.jobs, Path(args.sizing), command)
            return 0

        # exit 2 when the sizing cannot be screened and 1 when it misses
        result = screen(load_sizing(args.sizing), read_table(args.table), args.tolerance)
    except (ScreenError, SizingError, equations.EquationError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print_screen(result)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
