"""StrongARM schematic and benches"""

import re
import tomllib
from pathlib import Path

import pytest

from sizer import benches, strongarm
from sizer.benches import BenchError, run_bench, write_bench
from sizer.devices import default_table
from sizer.netlist import main as netlist_main
from sizer.netlist import netlist_lines
from sizer.sizing import load_sizing
from sizer.topology import STRONGARM_CONNECTIONS, STRONGARM_PORTS

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "strongarm"
COMMITTED = ROOT / "sizing" / "strongarm.toml"
SCHEMATIC = ROOT / "build" / "netlist" / "strongarm.spice"
VDD = 1.2
DEVICE_LINE = re.compile(r"^X(\w+) (\w+) (\w+) (\w+) (\w+) (\w+) w=([\d.]+)u l=([\d.]+)u ng=1$")


@pytest.fixture(scope="module")
def committed():
    return strongarm.load(COMMITTED)


@pytest.fixture(scope="module")
def table():
    return default_table()


def write_comparator(folder, lines):
    path = Path(folder) / "comparator.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def run(name, cell, folder, corner="tt", temp=27, seed=None):
    deck = write_bench(name, corner, temp, cell=cell, folder=folder, seed=seed)
    figures = run_bench(name, deck.parent)
    print(f"{name} at {corner} {temp} C: " + ", ".join(f"{key} = {values}" for key, values in figures.items()
                                                      if not key.endswith(("_end", "_level", "_least", "_reset", "_peak"))))
    return figures


def only(figures, name):
    assert name in figures, f"no {name} was printed"
    assert len(figures[name]) == 1, f"{name} was printed {len(figures[name])} times"
    return figures[name][0]


# ---------------------------------------------------------------- schematic


def parse_devices(lines):
    found = {}
    for line in lines:
        if line.startswith("X"):
            match = DEVICE_LINE.match(line)
            assert match, f"unreadable device line: {line}"
            name, drain, gate, source, bulk, model, width, length = match.groups()
            found[name] = (model, drain, gate, source, bulk, float(width), float(length))
    return found


