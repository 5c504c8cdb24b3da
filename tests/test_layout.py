"""RSP-14T layout generator"""

import json
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from sizer.layout import rsp14t
from sizer.layout.mos import Gate, chain
from sizer.layout.rules import METAL1, METAL2, RULES, TEXT
from sizer.topology import CONNECTIONS
from sizer.sizing import Device, load_sizing

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "sizing" / "rsp14t.toml"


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
    names = labels(cell, (8, 25)) + labels(cell, (10, 25))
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
    print("measuring P2 to P3 in the drawn cell and working it out from the rule values")
    gds = tmp_path / "rsp14t.gds"
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(rsp14t.build(load_sizing(SIZING)))
    lib.write_gds(gds)
    out = tmp_path / "placement.json"
    subprocess.run(
        [sys.executable, "-m", "sizer.layout.placement", "--gds", str(gds),
         "--limits", str(ROOT / "signoff" / "rsp14t.placement.toml"), "--out", str(out)],
        cwd=ROOT, check=True, capture_output=True, text=True)
    report = json.loads(out.read_text())
    pairs = [p for p in report["pairs"] if p["row"] == "p2_from_p3"]

    # five Metal2 tracks at 0.20 + 0.21 um pitch span 4 x 0.41 = 1.64 um, with 0.2 um to each row;
    # the separation alone needs 1.5 um plus half of N0 and N2 (0.25 um each), which is less
    row_pitch = max(1.5 + 0.25 + 0.25, 1.64 + 2 * 0.2)
    # P2 and P3 have 0.15 um gates and 0.30 um tall contact diffusions (0.16 + 2 x 0.07)
    by_hand = row_pitch - 0.15 - 0.15
    assert len(pairs) == 1
    assert pairs[0]["distance_um"] == pytest.approx(by_hand, abs=0.001)


# pairs of tracks whose stubs share an x, top row first
SHARED_X = (("S0", "QB"), ("S1", "Q"), ("WL", "Q"))
NUMBER_WORDS = {1: "one", 2: "two", 3: "three", 4: "four"}


def test_tracks_keep_stubs_of_the_two_rows_apart():
    print(f"reading the track order {rsp14t.TRACKS}")
    for upper, lower in SHARED_X:
        assert rsp14t.TRACKS.index(lower) - rsp14t.TRACKS.index(upper) >= 2, (upper, lower)


@pytest.mark.parametrize("order, clash", [
    (("S1", "WL", "S0", "QB", "Q"), "S0 and QB metal"),
    (("S1", "QB", "WL", "S0", "Q"), "S0 and QB metal"),
    (("Q", "S0", "WL", "QB", "S1"), "S1 and Q metal"),
], ids=["s0_next_to_qb", "s0_under_qb", "s1_under_q"])
def test_other_track_orders_are_refused(monkeypatch, order, clash):
    print(f"drawing with the tracks {order}")
    monkeypatch.setattr(rsp14t, "TRACKS", order)
    with pytest.raises(rsp14t.LayoutError, match=clash):
        rsp14t.build(load_sizing(SIZING))


def test_readme_gives_the_drawn_track_distances():
    print("reading the track distances in README.md")
    text = " ".join((ROOT / "README.md").read_text().split())
    distance = {pair: rsp14t.TRACKS.index(pair[1]) - rsp14t.TRACKS.index(pair[0]) for pair in SHARED_X}
    expected = (f"S0 lies {NUMBER_WORDS[distance['S0', 'QB']]} tracks above QB, "
                f"WL {NUMBER_WORDS[distance['WL', 'Q']]} above Q and "
                f"S1 {NUMBER_WORDS[distance['S1', 'Q']]} above Q")
    assert expected in text
