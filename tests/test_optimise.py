"""Sizing optimiser tests"""

import hashlib
import json
import math
import multiprocessing
import re
from pathlib import Path

import pytest

from sizer import optimise
from sizer.optimise import Point, StudyError, TrialResult
from sizer.sizing import load_sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "optimise"
COMMITTED = ROOT / "sizing" / "rsp14t.toml"
EXTRACTED = ROOT / "build" / "extracted" / "rsp14t.spice"

# pull-ups 0.15/0.13, Q/QB pull-downs 2.4, S0/S1 pull-downs 0.5 and access 2.0 um: three stable states under read
THIRD_STATE = {
    "pullup_q_w_um": 0.15, "pullup_q_l_um": 0.13, "pullup_s_w_um": 0.15, "pullup_s_l_um": 0.13,
    "pulldown_q_w_um": 2.4, "pulldown_s_w_um": 0.5, "access_w_um": 2.0,
}


@pytest.fixture(scope="module")
def config():
    return optimise.read_study()


def study_text(**changes):
    # the committed study file with some lines replaced
    text = optimise.STUDY_FILE.read_text()
    for old, new in changes.items():
        assert old in text, old
        text = text.replace(old, new)
    return text


# ---------------------------------------------------------------- study file


def test_committed_study_reads(config):
    print(f"{config.name}: seed {config.seed}, {config.trials} trials, bound {config.bound_fc} fC, {len(config.points)} points")
    assert config.trials >= 200
    assert config.width_um == (0.15, 3.0)
    assert config.pullup_length_um == (0.13, 0.3)
    assert config.nmos_length_um == 0.13
    assert config.bound_fc == pytest.approx(24 + 4 * 1.22)
    assert Point("qcrit", "ss", 125) in config.points
    assert {p.temp for p in config.points if p.bench == "write_time"} == {-40, 27, 125}


@pytest.mark.parametrize("old, new, message", [
    ("bound_fc = 28.88", "bound_fc = 28.90", "is not row_fc + sigmas x sigma_fc"),
    ("bound_fc = 28.88", "bound_fc = 48.0", "is not row_fc + sigmas x sigma_fc"),
    ("width_um = [0.15, 3.0]", "width_um = [0.10, 3.0]", "not an ordered range inside the kit's model range"),
    ("width_um = [0.15, 3.0]", "width_um = [3.0, 0.15]", "not an ordered range"),
    ("pullup_length_um = [0.13, 0.3]", "pullup_length_um = [0.13, 0.302]", "off the 0.005 um grid"),
    ('bench = "qcrit"', 'bench = "qcritical"', "names bench 'qcritical'"),
    ("temp = 125\n\n[[point]]\nbench = \"snm\"\ncorner = \"fs\"", "temp = 125\n\n[[point]]\nbench = \"snm\"\ncorner = \"ff\"", "repeats snm at ff 125 C"),
    ("seed = 20261223", "seed = 0", "not a whole number of at least 1"),
    ("trials = 200", "trials = 2.5", "not a whole number of at least 1"),
    ('source = "make mc', 'source = " "\nunused = "make mc', "must hold exactly"),
    ("candidates = 5", "candidates = 5\nextra = 1", "must hold exactly"),
])
def test_a_bad_study_file_is_refused(tmp_path, old, new, message):
    path = tmp_path / "study.toml"
    path.write_text(study_text(**{old: new}))
    with pytest.raises(StudyError, match=re.escape(message)) as error:
        optimise.read_study(path)
    print(error.value)


def test_a_study_without_a_write_time_point_is_refused(tmp_path):
    text = optimise.STUDY_FILE.read_text()
    kept = [block for block in text.split("[[point]]") if 'bench = "write_time"' not in block]
    path = tmp_path / "study.toml"
    path.write_text("[[point]]".join(kept))
    with pytest.raises(StudyError, match="no write_time point"):
        optimise.read_study(path)


@pytest.mark.parametrize("text, message", [(None, "the study file is missing"), ("name = [\n", "study.toml")])
def test_a_missing_or_garbled_study_file_is_refused(tmp_path, text, message):
    path = tmp_path / "study.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(StudyError, match=message):
        optimise.read_study(path)


# ---------------------------------------------------------------- sizing of a trial


