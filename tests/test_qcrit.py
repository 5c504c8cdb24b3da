"""Critical charge tests"""

import math
from pathlib import Path

import pytest

from sizer import qcrit
from sizer.benches import DECK_FILE, LOG_FILE, read_figures
from sizer.qcrit import (
    CANDIDATES,
    NODE_STATES,
    Critical,
    QcritError,
    Striker,
    bisect,
    check_candidates,
    corner_header,
    deck_text,
    end_state,
    outcome,
    pull,
    weakest,
)

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "rsp14t.spice"
VDD = 1.2
BOUND_FC = 240.0
STEP_FC = BOUND_FC / 2**9
FIGURE_NAMES = ("supply_v", "q_before", "qb_before", "s0_before", "s1_before", "q_end", "qb_end", "s0_end", "s1_end")


class CountedStrike:
    # flip at and above a threshold, counting the calls
    def __init__(self, threshold_fc):
        self.threshold_fc = threshold_fc
        self.charges = []

    def __call__(self, charge_fc):
        self.charges.append(charge_fc)
        return charge_fc >= self.threshold_fc


def critical(node, stored, charge_fc):
    return Critical(node, stored, True, charge_fc - STEP_FC, charge_fc, qcrit.RUNS)


def censored(node, stored):
    return Critical(node, stored, False, BOUND_FC, math.inf, 1)


def stored_voltages(stored):
    return {"q": VDD * stored, "qb": VDD * (1 - stored), "s0": VDD * (1 - stored), "s1": VDD * stored}


def run_figures(stored, end=None, before=None, supply=VDD):
    # print what the strike deck prints for a cell holding its stored value, with some nodes moved
    figures = {"supply_v": [supply]}
    for when, moved in (("before", before or {}), ("end", end or {})):
        for node, value in {**stored_voltages(stored), **moved}.items():
            figures[f"{node}_{when}"] = [value]
    return figures


# ---------------------------------------------------------------- bisection


@pytest.mark.parametrize("threshold_fc", [239.9, 57.9, 0.3])
def test_bisection_brackets_the_threshold_in_ten_runs(threshold_fc):
    strike = CountedStrike(threshold_fc)
    result = bisect(strike, "QB", 1)
    print(f"threshold {threshold_fc} fC: [{result.low_fc}, {result.high_fc}] fC, {result.runs} runs, {len(strike.charges)} calls")
    assert result.flipped
    assert result.low_fc < threshold_fc <= result.high_fc
    assert result.high_fc - result.low_fc == pytest.approx(STEP_FC, abs=1e-12)
    assert result.low_fc <= result.charge_fc <= result.high_fc
    assert result.runs == 10
    assert len(strike.charges) == result.runs
    assert strike.charges[0] == BOUND_FC


def test_bisection_past_the_bound_is_censored():
    strike = CountedStrike(240.1)
    result = bisect(strike, "QB", 1)
    print(f"threshold 240.1 fC: {result.text()}, {result.runs} runs, {len(strike.charges)} calls")
    assert not result.flipped
    assert result.text() == "no flip up to 240 fC"
    assert math.isnan(result.charge_fc)
    assert result.runs == 1
    assert strike.charges == [BOUND_FC]


@pytest.mark.parametrize("runs, bound_fc", [(1, BOUND_FC), (0, BOUND_FC), (10, 0.0), (10, math.nan)])
def test_bisection_refuses_too_few_runs_or_a_bad_bound(runs, bound_fc):
    strike = CountedStrike(57.9)
    print(f"{runs} runs up to {bound_fc} fC")
    with pytest.raises(QcritError):
        bisect(strike, "QB", 1, bound_fc=bound_fc, runs=runs)
    assert strike.charges == []


# ---------------------------------------------------------------- weakest node-state


@pytest.mark.parametrize("qb_fc, q_fc", [(30.0, 40.0), (40.0, 30.0)])
def test_weakest_picks_the_least_charge_in_both_orders(qb_fc, q_fc):
    results = [critical("QB", 1, qb_fc), critical("Q", 0, q_fc)]
    least = results[0] if qb_fc < q_fc else results[1]
    print(f"QB stored 1 at {qb_fc} fC, Q stored 0 at {q_fc} fC: weakest {least.node} stored {least.stored}")
    assert weakest(results) is least
    assert weakest(results[::-1]) is least


