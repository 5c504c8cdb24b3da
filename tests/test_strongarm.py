"""StrongARM comparator equation tests"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sizer import devices, strongarm
from sizer.netlist import write_spiceinit
from sizer.sizing import SizingError, load_sizing
from sizer.strongarm import StrongArmError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "strongarm"
COMMITTED = ROOT / "sizing" / "strongarm.toml"


class FakeTransistor:
    def __init__(self, model, w_um, l_um):
        self.model = model
        self.w_um = w_um
        self.l_um = l_um
        self.overlap_capacitance_f = w_um * model.overlap_ff_per_um * 1e-15
        self.gate_capacitance_f = w_um * l_um * model.cox_ff_per_um2 * 1e-15 + 2 * self.overlap_capacitance_f

    def junction_capacitance_f(self, area_um2, perimeter_um):
        return (area_um2 * self.model.junction_ff_per_um2 + perimeter_um * self.model.junction_ff_per_um) * 1e-15

    def current(self, vd, vg, vs, vb):
        # alpha-power law with a softplus overdrive and a tanh triode
        vd, vg, vs = (np.asarray(v, dtype=float) for v in (vd, vg, vs))
        sign = 1.0 if self.model.kind == "nmos" else -1.0
        vd, vg, vs = sign * vd, sign * vg, sign * vs
        forward = vd >= vs
        low = np.where(forward, vs, vd)
        vds = np.abs(vd - vs)
        slope = 1.4 * 0.0259
        overdrive = slope * np.logaddexp(0.0, (vg - low - self.model.vt_v) / slope)
        saturation = 0.5 * overdrive + 0.05
        channel = self.model.k * self.w_um / self.l_um * overdrive**self.model.alpha * np.tanh(vds / saturation)
        result = sign * np.where(forward, channel, -channel)
        return result if result.ndim else float(result)


class FakeModel:
    def __init__(self, kind, vt_v, alpha, k):
        self.kind = kind
        self.vt_v = vt_v
        self.alpha = alpha
        self.k = k
        self.cox_ff_per_um2 = 12.0
        self.overlap_ff_per_um = 0.2
        self.junction_ff_per_um2 = 0.8
        self.junction_ff_per_um = 0.01

    def at(self, w_um, l_um):
        return FakeTransistor(self, w_um, l_um)


class FakeTable:
    """A plain alpha-power table with the kit's Pelgrom numbers at tt and 27 C only."""

    def __init__(self, a_vt_mv_um=3.9):
        self.models = {"nmos": FakeModel("nmos", 0.45, 1.4, 3e-4), "pmos": FakeModel("pmos", 0.45, 1.5, 1e-4)}
        self.pelgroms = {
            "nmos": devices.Pelgrom(a_vt_mv_um, 0.5, 0.0, 0.0),
            "pmos": devices.Pelgrom(2.2, 0.33, 0.0, 0.0),
        }

    def model(self, kind, corner, temp):
        if corner != "tt":
            raise devices.DeviceTableError(f"corner {corner!r} is not in the fake table")
        if temp != 27:
            raise devices.DeviceTableError(f"temperature {temp!r} is not in the fake table")
        return self.models[kind]

    def pelgrom(self, kind):
        return self.pelgroms[kind]


class NoAreaTerm:
    """The real table with the threshold area term of both kinds set to zero."""

    def __init__(self, table):
        self.table = table

    def model(self, kind, corner, temp):
        return self.table.model(kind, corner, temp)

    def pelgrom(self, kind):
        pelgrom = self.table.pelgrom(kind)
        return devices.Pelgrom(0.0, pelgrom.a_beta_pct_um, pelgrom.vt_floor_mv, pelgrom.beta_floor_pct)


@pytest.fixture(scope="module")
def table():
    return devices.load_table()


@pytest.fixture(scope="module")
def committed():
    return strongarm.load(COMMITTED)


def with_group(group, size, base=None):
    groups = dict(base or strongarm.REFERENCE)
    groups[group] = size
    return strongarm.make_sizing(groups)