def test_committed_sizing_is_a_point_of_the_box(config):
    params = optimise.params_of(load_sizing(COMMITTED))
    print(params)
    optimise.in_box(params, config)


@pytest.mark.parametrize("name, value, message", [
    ("access_w_um", 3.005, "outside the box"),
    ("access_w_um", 0.145, "outside the box"),
    ("pullup_q_l_um", 0.305, "outside the box"),
    ("pulldown_s_w_um", 0.5025, "off the 0.005 um grid"),
])
def test_a_value_just_outside_the_box_or_off_the_grid_is_refused(config, name, value, message):
    params = optimise.params_of(load_sizing(COMMITTED))
    params[name] = value
    with pytest.raises(StudyError, match=message):
        optimise.in_box(params, config)


@pytest.mark.parametrize("value", [0.15, 3.0, 0.13, 0.3])
def test_the_edges_of_the_box_are_inside(config, value):
    params = optimise.params_of(load_sizing(COMMITTED))
    name = "access_w_um" if value >= 0.15 and value != 0.3 else "pullup_q_l_um"
    params[name] = value
    optimise.in_box(params, config)


def test_an_asymmetric_sizing_is_not_one_of_the_study(tmp_path):
    text = COMMITTED.read_text()
    old = next(line for line in text.splitlines() if line.startswith("N5 = "))
    text = text.replace(old, "N5 = { w_um = 0.35, l_um = 0.13 }")
    path = tmp_path / "rsp14t.toml"
    path.write_text(text)
    with pytest.raises(StudyError, match="N4, N5 differ in w_um"):
        optimise.params_of(load_sizing(path))


def test_sizing_text_loads_back_with_every_value(tmp_path, config):
    path = tmp_path / "rsp14t.toml"
    optimise.write_sizing(path, THIRD_STATE, config, ["a trial"])
    sizing = load_sizing(path)
    assert optimise.params_of(sizing) == THIRD_STATE
    assert sizing.devices["N4"].l_um == 0.13 and sizing.devices["P2"].l_um == 0.13
    assert path.read_text().startswith("# a trial\n")


@pytest.mark.parametrize("value, snapped", [(0.1524999, 0.15), (0.1525001, 0.155), (2.99999, 3.0), (0.13 + 0.005 * 7, 0.165)])
def test_snap_keeps_whole_nanometres(value, snapped):
    assert optimise.snap(value, 0.005) == snapped


# ---------------------------------------------------------------- figures of a trial


ROWS = {
    "hold_snm": ("snm", "hold_snm_mv", 200, None, "mV"),
    "read_snm": ("snm", "read_snm_mv", 120, None, "mV"),
    "write_margin": ("write_trip", "write_margin_mv", 250, None, "mV"),
}


@pytest.mark.parametrize("first, second", [(130.0, 118.0), (118.0, 130.0)])
def test_judge_takes_the_worse_point_in_both_orders(first, second):
    result = TrialResult(0, {})
    points = [
        (Point("snm", "ff", 125), {"hold_snm_mv": [400.0], "read_snm_mv": [first]}),
        (Point("snm", "fs", 125), {"hold_snm_mv": [410.0], "read_snm_mv": [second]}),
        (Point("write_trip", "sf", -40), {"write_margin_mv": [371.3]}),
        (Point("qcrit", "ss", 125), {"critical_charge_fc": [47.1]}),
        (Point("write_time", "ss", -40), {"write_time_ps": [1667.9]}),
        (Point("write_time", "ss", 125), {"write_time_ps": [709.5]}),
    ]
    optimise.judge_points(result, points, ROWS, 28.88)
    result.missed = sorted(name for name, value in result.violations.items() if value > 0)
    print(result.figures, result.violations)
    assert result.violations["read_snm"] == pytest.approx(2.0)
    assert result.figures["read_snm"]["where"] == ("fs 125" if second < first else "ff 125")
    assert result.violations["hold_snm"] == pytest.approx(-200.0)
    assert result.violations["critical_charge"] == pytest.approx(28.88 - 47.1)
    assert result.objective_ps == 1667.9
    assert result.missed == ["read_snm"]
    assert not result.feasible


@pytest.mark.parametrize("value, met", [(120.01, True), (119.99, False)])
def test_a_row_just_inside_and_just_outside(value, met):
    result = TrialResult(0, {})
    optimise.judge_points(result, [(Point("snm", "ff", 125), {"hold_snm_mv": [400.0], "read_snm_mv": [value]})], ROWS, 28.88)
    assert (result.violations["read_snm"] <= 0) == met