def test_weakest_never_picks_a_censored_result():
    results = [censored("S0", 1), critical("QB", 1, 200.0)]
    print("S0 stored 1 without a flip listed before QB stored 1 at 200 fC")
    assert weakest(results) is results[1]
    assert weakest(results[::-1]) is results[1]


@pytest.mark.parametrize("results", [[censored("QB", 1), censored("Q", 0)], []], ids=["all_censored", "none"])
def test_weakest_refuses_a_list_without_a_flip(results):
    print(f"{len(results)} results, none flipped")
    with pytest.raises(QcritError):
        weakest(results)


def test_weakest_of_equal_charges_is_the_same_in_both_orders():
    results = [critical("QB", 1, 30.0), critical("Q", 0, 30.0)]
    first, second = weakest(results), weakest(results[::-1])
    print(f"equal charges: {first.node} stored {first.stored}, then {second.node} stored {second.stored}")
    assert (first.node, first.stored) == (second.node, second.stored)


# ---------------------------------------------------------------- end state


@pytest.mark.parametrize("stored", [1, 0])
def test_held_upset_and_half_way_ends(stored):
    cases = [
        ("held", {}, "held", False),
        ("both differences reversed", stored_voltages(1 - stored), "upset", True),
        ("QB at 0.6 V", {"qb": 0.6}, "not restored", True),
    ]
    for label, end, state, flipped in cases:
        figures = run_figures(stored, end=end)
        print(f"stored {stored}, {label}: {end_state(figures, stored)}")
        assert end_state(figures, stored) == state
        assert outcome(figures, stored) is flipped


@pytest.mark.parametrize("difference_v, state", [(1.079, "not restored"), (1.081, "held")])
@pytest.mark.parametrize("pair", ["q_qb", "s1_s0"])
@pytest.mark.parametrize("stored", [1, 0])
def test_difference_just_under_and_just_over_0_9_vdd(stored, pair, difference_v, state):
    # move the low node of one pair up, so that only that difference falls
    low = {("q_qb", 1): "qb", ("q_qb", 0): "q", ("s1_s0", 1): "s0", ("s1_s0", 0): "s1"}[(pair, stored)]
    figures = run_figures(stored, end={low: VDD - difference_v})
    print(f"stored {stored}, {pair} at {difference_v} V: {end_state(figures, stored)}")
    assert end_state(figures, stored) == state
    assert outcome(figures, stored) is (state != "held")


@pytest.mark.parametrize("stored", [1, 0])
def test_state_lost_before_the_strike_is_refused(stored):
    for label, before in (("QB at 0.6 V", {"qb": 0.6}), ("the other value", stored_voltages(1 - stored))):
        print(f"stored {stored}, before the strike {label}")
        with pytest.raises(QcritError, match="before the strike"):
            end_state(run_figures(stored, before=before), stored)


@pytest.mark.parametrize("name", FIGURE_NAMES)
@pytest.mark.parametrize("stored", [1, 0])
def test_missing_doubled_or_nan_figure_is_refused(stored, name):
    garbled = {
        "missing": lambda figures: figures.pop(name),
        "doubled": lambda figures: figures[name].append(figures[name][0]),
        "NaN": lambda figures: figures.__setitem__(name, [math.nan]),
    }
    for label, change in garbled.items():
        figures = run_figures(stored)
        change(figures)
        print(f"stored {stored}, {name} {label}")
        with pytest.raises(QcritError, match=name):
            end_state(figures, stored)
        with pytest.raises(QcritError):
            outcome(figures, stored)


# a supply of 0 V with every node at 0 V met both differences (0 >= 0) and read as held before the repair
def test_supply_of_zero_is_refused():
    figures = {name: [0.0] for name in FIGURE_NAMES}
    print("supply and every node at 0 V")
    with pytest.raises(QcritError):
        end_state(figures, 1)


# every stored value other than 1 was judged as a stored 0 before the repair
def test_unknown_stored_value_is_refused_by_end_state():
    print("a held stored 0 judged with a stored 2")
    with pytest.raises(QcritError):
        end_state(run_figures(0), 2)


# ---------------------------------------------------------------- pull direction


@pytest.mark.parametrize("node, stored", NODE_STATES)
def test_node_at_vdd_is_pulled_down_and_at_0_v_pushed_up(node, stored):
    voltage = stored_voltages(stored)[node.lower()]
    expected = {VDD: 1, 0.0: -1}[voltage]
    print(f"{node} stored {stored} at {voltage} V: pull {pull(node, stored)}")
    assert pull(node, stored) == expected