@pytest.mark.parametrize("w_um, l_um, expected_mv", [
    (4.0, 4.0, math.sqrt(2) * 3.9 / math.sqrt(4.0 * 4.0)),
    (0.15, 0.13, math.sqrt(2) * 3.9 / math.sqrt(0.15 * 0.13)),
], ids=["4x4", "0.15x0.13"])
def test_pair_area_term_by_hand(w_um, l_um, expected_mv):
    fake = FakeTable()
    transistor = fake.model("nmos", "tt", 27).at(w_um, l_um)
    area, length_shift, current = strongarm.device_pair_mv(fake.pelgrom("nmos"), transistor, 0.3)
    print(f"pair {w_um}/{l_um} um: area term {area:.3f} mV, hand {expected_mv:.3f} mV")
    assert area == pytest.approx(expected_mv, rel=1e-9)

    # expect no length shift from the fake table, whose threshold does not roll off with length,
    # and the current terms over gm / I
    assert length_shift == pytest.approx(0.0, abs=1e-6)
    fraction = math.sqrt(2) * math.sqrt(0.005**2 / (w_um * l_um) + (0.004 / w_um) ** 2 + (0.002 / l_um) ** 2)
    assert current == pytest.approx(fraction * 300.0)


def test_pair_area_term_uses_the_table(table):
    pelgrom = table.pelgrom("nmos")
    transistor = table.model("nmos", "tt", 27).at(0.15, 0.13)
    area = strongarm.device_pair_mv(pelgrom, transistor, 0.3)[0]
    hand = math.sqrt(2) * math.sqrt(pelgrom.a_vt_mv_um**2 / (0.15 * 0.13) + pelgrom.vt_floor_mv**2)
    print(f"table A_VT {pelgrom.a_vt_mv_um} mV um: 0.15/0.13 um pair area term {area:.2f} mV")
    assert area == pytest.approx(hand)


def test_dropping_the_area_term_shows_at_the_small_pair(table):
    sizing = with_group("pair", (0.15, 0.13))
    whole = strongarm.offset_sigma_mv(sizing, "tt", 27, table)[1].pair_mv
    dropped = strongarm.offset_sigma_mv(sizing, "tt", 27, NoAreaTerm(table))[1].pair_mv
    print(f"0.15/0.13 um pair share: {whole:.2f} mV with the area term, {dropped:.2f} mV without")
    assert abs(whole - dropped) / whole > 0.30


@pytest.mark.parametrize("source", ["fake", "table"])
def test_latch_share_shrinks_as_the_latch_grows(source, table):
    lookup = FakeTable() if source == "fake" else table
    shares = []
    for size in ((1.0, 0.13), (2.0, 0.26), (4.0, 0.5)):
        breakdown = strongarm.offset_sigma_mv(with_group("latch_n", size), "tt", 27, lookup)[1]
        shares.append(breakdown.latch_n_mv)
        print(f"{source}: latch nMOS {size[0]}/{size[1]} um gives a latch share of {breakdown.latch_n_mv:.2f} mV")
    assert all(later < earlier for earlier, later in zip(shares, shares[1:]))


@pytest.mark.xfail(strict=False, reason="the latch gain estimate falls as the latch nMOS lengthens (0.37, 0.38, 0.30,"
                   " 0.21 at 1/0.13, 1/0.26, 1/0.5, 1/1 um), while ngspice measured 0.37, 0.50, 0.42 at the first"
                   " three, so the share rises at 1/1 um")
def test_latch_share_shrinks_as_the_latch_lengthens(table):
    shares = []
    for size in ((1.0, 0.13), (1.0, 0.26), (1.0, 0.5), (1.0, 1.0)):
        breakdown = strongarm.offset_sigma_mv(with_group("latch_n", size), "tt", 27, table)[1]
        shares.append(breakdown.latch_n_mv)
        print(f"latch nMOS {size[0]}/{size[1]} um gives a latch share of {breakdown.latch_n_mv:.2f} mV")
    assert all(later < earlier for earlier, later in zip(shares, shares[1:]))