@pytest.mark.parametrize("charge, met", [(28.89, True), (28.87, False)])
def test_critical_charge_just_inside_and_just_outside_the_bound(charge, met):
    result = TrialResult(0, {})
    optimise.judge_points(result, [(Point("qcrit", "ss", 125), {"critical_charge_fc": [charge]})], ROWS, 28.88)
    assert (result.violations["critical_charge"] <= 0) == met


@pytest.mark.parametrize("figures", [{"hold_snm_mv": [400.0]}, {"hold_snm_mv": [400.0], "read_snm_mv": [math.nan]},
                                     {"hold_snm_mv": [400.0], "read_snm_mv": [130.0, 131.0]}], ids=["missing", "nan", "twice"])
def test_a_missing_or_doubled_figure_is_a_large_violation(figures):
    result = TrialResult(0, {})
    optimise.judge_points(result, [(Point("snm", "ff", 125), figures)], ROWS, 28.88)
    print(result.errors)
    assert result.violations["read_snm"] == optimise.LARGE


def test_a_missing_write_time_gives_no_objective():
    result = TrialResult(0, {}, write_ps={"ss -40": math.nan, "ss 27": 1044.0})
    assert result.objective_ps == optimise.NO_WRITE_PS
    assert TrialResult(0, {}).objective_ps == optimise.NO_WRITE_PS


@pytest.mark.parametrize("least, greatest, value, expected", [(120, None, 110, 10), (None, 300, 310, 10), (120, 300, 200, -80)])
def test_violation_by_hand(least, greatest, value, expected):
    assert optimise.violation(value, least, greatest) == expected


def test_binding_rows_of_the_limits_file():
    rows = optimise.row_limits()
    print(rows)
    assert set(rows) >= {"hold_snm", "read_snm", "write_margin", "strike_q", "strike_s0", "strike_s1"}
    assert "write_time" not in rows and "area" not in rows and "strike_mc" not in rows and "leakage" not in rows
    assert rows["read_snm"][:4] == ("snm", "read_snm_mv", 120, None)
    # the project's own rows of the configuration
    assert rows["weakest_candidates"][:4] == ("qcrit", "other_flips", None, 0)
    assert rows["strike_charge"][:2] == ("strike", "strike_charge_error_pct")


def test_an_other_node_state_that_flips_is_a_violation_of_its_row():
    rows = optimise.row_limits()
    result = TrialResult(0, {})
    figures = {"critical_charge_fc": [40.0], "critical_charge_censored": [0], "other_flips": [2], "weakest_is_qb_stored_1": [0]}
    optimise.judge_points(result, [(Point("qcrit", "ss", 125), figures)], rows, 28.88)
    print(result.violations)
    assert result.violations["weakest_candidates"] == 2
    assert result.violations["critical_charge"] == pytest.approx(28.88 - 40.0)
    assert result.violations["weakest_critical_charge"] == pytest.approx(24 - 40.0)


# ---------------------------------------------------------------- front, small cell and acceptance report


def entry(number, area, write, feasible=True):
    return {"number": number, "area_um2": area, "objective_ps": write, "feasible": feasible, "params": {}}


def test_front_keeps_the_trials_that_no_smaller_cell_beats():
    results = [entry(1, 30.0, 900.0), entry(2, 28.0, 1000.0), entry(3, 35.0, 950.0), entry(4, 26.0, 500.0, feasible=False),
               entry(5, 40.0, 800.0)]
    kept = [r["number"] for r in optimise.front(results)]
    assert kept == [2, 1, 5]
    assert [r["number"] for r in optimise.front(results[::-1])] == kept


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_under_the_stretch_row_in_both_orders(order):
    results = [entry(1, 24.0, 900.0), entry(2, 23.5, 1000.0), entry(3, 25.0, 700.0), entry(4, 20.0, 600.0, feasible=False)]
    assert optimise.smallest_under(results[::order])["number"] == 2
    assert optimise.smallest_under([entry(3, 25.0, 700.0)]) is None


def report(tmp_path, items):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"spec": {"status": "open", "items": items}}}))
    return path


