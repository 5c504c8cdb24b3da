"""RSP-14T layout generator"""

import json
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from sizer.layout import rsp14t
from sizer.layout.mos import Gate, chain
from sizer.layout.rules import (METAL1, METAL1_PIN, METAL2, METAL2_PIN, METAL3_PIN, PRBOUNDARY,
                                RULES, TEXT)
from sizer.topology import CONNECTIONS
from sizer.sizing import Device, load_sizing

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "sizing" / "rsp14t.toml"
# the feasibility sizing, with 0.15 um pull-ups, which the hand calculation of P2 to P3 assumes
FIRST = ROOT / "tests" / "cases" / "layout" / "rsp14t_first.toml"


def resized(sizing, **sizes):
    devices = dict(sizing.devices)
    for name, (w, l) in sizes.items():
        devices[name] = Device(w, l)
    return replace(sizing, devices=devices)


def labels(cell, layer):
    return [lab.text for lab in cell.labels if (lab.layer, lab.texttype) == layer]


def test_every_device_is_labelled_at_a_gate():
    print("drawing the committed sizing and reading its device labels")
    cell = rsp14t.build(load_sizing(SIZING))
    assert sorted(labels(cell, TEXT)) == sorted(CONNECTIONS)


def test_ports_and_storage_nodes_are_labelled_on_metal():
    print("reading the net labels of the top cell")
    cell = rsp14t.build(load_sizing(SIZING))
    names = labels(cell, (8, 25)) + labels(cell, (10, 25)) + labels(cell, (30, 25))
    for net in ("BL", "BLB", "WL", "VDD", "VSS", "Q", "QB", "S0", "S1"):
        assert names.count(net) == 1, net


@pytest.mark.parametrize("sizes", [
    {},
    {name: (1.0, 0.13) for name in ("N0", "N1", "N2", "N3")},
    {name: (0.3, 0.5) for name in ("P0", "P1", "P2", "P3", "P4", "P5", "P6", "P7")},
    {"P1": (0.3, 0.13), "P7": (0.5, 0.2), "N4": (0.45, 0.13)},
], ids=["committed", "wide_pull_downs", "long_pull_ups", "unequal_stacks"])
def test_other_sizings_draw_without_a_spacing_fault(sizes):
    print(f"drawing with {sizes or 'the committed sizes'}")
    cell = rsp14t.build(resized(load_sizing(SIZING), **sizes))
    assert sorted(labels(cell, TEXT)) == sorted(CONNECTIONS)


def spaced(gap):
    drawing = rsp14t.Drawing()
    drawing.rect(METAL1, 0.0, 0.0, 0.21, 1.0, "Q")
    drawing.rect(METAL1, 0.21 + gap, 0.0, 0.42 + gap, 1.0, "QB")
    return drawing


def test_spacing_check_refuses_two_nets_just_too_close():
    print("Metal1 of Q and QB 0.175 um apart")
    with pytest.raises(rsp14t.LayoutError, match="QB"):
        spaced(0.175).check_spacing()


def test_spacing_check_accepts_two_nets_at_the_rule():
    print("Metal1 of Q and QB 0.18 um apart")
    spaced(RULES["M1.b"]).check_spacing()


def test_spacing_check_refuses_overlap_and_a_corner_gap_in_either_order():
    for first, second in (("Q", "S1"), ("S1", "Q")):
        print(f"Metal2 of {first} over {second}, then a diagonal gap under the rule")
        drawing = rsp14t.Drawing()
        drawing.rect(METAL2, 0.0, 0.0, 1.0, 0.2, first)
        drawing.rect(METAL2, 0.5, 0.1, 1.5, 0.3, second)
        with pytest.raises(rsp14t.LayoutError):
            drawing.check_spacing()
        drawing = rsp14t.Drawing()
        drawing.rect(METAL2, 0.0, 0.0, 1.0, 0.2, first)
        drawing.rect(METAL2, 1.1, 0.34, 2.0, 0.54, second)
        with pytest.raises(rsp14t.LayoutError):
            drawing.check_spacing()


def test_spacing_check_lets_one_net_touch_itself():
    print("two overlapping pieces of VSS")
    drawing = rsp14t.Drawing()
    drawing.rect(METAL1, 0.0, 0.0, 1.0, 0.3, "VSS")
    drawing.rect(METAL1, 0.5, 0.0, 0.71, 2.0, "VSS")
    drawing.check_spacing()


def test_metal_without_a_net_is_refused():
    print("Metal1 drawn with no net")
    with pytest.raises(rsp14t.LayoutError, match="without a net"):
        rsp14t.Drawing().rect(METAL1, 0.0, 0.0, 0.2, 0.2)


def test_chain_of_the_wrong_kind_is_refused():
    print("P0 drawn in an nMOS chain")
    with pytest.raises(rsp14t.LayoutError, match="P0 is drawn in a nmos chain"):
        rsp14t.Drawing().chain(chain("nmos", [Gate("P0", 0.15, 0.13)]))


def test_port_without_a_label_is_refused(monkeypatch):
    print("drawing the cell with one more port than it labels")
    monkeypatch.setattr(rsp14t, "PORTS", rsp14t.PORTS + ("RWL",))
    with pytest.raises(rsp14t.LayoutError, match="port RWL has no label"):
        rsp14t.build(load_sizing(SIZING))