def test_breakdown_adds_in_quadrature(table):
    sigma, breakdown = strongarm.offset_sigma_mv(strongarm.make_sizing(strongarm.REFERENCE), "tt", 27, table)
    parts = (breakdown.pair_mv, breakdown.latch_n_mv, breakdown.latch_p_mv, breakdown.rest_mv)
    assert sigma == pytest.approx(math.sqrt(sum(part**2 for part in parts)))
    assert breakdown.pair_mv == pytest.approx(
        math.sqrt(breakdown.pair_area_mv**2 + breakdown.pair_current_mv**2 + breakdown.pair_length_mv**2))


def test_first_cut_of_the_plan_within_a_factor_of_two(table):
    # the plan's first cut measured 41.5 mV at tt 27 C, 37.2 mV of it from the latch nMOS
    sigma, breakdown = strongarm.offset_sigma_mv(strongarm.make_sizing(strongarm.REFERENCE), "tt", 27, table)
    print(f"first cut: {sigma:.1f} mV (measured 41.5), latch nMOS {breakdown.latch_n_mv:.1f} mV (measured 37.2),"
          f" pair {breakdown.pair_mv:.1f} (6.4), latch pMOS {breakdown.latch_p_mv:.1f} (3.2), rest {breakdown.rest_mv:.1f} (3.0)")
    assert 0.5 < sigma / 41.5 < 2
    assert 0.5 < breakdown.latch_n_mv / 37.2 < 2


def test_regeneration_by_hand():
    # 6 fF over 0.1 mS is 60 ps, and 0.6 V over 18.5 mV is a ratio of 32.4
    assert strongarm.regeneration_ps(6e-15, 1e-4, 0.6, 0.0185) == pytest.approx(60 * math.log(0.6 / 0.0185))
    assert strongarm.regeneration_ps(6e-15, 1e-4, 0.6, 0.6) == 0.0
    for bad in ((0.0, 1e-4, 0.6, 0.01), (6e-15, -1e-4, 0.6, 0.01), (6e-15, 1e-4, 0.6, 0.0)):
        with pytest.raises(StrongArmError, match="positive"):
            strongarm.regeneration_ps(*bad)


def test_decision_time_by_hand_at_one_point(table, committed):
    # take 5 mV, where the regeneration is still a part of the decision
    decision, parts = strongarm.decision_time_ps(committed, "tt", 27, table, input_mv=5)
    assert parts.regenerate_ps > 0
    print(f"committed sizing at tt 27 C, 5 mV: {decision:.1f} ps = {parts.integrate_ps:.1f} + {parts.fall_ps:.1f}"
          f" + {parts.regenerate_ps:.1f} + {parts.inverter_ps:.1f}")

    # sum the latch node by hand: three drains, two latch gates, two inverter gates, the reset overlap
    nmos, pmos = table.model("nmos", "tt", 27), table.model("pmos", "tt", 27)
    size = committed.devices

    def device(model, name):
        return model.at(size[name].w_um, size[name].l_um)

    def drain(model, name):
        width = size[name].w_um
        return device(model, name).junction_capacitance_f(width * 0.34, 2 * (width + 0.34))

    latch = (drain(nmos, "LATCH_NP") + drain(pmos, "LATCH_PP") + drain(pmos, "RESET_XP")
             + device(nmos, "LATCH_NN").gate_capacitance_f + device(pmos, "LATCH_PN").gate_capacitance_f
             + device(nmos, "INV_NP").gate_capacitance_f + device(pmos, "INV_PP").gate_capacitance_f
             + device(pmos, "RESET_XP").overlap_capacitance_f)
    assert parts.latch_f == pytest.approx(latch)

    # take gm of both latch devices at half of VDD, the nMOS source at ground
    step = 1e-3
    latch_n, latch_p = device(nmos, "LATCH_NP"), device(pmos, "LATCH_PP")
    gm = ((latch_n.current(0.6, 0.6 + step, 0, 0) - latch_n.current(0.6, 0.6 - step, 0, 0))
          + (latch_p.current(0.6, 0.6 + step, 1.2, 1.2) - latch_p.current(0.6, 0.6 - step, 1.2, 1.2))) / (2 * step)
    assert parts.gm_s == pytest.approx(gm, rel=1e-6)
    hand = latch / gm * math.log(max(0.6 / parts.imbalance_v, 1.0)) * 1e12
    assert parts.regenerate_ps == pytest.approx(hand)
    assert decision == pytest.approx(parts.integrate_ps + parts.fall_ps + parts.regenerate_ps + parts.inverter_ps)


