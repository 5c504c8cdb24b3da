"""Monte Carlo strike tests"""

import math
import shutil
import subprocess
from pathlib import Path

import pytest
from scipy.optimize import brentq
from scipy.stats import binom

from sizer import montecarlo, qcrit
from sizer.montecarlo import (
    MonteCarloError,
    clopper_pearson,
    qcrit_statistics,
    read_flip,
    read_flips,
    table_text,
    weakest_point,
)
from sizer.netlist import write_netlist
from sizer.qcrit import REPORT_COLUMNS, Critical
from sizer.sizing import load_sizing

BOUND_FC = 240.0
STEP_FC = BOUND_FC / 2**9
DIGEST = "0" * 64


def tail_bounds(failures, samples, confidence=0.95):
    # solve each binomial tail for the share at which it holds half the rest
    half = (1.0 - confidence) / 2
    low = 0.0
    if failures > 0:
        low = brentq(lambda share: binom.sf(failures - 1, samples, share) - half, 1e-12, 1 - 1e-12, xtol=1e-15)
    high = 1.0
    if failures < samples:
        high = brentq(lambda share: binom.cdf(failures, samples, share) - half, 1e-12, 1 - 1e-12, xtol=1e-15)
    return low, high


def write_log(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "run.log"
    log.write_text(text)
    return log


def sample_folder(out, sample, corner="tt", temp=27):
    return Path(out) / "spec" / "strike_mc" / f"{corner}_temp_{temp}_sample_{sample}"


def flipped(node, stored, low_fc, high_fc, runs=qcrit.RUNS):
    return Critical(node, stored, True, low_fc, high_fc, runs, qcrit.UPSET)


def held(node, stored):
    return Critical(node, stored, False, BOUND_FC, math.inf, 1)


@pytest.fixture
def cell(tmp_path):
    # stand in for the extracted cell, whose digest the table carries
    path = tmp_path / "rsp14t.spice"
    path.write_text("* stand-in extracted cell\n.subckt rsp14t BL BLB WL VDD VSS\n.ends\n")
    return path


def write_table(path, results, cell):
    qcrit.write_report(results, path, qcrit.sha256(cell))
    return path


def edit_line(path, number, column, value):
    # replace one field of one line of a written table
    lines = path.read_text().splitlines()
    fields = lines[number].split(",")
    fields[REPORT_COLUMNS.index(column)] = value
    lines[number] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- Clopper-Pearson interval


def test_no_failure_in_500_samples():
    low, high = clopper_pearson(0, 500)
    expected = 1 - 0.025 ** (1 / 500)
    one_sided = 1 - 0.05 ** (1 / 500)
    print(f"0 of 500: [{low}, {high}], hand formula {expected}, one-sided {one_sided}")
    assert low == 0.0
    assert high == pytest.approx(expected, rel=1e-9, abs=0)
    assert high != pytest.approx(one_sided, rel=1e-9, abs=0)


@pytest.mark.parametrize("samples", [1, 40, 500])
def test_every_sample_failing(samples):
    low, high = clopper_pearson(samples, samples)
    expected = 0.025 ** (1 / samples)
    print(f"{samples} of {samples}: [{low}, {high}], hand formula {expected}")
    assert high == 1.0
    assert low == pytest.approx(expected, rel=1e-9, abs=0)
    assert low != pytest.approx(0.05 ** (1 / samples), rel=1e-9, abs=0)


@pytest.mark.parametrize("confidence", [0.95, 0.9])
def test_3_of_40_against_the_binomial_tails(confidence):
    low, high = clopper_pearson(3, 40, confidence)
    tail_low, tail_high = tail_bounds(3, 40, confidence)
    print(f"3 of 40 at {confidence}: beta [{low}, {high}], binomial tails [{tail_low}, {tail_high}]")
    assert low == pytest.approx(tail_low, rel=1e-9, abs=0)
    assert high == pytest.approx(tail_high, rel=1e-9, abs=0)

    # a one-sided bound at the same confidence must lie outside the tolerance
    one_sided_high = brentq(lambda share: binom.cdf(3, 40, share) - (1 - confidence), 1e-12, 1 - 1e-12, xtol=1e-15)
    print(f"  one-sided upper bound {one_sided_high}")
    assert high != pytest.approx(one_sided_high, rel=1e-9, abs=0)


@pytest.mark.parametrize(
    "failures, samples, confidence",
    [
        (41, 40, 0.95),
        (-1, 40, 0.95),
        (0, 0, 0.95),
        (0, -1, 0.95),
        (3.0, 40, 0.95),
        (3, 40.0, 0.95),
        (3, 40, 0.0),
        (3, 40, 1.0),
        (3, 40, -0.5),
        (3, 40, 1.5),
        (3, 40, math.nan),
    ],
)
def test_interval_refuses_a_bad_count_or_confidence(failures, samples, confidence):
    print(f"{failures!r} of {samples!r} at {confidence!r}")
    with pytest.raises(MonteCarloError):
        clopper_pearson(failures, samples, confidence)


@pytest.mark.parametrize("failures, samples, confidence", [(40, 40, 0.95), (0, 40, 0.95), (0, 1, 0.95), (3, 40, 0.001), (3, 40, 0.999)])
def test_interval_accepts_the_counts_at_each_limit(failures, samples, confidence):
    low, high = clopper_pearson(failures, samples, confidence)
    print(f"{failures} of {samples} at {confidence}: [{low}, {high}]")
    assert 0.0 <= low <= failures / samples <= high <= 1.0


# ---------------------------------------------------------------- run logs


@pytest.mark.parametrize("value, expected", [("0", 0), ("1", 1), ("0.0", 0), ("1.00000e+00", 1)])
def test_flip_reads_0_or_1(tmp_path, value, expected):
    log = write_log(tmp_path / "tt_temp_27_sample_1", f"strike_mc\nqb_end = 1.19\nflip_weakest = {value}\nstrike_runs = 2\n")
    print(f"flip_weakest = {value}: {read_flip(log)}")
    assert read_flip(log) == expected


@pytest.mark.parametrize(
    "label, text",
    [
        ("no flip_weakest", "strike_mc\nqb_end = 1.19\n"),
        ("two flip_weakest", "flip_weakest = 0\nflip_weakest = 0\n"),
        ("nan", "flip_weakest = nan\n"),
        ("0.5", "flip_weakest = 0.5\n"),
        ("text", "flip_weakest = upset\n"),
        ("2", "flip_weakest = 2\n"),
        ("-1", "flip_weakest = -1\n"),
        ("empty log", ""),
    ],
)
def test_flip_refuses_a_garbled_log(tmp_path, label, text):
    log = write_log(tmp_path / "tt_temp_27_sample_1", text)
    print(f"log with {label}")
    with pytest.raises(MonteCarloError):
        read_flip(log)


def test_flip_refuses_a_missing_log(tmp_path):
    print("sample folder without run.log")
    (tmp_path / "tt_temp_27_sample_1").mkdir()
    with pytest.raises(MonteCarloError):
        read_flip(tmp_path / "tt_temp_27_sample_1" / "run.log")


def test_flips_come_in_sample_order(tmp_path):
    expected = [0, 1, 0, 0, 1]
    for sample in (4, 2, 5, 1, 3):
        write_log(sample_folder(tmp_path, sample), f"flip_weakest = {expected[sample - 1]}\n")
    flips = read_flips(tmp_path, 5)
    print(f"5 samples written out of order: {flips}")
    assert flips == expected
    assert sum(flips) == 2


def test_sample_1_is_not_read_from_sample_10_or_11(tmp_path):
    expected = [1] + [0] * 11
    for sample in range(12, 0, -1):
        write_log(sample_folder(tmp_path, sample, "ss", 125), f"flip_weakest = {expected[sample - 1]}\n")
    flips = read_flips(tmp_path, 12)
    print(f"12 samples: {flips}")
    assert flips == expected


def test_flips_refuse_a_missing_sample(tmp_path):
    for sample in (1, 2, 4, 5):
        write_log(sample_folder(tmp_path, sample), "flip_weakest = 0\n")
    print("samples 1, 2, 4 and 5 of 5")
    with pytest.raises(MonteCarloError):
        read_flips(tmp_path, 5)


def test_flips_refuse_a_doubled_sample(tmp_path):
    for sample in range(1, 6):
        write_log(sample_folder(tmp_path, sample), "flip_weakest = 0\n")
    write_log(sample_folder(tmp_path, 3, "ss", 125), "flip_weakest = 0\n")
    print("sample 3 at tt 27 C and at ss 125 C")
    with pytest.raises(MonteCarloError):
        read_flips(tmp_path, 5)


def test_flips_refuse_a_sample_folder_without_its_log(tmp_path):
    for sample in range(1, 6):
        write_log(sample_folder(tmp_path, sample), "flip_weakest = 0\n")
    (sample_folder(tmp_path, 2) / "run.log").unlink()
    print("sample 2 without run.log")
    with pytest.raises(MonteCarloError):
        read_flips(tmp_path, 5)


def test_flips_refuse_a_run_without_its_spec_folder(tmp_path):
    print("output folder with no spec/strike_mc")
    with pytest.raises(MonteCarloError):
        read_flips(tmp_path, 5)


# ---------------------------------------------------------------- strike run


def fake_signoff(returncode, flips):
    # write each sample's log where sign-off would, and keep the command
    calls = []

    def run(command, cwd, capture_output, text):
        calls.append((list(command), Path(cwd)))
        out = Path(cwd) / command[command.index("--out") + 1]
        corner = command[command.index("--corner") + 1]
        temp = command[command.index("--at") + 1].removeprefix("temp=")
        for sample, flip in enumerate(flips, 1):
            write_log(sample_folder(out, sample, corner, temp), f"flip_weakest = {flip}\n")
        return subprocess.CompletedProcess(command, returncode, "sim done\n", "")

    return run, calls


def test_strike_command_names_its_folder_relative_to_the_checkout(tmp_path, monkeypatch):
    run, calls = fake_signoff(0, [0, 0, 1])
    monkeypatch.setattr(montecarlo, "ROOT", tmp_path)
    monkeypatch.setattr(montecarlo.subprocess, "run", run)
    out = tmp_path / "build" / "mc" / "strike_ss_125"
    flips, command = montecarlo.run_strike_mc("ss", 125, 3, 2, out)
    print(f"command: {command}, flips {flips}")
    assert flips == [0, 0, 1]
    assert command == "signoff sim signoff/rsp14t.toml strike_mc --corner ss --at temp=125 --samples 3 -j 2 --out build/mc/strike_ss_125"
    assert str(tmp_path) not in command
    assert calls[0][1] == tmp_path
    assert (out / "sim.log").read_text() == "sim done\n"


def test_strike_refuses_a_failed_sign_off_run(tmp_path, monkeypatch):
    run, _ = fake_signoff(1, [0, 0, 0])
    monkeypatch.setattr(montecarlo, "ROOT", tmp_path)
    monkeypatch.setattr(montecarlo.subprocess, "run", run)
    print("signoff sim exits with 1 after writing every log")
    with pytest.raises(MonteCarloError):
        montecarlo.run_strike_mc("tt", 27, 3, 2, tmp_path / "build" / "mc" / "strike_tt_27")


# ---------------------------------------------------------------- weakest point of the study


@pytest.mark.parametrize("qb_fc, q_fc", [(30.25, 40.25), (40.25, 30.25)])
@pytest.mark.parametrize("order", ["qb first", "q first"])
def test_weakest_point_is_the_least_charge_in_both_orders(tmp_path, cell, qb_fc, q_fc, order):
    results = [
        ("ss", 125, None, flipped("QB", 1, qb_fc - 0.25, qb_fc + 0.25)),
        ("tt", 27, None, flipped("Q", 0, q_fc - 0.25, q_fc + 0.25)),
    ]
    if order == "q first":
        results.reverse()
    table = write_table(tmp_path / "qcrit.csv", results, cell)
    point = weakest_point(table, cell)
    print(f"QB stored 1 at ss 125 C {qb_fc} fC, Q stored 0 at tt 27 C {q_fc} fC, {order}: {point}")
    if qb_fc < q_fc:
        assert point == ("QB", 1, "ss", 125, qb_fc)
    else:
        assert point == ("Q", 0, "tt", 27, q_fc)


def test_weakest_point_never_picks_a_line_without_a_flip(tmp_path, cell):
    results = [
        ("ff", -40, None, held("S0", 1)),
        ("tt", 27, None, flipped("S1", 1, 200.0, 200.5)),
        ("ss", 125, None, held("QB", 1)),
    ]
    table = write_table(tmp_path / "qcrit.csv", results, cell)
    print(table.read_text())
    assert weakest_point(table, cell) == ("S1", 1, "tt", 27, 200.25)


def test_a_table_without_a_flip_gives_the_censored_point(tmp_path, cell):
    # a cell that holds the bound everywhere is struck where every earlier cell was weakest
    results = [("tt", 27, None, held("Q", 0)), ("ss", 125, None, held("QB", 1))]
    table = write_table(tmp_path / "qcrit.csv", results, cell)
    print("every line reads none")
    point = weakest_point(table, cell)
    assert point[:4] == (None, None, "ss", 125) and point[4] == math.inf
    text = montecarlo.weakest_text(point)
    print(text)
    assert "no node-state that flips up to 240 fC at any point" in text and "ss and 125 °C" in text


@pytest.mark.parametrize("flipping", [0, 1])
def test_statistics_of_samples_that_hold_the_bound_give_no_spread(flipping):
    results = [("ss", 125, seed, held("QB", 1)) for seed in range(1, 6)]
    results += [("ss", 125, seed, flipped("Q", 0, 230.0, 230.5) if seed <= flipping else held("Q", 0)) for seed in range(1, 6)]
    distribution = qcrit_statistics(results)
    print(distribution)
    assert distribution["sigma_fc"] is None and distribution["mean_fc"] is None
    assert distribution["flipping"] == flipping and distribution["censored"] == 5 - flipping
    assert distribution["least_fc"] == (None if flipping == 0 else 230.25)
    text = table_text({("ss", 125): {"samples": 500, "failures": 0, "low": 0.0, "high": 0.0074, "command": "signoff sim"}},
                      distribution, (None, None, "ss", 125, math.inf), "0" * 64, "2026-12-24")
    print(text)
    assert f"not measured: {5 - flipping} samples hold at 240 fC, a lower bound of their critical charge" in text


def test_weakest_point_refuses_a_table_of_another_cell(tmp_path, cell):
    other = tmp_path / "other.spice"
    other.write_text("* another extraction\n")
    results = [("ss", 125, None, flipped("QB", 1, 30.0, 30.5)), ("tt", 27, None, flipped("Q", 0, 40.0, 40.5))]
    table = write_table(tmp_path / "qcrit.csv", results, other)
    print(f"table carries {qcrit.sha256(other)}, cell is {qcrit.sha256(cell)}")
    with pytest.raises(MonteCarloError):
        weakest_point(table, cell)


def test_weakest_point_refuses_one_line_of_another_cell(tmp_path, cell):
    results = [("ss", 125, None, flipped("QB", 1, 30.0, 30.5)), ("tt", 27, None, flipped("Q", 0, 40.0, 40.5))]
    table = write_table(tmp_path / "qcrit.csv", results, cell)
    edit_line(table, 2, "extracted_sha256", DIGEST)
    print("second line carries another digest")
    with pytest.raises(MonteCarloError):
        weakest_point(table, cell)


def test_weakest_point_refuses_a_missing_table(tmp_path, cell):
    print("no qcrit.csv")
    with pytest.raises(MonteCarloError):
        weakest_point(tmp_path / "qcrit.csv", cell)


@pytest.mark.parametrize(
    "column, value",
    [("critical_charge_fc", "abc"), ("critical_charge_fc", ""), ("stored", "one"), ("temp", "27.5")],
)
def test_weakest_point_refuses_a_garbled_line(tmp_path, cell, column, value):
    results = [("ss", 125, None, flipped("QB", 1, 30.0, 30.5)), ("tt", 27, None, flipped("Q", 0, 40.0, 40.5))]
    table = write_table(tmp_path / "qcrit.csv", results, cell)
    edit_line(table, 2, column, value)
    print(f"{column} of the second line reads {value!r}")
    with pytest.raises(MonteCarloError):
        weakest_point(table, cell)


# before the repair float() took 'nan' as a number, and min() kept a nan on the first line as the weakest point
def test_weakest_point_refuses_a_nan_charge(tmp_path, cell):
    results = [("ss", 125, None, flipped("QB", 1, 30.0, 30.5)), ("tt", 27, None, flipped("Q", 0, 40.0, 40.5))]
    table = write_table(tmp_path / "qcrit.csv", results, cell)
    edit_line(table, 1, "critical_charge_fc", "nan")
    print("critical_charge_fc of the first line reads 'nan'")
    with pytest.raises(MonteCarloError):
        weakest_point(table, cell)


# before the repair csv.DictReader filed an extra field under the key None, and a later line with one field too many was read
def test_weakest_point_refuses_a_line_with_an_extra_field(tmp_path, cell):
    results = [("ss", 125, None, flipped("QB", 1, 30.0, 30.5)), ("tt", 27, None, flipped("Q", 0, 40.0, 40.5))]
    table = write_table(tmp_path / "qcrit.csv", results, cell)
    table.write_text(table.read_text().rstrip("\n") + ",held\n")
    print("second line ends in an eleventh field")
    with pytest.raises(MonteCarloError):
        weakest_point(table, cell)


@pytest.mark.parametrize(
    "label, header",
    [
        ("renamed column", ",".join(REPORT_COLUMNS).replace("critical_charge_fc", "qcrit_fc")),
        ("missing column", ",".join(column for column in REPORT_COLUMNS if column != "end")),
        ("swapped columns", ",".join(REPORT_COLUMNS).replace("low_fc,high_fc", "high_fc,low_fc")),
        ("extra column", ",".join(REPORT_COLUMNS) + ",seed"),
    ],
)
def test_weakest_point_refuses_another_header(tmp_path, cell, label, header):
    results = [("ss", 125, None, flipped("QB", 1, 30.0, 30.5)), ("tt", 27, None, flipped("Q", 0, 40.0, 40.5))]
    table = write_table(tmp_path / "qcrit.csv", results, cell)
    lines = table.read_text().splitlines()
    table.write_text("\n".join([header] + lines[1:]) + "\n")
    print(f"header with a {label}: {header}")
    with pytest.raises(MonteCarloError):
        weakest_point(table, cell)


@pytest.mark.parametrize("text", ["", ",".join(REPORT_COLUMNS) + "\n"])
def test_weakest_point_refuses_an_empty_table(tmp_path, cell, text):
    table = tmp_path / "qcrit.csv"
    table.write_text(text)
    print(f"table of {len(text.splitlines())} lines")
    with pytest.raises(MonteCarloError):
        weakest_point(table, cell)


# ---------------------------------------------------------------- critical charge under mismatch


def mismatch_results():
    # seed 1 just under 24 fC, seed 2 exactly at it, seed 3 just over, seed 4 censored
    return [
        ("ss", 125, 2, flipped("QB", 1, 31.75, 32.25)),
        ("ss", 125, 1, flipped("QB", 1, 23.75, 24.0)),
        ("ss", 125, 1, flipped("Q", 0, 40.0, 40.5)),
        ("ss", 125, 3, flipped("Q", 0, 50.0, 50.5)),
        ("ss", 125, 2, flipped("Q", 0, 23.75, 24.25)),
        ("ss", 125, 4, held("QB", 1)),
        ("ss", 125, 3, flipped("QB", 1, 24.0, 24.25)),
        ("ss", 125, 4, held("Q", 0)),
    ]


def test_mismatch_statistics_of_three_flipping_seeds_and_one_censored():
    results = mismatch_results()
    statistics = qcrit_statistics(results)
    print(statistics)

    # take each seed's lesser charge and the spread by hand
    least = [23.875, 24.0, 24.125]
    mean = sum(least) / 3
    sigma = math.sqrt(sum((value - mean) ** 2 for value in least) / (3 - 1))
    assert statistics["samples"] == 4
    assert statistics["flipping"] == 3
    assert statistics["censored"] == 1
    assert statistics["mean_fc"] == pytest.approx(mean, rel=1e-12)
    assert statistics["sigma_fc"] == pytest.approx(sigma, rel=1e-12)
    assert statistics["least_fc"] == 23.875
    assert statistics["below_row"] == 2
    assert statistics["runs"] == 6 * qcrit.RUNS + 2
    assert statistics["weaker"] == {"q_stored_0": 1, "qb_stored_1": 2}


@pytest.mark.parametrize("qb_fc, q_fc", [(35.0, 45.0), (45.0, 35.0)])
def test_mismatch_statistics_keep_the_lesser_candidate_in_both_orders(qb_fc, q_fc):
    results = [
        ("tt", 27, 1, flipped("QB", 1, qb_fc - 0.25, qb_fc + 0.25)),
        ("tt", 27, 1, flipped("Q", 0, q_fc - 0.25, q_fc + 0.25)),
        ("tt", 27, 2, flipped("Q", 0, q_fc + 0.75, q_fc + 1.25)),
        ("tt", 27, 2, flipped("QB", 1, qb_fc + 0.75, qb_fc + 1.25)),
    ]
    statistics = qcrit_statistics(results)
    weaker = "qb_stored_1" if qb_fc < q_fc else "q_stored_0"
    print(f"QB stored 1 at {qb_fc} fC, Q stored 0 at {q_fc} fC: {statistics}")
    assert statistics["least_fc"] == 35.0
    assert statistics["mean_fc"] == pytest.approx(35.5, rel=1e-12)
    assert statistics["weaker"] == {weaker: 2}
    assert statistics["below_row"] == 0


def test_mismatch_statistics_take_the_flipping_candidate_of_a_half_censored_seed():
    results = [
        ("tt", 27, 1, held("QB", 1)),
        ("tt", 27, 1, flipped("Q", 0, 100.0, 100.5)),
        ("tt", 27, 2, flipped("QB", 1, 60.0, 60.5)),
        ("tt", 27, 2, held("Q", 0)),
    ]
    statistics = qcrit_statistics(results)
    print(statistics)
    assert statistics["censored"] == 0
    assert statistics["flipping"] == 2
    assert statistics["least_fc"] == 60.25
    assert statistics["weaker"] == {"q_stored_0": 1, "qb_stored_1": 1}


def test_mismatch_statistics_refuse_no_results():
    print("no results")
    with pytest.raises(MonteCarloError):
        qcrit_statistics([])


def test_mismatch_statistics_accept_two_flipping_samples():
    results = [
        ("ss", 125, 1, flipped("QB", 1, 30.0, 30.5)),
        ("ss", 125, 2, flipped("QB", 1, 31.0, 31.5)),
        ("ss", 125, 3, held("QB", 1)),
    ]
    statistics = qcrit_statistics(results)
    print(statistics)
    assert statistics["flipping"] == 2
    assert statistics["censored"] == 1
    assert statistics["sigma_fc"] == pytest.approx(math.sqrt(0.5), rel=1e-12)


# ---------------------------------------------------------------- table


def test_table_names_both_points_counts_bounds_and_spread():
    _, typical_high = clopper_pearson(2, 500)
    strikes = {
        ("ss", 125): {
            "samples": 500,
            "failures": 0,
            "low": 0.0,
            "high": 1 - 0.025 ** (1 / 500),
            "command": "signoff sim signoff/rsp14t.toml strike_mc --corner ss --at temp=125 --samples 500 -j 2 --out build/mc/strike_ss_125",
        },
        ("tt", 27): {
            "samples": 500,
            "failures": 2,
            "low": 0.0,
            "high": typical_high,
            "command": "signoff sim signoff/rsp14t.toml strike_mc --corner tt --at temp=27 --samples 500 -j 2 --out build/mc/strike_tt_27",
        },
    }
    distribution = {
        "samples": 100,
        "flipping": 98,
        "censored": 2,
        "mean_fc": 41.3,
        "sigma_fc": 2.46,
        "least_fc": 35.2,
        "below_row": 0,
        "runs": 1990,
        "weaker": {"q_stored_0": 37, "qb_stored_1": 61},
    }
    point = ("QB", 1, "ss", 125, 30.47)
    text = table_text(strikes, distribution, point, DIGEST, "2000-01-01")
    print(text)
    lines = text.splitlines()

    # name the study's weakest point and the extraction
    assert "QB with a stored 1, 30.5 fC at ss and 125 °C" in text
    assert f"sha256 ``{DIGEST}``" in text

    # give one row a point, in table order
    first = lines.index("   * - ss")
    rows = [lines[first : first + 6], lines[first + 6 : first + 12]]
    assert rows[1][0] == "   * - tt"
    assert rows[0][1:5] == ["     - 125", "     - 500", "     - 0", "     - 0.74 %"]
    assert rows[1][1:5] == ["     - 27", "     - 500", "     - 2", f"     - {100 * typical_high:.2f} %"]
    assert rows[0][5] == f"     - ``{strikes[('ss', 125)]['command']}``"
    assert rows[1][5] == f"     - ``{strikes[('tt', 27)]['command']}``"
    assert str(montecarlo.ROOT) not in text
    assert not any(" /" in line for line in lines if "signoff sim" in line)

    # give the spread of the mismatch samples
    assert "     - 98 of 100" in lines
    assert lines[lines.index("   * - mean") + 1] == "     - 41.3 fC"
    assert lines[lines.index("   * - sigma") + 1] == "     - 2.46 fC"
    assert lines[lines.index("   * - least") + 1] == "     - 35.2 fC"
    assert lines[lines.index("   * - samples at or under 24 fC") + 1] == "     - 0"
    assert lines[lines.index("   * - margin of the mean to 24 fC") + 1] == f"     - {(41.3 - 24.0) / 2.46:.1f} sigma"
    assert lines[lines.index("   * - samples in which QB with a stored 1 is the weaker") + 1] == "     - 61"
    assert lines[lines.index("   * - samples in which Q with a stored 0 is the weaker") + 1] == "     - 37"
    assert "in 1990 ngspice runs" in text
    assert "seeds 1 to 100" in text


def test_a_count_that_is_a_truth_value_is_refused():
    print("clopper_pearson(True, 10)")
    with pytest.raises(MonteCarloError):
        clopper_pearson(True, 10)


def test_samples_with_one_charge_are_refused():
    # equal charges in every sample would mean that the mismatch never reached the cell
    results = [("ss", 125, seed, Critical("QB", 1, True, 55.0, 55.5, 10)) for seed in (1, 2, 3)]
    print("three samples at 55.25 fC")
    with pytest.raises(MonteCarloError, match="same critical charge"):
        qcrit_statistics(results)


# ---------------------------------------------------------------- comparator offset


COMPARATOR_SIZING = Path(__file__).resolve().parent / "cases" / "strongarm" / "valid.toml"


def offset_folder(out, sample, corner="tt", temp=27):
    return Path(out) / "spec" / "offset" / f"{corner}_temp_{temp}_sample_{sample}"


# the tail of an offset run log, as the bench prints it
OFFSET_LOG = "xp_end              =  2.542828e-01\nxn_end              =  5.312701e-01\noffset_steps = 9\noffset_mv = {value}\n"
BOUND_LOG = "offset_steps = 19\nthe search ended at its bound of 200 mV, so it prints no offset\n"


def test_sigma_interval_of_500_samples_at_7_mv():
    # chi-square quantiles of 499 degrees of freedom at 0.975 and 0.025, written out
    upper_quantile, lower_quantile = 562.7895, 438.9980
    low, high = montecarlo.sigma_interval(7.0, 500)
    expected = (7.0 * math.sqrt(499 / upper_quantile), 7.0 * math.sqrt(499 / lower_quantile))
    print(f"500 samples, sigma 7 mV: [{low}, {high}], by hand [{expected[0]}, {expected[1]}]")
    assert low == pytest.approx(expected[0], rel=1e-6)
    assert high == pytest.approx(expected[1], rel=1e-6)
    assert f"{low:.2f} {high:.2f}" == "6.59 7.46"


@pytest.mark.parametrize("sigma, samples", [(7.0, 1), (7.0, 0), (7.0, 500.0), (7.0, True), (0.0, 500), (-7.0, 500), (math.nan, 500), (math.inf, 500)])
def test_sigma_interval_refuses_a_bad_sigma_or_count(sigma, samples):
    print(f"sigma {sigma!r}, samples {samples!r}")
    with pytest.raises(MonteCarloError):
        montecarlo.sigma_interval(sigma, samples)


@pytest.mark.parametrize("value, expected", [("-7.32422", -7.32422), ("12.5", 12.5), ("0", 0.0), ("-1.995117e+02", -199.5117)])
def test_offset_reads_one_number(tmp_path, value, expected):
    log = write_log(offset_folder(tmp_path, 1), OFFSET_LOG.format(value=value))
    print(f"offset_mv = {value}: {montecarlo.read_offset(log)}")
    assert montecarlo.read_offset(log) == expected


@pytest.mark.parametrize(
    "label, text",
    [
        ("search at its bound", BOUND_LOG),
        ("garbled", OFFSET_LOG.format(value="-7.3x")),
        ("text", OFFSET_LOG.format(value="failed")),
        ("nan", OFFSET_LOG.format(value="nan")),
        ("inf", OFFSET_LOG.format(value="inf")),
        ("minus inf", OFFSET_LOG.format(value="-inf")),
        ("two values", OFFSET_LOG.format(value="1.0") + "offset_mv = 1.0\n"),
        ("empty log", ""),
    ],
)
def test_offset_refuses_a_log_without_one_finite_figure(tmp_path, label, text):
    log = write_log(offset_folder(tmp_path, 1), text)
    print(f"log with {label}")
    with pytest.raises(MonteCarloError):
        montecarlo.read_offset(log)


def test_offsets_name_every_sample_without_a_figure(tmp_path):
    for sample in range(1, 6):
        text = BOUND_LOG if sample in (2, 5) else OFFSET_LOG.format(value=sample)
        write_log(offset_folder(tmp_path, sample), text)
    with pytest.raises(MonteCarloError) as error:
        montecarlo.read_offsets(tmp_path, 5)
    print(error.value)
    assert "2 of 5 samples have no offset" in str(error.value)
    assert "sample 2: " in str(error.value) and "sample 5: " in str(error.value)


def test_offsets_refuse_a_missing_sample(tmp_path):
    for sample in (1, 2, 4):
        write_log(offset_folder(tmp_path, sample), OFFSET_LOG.format(value=sample))
    print("samples 1, 2 and 4 of 4")
    with pytest.raises(MonteCarloError):
        montecarlo.read_offsets(tmp_path, 4)


def test_offsets_come_in_sample_order(tmp_path):
    for sample in (3, 1, 2):
        write_log(offset_folder(tmp_path, sample), OFFSET_LOG.format(value=-sample))
    offsets = montecarlo.read_offsets(tmp_path, 3)
    print(offsets)
    assert offsets == [-1.0, -2.0, -3.0]


def test_offset_statistics_by_hand():
    offsets = [-4.0, 2.0, 8.0, -50.0, 51.0]
    statistics = montecarlo.offset_statistics(offsets)
    print(statistics)
    mean = sum(offsets) / 5
    sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / 4)
    assert statistics["samples"] == 5
    assert statistics["mean_mv"] == pytest.approx(mean, rel=1e-12)
    assert statistics["sigma_mv"] == pytest.approx(sigma, rel=1e-12)
    assert (statistics["sigma_low_mv"], statistics["sigma_high_mv"]) == pytest.approx(montecarlo.sigma_interval(sigma, 5), rel=1e-12)
    assert statistics["largest_mv"] == 51.0
    assert statistics["beyond_input"] == 1