def test_a_pending_failure_is_no_failed_row(tmp_path):
    items = [{"name": "write_time", "status": "fail", "text": "1667.9 ps (at most 300) at ss temp=-40", "pending": "out of reach"},
             {"name": "read_snm", "status": "pass", "text": "153 mV at ff temp=125"}]
    assert optimise.failed_rows(report(tmp_path, items)) == []


def test_a_failed_row_names_its_worst_point(tmp_path):
    items = [{"name": "read_snm", "status": "fail", "text": "118.2 mV (at least 120) at fs temp=125; 15 values"},
             {"name": "write_margin", "status": "error", "text": "no figure"}]
    rows = optimise.failed_rows(report(tmp_path, items))
    assert rows[0][:3] == ("read_snm", "fail", ("fs", 125))
    assert rows[1][:3] == ("write_margin", "error", None)


@pytest.mark.parametrize("text", [None, "{", json.dumps({"checks": {}})], ids=["missing", "garbled", "no_spec"])
def test_a_missing_or_garbled_sign_off_report_is_refused(tmp_path, text):
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(StudyError, match="no spec section"):
        optimise.failed_rows(path)


def test_progress_line_of_a_feasible_and_an_infeasible_trial():
    result = TrialResult(7, {}, area_um2=35.2995, write_ps={"ss -40": 1667.9})
    assert optimise.progress_line(result, None) == "trial    7: write 1667.9 ps, area 35.30 um2, feasible, best none feasible yet"
    result = TrialResult(8, {}, missed=["drawing"])
    assert optimise.progress_line(result, None).startswith("trial    8: write none, area not drawn, infeasible (drawing)")


# ---------------------------------------------------------------- the study without simulations


def quick_evaluate(job):
    # a stand-in for a trial: the write time falls with access width, and narrow pull-downs miss read SNM
    params = job["params"]
    result = TrialResult(job["number"], dict(params), stage="done", area_um2=10 + sum(params.values()))
    result.write_ps = {"ss -40": 2000.0 / (1 + params["access_w_um"])}
    result.violations = {"read_snm": 1.2 * params["access_w_um"] - params["pulldown_q_w_um"]}
    result.missed = ["read_snm"] if result.violations["read_snm"] > 0 else []
    return result


def run_quick(config, folder, trials, jobs, seed, out=None):
    lines = []
    study = optimise.run_study(config, folder, folder / "trials", trials, jobs, seed, table=None, rows={},
                               evaluate_trial=quick_evaluate, out=out or lines.append)
    return study, lines


def sizings(study):
    return [tuple(sorted(trial.params.items())) for trial in optimise.finished(study)]


def test_a_study_starts_from_the_committed_sizing_and_prints_a_line_a_trial(tmp_path, config):
    study, lines = run_quick(config, tmp_path, 4, 2, 11)
    print("\n".join(lines))
    first = optimise.finished(study)[0]
    assert first.params == optimise.params_of(load_sizing(COMMITTED))
    assert sum(line.startswith("trial ") for line in lines) == 4
    assert len(set(sizings(study))) == 4


def test_a_study_repeats_with_one_seed_and_one_batch_size(tmp_path, config):
    first, _ = run_quick(config, tmp_path / "a", 6, 2, 11)
    second, _ = run_quick(config, tmp_path / "b", 6, 2, 11)
    assert sizings(first) == sizings(second)


def test_a_stopped_study_resumes_to_its_trial_count(tmp_path, config):
    study, _ = run_quick(config, tmp_path, 3, 1, 11)
    before = sizings(study)
    study, lines = run_quick(config, tmp_path, 5, 1, 11)
    assert sizings(study)[:3] == before
    assert len(optimise.finished(study)) == 5
    assert sum(line.startswith("trial ") for line in lines) == 2


def _worker(config, folder, seed, trials):
    run_quick(config, Path(folder), trials, 1, seed, out=print)


