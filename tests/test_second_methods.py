"""Second methods for the cell's benches"""

import math
import re
import shutil
import time
from pathlib import Path

import numpy as np
import pytest

from sizer import device_currents, seevinck
from sizer.benches import read_raw, run_bench, template_path, write_bench
from sizer.netlist import write_spiceinit
from sizer.parasitics import base_name

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "build" / "netlist" / "rsp14t.spice"
EXTRACTED = ROOT / "build" / "extracted" / "rsp14t.spice"
CASES = ROOT / "tests" / "cases" / "benches"

SEEVINCK_AGREEMENT_MV = 25.0
RAMP_AGREEMENT_MV = 10.0
LEAKAGE_AGREEMENT = 0.05
TIME_STEP_AGREEMENT_PS = 1.0
BENCH_TRAN = "tran 1p 12n"


def run_template(name, template, folder, cell=EXTRACTED, corner="tt", temp=27):
    deck = write_bench(name, corner, temp, cell=cell, folder=folder, template=template)
    return run_bench(name, deck.parent)


def one(figures, name):
    values = figures.get(name, [])
    assert len(values) == 1, f"{name}: {len(values)} values printed, not one"
    return values[0]


@pytest.fixture(scope="module")
def butterfly(tmp_path_factory):
    figures = run_bench("snm", write_bench("snm", "tt", 27, folder=tmp_path_factory.mktemp("snm")).parent)
    print(f"\nbutterfly at tt 27 C: hold {one(figures, 'hold_snm_mv'):.2f} mV, read {one(figures, 'read_snm_mv'):.2f} mV")
    return figures


@pytest.fixture(scope="module")
def noise_cell_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("noise_cell") / "rsp14t_noise.spice"
    path.write_text(seevinck.noise_cell(EXTRACTED.read_text()))
    return path


@pytest.fixture(scope="module")
def seevinck_figures(tmp_path_factory, noise_cell_file):
    folder = tmp_path_factory.mktemp("seevinck") / "run"
    figures = run_template("seevinck", CASES / "seevinck.sp", folder, cell=noise_cell_file)
    print(f"\nSeevinck at tt 27 C: hold {one(figures, 'seevinck_hold_mv'):.2f} mV, read {one(figures, 'seevinck_read_mv'):.2f} mV")
    return figures


# ---------------------------------------------------------------- Seevinck rewriting


def test_schematic_gets_a_source_on_each_storage_gate_with_the_flipping_sign():
    sources = {source.device: source for source in seevinck.noise_sources(SCHEMATIC.read_text())}
    print(f"sources: {', '.join(f'{name} {source.sign:+d}' for name, source in sources.items())}")
    assert len(sources) == 12

    # expect a gate on the stored 1 (Q, S1) to see its net minus the noise, on the stored 0 (QB, S0) plus
    expected = {"XN1": ("Q", -1), "XP2": ("Q", -1), "XP3": ("S1", -1), "XP1": ("S1", -1),
                "XN2": ("QB", 1), "XP4": ("QB", 1), "XP6": ("S0", 1), "XP5": ("S0", 1)}
    for name, (gate, sign) in expected.items():
        assert (sources[name].gate, sources[name].sign) == (gate, sign), name
    assert "XN5" not in sources and "XN4" not in sources

    text = seevinck.noise_cell(SCHEMATIC.read_text())
    assert ".subckt rsp14t BL BLB WL VDD VSS NOISE" in text
    assert "XP6 a6 noise_xp6 VDD VDD sg13_lv_pmos" in text
    assert "Enoise_XP6 noise_xp6 S0 NOISE 0 +1" in text
    assert "Enoise_XN1 noise_xn1 Q NOISE 0 -1" in text
    assert "XN5 BL WL Q VSS sg13_lv_nmos" in text