@pytest.mark.parametrize("offsets, largest", [([-60.0, 10.0, 3.0], 60.0), ([60.0, -10.0, 3.0], 60.0), ([10.0, -3.0, -60.5], 60.5)])
def test_offset_largest_magnitude_in_both_signs_and_orders(offsets, largest):
    statistics = montecarlo.offset_statistics(offsets)
    print(f"{offsets}: largest {statistics['largest_mv']}, beyond 50 mV {statistics['beyond_input']}")
    assert statistics["largest_mv"] == largest
    assert statistics["beyond_input"] == 1


@pytest.mark.parametrize("edge, beyond", [(50.0, 0), (-50.0, 0), (50.01, 1), (-50.01, 1)])
def test_offset_beyond_the_input_is_strictly_past_50_mv(edge, beyond):
    statistics = montecarlo.offset_statistics([edge, 1.0, -1.0])
    print(f"{edge} mV: {statistics['beyond_input']} beyond")
    assert statistics["beyond_input"] == beyond


@pytest.mark.parametrize("offsets", [[], [7.0], [7.0, math.nan, 1.0], [7.0, math.inf], [3.0, 3.0, 3.0]], ids=["none", "one", "nan", "inf", "equal"])
def test_offset_statistics_refuse_too_few_or_bad_samples(offsets):
    print(offsets)
    with pytest.raises(MonteCarloError):
        montecarlo.offset_statistics(offsets)


