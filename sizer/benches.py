"""Bench writer and post scripts"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sizer.measure import MeasureError, charge_error_pct, crossing, integrated_charge, largest_square
from sizer.netlist import KitError, write_spiceinit

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "benches"
BUILD = ROOT / "build" / "benches"
EXTRACTED = ROOT / "build" / "extracted" / "rsp14t.spice"
EXTRACTED_TILE = ROOT / "build" / "extracted" / "rsp14t_tile.spice"
COMPARATOR_SCHEMATIC = ROOT / "build" / "netlist" / "strongarm.spice"
CELL_BENCHES = ("snm", "write_trip", "write_time", "leakage", "strike", "strike_mc")
COMPARATOR_BENCHES = ("decision", "offset")
TILE_BENCHES = ("tile_read",)
NAMES = CELL_BENCHES + COMPARATOR_BENCHES + TILE_BENCHES
CORNERS = ("tt", "ss", "ff", "sf", "fs")
CELL_FILE = "rsp14t.spice"
COMPARATOR_FILE = "strongarm.spice"
TILE_FILE = "rsp14t_tile.spice"
DECK_FILE = "deck.sp"
LOG_FILE = "run.log"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
# ngspice lines that void a run, as they void it under sign-off
FAILURES = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|no such vector", re.I)


class BenchError(RuntimeError):
    pass


def template_path(name):
    if name not in NAMES:
        raise BenchError(f"no bench {name!r}; the benches are {', '.join(NAMES)}")
    return TEMPLATES / f"{name}.sp"


def cell_file(name):
    return COMPARATOR_FILE if name in COMPARATOR_BENCHES else TILE_FILE if name in TILE_BENCHES else CELL_FILE


def default_cell(name):
    return COMPARATOR_SCHEMATIC if name in COMPARATOR_BENCHES else EXTRACTED_TILE if name in TILE_BENCHES else EXTRACTED


def deck_text(template_text, corner, temp, cell=CELL_FILE, seed=None):
    if corner not in CORNERS:
        raise BenchError(f"no corner {corner!r}; the corners are {', '.join(CORNERS)}")
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise BenchError(f"seed {seed!r} is not a positive whole number")
    lines = template_text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("a bench template begins with its title line")
    if any(re.match(r"\s*\.(lib|temp)\b", line, re.I) for line in lines):
        raise BenchError("a bench template holds no .lib or .temp line, because the corner supplies them")

    # put the corner, the cell and the temperature under the title's comment block; a seed
    # draws one mismatch sample from the corner's mismatch section
    if seed is None:
        setup = [f".lib cornerMOSlv.lib mos_{corner}"]
    else:
        setup = [f".lib cornerMOSlv.lib mos_{corner}_mismatch", f".option seed={seed}"]
    setup += [f".include {cell}", f".temp {float(temp):g}"]
    return under_title(lines, setup)


def under_title(lines, setup):
    end = 1
    while end < len(lines) and lines[end].startswith("*"):
        end += 1
    return "\n".join(lines[:end] + list(setup) + lines[end:]) + "\n"


def fill_folder(folder, cell, text, name=CELL_FILE):
    # start from an empty folder, so that no file of an earlier run is read as this run's
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(cell, folder / name)
    write_spiceinit(folder)
    (folder / DECK_FILE).write_text(text)
    return folder / DECK_FILE


def write_bench(name, corner, temp, cell=None, folder=None, template=None, seed=None):
    template = Path(template) if template else template_path(name)
    folder = Path(folder) if folder else BUILD / name
    cell = Path(cell) if cell else default_cell(name)
    if not cell.is_file():
        raise BenchError(f"the cell's netlist is missing: {cell}")
    if not template.is_file():
        raise BenchError(f"the bench template is missing: {template}")
    # name the project's folder where a deck includes a view of its own, as sign-off does
    text = deck_text(template.read_text().replace("$ROOT", str(ROOT)), corner, temp, cell_file(name), seed)
    return fill_folder(folder, cell, text, cell_file(name))


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
        except ValueError:
            continue
    return figures


def run_bench(name, folder, timeout_s=900):
    folder = Path(folder)
    if not shutil.which("ngspice"):
        raise BenchError("ngspice is not on the PATH")

    # run in the deck's folder, so that ngspice reads the one-thread .spiceinit beside it
    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(
            ["ngspice", "-b", DECK_FILE], cwd=folder, env=env, capture_output=True, text=True, timeout=timeout_s
        )
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {timeout_s} s") from None
    output = result.stdout + result.stderr
    (folder / LOG_FILE).write_text(output)
    failures = [line.strip() for line in output.splitlines() if FAILURES.search(line)]
    if result.returncode != 0 or failures:
        raise BenchError(f"{name}: ngspice failed (exit {result.returncode}): {'; '.join(failures[:3])}")

    figures = read_figures(result.stdout)
    if name in POSTS:
        for key, value in POSTS[name](folder):
            figures.setdefault(key, []).append(value)
    return figures


# ---------------------------------------------------------------- post scripts


def _read_columns(path, columns):
    if not path.is_file():
        raise BenchError(f"{path.name} is missing, so the deck printed no figure (see its log)")
    if not path.read_text().strip():
        raise BenchError(f"{path.name}: no rows")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name}: cannot read the numbers ({error})") from None
    if data.shape[1] < columns or data.shape[0] < 3:
        raise BenchError(f"{path.name}: {data.shape[0]} rows of {data.shape[1]} columns, too few")
    return data


def butterfly_mv(path):
    # wrdata gives (x, QB of the first half, x, Q of the second half)
    data = _read_columns(path, 4)
    x, qb, q = data[:, 0], data[:, 1], data[:, 3]
    try:
        square = largest_square((x, qb), (q, x))
    except MeasureError as error:
        raise BenchError(f"{path.name}: {error}") from None
    return square


def post_snm(folder):
    figures = []
    for mode in ("hold", "read"):
        square = butterfly_mv(Path(folder) / f"snm_{mode}.txt")
        figures += [
            (f"{mode}_snm_mv", 1000 * square.snm_v),
            (f"{mode}_lobe_high_mv", 1000 * square.lobe_high_v),
            (f"{mode}_lobe_low_mv", 1000 * square.lobe_low_v),
        ]
    return figures


def worse_of_two(first, second):
    if not all(np.isfinite([first, second])):
        raise BenchError(f"a write time is not a number: {first}, {second}")
    return max(first, second)


def read_raw(path, names):
    from spicelib import RawRead

    if not Path(path).is_file():
        raise BenchError(f"{Path(path).name} is missing, so the deck wrote no waveform")
    try:
        raw = RawRead(str(path), traces_to_read=["time", *names], verbose=False)
        traces = {name: raw.get_trace(name).get_wave() for name in ("time", *names)}
    except Exception as error:
        raise BenchError(f"{Path(path).name}: cannot read the waveform ({error})") from None
    return {name: np.asarray(wave, dtype=float) for name, wave in traces.items()}


def finite(name, value):
    # a figure that is not a finite number is refused, since max() and abs() would carry or hide it
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
        raise BenchError(f"{name} = {value}, not a finite number")
    return float(value)


def printed_figure(text, name):
    values = read_figures(text).get(name, [])
    if len(values) != 1:
        raise BenchError(f"the log holds {len(values)} values of {name}, not one")
    return finite(name, values[0])


def write_times_ps(waves):
    # time each rising node from WL at 50% to 90% of VDD, after WL's crossing
    supply = float(waves["v(vdd)"][0])
    t = waves["time"]
    try:
        t_wl = crossing(t, waves["v(wl)"], 0.5 * supply, "rise")
        t_qb = crossing(t, waves["v(xdut.qb)"], 0.9 * supply, "rise", after=t_wl)
        t_q = crossing(t, waves["v(xdut_w1.q)"], 0.9 * supply, "rise", after=t_wl)
    except MeasureError as error:
        raise BenchError(f"write time: {error}") from None
    return 1e12 * (t_qb - t_wl), 1e12 * (t_q - t_wl)


def post_write_time(folder):
    folder = Path(folder)
    log = folder / LOG_FILE
    if not log.is_file():
        raise BenchError(f"{LOG_FILE} is missing beside the deck")
    text = log.read_text()
    measured = {name: printed_figure(text, name) for name in ("write_0_ps", "write_1_ps", "write_time_ps")}

    # take the same crossings again from the raw file
    waves = read_raw(folder / "write_time.raw", ["v(vdd)", "v(wl)", "v(xdut.qb)", "v(xdut_w1.q)"])
    write_0, write_1 = write_times_ps(waves)
    worse = worse_of_two(write_0, write_1)
    difference = max(abs(write_0 - measured["write_0_ps"]), abs(write_1 - measured["write_1_ps"]),
                     abs(worse - measured["write_time_ps"]))
    return [
        ("write_0_numpy_ps", write_0),
        ("write_1_numpy_ps", write_1),
        ("write_time_numpy_ps", worse),
        ("write_time_difference_ps", difference),
    ]


# the strike sources and the charge that the strike rows name
STRIKE_SOURCES = {name: f"i(@istrike_{name}[current])" for name in ("q", "s0", "s1")}
STRIKE_CHARGE_FC = 24.0


def strike_charges_fc(waves, sources=STRIKE_SOURCES):
    charges = {}
    for name, vector in sources.items():
        try:
            charges[name] = 1e15 * integrated_charge(waves["time"], waves[vector])
        except MeasureError as error:
            raise BenchError(f"strike source {name}: {error}") from None
    return charges


def post_strike(folder):
    # integrate each source's current from the raw file and compare it with the row's charge
    waves = read_raw(Path(folder) / "strike.raw", list(STRIKE_SOURCES.values()))
    charges = strike_charges_fc(waves)
    try:
        worst, _ = charge_error_pct(charges, STRIKE_CHARGE_FC)
    except MeasureError as error:
        raise BenchError(f"strike charge: {error}") from None
    return [(f"charge_{name}_numpy_fc", charge) for name, charge in charges.items()] + [
        ("strike_charge_error_pct", worst)
    ]


# the tile's waveforms, with one comparator on each column
TILE_ROWS = ("wl0", "wl1")
TILE_COLUMNS = (("bl0", "blb0", "outp0", "outn0"), ("bl1", "blb1", "outp1", "outn1"))
TILE_VECTORS = ["v(vdd)", "v(we)", "v(clk)"] + [f"v({row})" for row in TILE_ROWS] + [
    f"v({net})" for column in TILE_COLUMNS for net in column]
# sample the comparators this long before the clock falls and resets them
SAMPLE_BEFORE_RESET_S = 50e-12
# the comparator's decides row is held with this split, so a read must give it at least as much
RESOLVED_SPLIT_MV = 50.0


@dataclass
class TileRead:
    row: int
    column: int
    clock_s: float
    stored: int
    read: int | None
    split_mv: float

    @property
    def wrong_bit(self):
        return self.read != self.stored

    @property
    def short_split(self):
        return not self.split_mv >= RESOLVED_SPLIT_MV

    @property
    def wrong(self):
        return self.wrong_bit or self.short_split


def all_crossings(t, v, level, edge):
    times = []
    after = -math.inf
    while True:
        try:
            time = crossing(t, v, level, edge, after=after)
        except MeasureError:
            return times
        times.append(time)
        after = math.nextafter(time, math.inf)


def level_at(waves, name, time):
    return float(np.interp(time, waves["time"], waves[f"v({name})"]))


def row_at(waves, time, half):
    rows = [index for index, row in enumerate(TILE_ROWS) if level_at(waves, row, time) > half]
    if len(rows) != 1:
        raise BenchError(f"{len(rows)} word lines are high at {1e9 * time:.3f} ns, not one")
    return rows[0]


def tile_writes(waves, half):
    """The bits written into each row, as (time, row, bits by column), from the bitlines as WL falls with WE high."""
    writes = []
    for index, row in enumerate(TILE_ROWS):
        for time in all_crossings(waves["time"], waves[f"v({row})"], half, "fall"):
            if level_at(waves, "we", time) <= half:
                continue
            bits = []
            for bl, blb, _, _ in TILE_COLUMNS:
                difference = level_at(waves, bl, time) - level_at(waves, blb, time)
                if abs(difference) < half:
                    raise BenchError(f"the write of row {index} at {1e9 * time:.3f} ns drives {bl} and {blb} "
                                     f"only {1000 * difference:.0f} mV apart")
                bits.append(int(difference > 0))
            writes.append((time, index, bits))
    return sorted(writes)


def tile_reads(waves):
    """Every read of the tile: each rise of the comparators' clock, with WE low and one word line high."""
    supply = float(waves["v(vdd)"][0])
    half = 0.5 * supply
    t = waves["time"]
    writes = tile_writes(waves, half)
    rises = all_crossings(t, waves["v(clk)"], half, "rise")
    if not rises:
        raise BenchError("the comparators' clock never rises, so nothing was read")

    reads = []
    for rise in rises:
        if level_at(waves, "we", rise) > half:
            raise BenchError(f"the comparators are clocked at {1e9 * rise:.3f} ns while WE is high")
        row = row_at(waves, rise, half)
        written = [bits for time, index, bits in writes if index == row and time < rise]
        if not written:
            raise BenchError(f"row {row} is read at {1e9 * rise:.3f} ns before it was written")
        try:
            fall = crossing(t, waves["v(clk)"], half, "fall", after=rise)
        except MeasureError:
            raise BenchError(f"the comparators' clock never falls after {1e9 * rise:.3f} ns") from None
        sample = fall - SAMPLE_BEFORE_RESET_S
        if sample <= rise:
            raise BenchError(f"the clock pulse at {1e9 * rise:.3f} ns is too short to sample")

        # a decision has one output above half VDD and the other below, and anything else reads wrong
        for column, (bl, blb, outp, outn) in enumerate(TILE_COLUMNS):
            stored = written[-1][column]
            high_p = level_at(waves, outp, sample) > half
            high_n = level_at(waves, outn, sample) > half
            read = 1 if high_p and not high_n else 0 if high_n and not high_p else None
            split = level_at(waves, bl, rise) - level_at(waves, blb, rise)
            reads.append(TileRead(row, column, rise, stored, read, 1000 * (split if stored else -split)))
    return reads