def test_every_device_of_the_schematic_follows_the_connection_table(tmp_path, committed):
    # write the schematic by the command that make runs
    out = tmp_path / "strongarm.spice"
    assert netlist_main(["--comparator", "--sizing", str(COMMITTED), "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert f".subckt strongarm {' '.join(STRONGARM_PORTS)}" in lines
    assert STRONGARM_PORTS == ("CLK", "INP", "INN", "OUTP", "OUTN", "VDD", "VSS")

    found = parse_devices(lines)
    assert sorted(found) == sorted(STRONGARM_CONNECTIONS)
    for name, (kind, drain, gate, source) in STRONGARM_CONNECTIONS.items():
        model, *nets, width, length = found[name]
        bulk = "VDD" if kind == "pmos" else "VSS"
        assert model == f"sg13_lv_{kind}", name
        assert nets == [drain, gate, source, bulk], name
        assert (width, length) == (committed.devices[name].w_um, committed.devices[name].l_um), name


def test_connection_table_is_the_strongarm_of_the_plan():
    table = STRONGARM_CONNECTIONS
    kinds = {name: kind for name, (kind, *_rest) in table.items()}
    assert table["TAIL"] == ("nmos", "tail", "CLK", "VSS")
    assert {table[name][2] for name in ("PAIR_P", "PAIR_N")} == {"INP", "INN"}
    assert all(table[name][3] == "tail" for name in ("PAIR_P", "PAIR_N"))

    # cross-coupled nMOS and pMOS latch
    for this, other in (("XP", "XN"), ("XN", "XP")):
        latch = [name for name, (_kind, drain, gate, _source) in table.items()
                 if name.startswith("LATCH") and drain == this and gate == other]
        assert sorted(kinds[name] for name in latch) == ["nmos", "pmos"]

    # four pMOS resets on the clock, two output inverters
    resets = sorted(drain for name, (kind, drain, gate, source) in table.items() if gate == "CLK" and kind == "pmos")
    assert resets == ["DN", "DP", "XN", "XP"]
    for output, latch in (("OUTP", "XP"), ("OUTN", "XN")):
        inverter = sorted(kinds[name] for name, (_kind, drain, gate, _source) in table.items() if drain == output)
        assert inverter == ["nmos", "pmos"]
        assert all(gate == latch for _kind, drain, gate, _source in table.values() if drain == output)


def test_schematic_of_a_sizing_without_a_device_is_refused(committed):
    devices = dict(committed.devices)
    del devices["RESET_DN"]
    with pytest.raises(ValueError, match="RESET_DN"):
        netlist_lines(type(committed)(kit=committed.kit, cell=committed.cell, devices=devices))


def test_the_cell_writer_refuses_the_comparator_sizing(tmp_path):
    assert netlist_main(["--sizing", str(COMMITTED), "--out", str(tmp_path / "x.spice")]) == 1
    with pytest.raises(SystemExit):
        netlist_main(["--comparator", "--tile", "--sizing", str(COMMITTED), "--out", str(tmp_path / "x.spice")])


def test_configuration_names_the_schematic_and_both_benches():
    config = tomllib.loads((ROOT / "signoff" / "strongarm.toml").read_text())
    (cell,) = config["cell"]
    assert cell["schematic"] == "build/netlist/strongarm.spice" and cell["layout"] == ""
    decks = {bench["name"]: bench["deck"] for bench in config["bench"]}
    assert decks == {"decision": "benches/decision.sp", "offset": "benches/offset.sp"}


# ---------------------------------------------------------------- writer


def test_seed_draws_from_the_mismatch_section():
    text = benches.deck_text("* a title\n\nvdd vdd 0 {vdd}\n.end\n", "ff", 125, "strongarm.spice", seed=7)
    assert text.splitlines()[1:5] == [".lib cornerMOSlv.lib mos_ff_mismatch", ".option seed=7",
                                      ".include strongarm.spice", ".temp 125"]


@pytest.mark.parametrize("seed", [0, -3, 2.5, True, "7"])
def test_a_seed_that_is_no_positive_whole_number_is_refused(seed):
    with pytest.raises(BenchError, match="not a positive whole number"):
        benches.deck_text("* a title\n.end\n", "tt", 27, "strongarm.spice", seed=seed)


def test_comparator_benches_take_the_comparator_schematic(tmp_path):
    deck = write_bench("decision", "ss", -40, folder=tmp_path / "decision")
    assert (deck.parent / "strongarm.spice").read_text() == SCHEMATIC.read_text()
    assert ".include strongarm.spice" in deck.read_text()
    assert not (deck.parent / "rsp14t.spice").exists()


# ---------------------------------------------------------------- decision bench


def test_decision_of_the_committed_sizing(tmp_path, committed):
    figures = run("decision", SCHEMATIC, tmp_path / "run")
    for order in ("inp_above", "inn_above"):
        assert only(figures, f"{order}_right") in (0, 1)
        assert only(figures, f"{order}_reset_done") in (0, 1)
    assert only(figures, "correct") == 1
    slower = max(only(figures, "inp_above_ps"), only(figures, "inn_above_ps"))
    assert only(figures, "decision_ps") == pytest.approx(slower, abs=1e-3)
    assert 0 < only(figures, "loser_peak_mv") < VDD * 500


def swapped_outputs(sizing):
    # the comparator under another name, its outputs crossed by a wrapper
    lines = strongarm.subcircuit_lines(sizing, name="strongarm_core")
    lines += [".subckt strongarm CLK INP INN OUTP OUTN VDD VSS", "xcore CLK INP INN OUTN OUTP VDD VSS strongarm_core",
              ".ends"]
    return lines


def loaded_outputs(sizing, load):
    lines = strongarm.subcircuit_lines(sizing, name="strongarm_core")
    lines += [".subckt strongarm CLK INP INN OUTP OUTN VDD VSS", "xcore CLK INP INN OUTP OUTN VDD VSS strongarm_core",
              f"cextra_p OUTP VSS {load}", f"cextra_n OUTN VSS {load}", ".ends"]
    return lines


def test_crossed_outputs_decide_wrongly_and_print_no_decision_time(tmp_path, committed):
    cell = write_comparator(tmp_path, swapped_outputs(committed))
    figures = run("decision", cell, tmp_path / "run")
    assert only(figures, "inp_above_right") == 0 and only(figures, "inn_above_right") == 0
    assert only(figures, "correct") == 0
    assert "decision_ps" not in figures


def test_outputs_that_miss_the_rails_are_not_correct(tmp_path, committed):
    # 2 pF on each output leaves the winner far below 90% of VDD when the clock falls
    cell = write_comparator(tmp_path, loaded_outputs(committed, "2p"))
    figures = run("decision", cell, tmp_path / "run")
    assert only(figures, "correct") == 0
    assert "decision_ps" not in figures


def test_decision_time_against_the_latch_time_constant(tmp_path, committed, table):
    # second method: the equations build the decision time from the latch's small-signal C / gm
    figures = run("decision", SCHEMATIC, tmp_path / "run")
    simulated = only(figures, "decision_ps")
    predicted, parts = strongarm.decision_time_ps(committed, "tt", 27, table)
    print(f"tt 27 C: bench {simulated:.1f} ps, equations {predicted:.1f} ps with a latch C / gm of {parts.tau_ps:.1f} ps")
    assert 0.5 < predicted / simulated < 2


def test_kickback_against_a_hand_calculation(tmp_path, committed, table):
    # the pair's gate shares its charge with the 20 fF bitline as its channel falls from
    # between VDD - VT (source) and VDD (drain) to ground
    figures = run("decision", SCHEMATIC, tmp_path / "run")
    parts, models = strongarm._transistors(committed, "tt", 27, table)
    gate_f = parts["PAIR_P"].gate_capacitance_f
    channel_swing_v = VDD - models["nmos"].vt_v / 2
    predicted_mv = gate_f * channel_swing_v / (gate_f + 20e-15) * 1000
    for name in ("kickback_inp_mv", "kickback_inn_mv"):
        simulated = only(figures, name)
        print(f"{name}: bench {simulated:.1f} mV, hand {predicted_mv:.1f} mV")
        assert simulated > 0
        assert 0.5 < predicted_mv / simulated < 2


# ---------------------------------------------------------------- offset bench


def stepped(sizing, step_v):
    # a DC source in series with PAIR_P's gate gives an input offset of -step_v exactly
    return strongarm.subcircuit_lines(sizing, gate_step=("PAIR_P", step_v))


@pytest.mark.parametrize("step_mv", [30.0, -30.0, 195.0, -195.0])
def test_offset_inside_the_range_is_found_to_a_tenth_of_a_millivolt(tmp_path, committed, step_mv):
    cell = write_comparator(tmp_path, stepped(committed, step_mv / 1000))
    figures = run("offset", cell, tmp_path / "run")
    offset = only(figures, "offset_mv")
    steps = only(figures, "offset_steps")
    print(f"gate step {step_mv} mV: offset {offset:.3f} mV in {steps:.0f} transients")
    assert offset == pytest.approx(-step_mv, abs=0.15)
    assert steps == (9 if abs(step_mv) < 50 else 19)


@pytest.mark.parametrize("step_mv", [205.0, -205.0])
def test_offset_past_the_range_prints_no_figure(tmp_path, committed, step_mv):
    cell = write_comparator(tmp_path, stepped(committed, step_mv / 1000))
    figures = run("offset", cell, tmp_path / "run")
    assert "offset_mv" not in figures
    assert only(figures, "offset_steps") == 19


def test_a_comparator_that_never_flips_prints_no_offset(tmp_path):
    figures = run("offset", CASES / "never_flips.spice", tmp_path / "run")
    assert "offset_mv" not in figures
    assert only(figures, "offset_steps") == 19


def test_offset_keeps_the_sample_across_the_search(tmp_path):
    # two runs of one seed give one figure, two seeds give two
    first = only(run("offset", SCHEMATIC, tmp_path / "a", seed=3), "offset_mv")
    again = only(run("offset", SCHEMATIC, tmp_path / "b", seed=3), "offset_mv")
    other = only(run("offset", SCHEMATIC, tmp_path / "c", seed=4), "offset_mv")
    assert first == again
    assert abs(first - other) > 0.2


# ---------------------------------------------------------------- clock


def clock_of(deck):
    # read the pulse of the clock source in ps
    match = re.search(r"(?m)^vclk clk 0 pulse\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+) (\S+)\)$", deck.read_text())
    assert match, f"{deck.name} has no clock pulse in the expected form"
    scale = {"p": 1.0, "n": 1000.0}
    values = []
    for text in match.groups():
        number = re.fullmatch(r"([\d.]+)([pn])", text)
        assert number, f"{deck.name}: clock value {text} is not in ps or ns"
        values.append(float(number.group(1)) * scale[number.group(2)])
    return dict(zip(("delay", "rise", "fall", "high", "period"), values))


@pytest.mark.parametrize("name", ["decision", "offset"])
def test_benches_and_equations_share_one_clock(name):
    clock = clock_of(benches.template_path(name))
    assert clock["period"] == strongarm.CLOCK_PERIOD_PS
    assert clock["rise"] == clock["fall"] == strongarm.CLOCK_EDGE_PS
    assert clock["high"] + clock["rise"] == strongarm.PHASE_PS


def test_a_clock_in_other_units_is_refused(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* t\nvclk clk 0 pulse(0 {vdd} 100p 20p 20p 480p 1u)\n")
    with pytest.raises(AssertionError, match="not in ps or ns"):
        clock_of(deck)