def fake_offset_signoff(returncode, texts):
    calls = []

    def run(command, cwd, capture_output, text):
        calls.append(list(command))
        out = Path(cwd) / command[command.index("--out") + 1]
        for sample, log in enumerate(texts, 1):
            write_log(offset_folder(out, sample), log)
        return subprocess.CompletedProcess(command, returncode, "sim done\n", "")

    return run, calls


def test_offset_command_runs_the_comparator_bench(tmp_path, monkeypatch):
    run, calls = fake_offset_signoff(0, [OFFSET_LOG.format(value=value) for value in (-7.5, 3.25)])
    monkeypatch.setattr(montecarlo, "ROOT", tmp_path)
    monkeypatch.setattr(montecarlo.subprocess, "run", run)
    offsets, command = montecarlo.run_offset("tt", 27, 2, 4, tmp_path / "build" / "mc" / "offset_tt_27")
    print(f"command: {command}, offsets {offsets}")
    assert offsets == [-7.5, 3.25]
    assert command == "signoff sim signoff/strongarm.toml offset --corner tt --at temp=27 --samples 2 -j 4 --out build/mc/offset_tt_27"


@pytest.mark.parametrize("returncode", [0, 1])
def test_offset_run_with_a_sample_at_its_bound_fails_and_names_it(tmp_path, monkeypatch, returncode):
    run, _ = fake_offset_signoff(returncode, [OFFSET_LOG.format(value=1.5), BOUND_LOG, OFFSET_LOG.format(value=-2.5)])
    monkeypatch.setattr(montecarlo, "ROOT", tmp_path)
    monkeypatch.setattr(montecarlo.subprocess, "run", run)
    with pytest.raises(MonteCarloError) as error:
        montecarlo.run_offset("tt", 27, 3, 2, tmp_path / "build" / "mc" / "offset_tt_27")
    print(error.value)
    assert "1 of 3 samples have no offset: sample 2: " in str(error.value)


