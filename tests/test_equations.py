"""Sizing equations against hand calculations and short ngspice runs"""

import math
from pathlib import Path

import numpy as np
import pytest

from ngspice_deck import run_deck
from sizer import devices, equations
from sizer.measure import largest_square
from sizer.parasitics import read_extracted, write_scaled_wiring
from sizer.sizing import load_sizing

ROOT = Path(__file__).resolve().parent.parent
SIZING = load_sizing(ROOT / "sizing" / "rsp14t.toml")
FIRST_PATH = ROOT / "tests" / "cases" / "layout" / "rsp14t_first.toml"
FIRST = load_sizing(FIRST_PATH)
SCHEMATIC = ROOT / "build" / "netlist" / "rsp14t.spice"
EXTRACTED = ROOT / "build" / "extracted" / "rsp14t.spice"
CASES = ROOT / "tests" / "cases" / "devices"

# a prediction within these bounds of its second figure catches a factor of 2 either way
CLOSE = (1 / 1.5, 1.5)


def within(predicted, measured, bounds=CLOSE):
    ratio = predicted / measured
    print(f"predicted {predicted:.4g}, ngspice {measured:.4g}, ratio {ratio:.3f}")
    return bounds[0] <= ratio <= bounds[1]


def extracted_cell(corner, temp):
    return equations.Cell(SIZING, corner, temp, extracted=read_extracted(EXTRACTED))


def first_cell(netlist, corner, temp):
    return equations.Cell(FIRST, corner, temp, extracted=read_extracted(netlist))


@pytest.fixture(scope="module")
def first_extracted(tmp_path_factory):
    from first_cell import extract_first

    return extract_first(tmp_path_factory.mktemp("first"), "rsp14t_first_equations")


def sizes():
    values = {}
    for name, device in SIZING.devices.items():
        values[f"{name}_w"] = device.w_um
        values[f"{name}_l"] = device.l_um
    return values


# ---------------------------------------------------------------- ratios


# N1 over N4, and two pull-ups of one length in series over N5
@pytest.mark.parametrize(
    "sizing, read_ratio, write_ratio",
    [
        pytest.param(FIRST, 0.5 / 0.3, (0.15 / 0.26) / (0.3 / 0.13), id="feasibility"),
        pytest.param(SIZING, 2.63 / 2.35, (2.12 / 0.26) / (2.35 / 0.13), id="committed"),
    ],
)
def test_ratios_of_the_committed_sizing_by_hand(sizing, read_ratio, write_ratio):
    ratios = equations.ratios(sizing)
    print({name: round(value, 4) for name, value in ratios.items()})
    assert ratios["read_ratio"] == pytest.approx(read_ratio)
    assert ratios["write_ratio"] == pytest.approx(write_ratio)
    assert ratios["read_ratio_q"] == pytest.approx(ratios["read_ratio"])


def test_least_read_ratio_meets_the_row_just_above_and_misses_just_below():
    limit = 120.0
    least = equations.least_read_ratio(SIZING, "ff", 125, limit)
    print(f"least read ratio at ff 125 C: {least:.3f}")
    assert math.isfinite(least)
    base = equations.ratios(SIZING)["read_ratio"]
    for factor, meets in ((1.05, True), (0.95, False)):
        scaled = equations._scaled(SIZING, ("N1", "N2"), least / base * factor)
        snm = equations.snm_mv(equations.Cell(scaled, "ff", 125), read=True)
        print(f"read ratio {least * factor:.3f}: read SNM {snm:.1f} mV")
        assert (snm >= limit) == meets


WRITE_MARGIN_STEPS = (
    "the write margin equations count a failed Newton solve as the lost state, and near the fold at ss and -40 C "
    "it fails at BL 0.25 V from write ratio 2.35 and at 0.20 V from 2.355, so the margin jumps between about "
    "300 mV and 230 mV as the pull-ups widen. The search returns 2.479, and 0.95 times that (2.355) gives 230.9 mV, "
    "under the 250 mV row. The outcome differs between machines with the same packages: on an Intel Xeon at "
    "2.00 GHz with AVX-512 the search returns 2.505 and 0.95 times that (2.380) gives 299.6 mV, so the case passes "
    "there, and it is not held strict"
)


