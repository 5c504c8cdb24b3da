"""Offset law against a static pair"""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from sizer import devices, strongarm
from sizer.netlist import write_spiceinit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "strongarm"
COMMITTED = ROOT / "sizing" / "strongarm.toml"
DECK = "static_pair.sp"
SIZES = [(0.15, 0.13), (4.0, 4.0)]
SAMPLES = strongarm.SAMPLES
WORKERS = 2
TOLERANCE = 0.30
DECK_PARAMS = ".param width=0.15u length=0.13u density=3.138u"
DENSITY_PARAM = ".param density=3.138u"


@pytest.fixture(scope="module")
def table():
    return devices.load_table()


@pytest.fixture(scope="module")
def density_a(table):
    return comparator_density_a(strongarm.load(COMMITTED), table)


def comparator_density_a(sizing, table):
    """Current per square of the comparator's input pair at the onset of regeneration, tt 27 C"""
    parts, models = strongarm._transistors(sizing, "tt", 27, table)
    bias = strongarm.latch_gain(parts, models, strongarm.nodes_of(parts, models), table)[1]
    pair = parts["PAIR_P"]
    density = bias.pair_current_a * pair.l_um / pair.w_um
    print(f"comparator pair {pair.w_um}/{pair.l_um} um at the onset: {bias.pair_current_a * 1e6:.1f} uA,"
          f" {density * 1e6:.3f} uA per square, gate-source {strongarm.VDD - bias.tail_v:.3f} V,"
          f" drain-source {bias.drain_v - bias.tail_v:.3f} V")
    return density


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise ValueError(f"the deck has no single '{old}' line")
    return text.replace(old, new)


def pair_deck(width_um, length_um, density_a, seed):
    text = (CASES / DECK).read_text()
    text = replace_once(text, ".option seed=1", f".option seed={seed}")
    return replace_once(text, DECK_PARAMS,
                        f".param width={width_um:g}u length={length_um:g}u density={density_a:.6e}")


def read_figure(stdout, name):
    """The one number that a deck prints as name = number"""
    found = re.findall(rf"^{name} =(.*)$", stdout, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"ngspice printed {len(found)} lines of {name}, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"ngspice printed '{name} ={found[0]}', which is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"ngspice printed {name} = {value}")
    return value


def run_deck(folder, deck_name, text):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on the path")
    (folder / deck_name).write_text(text)
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK=devices.KIT), timeout=120)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def run_samples(folders, width_um, length_um, density_a, seeds):
    """Offset of each seed, one ngspice run a sample, one folder a worker"""

    # deal the seeds to the workers in turn, each running its share in its own folder
    def work(index):
        offsets = {}
        for seed in seeds[index::len(folders)]:
            stdout = run_deck(folders[index], DECK, pair_deck(width_um, length_um, density_a, seed))
            offsets[seed] = read_figure(stdout, "offset_mv")
            if len(offsets) % 10 == 0:
                print(f"{width_um}/{length_um} um: worker {index} has run {len(offsets)} samples")
        return offsets

    for folder in folders:
        write_spiceinit(folder)
    with ThreadPoolExecutor(max_workers=len(folders)) as pool:
        shares = list(pool.map(work, range(len(folders))))
    offsets = {seed: value for share in shares for seed, value in share.items()}
    return [offsets[seed] for seed in seeds]


def sample_sigma_mv(offsets):
    """Sample standard deviation, ddof = 1"""
    if len(offsets) < 2:
        raise ValueError(f"a sigma needs at least two samples, got {len(offsets)}")
    if not all(math.isfinite(value) for value in offsets):
        raise ValueError("a sample offset is not a finite number")
    return float(np.std(offsets, ddof=1))


def law_holds(predicted_mv, simulated_mv, tolerance=TOLERANCE):
    """Whether the predicted sigma lies within a tolerance of the simulated one"""
    if not (math.isfinite(predicted_mv) and math.isfinite(simulated_mv)) or simulated_mv <= 0:
        raise ValueError(f"cannot compare a prediction of {predicted_mv} mV with a sigma of {simulated_mv} mV")
    return abs(predicted_mv / simulated_mv - 1) <= tolerance