def test_extracted_cell_gets_twelve_sources_and_none_on_wl():
    text = EXTRACTED.read_text()
    sources = seevinck.noise_sources(text)
    by_net = {}
    for source in sources:
        net = base_name(source.gate)
        by_net.setdefault(net, set()).add(source.sign)
    print(f"{len(sources)} sources; signs by net: {by_net}")
    assert len(sources) == 12
    assert by_net == {"q": {-1}, "s1": {-1}, "qb": {1}, "s0": {1}}

    rewritten = seevinck.noise_cell(text)
    assert len(re.findall(r"^Enoise_", rewritten, re.M)) == 12
    gates_on_wl = [line.split()[0] for line in rewritten.splitlines()
                   if line.startswith("X") and line.split()[2].lower().startswith("wl")]
    print(f"devices still gated by WL: {gates_on_wl}")
    assert len(gates_on_wl) == 2


@pytest.mark.parametrize("case, message", [
    ("seevinck_no_subckt.spice", "no subcircuit"),
    ("seevinck_short_line.spice", "fields"),
    ("seevinck_no_s0_gate.spice", "S0 drives no gate"),
])
def test_malformed_netlists_fail(case, message):
    with pytest.raises(ValueError, match=message) as error:
        seevinck.noise_cell((CASES / case).read_text())
    print(f"{case}: {error.value}")


def test_cells_that_the_noise_port_would_join_or_follow_fail():
    schematic = SCHEMATIC.read_text()
    for name, text, message in (
        ("net named noise_a6", schematic.replace(" a6 ", " noise_a6 "), "noise_a6"),
        ("port named NOISE", schematic.replace("VDD VSS\n", "VDD VSS NOISE\n", 1), "net noise"),
        ("parameters on the .subckt line", schematic.replace("VDD VSS\n", "VDD VSS params: k=1\n", 1), "parameters"),
    ):
        with pytest.raises(ValueError, match=message) as error:
            seevinck.noise_cell(text)
        print(f"{name}: {error.value}")


# ---------------------------------------------------------------- Seevinck against the butterfly


@pytest.mark.parametrize("mode", ["hold", "read"])
def test_seevinck_margin_meets_the_butterfly(mode, butterfly, seevinck_figures):
    square = one(butterfly, f"{mode}_snm_mv")
    noise = one(seevinck_figures, f"seevinck_{mode}_mv")
    print(f"{mode}: Seevinck {noise:.2f} mV, butterfly {square:.2f} mV, difference {noise - square:+.2f} mV")
    assert abs(noise - square) <= SEEVINCK_AGREEMENT_MV


def test_seevinck_prints_no_figure_for_a_lost_state(tmp_path, noise_cell_file):
    # start the cell from Q = 0, which the check at zero noise must refuse
    text = (CASES / "seevinck.sp").read_text()
    stored_0 = ".nodeset v(xdut.q)=0 v(xdut.qb)={vdd} v(xdut.s0)={vdd} v(xdut.s1)=0"
    template = tmp_path / "seevinck_lost.sp"
    template.write_text(re.sub(r"^\.nodeset .*$", stored_0, text, flags=re.M))
    figures = run_template("seevinck", template, tmp_path / "run", cell=noise_cell_file)
    print(f"Q - QB at zero noise: {one(figures, 'q_minus_qb_v'):.3f} V; figures: {sorted(figures)}")
    assert one(figures, "q_minus_qb_v") < 0
    assert "seevinck_hold_mv" not in figures and "seevinck_read_mv" not in figures


# ---------------------------------------------------------------- write trip by a slow ramp


def test_ramp_trip_meets_the_sweep(tmp_path):
    sweep = one(run_bench("write_trip", write_bench("write_trip", "tt", 27, folder=tmp_path / "sweep").parent),
                "write_margin_mv")
    figures = run_template("write_trip_ramp", CASES / "write_trip_ramp.sp", tmp_path / "ramp")
    fast = one(figures, "write_trip_ramp_100us_mv")
    slow = one(figures, "write_trip_ramp_1ms_mv")
    print(f"write trip at tt 27 C: sweep {sweep:.2f} mV, 100 us ramp {fast:.2f} mV, 1 ms ramp {slow:.2f} mV")
    print(f"the ramp rate moves it {slow - fast:+.2f} mV; the 1 ms ramp sits {slow - sweep:+.2f} mV from the sweep")
    assert abs(slow - fast) <= 1.0
    assert abs(slow - sweep) <= RAMP_AGREEMENT_MV