@pytest.mark.parametrize("node, stored", [("QX", 1), ("q", 1), ("Q", 2), ("Q", None)])
def test_pull_refuses_an_unknown_node_state(node, stored):
    print(f"pull of {node!r} stored {stored!r}")
    with pytest.raises(QcritError):
        pull(node, stored)


# ---------------------------------------------------------------- deck


def test_deck_puts_header_cell_and_parameters_under_the_title():
    header = corner_header("ss", 125)
    template = qcrit.TEMPLATE.read_text().splitlines()
    end = 1
    while template[end].startswith("*"):
        end += 1
    lines = deck_text(header, "QB", 1, 57.5).splitlines()
    print("\n".join(lines[: end + len(header) + 2]))
    assert header == [".lib cornerMOSlv.lib mos_ss", ".temp 125"]
    assert lines[:end] == template[:end]
    assert lines[end : end + len(header)] == header
    assert lines[end + len(header)] == ".include rsp14t.spice"
    assert lines.count(".include rsp14t.spice") == 1
    words = lines[end + len(header) + 1].split()
    assert words[0] == ".param"
    assert dict(word.split("=") for word in words[1:]) == {
        "charge": "57.5f", "stored": "1", "pull_q": "0", "pull_qb": "-1", "pull_s0": "0", "pull_s1": "0",
    }
    assert lines[end + len(header) + 2 :] == template[end:]


def test_mismatch_header_names_its_section_and_seed():
    header = corner_header("ss", 125, seed=3)
    print(header)
    assert header == [".lib cornerMOSlv.lib mos_ss_mismatch", ".option seed=3", ".temp 125"]
    with pytest.raises(QcritError):
        corner_header("typical", 27)


def test_deck_refuses_a_template_without_a_title(tmp_path):
    template = tmp_path / "untitled.sp"
    template.write_text(".param vdd=1.2\n.end\n")
    print("template without its title line")
    with pytest.raises(QcritError, match="title"):
        deck_text(corner_header("tt", 27), "QB", 1, 57.5, template=template)


# ---------------------------------------------------------------- candidates


class FakeStudy:
    # give each candidate a fixed bracket, or no flip when its charge is None
    def __init__(self, charges, flipping=()):
        self.charges = charges
        self.flipping = set(flipping)
        self.strikes = []

    def critical(self, node, stored):
        charge = self.charges[(node, stored)]
        return censored(node, stored) if charge is None else critical(node, stored, charge)

    def flips(self, node, stored, charge_fc):
        self.strikes.append((node, stored, charge_fc))
        return (node, stored) in self.flipping


OTHERS = [state for state in NODE_STATES if state not in CANDIDATES]


@pytest.mark.parametrize("qb_fc, q_fc", [(30.0, 40.0), (40.0, 30.0)])
def test_others_are_struck_at_the_lesser_candidate_charge(qb_fc, q_fc):
    study = FakeStudy({("QB", 1): qb_fc, ("Q", 0): q_fc})
    check = check_candidates(study.critical, study.flips)
    print(f"QB stored 1 at {qb_fc} fC, Q stored 0 at {q_fc} fC: others struck at {check.charge_fc} fC")
    assert check.charge_fc == min(qb_fc, q_fc)
    assert sorted(study.strikes) == sorted((node, stored, min(qb_fc, q_fc)) for node, stored in OTHERS)
    assert check.other_flips == 0
    assert check.weakest.high_fc == min(qb_fc, q_fc)


def test_one_other_flip_is_counted():
    study = FakeStudy({("QB", 1): 30.0, ("Q", 0): 40.0}, flipping=[("S1", 1)])
    check = check_candidates(study.critical, study.flips)
    print(f"S1 stored 1 flips at {check.charge_fc} fC: other_flips {check.other_flips}")
    assert check.other_flips == 1
    assert check.others[("S1", 1)] is True
    assert sum(check.others.values()) == 1


def test_others_are_struck_at_the_bound_when_no_candidate_flips():
    study = FakeStudy({("QB", 1): None, ("Q", 0): None})
    check = check_candidates(study.critical, study.flips)
    print(f"no candidate flips: others struck at {check.charge_fc} fC")
    assert check.charge_fc == BOUND_FC
    assert sorted(study.strikes) == sorted((node, stored, BOUND_FC) for node, stored in OTHERS)
    with pytest.raises(QcritError):
        check.weakest