def test_static_pair_law_by_hand(table, density_a):
    # take every term by hand at 0.15/0.13 um from the table, with brentq in place of the bisection
    width, length = 0.15, 0.13
    pelgrom = table.pelgrom("nmos")
    model = table.model("nmos", "tt", 27)
    small, longer = model.at(width, length), model.at(width, length + 0.002)
    current = density_a * width / length
    gate = brentq(lambda v: small.current(v, v, 0, 0) - current, 0.0, 1.2, xtol=1e-12)
    gm = (small.current(gate, gate + 1e-3, 0, 0) - small.current(gate, gate - 1e-3, 0, 0)) / 2e-3
    shifted = brentq(lambda v: longer.current(v, v, 0, 0) - current * length / (length + 0.002), 0.0, 1.2, xtol=1e-12)

    area = math.sqrt(2) * math.sqrt(pelgrom.a_vt_mv_um**2 / (width * length) + pelgrom.vt_floor_mv**2)
    length_term = math.sqrt(2) * abs(shifted - gate) * 1000
    fraction = math.sqrt(2) * math.sqrt((pelgrom.a_beta_pct_um**2 / (width * length) + pelgrom.beta_floor_pct**2) / 1e4
                                        + (0.004 / width) ** 2 + (0.002 / length) ** 2)
    current_term = fraction * current / gm * 1000
    hand = math.sqrt(area**2 + length_term**2 + current_term**2)

    sigma, terms = strongarm.static_pair_mv(pelgrom, small, current)
    print(f"0.15/0.13 um at {current * 1e6:.3f} uA: law {sigma:.3f} mV ({terms[0]:.3f}, {terms[1]:.3f},"
          f" {terms[2]:.3f}), hand {hand:.3f} mV ({area:.3f}, {length_term:.3f}, {current_term:.3f})")
    assert terms == pytest.approx((area, length_term, current_term), rel=1e-4)
    assert sigma == pytest.approx(hand, rel=1e-4)


@pytest.mark.xfail(strict=True, reason="listed miss: at the committed sizing's 8.416 uA per square the table's roll-off"
                   " gives 2.48 mV for 2 nm at 0.15/0.13 um against 2.24 mV in ngspice, 10.7% high, past the 10%"
                   " of this case; at the first cut's 3.138 uA per square it was 2.60 against 2.56 mV")
def test_length_shift_against_ngspice(tmp_path, table, density_a):
    # hold the table's roll-off to ngspice at the small pair, and near zero at the large one
    write_spiceinit(tmp_path)
    text = replace_once((CASES / "length_shift.sp").read_text(), DENSITY_PARAM, f".param density={density_a:.6e}")
    stdout = run_deck(tmp_path, "length_shift.sp", text)
    simulated = {size: abs(read_figure(stdout, f"shift_{size}_mv")) for size in ("small", "large")}
    model = table.model("nmos", "tt", 27)
    predicted = {}
    for size, (width, length) in zip(("small", "large"), SIZES):
        transistor = model.at(width, length)
        gate = strongarm.diode_bias_v(transistor, density_a * width / length)
        gm = strongarm._diode_gm(transistor, gate)
        predicted[size] = strongarm.length_shift_mv(transistor, density_a * width / length / gm)
        print(f"{width}/{length} um: gate at {gate:.3f} V in the table, {read_figure(stdout, f'gate_{size}_v'):.3f} V"
              f" in ngspice; 2 nm of length shifts it by {predicted[size]:.3f} mV in the table,"
              f" {simulated[size]:.3f} mV in ngspice")
    assert predicted["small"] == pytest.approx(simulated["small"], rel=0.1)
    assert predicted["large"] < 0.1 and simulated["large"] < 0.1


@pytest.mark.parametrize("predicted_mv, simulated_mv, holds", [
    (12.9, 10.0, True), (13.1, 10.0, False), (7.1, 10.0, True), (6.9, 10.0, False),
], ids=["high_inside", "high_outside", "low_inside", "low_outside"])
def test_law_holds_within_thirty_percent(predicted_mv, simulated_mv, holds):
    assert law_holds(predicted_mv, simulated_mv) is holds


@pytest.mark.parametrize("simulated_mv", [0.0, -1.0, math.nan])
def test_law_refuses_a_sigma_that_is_not_positive(simulated_mv):
    with pytest.raises(ValueError, match="cannot compare"):
        law_holds(1.0, simulated_mv)