def test_offset_run_that_exits_non_zero_fails(tmp_path, monkeypatch):
    run, _ = fake_offset_signoff(1, [OFFSET_LOG.format(value=1.5), OFFSET_LOG.format(value=-2.5)])
    monkeypatch.setattr(montecarlo, "ROOT", tmp_path)
    monkeypatch.setattr(montecarlo.subprocess, "run", run)
    print("signoff sim exits with 1 after writing every log")
    with pytest.raises(MonteCarloError, match="exited with 1"):
        montecarlo.run_offset("tt", 27, 2, 2, tmp_path / "build" / "mc" / "offset_tt_27")


def offset_statistics_example():
    return {
        "samples": 500, "mean_mv": -0.4, "sigma_mv": 7.0, "sigma_low_mv": 6.59, "sigma_high_mv": 7.46,
        "largest_mv": 23.1, "beyond_input": 0,
    }


def test_offset_section_gives_each_figure():
    command = "signoff sim signoff/strongarm.toml offset --corner tt --at temp=27 --samples 500 -j 4 --out build/mc/offset_tt_27"
    text = montecarlo.offset_text(offset_statistics_example(), command, "tt", 27, DIGEST, "2000-01-01")
    print(text)
    lines = text.splitlines()
    assert lines[0] == montecarlo.OFFSET_TITLE
    assert f"sha256 ``{DIGEST}``" in text
    assert f"Command: ``{command}``" in lines
    assert lines[lines.index("   * - samples") + 1] == "     - 500"
    assert lines[lines.index("   * - mean") + 1] == "     - -0.40 mV"
    assert lines[lines.index("   * - sigma") + 1] == "     - 7.00 mV"
    assert lines[lines.index("   * - 95% interval of the sigma") + 1] == "     - 6.59 to 7.46 mV"
    assert lines[lines.index("   * - largest magnitude") + 1] == "     - 23.10 mV"
    assert lines[lines.index("   * - samples beyond 50 mV") + 1] == "     - 0"