def test_others_are_struck_at_the_one_candidate_that_flips():
    study = FakeStudy({("QB", 1): None, ("Q", 0): 57.5})
    check = check_candidates(study.critical, study.flips)
    print(f"only Q stored 0 flips: others struck at {check.charge_fc} fC")
    assert check.charge_fc == 57.5
    assert (check.weakest.node, check.weakest.stored) == ("Q", 0)


class ThresholdStriker:
    # a stand-in for Striker: each node-state flips at and above its threshold, never when it is None
    thresholds = {}

    def __init__(self, folder, cell, header):
        self.runs = 0
        self.strikes = []
        ThresholdStriker.last = self

    def flips(self, node, stored, charge_fc):
        self.runs += 1
        self.strikes.append((node, stored, charge_fc))
        threshold = self.thresholds.get((node, stored))
        return threshold is not None and charge_fc >= threshold

    def critical(self, node, stored, bound_fc=BOUND_FC, runs=qcrit.RUNS):
        return bisect(lambda charge: self.flips(node, stored, charge), node, stored, bound_fc, runs)


def run_command_bench(monkeypatch, capsys, tmp_path, thresholds):
    monkeypatch.setattr(ThresholdStriker, "thresholds", thresholds)
    monkeypatch.setattr(qcrit, "Striker", ThresholdStriker)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    code = qcrit.main(["bench"])
    out, err = capsys.readouterr()
    print(out + err)
    return code, out, read_figures(out)


def test_command_bench_prints_the_bound_as_a_censored_figure_when_nothing_flips(monkeypatch, capsys, tmp_path):
    code, out, figures = run_command_bench(monkeypatch, capsys, tmp_path, {})
    assert code == 0
    assert figures["critical_charge_fc"] == [BOUND_FC]
    assert figures["critical_charge_censored"] == [1]
    assert "weakest_is_qb_stored_1" not in figures
    assert figures["other_strike_fc"] == [BOUND_FC]
    assert figures["other_flips"] == [0]
    # each of the six others is struck once, at the bound
    others = [strike for strike in ThresholdStriker.last.strikes if (strike[0], strike[1]) not in CANDIDATES]
    assert sorted(others) == sorted((node, stored, BOUND_FC) for node, stored in OTHERS)
    assert figures["strike_runs"] == [2 + 6]
    assert "qb_stored_1: no flip up to 240 fC" in out


def test_command_bench_counts_an_other_flip_at_the_bound(monkeypatch, capsys, tmp_path):
    code, _, figures = run_command_bench(monkeypatch, capsys, tmp_path, {("S1", 1): 200.0})
    assert code == 0
    assert figures["critical_charge_censored"] == [1]
    assert figures["flip_s1_stored_1"] == [1]
    assert figures["other_flips"] == [1]


@pytest.mark.parametrize("flipping, weakest_is_qb", [(("Q", 0), 0), (("QB", 1), 1)], ids=["q_stored_0", "qb_stored_1"])
def test_command_bench_with_one_candidate_flipping(monkeypatch, capsys, tmp_path, flipping, weakest_is_qb):
    code, out, figures = run_command_bench(monkeypatch, capsys, tmp_path, {flipping: 57.5})
    name = qcrit.state_name(*flipping)
    assert code == 0
    assert figures[f"critical_charge_{name}_fc"][0] == pytest.approx(57.5, abs=STEP_FC)
    assert figures["critical_charge_fc"] == figures[f"critical_charge_{name}_fc"]
    assert figures["critical_charge_censored"] == [0]
    assert figures["weakest_is_qb_stored_1"] == [weakest_is_qb]
    # the others are struck at the least charge that flipped the one candidate
    assert figures["other_strike_fc"][0] == pytest.approx(57.5, abs=STEP_FC)
    other = [state for state in CANDIDATES if state != flipping][0]
    assert f"{qcrit.state_name(*other)}: no flip up to 240 fC" in out