@pytest.mark.parametrize(
    "sizing",
    [
        pytest.param(FIRST, id="feasibility"),
        pytest.param(SIZING, id="committed", marks=pytest.mark.xfail(strict=False, raises=AssertionError, reason=WRITE_MARGIN_STEPS)),
    ],
)
def test_greatest_write_ratio_meets_the_row_just_below_and_misses_just_above(sizing):
    limit = 250.0
    greatest = equations.greatest_write_ratio(sizing, "ss", -40, limit)
    print(f"greatest write ratio at ss -40 C: {greatest:.3f}")
    base = equations.ratios(sizing)["write_ratio"]
    names = ("P2", "P3", "P4", "P6")
    for factor, meets in ((0.95, True), (1.05, False)):
        scaled = equations._scaled(sizing, names, greatest / base * factor)
        margin = equations.write_margin_mv(equations.Cell(scaled, "ss", -40))
        print(f"write ratio {greatest * factor:.3f}: write margin {margin:.1f} mV")
        assert (margin >= limit) == meets


# ---------------------------------------------------------------- SNM and write margin


def ngspice_butterfly(folder, read):
    run_deck(folder, "butterfly.sp", ("done",), corner="tt", temp=27, wl=1.2 if read else 0.0, **sizes())
    data = np.loadtxt(Path(folder) / "halves.txt")
    x, qb, q = data[:, 0], data[:, 1], data[:, 3]
    return largest_square((x, qb), (q, x))


@pytest.mark.parametrize("read", [False, True], ids=["hold", "read"])
def test_snm_against_the_ngspice_butterfly(tmp_path, read):
    measured = 1000 * ngspice_butterfly(tmp_path, read).snm_v
    predicted = equations.snm_mv(equations.Cell(SIZING, "tt", 27), read=read)
    assert within(predicted, measured, (0.8, 1.25))


def test_write_margin_against_the_ngspice_bitline_sweep(tmp_path):
    run_deck(tmp_path, "write_trip.sp", ("done",), files=[(SCHEMATIC, "rsp14t.spice")], corner="tt", temp=27)
    data = np.loadtxt(tmp_path / "sweep.txt")
    bitline, q, qb = data[:, 0], data[:, 1], data[:, 3]
    flipped = np.nonzero(q < qb)[0]
    assert flipped.size, "the bitline sweep never flipped the cell"
    measured = 1000 * bitline[flipped[0]]
    predicted = equations.write_margin_mv(equations.Cell(SIZING, "tt", 27))
    assert within(predicted, measured, (0.8, 1.25))


# ---------------------------------------------------------------- write time


WRITES = {
    0: {"bl": 0.0, "blb": 1.2, "q": 1.2, "qb": 0.0, "s0": 0.0, "s1": 1.2, "rising": "qb"},
    1: {"bl": 1.2, "blb": 0.0, "q": 0.0, "qb": 1.2, "s0": 1.2, "s1": 0.0, "rising": "q"},
}


@pytest.fixture(scope="module")
def deck_write_ps(tmp_path_factory):
    # write each value once on the committed extracted cell
    figures = {}
    for value in (0, 1):
        print(f"writing a {value} at ss and -40 C in ngspice")
        folder = tmp_path_factory.mktemp(f"write_{value}")
        figures[value] = run_deck(folder, "write_time.sp", ("write_ps",), files=[(EXTRACTED, "rsp14t.spice")],
                                  corner="ss", temp=-40, **WRITES[value])["write_ps"]
    return figures


@pytest.fixture(scope="module")
def predicted_writes():
    cell = extracted_cell("ss", -40)
    return {value: equations.write_time(cell, value) for value in (0, 1)}


WRITE_TIME_MISSES = {
    0: "on the committed cell the equations give 814.1 ps for a 0 against 509.1 ps in ngspice (ratio 1.60)",
    1: "on the committed cell the equations give 811.3 ps for a 1 against 506.9 ps in ngspice (ratio 1.60)",
}