def test_table_keeps_the_other_part_as_it_stands():
    strike = "Monte Carlo strikes\n===================\n\nstrike figures\n"
    old = montecarlo.offset_text(offset_statistics_example(), "old command", "tt", 27, DIGEST, "2000-01-01")
    new = montecarlo.offset_text(offset_statistics_example() | {"sigma_mv": 8.0}, "new command", "tt", 27, DIGEST, "2000-01-02")
    text = montecarlo.join_table(strike, old)
    print(text)
    assert text.startswith(montecarlo.NOTE + "\n\nMonte Carlo strikes\n")

    # replace the offset part and keep the strike part, then the reverse
    kept_strike, _ = montecarlo.split_table(text)
    assert montecarlo.join_table(kept_strike, new) == montecarlo.join_table(strike, new)
    _, kept_offset = montecarlo.split_table(text)
    assert montecarlo.join_table("other strikes\n", kept_offset) == montecarlo.join_table("other strikes\n", old)


def test_table_without_an_offset_part_splits_to_its_strike_part():
    strike = "Monte Carlo strikes\n===================\n\nstrike figures"
    assert montecarlo.split_table(montecarlo.join_table(strike, "")) == (strike, "")


def test_table_without_its_note_is_refused():
    print("a table that begins with its title")
    with pytest.raises(MonteCarloError):
        montecarlo.split_table("Monte Carlo strikes\n===================\n")