def test_decision_time_rises_as_the_input_falls(table, committed):
    times = [strongarm.decision_time_ps(committed, "tt", 27, table, input_mv=value)[0] for value in (50, 5, 0.5)]
    print("decision time at 50, 5 and 0.5 mV: " + ", ".join(f"{value:.1f} ps" for value in times))
    assert times[0] <= times[1] < times[2]
    with pytest.raises(StrongArmError, match="must be positive"):
        strongarm.decision_time_ps(committed, "tt", 27, table, input_mv=0)


@pytest.mark.parametrize("values, expected", [
    ({("ss", -40): 140.0, ("tt", 27): 90.0}, (("ss", -40), 140.0)),
    ({("tt", 27): 90.0, ("ss", -40): 140.0}, (("ss", -40), 140.0)),
    ({"a": 1.0, "b": 1.0}, ("a", 1.0)),
], ids=["greater_first", "greater_last", "tie"])
def test_worst_takes_the_greatest(values, expected):
    assert strongarm.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(StrongArmError, match="no values"):
        strongarm.worst({})


@pytest.mark.parametrize("sigma_mv, margin_mv, expected", [
    (10.0, 50.0, math.erf(5 / math.sqrt(2)) ** 40),
    (25.0, 50.0, math.erf(2 / math.sqrt(2)) ** 40),
    (10.0, 0.0, 0.0),
])
def test_probability_that_all_samples_decide(sigma_mv, margin_mv, expected):
    assert strongarm.probability_all_right(sigma_mv, margin_mv) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("decision_ps, reset_ps, expected", [
    (499.9, 100.0, 1), (500.1, 100.0, 0), (100.0, 499.9, 1), (100.0, 500.1, 0),
])
def test_decides_within_the_clock_phase(decision_ps, reset_ps, expected):
    assert strongarm.decision_verdict(decision_ps, reset_ps, 0.0, 50.0) == expected


def test_decides_fails_on_a_systematic_offset_past_the_input():
    assert strongarm.decision_verdict(100.0, 100.0, 49.9, 50.0) == 1
    assert strongarm.decision_verdict(100.0, 100.0, 50.1, 50.0) == 0


@pytest.mark.parametrize("case, message", [
    ("wrong_cell", r"cell is 'rsp14t', expected 'strongarm'"),
    ("missing_device", r"device RESET_DN is missing"),
    ("unknown_device", r"device N4 is unknown to the strongarm cell"),
    ("nokit", r"kit is 'nokit', expected 'ihp-sg13g2'"),
    ("garbled", r"not valid TOML"),
    ("off_grid", r"device PAIR_P: w_um = 4\.0025 um is off the 0\.005 um grid"),
])
def test_bad_sizing_is_rejected(case, message):
    path = CASES / f"{case}.toml"
    with pytest.raises(SizingError, match=message) as caught:
        strongarm.load(path)
    print(f"{case}: {caught.value}")
    assert str(path) in str(caught.value)


def test_valid_case_loads_and_the_bitcell_loader_refuses_it():
    sizing = strongarm.load(CASES / "valid.toml")
    assert len(sizing.devices) == 15
    with pytest.raises(SizingError, match=r"cell is 'strongarm', expected 'rsp14t'"):
        load_sizing(CASES / "valid.toml")