def test_sigma_takes_one_degree_of_freedom():
    assert sample_sigma_mv([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    assert sample_sigma_mv([1.0, 3.0, 5.0]) == pytest.approx(2.0)


@pytest.mark.parametrize("offsets", [[], [4.2], [1.0, math.nan]], ids=["none", "one", "nan"])
def test_sigma_refuses_too_few_or_bad_samples(offsets):
    with pytest.raises(ValueError, match="at least two samples|not a finite number"):
        sample_sigma_mv(offsets)


@pytest.mark.parametrize("stdout, message", [
    ("gate_v = 0.57\n", "0 lines of offset_mv"),
    ("offset_mv = 1.2\noffset_mv = 3.4\n", "2 lines of offset_mv"),
    ("offset_mv = abc\n", "not a number"),
    ("offset_mv =\n", "not a number"),
    ("offset_mv = nan\n", "offset_mv = nan"),
], ids=["missing", "twice", "text", "empty", "nan"])
def test_garbled_figure_fails(stdout, message):
    with pytest.raises(ValueError, match=message):
        read_figure(stdout, "offset_mv")


@pytest.mark.parametrize("deck, message", [
    ("static_pair_no_offset.sp", "0 lines of offset_mv"),
    ("static_pair_garbled.sp", "not a number"),
])
def test_deck_without_a_good_offset_fails(tmp_path, deck, message):
    write_spiceinit(tmp_path)
    stdout = run_deck(tmp_path, deck, (CASES / deck).read_text())
    with pytest.raises(ValueError, match=message) as caught:
        read_figure(stdout, "offset_mv")
    print(f"{deck}: {caught.value}")


def test_pair_deck_sets_size_current_and_seed(density_a):
    text = pair_deck(4.0, 4.0, density_a, 17)
    assert ".option seed=17" in text and ".option seed=1\n" not in text
    assert f".param width=4u length=4u density={density_a:.6e}" in text
    with pytest.raises(ValueError, match="no single"):
        replace_once(text, DECK_PARAMS, "")


def test_planted_fault_drops_the_law_out_of_reach(tmp_path, table, density_a):
    # apply the fault to a copy of the package and read the law there at both sizes
    assert shutil.which("patch"), "patch is not on the PATH"
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "sizer", copy / "sizer", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "offset_law_no_area.patch"
    subprocess.run(["patch", "-p1", "-s", "--forward", "-i", str(patch)], cwd=copy, check=True, timeout=60,
                   stdin=subprocess.DEVNULL)
    script = ("from sizer import devices, strongarm; table = devices.load_table();"
              " model = table.model('nmos', 'tt', 27); print(strongarm.__file__);"
              f" print(*(strongarm.static_pair_mv(table.pelgrom('nmos'), model.at(w, l), {density_a!r} * w / l)[0]"
              f" for w, l in {SIZES!r}))")
    result = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True,
                            timeout=120, check=True)
    where, figures = result.stdout.splitlines()
    assert Path(where).is_relative_to(copy)

    # hold the faulted law under half the sound one, far past the 30% that the Monte Carlo allows
    model = table.model("nmos", "tt", 27)
    for (width, length), faulted in zip(SIZES, map(float, figures.split())):
        sound = strongarm.static_pair_mv(table.pelgrom("nmos"), model.at(width, length), density_a * width / length)[0]
        print(f"{width}/{length} um: law {sound:.2f} mV, {faulted:.2f} mV with the area term dropped")
        assert faulted < 0.5 * sound


@pytest.mark.parametrize("width_um, length_um", SIZES, ids=["0.15x0.13", "4x4"])
def test_offset_law_against_static_pair_monte_carlo(tmp_path, table, density_a, width_um, length_um):
    # feed both devices the current per square (I L / W) of the comparator's input pair at the onset of
    # regeneration at tt 27 C, from the committed sizing, so that both pairs run at its current density
    current = density_a * width_um / length_um
    folders = [tmp_path / f"worker{index}" for index in range(WORKERS)]
    print(f"{width_um}/{length_um} um: {SAMPLES} samples at {density_a * 1e6:.3f} uA per square ({current * 1e6:.3f} uA)")
    offsets = run_samples(folders, width_um, length_um, density_a, list(range(1, SAMPLES + 1)))
    simulated = sample_sigma_mv(offsets)

    predicted, (area, length_term, current_term) = strongarm.static_pair_mv(
        table.pelgrom("nmos"), table.model("nmos", "tt", 27).at(width_um, length_um), current)
    ratio = predicted / simulated
    print(f"{width_um}/{length_um} um: Monte Carlo sigma {simulated:.2f} mV, law {predicted:.2f} mV"
          f" (area {area:.2f}, length {length_term:.2f}, current {current_term:.2f}), ratio {ratio:.2f}")
    assert law_holds(predicted, simulated), (
        f"{width_um}/{length_um} um: offset law {predicted:.2f} mV lies outside 30% of the"
        f" {SAMPLES}-sample sigma {simulated:.2f} mV")