def test_only_offset_keeps_the_strike_part_of_the_table(tmp_path, monkeypatch):
    sizing = COMPARATOR_SIZING
    netlist = write_netlist(load_sizing(sizing, cell="strongarm"), tmp_path / "strongarm.spice")
    table = tmp_path / "montecarlo.rst"
    strike = "Monte Carlo strikes\n===================\n\nstrike figures of an earlier run\n"
    table.write_text(montecarlo.join_table(strike, ""))

    run, calls = fake_offset_signoff(0, [OFFSET_LOG.format(value=value) for value in (-7.5, 3.25, 1.0)])
    monkeypatch.setattr(montecarlo, "ROOT", tmp_path)
    monkeypatch.setattr(montecarlo, "BUILD", tmp_path / "build" / "mc")
    monkeypatch.setattr(montecarlo.subprocess, "run", run)
    code = montecarlo.main(["--only", "offset", "--offset-samples", "3", "--jobs", "4", "--table", str(table),
                            "--comparator-sizing", str(sizing), "--comparator-netlist", str(netlist)])
    text = table.read_text()
    print(text)
    assert code == 0
    assert len(calls) == 1 and calls[0][3] == "offset"
    assert text.startswith(montecarlo.NOTE + "\n\n" + strike + "\n" + montecarlo.OFFSET_TITLE + "\n")
    assert "     - 3\n" in text