def test_missing_sizing_file_fails(tmp_path):
    print("a sizing path that does not exist")
    result = subprocess.run(
        [sys.executable, "-m", "sizer.layout.rsp14t", "--sizing", str(tmp_path / "none.toml"),
         "--out", str(tmp_path / "cell.gds")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "cell.gds").exists()


def test_p2_to_p3_distance_matches_a_hand_calculation(tmp_path):
    print("measuring P2 to P3 in the feasibility sizing's cell and working it out from the rule values")
    gds = tmp_path / "rsp14t.gds"
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(rsp14t.build(load_sizing(FIRST)))
    lib.write_gds(gds)
    out = tmp_path / "placement.json"
    subprocess.run(
        [sys.executable, "-m", "sizer.layout.placement", "--gds", str(gds),
         "--limits", str(ROOT / "signoff" / "rsp14t.placement.toml"), "--out", str(out)],
        cwd=ROOT, check=True, capture_output=True, text=True)
    report = json.loads(out.read_text())
    pairs = [p for p in report["pairs"] if p["row"] == "p2_from_p3"]

    # every contact stands 0.39 um from its gate (stub 0.21 + Metal1 space 0.18), and a
    # contacted end reaches 0.15 um past its contact (half of 0.16 + 0.07)
    pitch, end = 0.39, 0.15
    n_left = 0.105 + 2 * end + 6 * pitch
    n1 = n_left + 1.5 + end + 3 * pitch
    n2 = 0.105 + end + 3 * pitch
    p2_left = n1 - pitch - end
    p4_right = n2 + pitch + end
    p1_gate = (p4_right + p2_left) / 2 - (2 * (2 * end + 2 * pitch) + 0.21) / 2 + end + pitch
    p3_right = p1_gate + pitch + end

    # row A stands 0.585 um above the pad level, which stands 0.585 um above row B: a pad's
    # poly (half 0.15) keeps the gate poly space (0.18) from the 0.15 um gates' ends (0.075 + 0.18)
    rows = 2 * (0.15 + 0.18 + 0.075 + 0.18)
    by_hand = math.hypot(p2_left - p3_right, rows - 2 * end)
    print(f"by hand {by_hand:.3f} um, drawn {pairs[0]['distance_um']:.3f} um")
    assert len(pairs) == 1
    assert pairs[0]["distance_um"] == pytest.approx(by_hand, abs=0.001)


def edge_boxes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == layer]


def test_rails_and_ports_reach_the_edges_that_mirrored_cells_share():
    print("reading the boundary, rails, bitlines and word line of the committed cell")
    cell = rsp14t.build(load_sizing(SIZING))
    (boundary,) = edge_boxes(cell, PRBOUNDARY)
    (x0, y0), (width, height) = boundary
    assert (x0, y0) == (0.0, 0.0)
    # compare at the 1 nm precision that the layout is written with
    rails = [tuple(round(v, 3) for corner in b for v in corner) for b in edge_boxes(cell, METAL1_PIN)]
    assert tuple(round(v, 3) for v in (0.0, 0.0, width, rsp14t.RAIL_WIDTH)) in rails
    assert tuple(round(v, 3) for v in (0.0, height - rsp14t.RAIL_WIDTH, width, height)) in rails
    bitlines = [b for b in edge_boxes(cell, METAL2_PIN)]
    assert len(bitlines) == 2
    assert all(round(b[0][1], 3) == 0.0 and round(b[1][1], 3) == round(height, 3) for b in bitlines)
    (word_line,) = edge_boxes(cell, METAL3_PIN)
    assert round(word_line[0][0], 3) == 0.0 and round(word_line[1][0], 3) == round(width, 3)


@pytest.mark.parametrize("case", ["rsp14t_min", "rsp14t_wide", "rsp14t_long", "rsp14t_odd"])
def test_shapes_stay_inside_the_boundary(case):
    print(f"drawing {case} and comparing every shape with its boundary")
    cell = rsp14t.build(load_sizing(ROOT / "tests" / "cases" / "layout" / f"{case}.toml"))
    (boundary,) = edge_boxes(cell, PRBOUNDARY)
    (low, high) = cell.bounding_box()
    assert tuple(low) == tuple(boundary[0]) and tuple(high) == tuple(boundary[1])


def test_storage_nodes_stay_off_the_cell_edges():
    print("measuring how far the Metal1 of each storage node reaches")
    drawing = rsp14t.Drawing()
    placement = rsp14t.place(load_sizing(SIZING))
    rsp14t.route_storage(drawing, placement)
    for node in ("Q", "QB", "S0", "S1"):
        boxes = [box for net, box in drawing.metal[METAL1] + drawing.metal[METAL2] if net == node]
        left, right = min(b[0] for b in boxes), max(b[2] for b in boxes)
        print(f"{node}: {left:.3f} to {right:.3f} um of {placement.width:.3f} um")
        assert left > 0.5 and right < placement.width - 0.5


def test_chain_draws_each_gate_pad_on_its_own_side():
    print("an nMOS chain with its pads down, left out and up")
    placed = chain("nmos", [Gate("N5", 0.3, 0.13), Gate("N2", 0.5, 0.13), Gate("N3", 0.5, 0.13)],
                   pad_sides=[-1, 0, 1])
    low, none, high = placed.pad_contact_y
    assert low < -0.25 and none is None and high > 0.25


@pytest.mark.parametrize("sides", [[1, 1], [1, 2, 1]], ids=["too_few", "not_a_side"])
def test_chain_refuses_a_wrong_list_of_pad_sides(sides):
    print(f"pad sides {sides} for a chain of three gates")
    with pytest.raises(ValueError, match="pad side"):
        chain("nmos", [Gate(f"N{i}", 0.5, 0.13) for i in range(3)], pad_sides=sides)