def test_unknown_cell_is_refused():
    with pytest.raises(SizingError, match=r"no connection table for cell 'nocell'"):
        load_sizing(CASES / "valid.toml", cell="nocell")


def test_bitcell_sizing_is_refused_by_the_equations(table):
    bitcell = load_sizing(ROOT / "sizing" / "rsp14t.toml")
    with pytest.raises(StrongArmError, match=r"expected 'strongarm'"):
        strongarm.offset_sigma_mv(bitcell, "tt", 27, table)


@pytest.mark.parametrize("corner, temp, message", [
    ("xx", 27, r"corner 'xx'"),
    ("tt", 85, r"temperature 85"),
])
def test_point_missing_from_the_table_fails(table, committed, corner, temp, message):
    for lookup in (table, FakeTable()):
        with pytest.raises(devices.DeviceTableError, match=message):
            strongarm.offset_sigma_mv(committed, corner, temp, lookup)
        with pytest.raises(devices.DeviceTableError, match=message):
            strongarm.decision_time_ps(committed, corner, temp, lookup)


def test_sizes_snap_to_the_grid():
    sizing = with_group("pair", (4.0024, 0.2626))
    assert sizing.devices["PAIR_P"].w_um == 4.0
    assert sizing.devices["PAIR_N"].l_um == 0.265
    with pytest.raises(StrongArmError, match="under the kit minimum"):
        with_group("tail", (0.1, 0.13))


def test_sizing_text_loads_back(tmp_path):
    sizing = strongarm.make_sizing(strongarm.REFERENCE)
    path = tmp_path / "strongarm.toml"
    path.write_text(strongarm.sizing_text(sizing, "note"))
    assert strongarm.load(path).devices == sizing.devices


TINY_GRID = {group: ((width,), (length,)) for group, (width, length) in strongarm.REFERENCE.items()}
TINY_GRID["tail"] = ((1.0, 3.0), (0.13,))
TINY_GRID["reset_latch"] = ((0.5, 2.0), (0.13,))


def test_search_takes_the_least_area_that_meets_both_targets():
    fake = FakeTable()
    limits = {"offset": 30.0, "decision": 62.0}
    found, met = strongarm.size_first_cut(fake, TINY_GRID, points=[("tt", 27)], limits=limits)
    again, _ = strongarm.size_first_cut(fake, dict(reversed(list(TINY_GRID.items()))), points=[("tt", 27)], limits=limits)
    print(f"fake table: tail {found.devices['TAIL'].w_um} um, latch reset {found.devices['RESET_XP'].w_um} um, met {met}")
    assert met
    assert found.devices == again.devices
    assert (found.devices["TAIL"].w_um, found.devices["RESET_XP"].w_um) == (1.0, 2.0)

    # check every smaller candidate misses a target
    area = strongarm.gate_area_um2(found)
    smaller = [candidate for candidate in strongarm.candidates(TINY_GRID) if strongarm.gate_area_um2(candidate) < area]
    assert len(smaller) == 2
    for candidate in smaller:
        offset = strongarm.offset_sigma_mv(candidate, "tt", 27, fake)[0]
        decision = strongarm.decision_time_ps(candidate, "tt", 27, fake)[0]
        assert offset > 0.9 * limits["offset"] or decision > 0.9 * limits["decision"]


@pytest.mark.parametrize("scale, met", [(1.001, True), (0.999, False)], ids=["just_inside", "just_outside"])
def test_search_holds_the_margin(scale, met):
    fake = FakeTable()
    chosen = with_group("reset_latch", (2.0, 0.13), {**strongarm.REFERENCE, "tail": (1.0, 0.13)})
    offset = strongarm.offset_sigma_mv(chosen, "tt", 27, fake)[0]
    limits = {"offset": offset / 0.9 * scale, "decision": 62.0}
    found, found_met = strongarm.size_first_cut(fake, TINY_GRID, points=[("tt", 27)], limits=limits)
    assert found_met is met
    if met:
        assert found.devices == chosen.devices