@pytest.mark.parametrize("qb_fc, q_fc", [(60.0, 55.0), (55.0, 60.0)])
def test_command_bench_with_both_candidates_flipping_takes_the_lesser(monkeypatch, capsys, tmp_path, qb_fc, q_fc):
    code, _, figures = run_command_bench(monkeypatch, capsys, tmp_path, {("QB", 1): qb_fc, ("Q", 0): q_fc})
    assert code == 0
    assert figures["critical_charge_fc"][0] == pytest.approx(min(qb_fc, q_fc), abs=STEP_FC)
    assert figures["critical_charge_censored"] == [0]
    assert figures["weakest_is_qb_stored_1"] == [int(qb_fc < q_fc)]


# ---------------------------------------------------------------- ngspice runs


def striker(folder, header):
    assert EXTRACTED.is_file(), f"the extracted cell is missing: {EXTRACTED}"
    return Striker(folder, EXTRACTED, header)


def test_striker_refuses_a_missing_cell(tmp_path):
    print("striker on a missing netlist")
    with pytest.raises(QcritError, match="missing"):
        Striker(tmp_path / "strike", tmp_path / "none.spice", corner_header("tt", 27))


# at the optimised sizing Q with a stored 0 holds 240 fC at ss and 125 C (make qcrit of 24 December 2026)
# and a striker run of the same day upset it with 1000 fC
def test_q_stored_0_holds_at_the_bound_and_is_upset_at_1000_fc(tmp_path):
    strikes = striker(tmp_path / "strike", corner_header("ss", 125))
    for charge_fc, flipped, state in ((240.0, False, "held"), (1000.0, True, "upset")):
        result = strikes.flips("Q", 0, charge_fc)
        print(f"ss 125 C, Q stored 0 at {charge_fc} fC: {strikes.ends[('Q', 0, charge_fc)]}")
        assert result is flipped
        assert strikes.ends[("Q", 0, charge_fc)] == state
    assert strikes.runs == 2


def before_figures(strikes, charge_fc):
    strikes.flips("Q", 0, charge_fc)
    figures = read_figures((strikes.folder / LOG_FILE).read_text())
    before = {name: values for name, values in figures.items() if name.endswith("_before")}
    assert sorted(before) == ["q_before", "qb_before", "s0_before", "s1_before"]
    return before


def test_one_seed_draws_one_mismatch_sample(tmp_path):
    strikes = {seed: striker(tmp_path / f"seed_{seed}", corner_header("ss", 125, seed=seed)) for seed in (3, 4)}
    seed_3_low = before_figures(strikes[3], 10.0)
    assert ".option seed=3" in (strikes[3].folder / DECK_FILE).read_text()
    seed_3_high = before_figures(strikes[3], 20.0)
    seed_4 = before_figures(strikes[4], 10.0)
    print(f"seed 3 at 10 fC: {seed_3_low}")
    print(f"seed 3 at 20 fC: {seed_3_high}")
    print(f"seed 4 at 10 fC: {seed_4}")
    assert seed_3_low == seed_3_high
    assert seed_4 != seed_3_low


# ---------------------------------------------------------------- study table and command bench


def study_results():
    return [
        ("ss", 125, None, qcrit.Critical("QB", 1, True, 57.656, 58.125, 10, "upset")),
        ("ss", 125, None, qcrit.Critical("Q", 0, True, 56.25, 56.719, 10, "upset")),
        ("ss", 125, None, qcrit.Critical("S1", 1, False, 240.0, math.inf, 1)),
        ("tt", 27, None, qcrit.Critical("Q", 0, True, 71.719, 72.188, 10, "upset")),
    ]


def test_study_table_names_the_weakest_and_never_a_censored_number(tmp_path):
    text, least, where = qcrit.table_text(study_results(), "0" * 64, "make qcrit", "2026-12-23")
    print(text.splitlines()[11])
    assert (least.node, least.stored, where) == ("Q", 0, ("ss", 125))
    assert "The weakest node-state is Q with a stored 0, at 56.5 fC (ss, 125 °C)." in text
    assert "in 31 ngspice runs" in text
    assert "     - no flip up to 240 fC" in text and "240.0 fC" not in text and "inf" not in text
    qcrit.write_report(study_results(), tmp_path / "qcrit.csv", "0" * 64)
    lines = (tmp_path / "qcrit.csv").read_text().splitlines()
    assert lines[0] == ",".join(qcrit.REPORT_COLUMNS)
    assert lines[3].startswith("S1,1,ss,125,none,240.000,none,1,none,")