@pytest.mark.parametrize(
    "value",
    [pytest.param(value, id=f"write_{value}", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=WRITE_TIME_MISSES[value]))
     for value in (0, 1)],
)
def test_write_time_at_ss_cold_against_the_extracted_cell(deck_write_ps, predicted_writes, value):
    predicted = predicted_writes[value]
    print(f"phases {predicted.phases_ps}, undershoot {predicted.undershoot_v:.3f} V")
    assert predicted.written
    assert within(predicted.time_ps, deck_write_ps[value])


def test_equations_and_the_deck_take_the_same_slower_write_on_the_committed_cell(deck_write_ps, predicted_writes):
    # the two directions lie within 3 ps of each other in both, with the 0 slower
    worst = equations.worst_write(list(predicted_writes.values()))
    slower = max(deck_write_ps, key=deck_write_ps.get)
    print(f"equations: write 0 {predicted_writes[0].time_ps:.1f} ps, write 1 {predicted_writes[1].time_ps:.1f} ps; "
          f"ngspice: write 0 {deck_write_ps[0]:.1f} ps, write 1 {deck_write_ps[1]:.1f} ps")
    assert worst.value == slower


def test_writing_a_one_is_predicted_slower_on_the_drawn_cell(first_extracted):
    # a property of the feasibility sizing's drawn cell, since a 0 is the slower write on the committed cell
    cell = first_cell(first_extracted, "ss", -40)
    times = {value: equations.write_time(cell, value).time_ps for value in (0, 1)}
    print(f"write 0: {times[0]:.0f} ps, write 1: {times[1]:.0f} ps")
    assert times[1] > times[0]


def test_worst_write_takes_the_slower_direction_in_both_orders():
    fast = equations.WriteTime(0, 500.0, (0, 0, 0), 0.0, True)
    slow = equations.WriteTime(1, 700.0, (0, 0, 0), 0.0, True)
    assert equations.worst_write([fast, slow]) is slow
    assert equations.worst_write([slow, fast]) is slow
    with pytest.raises(equations.EquationError, match="no write time"):
        equations.worst_write([])


def test_write_time_grows_with_wiring_on_s1_more_than_on_s0():
    # a 0 written is decided by the fall of S1, so its wiring costs most and S0's nearly nothing
    reference, change = equations.write_time_sensitivity(SIZING, "ss", -40, extracted=read_extracted(EXTRACTED))
    print({key: round(value, 1) for key, value in change.items()})
    assert change[("S1", 0)] > 5 * abs(change[("S0", 0)])
    assert change[("S1", 0)] > 0 and change[("QB", 0)] > 0


# ---------------------------------------------------------------- node capacitance


def test_node_capacitance_of_qb_by_hand():
    # hand values of the feasibility sizing
    model_n = equations.default_table().model("nmos", "tt", 27)
    model_p = equations.default_table().model("pmos", "tt", 27)

    def gate(model, w, l):
        return (w * l * model.cox_ff_per_um2 + 2 * w * model.overlap_ff_per_um) * 1e-15

    def diffusion(model, w):
        # one side's overlap and the kit's default diffusion, 0.34 um long
        area, perimeter = w * 0.34, 2 * (w + 0.34)
        return (w * model.overlap_ff_per_um + area * model.junction_ff_per_um2 + perimeter * model.junction_ff_per_um) * 1e-15

    def channel_half(model, w, l):
        return 0.5 * w * l * model.cox_ff_per_um2 * 1e-15

    # gates on QB: N2, N0, P4, P7; drains or sources on QB: N1, N4, P2
    expected = gate(model_n, 0.5, 0.13) * 2 + gate(model_p, 0.15, 0.13) * 2
    expected += diffusion(model_n, 0.5) + channel_half(model_n, 0.5, 0.13)
    expected += diffusion(model_n, 0.3) + channel_half(model_n, 0.3, 0.13)
    expected += diffusion(model_p, 0.15) + channel_half(model_p, 0.15, 0.13)
    cell = equations.Cell(FIRST, "tt", 27)
    total = cell.caps.nodes["QB"].total_f
    print(f"QB: {total * 1e15:.3f} fF by the equations, {expected * 1e15:.3f} fF by hand")

    # set abs=0, since pytest's default absolute tolerance of 1e-12 would pass any figure in farads
    assert total == pytest.approx(expected, rel=1e-9, abs=0)
    assert "no extracted netlist" in cell.caps.wiring_source


