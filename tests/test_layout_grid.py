"""RSP-14T layout on the 5 nm grid"""

import random
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from sizer.layout import placement, rsp14t
from sizer.layout.mos import Gate, chain
from sizer.layout.rules import ACTIV, GATPOLY, GRID, METAL1, TEXT, GridError, on_grid, span
from sizer.sizing import Device, load_sizing
from sizer.topology import CONNECTIONS

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "sizing" / "rsp14t.toml"
# the feasibility sizing, whose N1 is 0.5 um wide
FIRST = ROOT / "tests" / "cases" / "layout" / "rsp14t_first.toml"
LIMITS = [ROOT / "signoff" / "rsp14t.placement.toml", ROOT / "signoff" / "rsp14t.placement.project.toml"]

# the sizing box in grid steps: widths 0.15 to 3 um, lengths 0.13 to 0.3 um
WIDTH_STEPS = (30, 600)
LENGTH_STEPS = (26, 60)
SEED = 20261224
DRAWS = 20


def odd_steps(rng, low, high):
    return (2 * rng.randrange((low + 1) // 2, (high - 1) // 2 + 1) + 1) * GRID


def odd_sizings():
    """Sizings with every width and length an odd number of grid steps, each device drawn alone."""
    rng = random.Random(SEED)
    committed = load_sizing(SIZING)
    sizings = []
    for _ in range(DRAWS):
        devices = {name: Device(round(odd_steps(rng, *WIDTH_STEPS), 3), round(odd_steps(rng, *LENGTH_STEPS), 3))
                   for name in sorted(committed.devices)}
        sizings.append(replace(committed, devices=devices))
    return sizings


def off_grid(value):
    return abs(value / GRID - round(value / GRID)) > 1e-3


def gate_sizes(cell):
    """Length and width of the gate under each device label, from GatPoly over Activ."""
    poly = [p for p in cell.polygons if (p.layer, p.datatype) == GATPOLY]
    activ = [p for p in cell.polygons if (p.layer, p.datatype) == ACTIV]
    gates = gdstk.boolean(poly, activ, "and")
    sizes = {}
    for label in cell.labels:
        if (label.layer, label.texttype) != TEXT:
            continue
        under = [gate for gate in gates if gate.contain(label.origin)]
        if len(under) != 1 or len(under[0].points) != 4:
            sizes[label.text] = None
            continue
        (x0, y0), (x1, y1) = under[0].bounding_box()
        sizes[label.text] = (round(x1 - x0, 6), round(y1 - y0, 6))
    return sizes


def test_odd_draws_are_odd_and_inside_the_box():
    print(f"drawing {DRAWS} sizings with seed {SEED}")
    for sizing in odd_sizings():
        for device in sizing.devices.values():
            for value, (low, high) in ((device.w_um, WIDTH_STEPS), (device.l_um, LENGTH_STEPS)):
                steps = round(value / GRID)
                assert abs(value / GRID - steps) < 1e-6 and steps % 2 == 1 and low <= steps <= high


@pytest.mark.parametrize("index", range(DRAWS))
def test_odd_sizing_draws_on_the_grid_with_its_own_devices(tmp_path, index):
    sizing = odd_sizings()[index]
    print(f"draw {index}: " + ", ".join(f"{n} {d.w_um}/{d.l_um}" for n, d in sorted(sizing.devices.items())))
    cell = rsp14t.build(sizing)

    print("checking every vertex against the grid")
    stray = [(p.layer, p.datatype, tuple(point)) for p in cell.polygons for point in p.points
             if off_grid(point[0]) or off_grid(point[1])]
    assert not stray, stray[:5]

    print("measuring each gate under its device label")
    sizes = gate_sizes(cell)
    assert sorted(sizes) == sorted(CONNECTIONS)
    for name, device in sizing.devices.items():
        assert sizes[name] == (device.l_um, device.w_um), name

    print("running the placement check's identity trace")
    gds = tmp_path / "rsp14t.gds"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(gds)
    result = placement.run(gds, LIMITS)
    assert not result["errors"], result["errors"]
    failed = [record for record in result["identity"]["devices"] if not record["pass"]]
    assert result["identity"]["pass"] and not failed, failed


def test_gate_measure_finds_a_narrowed_gate():
    print("the feasibility sizing's cell with N1's Activ cut 5 nm short")
    cell = rsp14t.build(load_sizing(FIRST))
    assert gate_sizes(cell)["N1"] == (0.13, 0.5)
    (label,) = [lab for lab in cell.labels if lab.text == "N1" and (lab.layer, lab.texttype) == TEXT]
    x, y = label.origin
    cut = gdstk.rectangle((x - 0.2, y + 0.245), (x + 0.2, y + 0.3), layer=ACTIV[0], datatype=ACTIV[1])
    for polygon in list(cell.polygons):
        if (polygon.layer, polygon.datatype) == ACTIV and polygon.contain((x, y)):
            cell.remove(polygon)
            cell.add(*gdstk.boolean(polygon, cut, "not", layer=ACTIV[0], datatype=ACTIV[1]))
    assert gate_sizes(cell)["N1"] == (0.13, 0.495)


def test_gate_measure_finds_no_gate_under_a_stray_label():
    print("the committed cell with N1's label moved off its gate")
    cell = rsp14t.build(load_sizing(SIZING))
    (label,) = [lab for lab in cell.labels if lab.text == "N1" and (lab.layer, lab.texttype) == TEXT]
    label.origin = (label.origin[0] + 0.3, label.origin[1])
    assert gate_sizes(cell)["N1"] is None


@pytest.mark.parametrize("mirror", [False, True])
def test_half_height_takes_the_side_that_reaches_further(mirror):
    print(f"a 0.505 um gate, {'mirrored' if mirror else 'as drawn'}")
    placed = chain("nmos", [Gate("N1", 0.505, 0.13)]).moved(0.0, 1.0, mirror=mirror)
    low, high = placed.activ_box[1], placed.activ_box[3]
    assert (round(1.0 - low, 6), round(high - 1.0, 6)) == ((0.255, 0.25) if mirror else (0.25, 0.255))
    assert rsp14t.half_height(placed) == pytest.approx(0.255, abs=1e-9)


@pytest.mark.parametrize("size, edges", [
    (0.13, (-0.065, 0.065)),
    (0.135, (-0.065, 0.07)),
    (0.155, (-0.075, 0.08)),
    (2.995, (-1.495, 1.5)),
])
def test_span_keeps_the_size_and_both_edges_on_the_grid(size, edges):
    print(f"{size} um about 0 and about 1.005 um")
    assert span(0.0, size) == edges
    low, high = span(1.005, size)
    assert (low, high) == (round(1.005 + edges[0], 6), round(1.005 + edges[1], 6))
    assert round(high - low, 6) == size


@pytest.mark.parametrize("value", [0.3, 0.1 + 0.2, -1.005, 1.0050004])
def test_on_grid_accepts_a_grid_value_and_float_noise(value):
    print(f"{value!r} um")
    assert on_grid(value) == round(round(value / GRID) * GRID, 6)


@pytest.mark.parametrize("value", [0.0675, -0.0025, 1.005002])
def test_on_grid_refuses_a_value_off_the_grid(value):
    print(f"{value!r} um")
    with pytest.raises(GridError, match="off the 5 nm grid"):
        on_grid(value)


def test_drawing_refuses_an_edge_off_the_grid():
    print("Metal1 from 0 to 0.2025 um")
    with pytest.raises(GridError):
        rsp14t.Drawing().rect(METAL1, 0.0, 0.0, 0.2025, 0.2, "Q")


def test_chain_refuses_an_edge_off_the_grid():
    print("a chain moved by 2.5 nm")
    placed = chain("nmos", [Gate("N1", 0.5, 0.13)])
    with pytest.raises(GridError):
        placed.moved(0.0025, 0.0)