def test_ramp_prints_no_figure_for_a_lost_state(tmp_path):
    text = (CASES / "write_trip_ramp.sp").read_text()
    stored_0 = ".ic v(xdut.q)=0 v(xdut.qb)={vdd} v(xdut.s0)={vdd} v(xdut.s1)=0"
    template = tmp_path / "write_trip_ramp_lost.sp"
    template.write_text(re.sub(r"^\.ic .*$", stored_0, text, flags=re.M))
    figures = run_template("write_trip_ramp", template, tmp_path / "run")
    print(f"Q - QB with WL low: {figures.get('q_minus_qb_v')}; figures: {sorted(figures)}")
    assert all(value < 0 for value in figures["q_minus_qb_v"])
    assert not any(name.startswith("write_trip_ramp") for name in figures)


# ---------------------------------------------------------------- write time by a smaller step


def step_shift_ps(run, fine):
    # take the larger shift of the two written values
    shifts = []
    for name in ("write_0_ps", "write_1_ps"):
        if name not in run or name not in fine:
            raise ValueError(f"{name} is missing from a run")
        shift = abs(run[name] - fine[name])
        if not math.isfinite(shift):
            raise ValueError(f"{name} is not a number")
        shifts.append(shift)
    return max(shifts)


def write_time_run(folder, tran, max_step_s):
    # replace the bench's one tran line in a copy of its template
    text = template_path("write_time").read_text()
    assert re.findall(r"(?m)^tran .*$", text) == [BENCH_TRAN], "the write-time bench's tran line has changed"
    template = Path(folder) / "write_time_step.sp"
    template.write_text(text.replace(BENCH_TRAN, tran))
    print(f"\nwrite time at ss -40 C with {tran} ...", flush=True)
    start = time.monotonic()
    figures = run_template("write_time", template, Path(folder) / "run", corner="ss", temp=-40)
    seconds = time.monotonic() - start

    # check that ngspice kept to the step it was given
    times = read_raw(Path(folder) / "run" / "write_time.raw", [])["time"]
    largest_step = float(np.max(np.diff(times)))
    run = {name: one(figures, name) for name in ("write_0_ps", "write_1_ps")}
    print(f"{tran}: write_0 {run['write_0_ps']:.2f} ps, write_1 {run['write_1_ps']:.2f} ps, "
          f"{len(times)} points, largest step {1e12 * largest_step:.3g} ps, {seconds:.1f} s")
    assert largest_step <= 1.001 * max_step_s
    return run


@pytest.fixture(scope="module")
def fine_write_time(tmp_path_factory):
    return write_time_run(tmp_path_factory.mktemp("write_time_fine"), "tran 1p 12n 0 0.1p", 0.1e-12)


def test_write_time_holds_with_a_tenfold_smaller_step(tmp_path, fine_write_time):
    run = write_time_run(tmp_path, BENCH_TRAN, 1e-12)
    shift = step_shift_ps(run, fine_write_time)
    print(f"1 ps against 0.1 ps largest step: the write time moves {shift:.3f} ps")
    assert shift <= TIME_STEP_AGREEMENT_PS


def test_step_check_catches_a_20p_step(tmp_path, fine_write_time):
    run = write_time_run(tmp_path, "tran 20p 12n", 20e-12)
    shift = step_shift_ps(run, fine_write_time)
    print(f"20 ps against 0.1 ps largest step: the write time moves {shift:.3f} ps")
    assert shift > TIME_STEP_AGREEMENT_PS


FINE = {"write_0_ps": 2511.61, "write_1_ps": 2996.17}