def test_search_reports_a_miss():
    found, met = strongarm.size_first_cut(FakeTable(), TINY_GRID, points=[("tt", 27)],
                                          limits={"offset": 0.1, "decision": 1.0})
    assert not met
    assert strongarm.CELL == found.cell


def test_search_refuses_a_grid_past_its_limit():
    with pytest.raises(StrongArmError, match="exceed the search limit"):
        strongarm.size_first_cut(FakeTable(), TINY_GRID, limit=3, points=[("tt", 27)])


def test_committed_sizing_is_generated_and_on_the_grid(committed):
    first = COMMITTED.read_text().splitlines()[0]
    assert first.startswith("# StrongARM first cut sized by the equations")
    assert strongarm.COMMAND in first
    for device in committed.devices.values():
        for value in (device.w_um, device.l_um):
            assert abs(value / devices.GRID_UM - round(value / devices.GRID_UM)) < 1e-6


@pytest.mark.xfail(strict=True, reason="listed miss: the equations put the committed sizing at 16.08 mV (ff 125 C)"
                   " and 159.9 ps (ss 125 C) at worst, over both stretch rows, while the signoff benches give it"
                   " 7.39 mV and 141.7 ps")
def test_committed_sizing_meets_the_stretch_predictions(table, committed):
    offsets, times = strongarm.predictions(committed, table)
    for (corner, temp), value in sorted(offsets.items()):
        print(f"offset sigma at {corner} {temp} C: {value:.2f} mV")
    for (corner, temp), value in sorted(times.items()):
        print(f"decision time at {corner} {temp} C: {value:.1f} ps")
    assert set(offsets) == {(corner, temp) for corner in ("tt", "ss", "ff") for temp in (-40, 27, 125)}
    assert len(times) == 15
    assert strongarm.worst(offsets)[1] <= 8.0
    assert strongarm.worst(times)[1] <= 150.0


@pytest.mark.xfail(strict=True, reason="listed miss: with the offset sigma read about twice too high (14.5 mV at"
                   " tt 125 C), the equations put the chance that all 40 samples decide right at 0.977 there, under"
                   " 0.99, where every sample decides right in ngspice")
def test_committed_sizing_decides_by_the_equations(table, committed):
    # expect every point to decide, and all 40 samples to decide at the mismatch corners
    for corner in strongarm.CORNERS:
        for temp in strongarm.TEMPERATURES:
            verdict = strongarm.decides(committed, corner, temp, table)
            print(f"{corner} {temp} C: decides {verdict.decides}, all 40 samples right with"
                  f" probability {verdict.decides_mismatch:.4f} (sigma {verdict.sigma_mv:.2f} mV)")
            assert verdict.decides == 1
            if corner in strongarm.OFFSET_CORNERS:
                assert verdict.decides_mismatch > 0.99


def run_ngspice(folder, deck_name):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK=devices.KIT), timeout=300)
    return dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)), result


def prepare(tmp_path, sizing, deck, gate_step=None):
    write_spiceinit(tmp_path)
    lines = strongarm.subcircuit_lines(sizing, gate_step=gate_step)
    (tmp_path / "strongarm.spice").write_text("\n".join(lines) + "\n")
    shutil.copy(CASES / deck, tmp_path / deck)


def test_decision_time_against_ngspice(tmp_path, table, committed):
    prepare(tmp_path, committed, "decision.sp")
    figures, result = run_ngspice(tmp_path, "decision.sp")
    for name in ("decision_inp_ps", "decision_inn_ps", "correct_inp", "correct_inn"):
        assert name in figures, f"ngspice printed no {name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
    simulated = max(float(figures["decision_inp_ps"]), float(figures["decision_inn_ps"]))
    predicted = strongarm.decision_time_ps(committed, "tt", 27, table)[0]
    print(f"tt 27 C: ngspice {simulated:.1f} ps, equations {predicted:.1f} ps")
    assert float(figures["correct_inp"]) == 1 and float(figures["correct_inn"]) == 1
    assert 0.5 < predicted / simulated < 2