def test_two_workers_on_one_journal_draw_no_repeated_sizing(tmp_path, config):
    # start the study on one machine first, because two new studies would each begin with the committed sizing
    run_quick(config, tmp_path, 1, 1, 11)
    context = multiprocessing.get_context("fork")
    workers = [context.Process(target=_worker, args=(config, str(tmp_path), seed, 10)) for seed in (11, 12)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join(timeout=600)
        assert worker.exitcode == 0
    study = optimise.open_study(tmp_path, config, 11)
    drawn = sizings(study)
    print(f"{len(drawn)} trials, seeds {study.user_attrs['seeds']}")
    assert len(drawn) >= 10
    assert len(set(drawn)) == len(drawn)
    assert sorted(study.user_attrs["seeds"]) == [11, 12]


def crash(job):
    raise RuntimeError("stand-in crash")


def test_a_crash_of_a_trial_fails_the_study_and_its_batch(tmp_path, config):
    with pytest.raises(RuntimeError, match="stand-in crash"):
        optimise.run_study(config, tmp_path, tmp_path / "trials", 2, 1, 11, table=None, rows={}, evaluate_trial=crash, out=print)
    study = optimise.open_study(tmp_path, config, 11)
    assert [trial.state.name for trial in study.get_trials()] == ["FAIL"]


# ---------------------------------------------------------------- three trials through ngspice


def mismatched_layout(sizing_path, cell, folder):
    # draw trial 0's layout from the wide sizing of the generator's tests, so that extraction's match fails
    netlist, gds = optimise.draw_views(sizing_path, cell, folder)
    if cell == "rsp14t_t0":
        code, output = optimise.run_command(
            [optimise.sys.executable, "-m", "sizer.layout.rsp14t", "--sizing", "tests/cases/layout/rsp14t_wide.toml",
             "--cell", cell, "--out", str(gds)], ROOT)
        assert code == 0, output
    return netlist, gds


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


@pytest.fixture(scope="module")
def three_trials(tmp_path_factory, config):
    from sizer.screen import read_table

    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; make pytest extracts the cell first"
    folder = tmp_path_factory.mktemp("study")
    before = digest(EXTRACTED)
    study = optimise.open_study(folder, config, config.seed)
    committed = optimise.params_of(load_sizing(COMMITTED))
    for params in (committed, THIRD_STATE, committed):
        study.enqueue_trial(params)
    lines = []

    def show(line):
        print(line, flush=True)
        lines.append(line)

    # pass every trial through the screen, so that the third-state sizing reaches its benches
    table = read_table(CASES / "screen_open.csv")
    study = optimise.run_study(config, folder, folder / "trials", 3, 2, config.seed, table, draw=mismatched_layout, out=show)
    results = {trial.number: trial.user_attrs["result"] for trial in optimise.finished(study)}
    return results, lines, before, folder


def test_three_trials_print_a_line_each(three_trials):
    results, lines, _, _ = three_trials
    assert sorted(results) == [0, 1, 2]
    assert sum(line.startswith("trial ") for line in lines) == 3


def test_a_layout_that_fails_the_match_is_an_infeasible_trial(three_trials):
    result = three_trials[0][0]
    print(result["errors"])
    assert result["missed"] == ["drawing"]
    assert result["violations"]["drawing"] == optimise.LARGE
    assert any("does not match" in error or "extraction exited" in error for error in result["errors"])
    assert not result["feasible"]


def test_a_sizing_with_a_third_stable_state_is_an_infeasible_trial(three_trials):
    result = three_trials[0][1]
    print(result["stage"], result["missed"], result["errors"], result["figures"].get("screen"))
    assert not result["feasible"]
    assert result["stage"] == "done"
    assert "read_snm" in result["missed"]
    assert result["violations"]["read_snm"] == optimise.LARGE


def test_the_committed_sizing_completes_with_the_committed_write_time(three_trials):
    result = three_trials[0][2]
    print(result["write_ps"], result["figures"], result["violations"])
    assert result["stage"] == "done" and result["feasible"]
    # the committed cell's write time at ss and -40 C in the signoff run of the accepted trial (530.171 ps)
    assert result["write_ps"]["ss -40"] == pytest.approx(530.17, abs=0.1)
    assert result["area_um2"] == pytest.approx(6.99 * 10.575, abs=0.01)


def test_the_committed_screen_turns_the_third_state_sizing_away(tmp_path, config):
    from sizer.screen import read_table, screen

    path = optimise.write_sizing(tmp_path / "rsp14t.toml", THIRD_STATE, config, ["third-state sizing"])
    check = screen(load_sizing(path), read_table())
    print(check)
    assert not check.passed and check.missed == ("read_snm",)


def test_a_study_leaves_the_extracted_cell_alone(three_trials):
    _, _, before, _ = three_trials
    assert digest(EXTRACTED) == before
    assert not list(EXTRACTED.parent.glob("rsp14t_t[0-9]*.spice"))


def test_summary_of_a_quick_study_names_its_trials_and_front(tmp_path, config):
    study, _ = run_quick(config, tmp_path, 6, 2, 11)
    text = optimise.summary_text(study, config, None, 1, "make size", "2026-12-23")
    print(text)
    assert text.startswith(".. generated by make size (python -m sizer.optimise)")
    assert "It holds 6 finished trials" in text
    assert "No trial was accepted after 1 acceptance round(s)." in text
    assert "Front of write time against area" in text


@pytest.mark.parametrize("first, second", [("done", "screen"), ("screen", "done")])
def test_cost_text_averages_each_stage_in_both_orders(first, second):
    results = [{"stage": first, "seconds": 40.0 if first == "done" else 0.2, "runs": 26 if first == "done" else 0},
               {"stage": second, "seconds": 40.0 if second == "done" else 0.2, "runs": 26 if second == "done" else 0},
               {"stage": "done", "seconds": 20.0, "runs": 24}]
    text = optimise.cost_text(results)
    print(text)
    assert "2 trials reached the benches, at 30.0 s and 25 ngspice runs each on average" in text
    assert "1 trials were turned away by the screen, at 0.2 s and 0 ngspice runs" in text


# ---------------------------------------------------------------- acceptance with a stand-in sign-off


class StandInSignoff:
    # fail the listed trials at their rows, and pass every other
    def __init__(self, failures):
        self.failures = failures
        self.seen = []

    def __call__(self, trial, sizing_path, folder, out):
        assert Path(sizing_path).is_file()
        self.seen.append(trial.number)
        rows = self.failures.get(trial.number, [])
        return (1 if rows else 0), rows


def quick_study(tmp_path, config, trials=8):
    study, _ = run_quick(config, tmp_path, trials, 2, 11)
    return study


def test_acceptance_takes_the_first_candidate_that_passes(tmp_path, config):
    study = quick_study(tmp_path, config)
    ranked = [trial.number for trial in optimise.best_feasible(study)]
    assert len(ranked) >= 3, "the stand-in study needs three feasible trials"
    signoff = StandInSignoff({ranked[0]: [("read_snm", "fail", ("fs", 125), "118 mV (at least 120) at fs temp=125")]})
    lines = []
    accepted, added = optimise.accept(study, config, out=lines.append, base=tmp_path / "accept", trials_dir=tmp_path / "none",
                                      rerun=signoff)
    print("\n".join(lines))
    assert accepted.number == ranked[1]
    assert signoff.seen == ranked[:2]
    assert added == []


def test_acceptance_adds_the_failing_points_when_every_candidate_fails(tmp_path, config):
    study = quick_study(tmp_path, config)
    ranked = [trial.number for trial in optimise.best_feasible(study)][: config.candidates]
    failures = {number: [("read_snm", "fail", ("fs", 125), "at fs temp=125")] for number in ranked}
    failures[ranked[-1]] = [("write_margin", "fail", ("ss", -40), "at ss temp=-40"), ("strike_mc", "fail", ("tt", 27), "at tt temp=27")]
    lines = []
    accepted, added = optimise.accept(study, config, out=lines.append, base=tmp_path / "accept", trials_dir=tmp_path / "none",
                                      rerun=StandInSignoff(failures))
    print("\n".join(lines))
    assert accepted is None
    # fs 125 C is already a stage-3 point of snm; the Monte Carlo row has no stage-3 bench
    assert added == [Point("write_trip", "ss", -40)]
    assert optimise.added_points(optimise.open_study(tmp_path, config, 11)) == [Point("write_trip", "ss", -40)]
    assert lines[-1] == "acceptance: every candidate failed; stage 3 now also runs write_trip at ss -40 C"


def test_a_sign_off_that_fails_without_a_row_accepts_nothing(tmp_path, config):
    study = quick_study(tmp_path, config)

    def broken(trial, sizing_path, folder, out):
        return 2, []

    lines = []
    accepted, added = optimise.accept(study, config, out=lines.append, base=tmp_path / "accept", trials_dir=tmp_path / "none", rerun=broken)
    assert accepted is None and added == []
    assert any("without a failed row, so it is not accepted" in line for line in lines)