@pytest.mark.parametrize("run, shift", [
    ({"write_0_ps": 2512.62, "write_1_ps": 2996.17}, 1.01),
    ({"write_0_ps": 2511.61, "write_1_ps": 2995.16}, 1.01),
    ({"write_0_ps": 2512.00, "write_1_ps": 2997.18}, 1.01),
    ({"write_0_ps": 2512.62, "write_1_ps": 2996.56}, 1.01),
], ids=["write_0_past", "write_1_past_below", "write_1_larger", "write_0_larger"])
def test_step_shift_takes_the_larger_direction(run, shift):
    found = step_shift_ps(run, FINE)
    print(f"{run}: {found:.3f} ps")
    assert found == pytest.approx(shift, abs=1e-6)
    assert found > TIME_STEP_AGREEMENT_PS


@pytest.mark.parametrize("run, message", [
    ({"write_0_ps": 2511.61}, "write_1_ps is missing"),
    ({"write_0_ps": float("nan"), "write_1_ps": 2996.17}, "not a number"),
], ids=["missing", "nan"])
def test_step_shift_refuses_a_missing_or_broken_figure(run, message):
    with pytest.raises(ValueError, match=message) as error:
        step_shift_ps(run, FINE)
    print(error.value)


# ---------------------------------------------------------------- device currents


def test_device_reports_match_the_terminal_sources_forward_and_swapped(tmp_path):
    # run one n-type and one p-type device each way round, with a source on every terminal
    shutil.copyfile(CASES / "device_pair.spice", tmp_path / "device_pair.spice")
    cell = (CASES / "device_pair.spice").read_text()
    nets = ("ND", "NG", "NS", "NB", "PD", "PG", "PS", "PB")
    found = {prefix: device_currents.probes(cell, nets, instance=f"x{prefix}") for prefix in ("fwd", "rev")}
    deck = (CASES / "device_signs.sp").read_text()
    lines = device_currents.print_lines(found["fwd"] + found["rev"])
    (tmp_path / "deck.sp").write_text(deck.replace(".endc", "\n".join(lines) + "\n.endc"))
    write_spiceinit(tmp_path)
    run_bench("device_signs", tmp_path)
    output = (tmp_path / "run.log").read_text()

    for prefix, probes in found.items():
        values = device_currents.read_values(output, probes)
        for probe in probes:
            source = f"i(v{prefix[0]}{probe.net})"
            delivered = -float(re.search(rf"^{re.escape(source)} = (\S+)$", output, re.M).group(1))
            reported = probe.amperes(values)
            plain = probe.sign * values[probe.vector]
            print(f"{prefix} {probe.device} {probe.terminal:6s}: source {delivered:+.4e} A, "
                  f"device {reported:+.4e} A, own report alone {plain:+.4e} A, sdint {values[probe.interchange]:+.0f}")
            assert reported == pytest.approx(delivered, rel=1e-3, abs=1e-15)

        # expect the flag down on the swapped pair, where a drain's own report is the source's current
        flags = {values[probe.interchange] for probe in probes}
        assert flags == ({1.0} if prefix == "fwd" else {-1.0})


def test_schematic_probes_of_the_supply_and_bitlines():
    probes = device_currents.probes(SCHEMATIC.read_text())
    by_net = {}
    for probe in probes:
        by_net.setdefault(probe.net, []).append(f"{probe.device}.{probe.terminal}")
    print(by_net)

    # expect four pMOS sources and eight pMOS bulks on VDD, and one access drain on each bitline
    assert sorted(by_net["vdd"]) == sorted(
        [f"XP{i}.bulk" for i in range(8)] + ["XP6.source", "XP3.source", "XP0.source", "XP7.source"])
    assert by_net["bl"] == ["XN5.drain"] and by_net["blb"] == ["XN4.drain"]
    vectors = {f"{probe.device}.{probe.terminal}": probe.vector for probe in probes}
    assert vectors["XP6.source"] == "@n.xdut.xp6.nsg13_lv_pmos[ise]"
    assert vectors["XN4.drain"] == "@n.xdut.xn4.nsg13_lv_nmos[ide]"
    assert {probe.sign for probe in probes if probe.device.startswith("XP")} == {-1}