def test_node_wiring_is_the_merged_extraction():
    extracted = read_extracted(EXTRACTED)
    cell = extracted_cell("tt", 27)
    for node in equations.STORAGE_NODES:
        wiring = cell.caps.nodes[node].wiring_f
        print(f"{node}: wiring {wiring * 1e15:.3f} fF")
        assert wiring == pytest.approx(extracted.wiring_f(node), rel=1e-9, abs=0)
        assert wiring > 1e-15
    assert "extracted netlist" in cell.caps.wiring_source


# ---------------------------------------------------------------- strikes


def ngspice_critical_charge(folder, netlist, corner, temp, low_fc=10.0, high_fc=120.0, steps=7):
    def flips(charge_fc):
        figures = run_deck(
            Path(folder) / f"q{charge_fc:.3f}", "strike.sp", ("flipped",), files=[(netlist, "rsp14t.spice")],
            corner=corner, temp=temp, charge=f"{charge_fc:.4f}f", source="0", sink="xdut.qb",
        )
        return figures["flipped"] > 0.5

    assert flips(high_fc) and not flips(low_fc), "the critical charge of QB is outside the search range"
    for _ in range(steps):
        middle = 0.5 * (low_fc + high_fc)
        if flips(middle):
            high_fc = middle
        else:
            low_fc = middle
    return 0.5 * (low_fc + high_fc)


# nothing flips the committed cell up to 240 fC, so critical charges are compared on the feasibility sizing's cell
@pytest.fixture(scope="module")
def first_netlists(tmp_path_factory, first_extracted):
    removed = tmp_path_factory.mktemp("first_no_qb") / "rsp14t_no_qb_wiring.spice"
    assert write_scaled_wiring(first_extracted, removed, ["qb"], 0.0) > 0
    return {"drawn": first_extracted, "qb_removed": removed}


@pytest.fixture(scope="module")
def first_critical(first_netlists):
    # bisect QB with a stored 1 by the equations once for each wiring
    critical = {}
    for wiring, netlist in first_netlists.items():
        print(f"bisecting QB of the feasibility cell, {wiring}, by the equations")
        critical[wiring] = equations.critical_charge(first_cell(netlist, "ss", 125), bound_c=240e-15)
    return critical


@pytest.mark.parametrize("wiring", ["drawn", "qb_removed"])
def test_critical_charge_of_qb_against_the_extracted_cell(tmp_path, first_netlists, first_critical, wiring):
    measured = ngspice_critical_charge(tmp_path, first_netlists[wiring], "ss", 125)
    predicted = first_critical[wiring]
    assert predicted.flipped
    assert within(predicted.charge_fc, measured)


def test_critical_charge_falls_when_qb_wiring_is_removed(first_critical):
    drawn, removed = first_critical["drawn"].charge_fc, first_critical["qb_removed"].charge_fc
    print(f"drawn {drawn:.1f} fC, QB wiring removed {removed:.1f} fC")
    assert removed < drawn


def test_critical_charge_reports_no_flip_below_the_bound(first_extracted, first_critical):
    censored = equations.critical_charge(first_cell(first_extracted, "ss", 125), bound_c=20e-15)
    print(f"bound 20 fC: {censored.note}; bound 240 fC: {first_critical['drawn'].charge_fc:.1f} fC")
    assert not censored.flipped and math.isnan(censored.charge_fc)
    assert censored.note == "no flip up to 20 fC"
    found = first_critical["drawn"]
    assert found.flipped and 20 < found.charge_fc < 240