@pytest.mark.xfail(strict=True, reason="listed miss: the latch gain rule (gm / I of the pair at the onset times a"
                   " constant swing read at the first cut) gives 0.62 at tt 27 C and 0.51 at ff 125 C against 1.326"
                   " and 1.035 from latch_gain.sp at the committed sizing")
def test_latch_gain_against_ngspice(tmp_path, table, committed):
    prepare(tmp_path, committed, "latch_gain.sp", gate_step=("LATCH_NP", 0.01))
    figures, result = run_ngspice(tmp_path, "latch_gain.sp")
    assert "offset_mv" in figures, f"ngspice printed no offset_mv:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"

    # a 10 mV step on the LATCH_NP gate moves the input offset by 10 mV over the gain
    measured = 10.0 / abs(float(figures["offset_mv"]))
    parts, models = strongarm._transistors(committed, "tt", 27, table)
    predicted = strongarm.latch_gain(parts, models, strongarm.nodes_of(parts, models), table)[0]
    print(f"tt 27 C: latch gain from ngspice {measured:.3f}, equations {predicted:.3f}")
    assert 0.5 < predicted / measured < 2


def deck_at(deck, corner, temp, seed=None):
    # move a committed tt 27 C deck to another corner, temperature and seed
    text = (CASES / deck).read_text()
    for old in (" mos_tt", ".temp 27") + ((".option seed=1",) if seed is not None else ()):
        if text.count(old) != 1:
            raise ValueError(f"{deck} has no single '{old}' line to move")
    text = text.replace(" mos_tt", f" mos_{corner}").replace(".temp 27", f".temp {temp}")
    if seed is not None:
        text = text.replace(".option seed=1", f".option seed={seed}")
    return text


def test_deck_at_moves_the_corner_and_refuses_a_deck_without_it(tmp_path):
    text = deck_at("offset.sp", "ff", 125, seed=7)
    assert ".lib cornerMOSlv.lib mos_ff_mismatch" in text and ".temp 125" in text and ".option seed=7" in text
    with pytest.raises(ValueError, match="no single '.option seed=1' line"):
        deck_at("latch_gain.sp", "tt", 27, seed=2)