def post_tile_read(folder):
    waves = read_raw(Path(folder) / "tile_read.raw", TILE_VECTORS)
    reads = tile_reads(waves)
    least = min(reads, key=lambda read: read.split_mv)
    return [
        ("reads", len(reads)),
        ("wrong_reads", sum(read.wrong for read in reads)),
        ("wrong_bits", sum(read.wrong_bit for read in reads)),
        ("short_splits", sum(read.short_split for read in reads)),
        ("wrong_reads_row0", sum(read.wrong for read in reads if read.row == 0)),
        ("wrong_reads_row1", sum(read.wrong for read in reads if read.row == 1)),
        ("least_split_mv", least.split_mv),
        ("least_split_row", least.row),
    ]


POSTS = {"snm": post_snm, "write_time": post_write_time, "strike": post_strike, "tile_read": post_tile_read}


def post(name, folder):
    if name not in POSTS:
        raise BenchError(f"bench {name!r} has no post script")
    # check every figure before printing any, so that a refused one leaves no partial list
    figures = [(key, finite(key, value)) for key, value in POSTS[name](folder)]
    for key, value in figures:
        print(f"{key} = {value:.6g}")


# ---------------------------------------------------------------- command line


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizer.benches",
                                     description="Write, run and post-process the benches of the cell and the comparator.")
    commands = parser.add_subparsers(dest="command", required=True)
    for command in ("write", "run"):
        sub = commands.add_parser(command, help=f"{command} a bench at one corner and temperature")
        sub.add_argument("name", choices=NAMES)
        sub.add_argument("--corner", default="tt", choices=CORNERS)
        sub.add_argument("--temp", type=float, default=27.0)
        sub.add_argument("--cell", help="the netlist (default: the extracted cell, the extracted tile for "
                                                 "tile_read, or the comparator's schematic)")
        sub.add_argument("--folder", help="the run folder (default: build/benches/NAME)")
        sub.add_argument("--seed", type=int, help="draw mismatch sample SEED from the corner's mismatch section")
    sub = commands.add_parser("post", help="print a bench's figures from the files of its run")
    sub.add_argument("name", choices=sorted(POSTS))
    sub.add_argument("--folder", help="the run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        if args.command == "post":
            folder = args.folder or os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise BenchError("give --folder, or run under sign-off, which sets SIGNOFF_DIR")
            post(args.name, folder)
            return 0

        deck = write_bench(args.name, args.corner, args.temp, args.cell, args.folder, seed=args.seed)
        print(f"{args.name}: {deck}")
        if args.command == "run":
            for key, values in run_bench(args.name, deck.parent).items():
                for value in values:
                    print(f"{key} = {value:.6g}")
    except (BenchError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