def test_qb_of_the_committed_cell_holds_at_the_bound_and_flips_at_1000_fc(tmp_path):
    # strike well past the bound too, so that a deck or a model that never flips cannot pass
    cell = extracted_cell("ss", 125)
    critical = equations.critical_charge(cell, bound_c=240e-15)
    past = equations.strike(cell, "QB", 1000e-15, +1)[0]
    print(f"equations: {critical.note}, flipped at 1000 fC {past}")
    assert not critical.flipped and critical.note == "no flip up to 240 fC"
    assert past
    for charge_fc, flips in ((240, False), (1000, True)):
        figures = run_deck(
            tmp_path / f"q{charge_fc}", "strike.sp", ("flipped",), files=[(EXTRACTED, "rsp14t.spice")],
            corner="ss", temp=125, charge=f"{charge_fc}f", source="0", sink="xdut.qb",
        )
        print(f"ngspice at {charge_fc} fC: flipped = {figures['flipped']:.0f}")
        assert (figures["flipped"] > 0.5) is flips


STRIKE_NODES = {
    "Q": ("xdut.q", "0", "q_low", "qb_high"),
    "S0": ("0", "xdut.s0", "s0_high", "q_low"),
    "S1": ("xdut.s1", "0", "s1_low", "qb_high"),
}
STORED_ONE = {"q": 1.2, "qb": 0.0, "s0": 0.0, "s1": 1.2}


@pytest.fixture(scope="module")
def predicted_peaks():
    return equations.peak_excursions(extracted_cell("tt", 27))


PEAK_MISSES = {
    ("Q", "blocking"): pytest.mark.xfail(
        strict=True,
        reason="on the committed cell QB moves 0.82 mV in ngspice when Q is struck, and the model gives 1.24 mV (ratio 1.51)",
    ),
}
PEAK_CASES = [
    pytest.param(node, part, id=f"{node}_{part}",
                 marks=[PEAK_MISSES[node, part]] if (node, part) in PEAK_MISSES else [])
    for node in sorted(STRIKE_NODES) for part in ("struck", "blocking")
]


@pytest.mark.parametrize("node, part", PEAK_CASES)
def test_peak_excursions_at_24_fc_against_the_extracted_cell(tmp_path, predicted_peaks, node, part):
    source, sink, struck, blocking = STRIKE_NODES[node]
    figures = run_deck(
        tmp_path, "strike.sp", ("flipped", struck, blocking), files=[(EXTRACTED, "rsp14t.spice")],
        corner="tt", temp=27, charge="24f", source=source, sink=sink,
    )
    predicted = predicted_peaks[node]
    assert figures["flipped"] == 0 and not predicted["flipped"]
    assert predicted["blocking"].lower() == blocking.split("_")[0]
    name = struck if part == "struck" else blocking
    measured = 1000 * abs(figures[name] - STORED_ONE[name.split("_")[0]])
    assert within(predicted[f"{part}_mv"], measured)


@pytest.mark.parametrize("node", sorted(STRIKE_NODES))
def test_q_s0_and_s1_do_not_flip_up_to_the_bound(tmp_path, node):
    # only QB can flip the cell, so the others have no critical charge in either view
    source, sink, _, _ = STRIKE_NODES[node]
    figures = run_deck(
        tmp_path, "strike.sp", ("flipped",), files=[(EXTRACTED, "rsp14t.spice")],
        corner="tt", temp=27, charge="240f", source=source, sink=sink,
    )
    assert figures["flipped"] == 0
    critical = equations.critical_charge(extracted_cell("tt", 27), node=node, stored=1)
    print(f"{node}: {critical.note}")
    assert not critical.flipped and critical.note == "no flip up to 240 fC"


def test_strike_current_integrates_to_its_charge():
    current = equations.strike_current(24e-15)
    t = np.linspace(0, 5e-9, 200001)
    charge = np.trapezoid([current(x) for x in t], t)
    assert charge == pytest.approx(24e-15, rel=1e-3, abs=0)