def test_probes_fail_on_a_garbled_line_and_on_a_net_without_devices():
    with pytest.raises(ValueError, match="fields") as error:
        device_currents.probes((CASES / "seevinck_short_line.spice").read_text())
    print(error.value)
    with pytest.raises(ValueError, match="net BLC") as error:
        device_currents.probes(SCHEMATIC.read_text(), nets=("VDD", "BLC"))
    print(error.value)


def test_reading_the_reports_fails_on_a_missing_garbled_or_unexpected_value():
    probes = [probe for probe in device_currents.probes(SCHEMATIC.read_text()) if probe.device == "XN5"]
    good = {name: 1.0 for name in device_currents.vectors(probes)}
    good[probes[0].vector] = 2.5e-13

    def output(values):
        return "\n".join(f"{name} = {value}" for name, value in values.items())

    assert device_currents.sum_amperes(probes, device_currents.read_values(output(good), probes)) == 2.5e-13
    missing = dict(good)
    del missing[probes[0].swapped]
    garbled = output(good).replace("2.5e-13", "2.5e-1x3")
    for name, text, message in (
        ("missing", output(missing), "0 values"),
        ("garbled", garbled, "not a number"),
        ("flag just off 1", output(dict(good, **{probes[0].interchange: 0.999})), "neither 1 nor -1"),
        ("wrong channel type", output(dict(good, **{probes[0].channel: -1.0})), "model name"),
        ("printed twice", output(good) + f"\n{probes[0].vector} = 1e-12", "2 values"),
    ):
        with pytest.raises(ValueError, match=message) as error:
            device_currents.read_values(text, probes)
        print(f"{name}: {error.value}")


def leakage_run(folder, corner, temp):
    # print every probe in the leakage bench's own run, before its .endc
    probes = device_currents.probes(EXTRACTED.read_text())
    deck = write_bench("leakage", corner, temp, folder=folder)
    text = deck.read_text()
    assert text.count(".endc") == 1
    deck.write_text(text.replace(".endc", "\n".join(device_currents.print_lines(probes)) + "\n.endc"))
    figures = run_bench("leakage", deck.parent)
    values = device_currents.read_values((deck.parent / "run.log").read_text(), probes)
    return probes, values, figures


# The sum of device currents and the bench's leakage_pa are the same currents by
# Kirchhoff's law at the cell's ports, so this check catches a wrong sign, unit or
# left-out source in the figure, not a model error.
@pytest.mark.parametrize("corner, temp", [("tt", 27), ("ff", 125)])
def test_device_sum_meets_the_leakage_figure(tmp_path, corner, temp):
    probes, values, figures = leakage_run(tmp_path / "leakage", corner, temp)
    total_pa = 1e12 * device_currents.sum_amperes(probes, values)
    bitline_pa = 1e12 * device_currents.sum_amperes(probes, values, nets=("BL", "BLB"))
    figure = one(figures, "leakage_pa")
    print(f"{corner} {temp} C: device sum {total_pa:.4f} pA, leakage_pa {figure:.4f} pA, "
          f"ratio {total_pa / figure:.6f}; bitlines carry {bitline_pa:.4f} pA, {100 * bitline_pa / total_pa:.1f}%")
    assert abs(total_pa / figure - 1) <= LEAKAGE_AGREEMENT


def test_device_sum_without_blb_misses_the_leakage_figure(tmp_path):
    probes, values, figures = leakage_run(tmp_path / "leakage", "ff", 125)
    kept = [probe for probe in probes if probe.net != "blb"]
    partial_pa = 1e12 * device_currents.sum_amperes(kept, values)
    figure = one(figures, "leakage_pa")
    print(f"ff 125 C without BLB: device sum {partial_pa:.4f} pA, leakage_pa {figure:.4f} pA, "
          f"ratio {partial_pa / figure:.4f}")
    assert abs(partial_pa / figure - 1) > LEAKAGE_AGREEMENT