def test_study_table_of_a_cell_where_nothing_flips_names_the_bound_as_a_lower_bound():
    results = [(corner, temp, None, censored(node, stored)) for corner in ("ss", "ff") for temp in (27, 125)
               for node, stored in NODE_STATES]
    text, least, where = qcrit.table_text(results, "0" * 64, "make qcrit", "2026-12-24")
    print(text[:900])
    assert least is None and where is None
    assert "No node-state flips up to 240 fC at any point, so every critical charge is at least 240 fC." in text
    assert "The weakest node-state is" not in text


def test_command_bench_refuses_to_run_outside_sign_off(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    code = qcrit.main(["bench"])
    err = capsys.readouterr().err
    print(err)
    assert code == 1
    assert "SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST not set" in err


def second_deck_flips(folder, netlist, charge_fc):
    # strike QB with a stored 1 at ss and 125 C by the equations' test deck, whose source, onset and flip rule are written apart
    from ngspice_deck import run_deck

    figures = run_deck(
        folder, "strike.sp", ("flipped",), files=[(netlist, "rsp14t.spice")],
        corner="ss", temp=125, charge=f"{charge_fc:.4f}f", source="0", sink="xdut.qb",
    )
    return figures["flipped"] > 0.5


@pytest.fixture(scope="module")
def first_extracted(tmp_path_factory):
    from first_cell import extract_first

    return extract_first(tmp_path_factory.mktemp("first"), "rsp14t_first_qcrit")


# nothing flips the committed cell up to 240 fC, so the two decks are compared on the feasibility sizing's cell
def test_critical_charge_of_qb_matches_a_second_deck(tmp_path, first_extracted):
    def second_deck_flips_at(charge_fc):
        return second_deck_flips(tmp_path / f"second_{charge_fc:.4f}", first_extracted, charge_fc)

    low, high = 0.0, 240.0
    assert second_deck_flips_at(high)
    for _ in range(9):
        middle = 0.5 * (low + high)
        if second_deck_flips_at(middle):
            high = middle
        else:
            low = middle
    second = 0.5 * (low + high)
    study = Striker(tmp_path / "study", first_extracted, corner_header("ss", 125)).critical("QB", 1)
    print(f"QB stored 1 at ss 125 C: study {study.charge_fc:.2f} fC, second deck {second:.2f} fC")
    assert study.flipped and study.end == qcrit.UPSET
    assert abs(study.charge_fc - second) <= 2 * STEP_FC


# nothing flips the committed cell up to 240 fC, so both decks are held to the bound and to a strike well past it
def test_qb_stored_1_of_the_committed_cell_holds_at_the_bound_and_is_upset_at_1000_fc_in_both_decks(tmp_path):
    strikes = striker(tmp_path / "study", corner_header("ss", 125))
    for charge_fc, flipped, state in ((240.0, False, "held"), (1000.0, True, "upset")):
        study = strikes.flips("QB", 1, charge_fc)
        second = second_deck_flips(tmp_path / f"second_{charge_fc:.0f}", EXTRACTED, charge_fc)
        print(f"ss 125 C, QB stored 1 at {charge_fc} fC: study {strikes.ends[('QB', 1, charge_fc)]}, second deck flipped {second}")
        assert study is flipped and second is flipped
        assert strikes.ends[("QB", 1, charge_fc)] == state
    assert strikes.runs == 2


@pytest.mark.parametrize("qb_fc, q_fc", [(57.9, 56.5), (56.5, 57.9), (57.0, 57.0)], ids=["q_less", "qb_less", "tie"])
def test_equations_and_bench_pick_the_same_candidate(monkeypatch, qb_fc, q_fc):
    # the equations' pick and the bench's pick follow one rule, ties included
    from sizer import equations

    charges = {"QB": qb_fc, "Q": q_fc}
    monkeypatch.setattr(
        equations, "critical_charge",
        lambda cell, node, stored: equations.CriticalCharge(node, charges[node], True, "stand-in"),
    )
    predicted, stored = equations.weakest_candidate(None)
    bench = weakest([Critical("QB", 1, True, qb_fc, qb_fc, 10), Critical("Q", 0, True, q_fc, q_fc, 10)])
    print(f"QB {qb_fc} fC, Q {q_fc} fC: equations {predicted.node}/{stored}, bench {bench.node}/{bench.stored}")
    assert (predicted.node, stored) == (bench.node, bench.stored)