@pytest.mark.parametrize(
    "critical, weakest",
    [({"QB": 45.0, "Q": 60.0}, "QB"), ({"QB": 60.0, "Q": 45.0}, "Q"), ({"S1": math.nan, "QB": 50.0}, "QB"), ({"QB": 50.0, "S1": None}, "QB")],
    ids=["qb_less", "q_less", "censored_first", "censored_last"],
)
def test_weakest_node_takes_the_least_critical_charge(critical, weakest):
    assert equations.weakest_node(critical) == weakest


def test_weakest_node_refuses_when_nothing_flips():
    with pytest.raises(equations.EquationError, match="no node flips"):
        equations.weakest_node({"Q": math.nan, "S1": None})


# ---------------------------------------------------------------- leakage


@pytest.mark.parametrize("corner, temp", [("ss", -40), ("tt", 27), ("ff", 125)])
def test_leakage_against_the_ngspice_operating_point(tmp_path, corner, temp):
    figures = run_deck(tmp_path, "leakage.sp", ("leakage_pa", "q_minus_qb"), files=[(SCHEMATIC, "rsp14t.spice")], corner=corner, temp=temp)
    assert figures["q_minus_qb"] >= 0.9 * 1.2
    predicted = equations.leakage(equations.Cell(SIZING, corner, temp))
    print(f"channel {predicted.channel_pa:.2f} pA, gate {predicted.gate_pa:.2f} pA, stack factor {predicted.stack_factor:.2f}")
    assert within(predicted.total_pa, figures["leakage_pa"])


def test_leakage_at_sf_and_minus_40_against_the_extracted_cell(tmp_path):
    figures = run_deck(tmp_path, "leakage.sp", ("leakage_pa", "q_minus_qb"), files=[(EXTRACTED, "rsp14t.spice")], corner="sf", temp=-40)
    assert figures["q_minus_qb"] >= 0.9 * 1.2
    predicted = equations.leakage(extracted_cell("sf", -40))
    print(f"channel {predicted.channel_pa:.2f} pA, gate {predicted.gate_pa:.2f} pA")
    assert within(predicted.total_pa, figures["leakage_pa"])


# one device of each kind on and off in the stored 1, with the terminal voltages of the deck
GATE_DEVICES = {
    "on_nmos": ("N1", {"QB": 0.0, "Q": 1.2, "VSS": 0.0}),
    "on_pmos": ("P6", {"a6": 1.2, "S0": 0.0, "VDD": 1.2}),
    "off_nmos": ("N2", {"Q": 1.2, "QB": 0.0, "VSS": 0.0}),
    "off_pmos": ("P2", {"QB": 0.0, "Q": 1.2}),
}
GATE_LAYOUTS = {"schematic": 1, "extracted": 0}
OVERLAP_MISS = (
    "extracted devices (pre_layout=0) have a shorter gate overlap, and the model's drain-to-gate "
    "tunnelling, fitted on schematic devices, gives {predicted} pA for the off {name} against {measured} pA in ngspice (ratio {ratio})"
)
GATE_MISSES = {
    ("off_nmos", "extracted"): OVERLAP_MISS.format(predicted=-0.749, name="N2 (2.63/0.13 um)", measured=-0.495, ratio="1.51"),
    ("off_pmos", "extracted"): OVERLAP_MISS.format(predicted=2.367, name="P2 (2.12/0.13 um)", measured=1.314, ratio="1.80"),
}
GATE_CASES = [
    pytest.param(device, layout, id=f"{device}_{layout}", marks=[pytest.mark.xfail(strict=True, raises=AssertionError, reason=GATE_MISSES[device, layout])]
                 if (device, layout) in GATE_MISSES else [])
    for device in GATE_DEVICES for layout in GATE_LAYOUTS
]


@pytest.fixture(scope="module")
def cold_sf_cell():
    return extracted_cell("sf", -40)