def read_figure(figures, result, name):
    if name not in figures:
        pytest.fail(f"ngspice printed no {name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return float(figures[name])


def test_read_figure_fails_on_a_missing_figure():
    result = subprocess.CompletedProcess([], 0, "offset past the search range\n", "")
    with pytest.raises(pytest.fail.Exception, match="ngspice printed no offset_mv"):
        read_figure({}, result, "offset_mv")


@pytest.mark.xfail(strict=True, reason="listed miss: the equations give 13.11 mV at tt 27 C against a 40-sample"
                   " sigma of 7.11 mV at the committed sizing (ratio 1.84, past 1.5), because the latch gain rule"
                   " refers the latch nMOS to the input about twice too high")
def test_offset_against_monte_carlo(tmp_path, table, committed):
    # run 40 samples, one seed a sample, mismatch on every device
    prepare(tmp_path, committed, "offset.sp")
    offsets = []
    for seed in range(1, strongarm.SAMPLES + 1):
        (tmp_path / "offset.sp").write_text(deck_at("offset.sp", "tt", 27, seed=seed))
        figures, result = run_ngspice(tmp_path, "offset.sp")
        offsets.append(read_figure(figures, result, "offset_mv"))
        if seed % 10 == 0:
            print(f"{seed} samples run")

    simulated = float(np.std(offsets, ddof=1))
    predicted = strongarm.offset_sigma_mv(committed, "tt", 27, table)[0]
    print(f"tt 27 C: Monte Carlo sigma {simulated:.2f} mV, largest {max(map(abs, offsets)):.1f} mV,"
          f" equations {predicted:.2f} mV")
    assert 1 / 1.5 < predicted / simulated < 1.5
    assert max(map(abs, offsets)) < strongarm.INPUT_MV


def test_decision_time_at_the_worst_point_against_ngspice(tmp_path, table, committed):
    # run every corner and temperature, both orders, and take the slowest
    prepare(tmp_path, committed, "decision.sp")
    simulated = {}
    for corner in strongarm.CORNERS:
        for temp in strongarm.TEMPERATURES:
            (tmp_path / "decision.sp").write_text(deck_at("decision.sp", corner, temp))
            figures, result = run_ngspice(tmp_path, "decision.sp")
            assert read_figure(figures, result, "correct_inp") == 1 and read_figure(figures, result, "correct_inn") == 1
            simulated[(corner, temp)] = max(read_figure(figures, result, "decision_inp_ps"),
                                            read_figure(figures, result, "decision_inn_ps"))
        print(f"{corner}: " + ", ".join(f"{simulated[(corner, temp)]:.1f} ps" for temp in strongarm.TEMPERATURES))

    point, slowest = strongarm.worst(simulated)
    predicted = strongarm.decision_time_ps(committed, *point, table)[0]
    predicted_point, predicted_slowest = strongarm.worst(strongarm.predictions(committed, table)[1])
    print(f"slowest in ngspice {slowest:.1f} ps at {point}, equations {predicted:.1f} ps there;"
          f" slowest by the equations {predicted_slowest:.1f} ps at {predicted_point}")
    assert 1 / 1.5 < predicted / slowest < 1.5
    assert 1 / 1.5 < predicted_slowest / slowest < 1.5


@pytest.mark.xfail(strict=True, reason="listed miss: the latch gain rule (gm / I of the pair at the onset times a"
                   " constant swing read at the first cut) gives 0.62 at tt 27 C and 0.51 at ff 125 C against 1.326"
                   " and 1.035 from latch_gain.sp at the committed sizing")
@pytest.mark.parametrize("corner, temp", [("tt", 27), ("ff", 125)])
def test_latch_gain_at_the_offset_points_against_ngspice(tmp_path, table, committed, corner, temp):
    # hold the gain within 1.5 where the constant was read and at the worst offset point
    prepare(tmp_path, committed, "latch_gain.sp", gate_step=("LATCH_NP", 0.01))
    (tmp_path / "latch_gain.sp").write_text(deck_at("latch_gain.sp", corner, temp))
    figures, result = run_ngspice(tmp_path, "latch_gain.sp")
    measured = 10.0 / abs(read_figure(figures, result, "offset_mv"))
    parts, models = strongarm._transistors(committed, corner, temp, table)
    predicted = strongarm.latch_gain(parts, models, strongarm.nodes_of(parts, models), table)[0]
    print(f"{corner} {temp} C: latch gain from ngspice {measured:.3f}, equations {predicted:.3f}")
    assert 1 / 1.5 < predicted / measured < 1.5


@pytest.mark.parametrize("pull_down, pull_up, above", [(0.2, 2.0, True), (2.0, 0.2, False)])
def test_switching_voltage_follows_the_stronger_device(table, pull_down, pull_up, above):
    sizing = with_group("inverter_p", (pull_up, 0.13), {**strongarm.REFERENCE, "inverter_n": (pull_down, 0.13)})
    parts, _ = strongarm._transistors(sizing, "tt", 27, table)
    switching = strongarm.switching_v(parts)
    print(f"inverter {pull_down}/{pull_up} um switches at {switching:.3f} V")
    assert (switching > strongarm.VDD / 2) is above

    # expect equal currents in both devices there
    down = parts["INV_NP"].current(switching, switching, 0.0, 0.0)
    up = abs(parts["INV_PP"].current(switching, switching, strongarm.VDD, strongarm.VDD))
    assert down == pytest.approx(up, rel=1e-3)