def test_only_offset_refuses_a_netlist_of_another_sizing(tmp_path, monkeypatch):
    sizing = COMPARATOR_SIZING
    netlist = tmp_path / "strongarm.spice"
    netlist.write_text("* another comparator\n")
    run, calls = fake_offset_signoff(0, [])
    monkeypatch.setattr(montecarlo.subprocess, "run", run)
    code = montecarlo.main(["--only", "offset", "--table", str(tmp_path / "montecarlo.rst"),
                            "--comparator-sizing", str(sizing), "--comparator-netlist", str(netlist)])
    print(f"exit {code}")
    assert code == 1
    assert calls == []
    assert not (tmp_path / "montecarlo.rst").exists()


def test_make_mc_offset_writes_the_comparator_netlist_and_runs_the_offset_alone(tmp_path):
    # dry-run the target on a copy without build/, so that make names every step
    root = Path(__file__).resolve().parent.parent
    tree = tmp_path / "tree"
    shutil.copytree(root, tree, ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", "*.egg-info", ".pytest_cache"))
    assert shutil.which("make"), "make is not on the PATH"
    result = subprocess.run(["make", "-n", "mc-offset", "JOBS=4"], cwd=tree, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    netlist = next(i for i, line in enumerate(lines) if "-m sizer.netlist --comparator --sizing sizing/strongarm.toml" in line)
    offset = next(i for i, line in enumerate(lines) if "-m sizer.montecarlo --jobs 4 --only offset" in line)
    assert netlist < offset
    assert not any("sizer.qcrit" in line or "signoff extract" in line for line in lines)