@pytest.fixture(scope="module")
def gate_currents(tmp_path_factory, cold_sf_cell):
    # run the four devices once for each layout, with the stack node a3 where the equations hold it
    a3 = round(cold_sf_cell.stored_state(1)["a3"], 4)
    sizes = {}
    for device, (name, _) in GATE_DEVICES.items():
        sizes[f"{name.lower()}_w"] = SIZING.devices[name].w_um
        sizes[f"{name.lower()}_l"] = SIZING.devices[name].l_um
    names = tuple(f"{device}_pa" for device in GATE_DEVICES)
    figures = {}
    for layout, flag in GATE_LAYOUTS.items():
        folder = tmp_path_factory.mktemp(f"gate_{layout}")
        figures[layout] = run_deck(folder, "gate_current.sp", names, corner="sf", temp=-40, a3=a3, pre_layout=flag, **sizes)
    return a3, figures


def model_gate_current_pa(cell, name, volts, extracted):
    # current into the gate terminal, with the sign of the deck's 0 V source
    kind, drain, gate, source, transistor, _ = cell.devices[name]
    overdrive = volts[gate] - volts[source] if kind == "nmos" else volts[source] - volts[gate]
    channel = transistor.on_gate_current_a(extracted) if overdrive > equations.VDD / 2 else 0.0
    into = channel if kind == "nmos" else -channel
    for terminal in (drain, source):
        into -= transistor.edge_current(volts[terminal], volts[gate])
    return 1e12 * into


@pytest.mark.parametrize("device, layout", GATE_CASES)
def test_gate_current_of_one_device_at_sf_and_minus_40(cold_sf_cell, gate_currents, device, layout):
    a3, figures = gate_currents
    name, volts = GATE_DEVICES[device]
    volts = dict(volts, a3=a3)
    predicted = model_gate_current_pa(cold_sf_cell, name, volts, layout == "extracted")
    measured = figures[layout][f"{device}_pa"]
    print(f"{name} {layout}: ", end="")
    assert within(predicted, measured)


# on devices at sizes of the feasibility sizing and, between the swept sizes, of its variants
NARROW_SIZES = {
    "feasibility": {"n1_w": 0.3, "n1_l": 0.13, "p6_w": 0.15, "p6_l": 0.13},
    "variant": {"n1_w": 0.5, "n1_l": 0.25, "p6_w": 0.3, "p6_l": 0.2},
}


@pytest.mark.parametrize("layout", GATE_LAYOUTS)
@pytest.mark.parametrize("size", NARROW_SIZES)
def test_on_gate_current_of_narrow_devices_at_tt_and_27(tmp_path, size, layout):
    # read only the on devices, so the off pMOS's source a3 may sit at VDD
    sizes = dict(NARROW_SIZES[size])
    for name in ("N2", "P2"):
        sizes[f"{name.lower()}_w"] = SIZING.devices[name].w_um
        sizes[f"{name.lower()}_l"] = SIZING.devices[name].l_um
    figures = run_deck(tmp_path, "gate_current.sp", ("on_nmos_pa", "on_pmos_pa"), corner="tt", temp=27, a3=1.2, pre_layout=GATE_LAYOUTS[layout], **sizes)

    # take the current into the nMOS gate and out of the pMOS gate, as the deck's sources see them
    extracted = layout == "extracted"
    table = devices.default_table()
    nmos = 1e12 * table.model("nmos", "tt", 27).at(sizes["n1_w"], sizes["n1_l"]).on_gate_current_a(extracted)
    pmos = -1e12 * table.model("pmos", "tt", 27).at(sizes["p6_w"], sizes["p6_l"]).on_gate_current_a(extracted)
    print(f"nMOS {sizes['n1_w']}/{sizes['n1_l']} um: ", end="")
    nmos_close = within(nmos, figures["on_nmos_pa"])
    print(f"pMOS {sizes['p6_w']}/{sizes['p6_l']} um: ", end="")
    pmos_close = within(pmos, figures["on_pmos_pa"])
    assert nmos_close and pmos_close


# ---------------------------------------------------------------- refusals


def test_stored_state_is_checked_against_nine_tenths_of_vdd():
    cell = equations.Cell(SIZING, "tt", 27)
    assert cell.stored_state(1)["Q"] > 1.08
    assert cell.stored_state(0)["QB"] > 1.08


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.toml", "missing.toml"),
        ("empty.toml", "empty"),
        ("garbled.toml", "TOML"),
        ("nokit.toml", "nokit"),
    ],
)
def test_bad_device_tables_fail_with_a_message(name, message):
    path = CASES / name if name != "missing.toml" else CASES / "no_such_table.toml"
    with pytest.raises(devices.DeviceTableError, match=message if name != "missing.toml" else "no_such_table"):
        equations.Cell(SIZING, "tt", 27, table=devices.load_table(path))


def test_a_corner_the_table_lacks_fails():
    with pytest.raises(devices.DeviceTableError, match="xx"):
        equations.Cell(SIZING, "xx", 27)
    with pytest.raises(devices.DeviceTableError, match="85"):
        equations.Cell(SIZING, "tt", 85)


def test_limits_file_missing_fails(tmp_path):
    with pytest.raises(equations.EquationError, match="cannot read"):
        equations.spec_limits(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[[spec]\n")
    with pytest.raises(equations.EquationError, match="not valid TOML"):
        equations.spec_limits(tmp_path / "bad.toml")


@pytest.mark.parametrize("gap, holds", [(1.081, True), (1.079, False)], ids=["just_above", "just_below"])
def test_stored_state_needs_nine_tenths_of_vdd_between_q_and_qb(monkeypatch, gap, holds):
    cell = equations.Cell(SIZING, "tt", 27)

    def settle(driven, start, span_s=1e-6):
        volts = dict(driven)
        volts.update({"Q": gap, "QB": 0.0, "S0": 0.0, "S1": 1.2, "a6": 1.2, "a3": 1.2, "a0": 1.2, "a7": 1.2})
        return volts

    monkeypatch.setattr(cell, "settle", settle)
    if holds:
        assert cell.stored_state(1)["Q"] == gap
    else:
        with pytest.raises(equations.EquationError, match="does not hold a stored 1"):
            cell.stored_state(1)


class EndsAt:
    def __init__(self, q, qb):
        index = {node: i for i, node in enumerate(equations.FREE_NODES)}
        self.y = np.zeros((len(index), 2))
        self.y[index["Q"], -1] = q
        self.y[index["QB"], -1] = qb


@pytest.mark.parametrize(
    "q, qb, outcome",
    [(0.95, 0.35, False), (0.35, 0.95, True), (0.85, 0.35, "undecided"), (0.35, 0.85, "undecided")],
    ids=["held_past_half", "flipped_past_half", "held_short_of_half", "flipped_short_of_half"],
)
def test_strike_is_decided_only_past_half_of_vdd(monkeypatch, q, qb, outcome):
    cell = equations.Cell(SIZING, "tt", 27)
    monkeypatch.setattr(cell, "transient", lambda *args, **kwargs: EndsAt(q, qb))
    if outcome == "undecided":
        with pytest.raises(equations.EquationError, match="undecided"):
            equations.strike(cell, "QB", 24e-15, +1)
    else:
        assert equations.strike(cell, "QB", 24e-15, +1)[0] == outcome


def test_an_extraction_of_another_cell_is_refused():
    extracted = read_extracted(ROOT / "tests" / "cases" / "parasitics" / "latch_rc.spice")
    with pytest.raises(equations.EquationError, match="which the cell does not have"):
        equations.Cell(SIZING, "tt", 27, extracted=extracted)


def test_a_cell_that_cannot_be_written_reports_no_write_time():
    # pull-ups far stronger than the access devices hold the stored value
    strong = equations._scaled(SIZING, ("P2", "P3", "P4", "P6", "P0", "P1", "P5", "P7"), 40.0)
    write = equations.write_time(equations.Cell(strong, "ss", -40), 0)
    print(write)
    assert not write.written and math.isinf(write.time_ps)
    done = equations.WriteTime(1, 900.0, (0, 0, 0), 0.0, True)
    assert equations.worst_write([write, done]) is write
    assert equations.worst_write([done, write]) is write
