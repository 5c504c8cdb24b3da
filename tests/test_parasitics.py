"""Extracted wiring tests"""

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from sizer.parasitics import ExtractionError, base_name, main, read_extracted, write_scaled_wiring

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "parasitics"
RC_CASE = CASES / "latch_rc.spice"
C_CASE = CASES / "latch_c.spice"
FF = 1e-15

# each net's capacitors in latch_c.spice, added up and written out here
HAND_TOTALS_FF = {"q": 4.25, "qb": 3.75, "wl": 1.25, "a1": 0.1, "vss": 2.25, "vdd": 0.6}
HAND_COUPLINGS_OF_Q_FF = {"qb": 2.0, "vss": 1.5, "vdd": 0.5, "wl": 0.25}

# the second floorplan's wiring at the optimised sizing in fF, as make wiring printed it on 23 December 2026
# after the make size study (2.14, 2.05, 1.04 and 1.00 fF, with 0.78 fF from Q to QB, at the first sizing)
DRAWN_WIRING_FF = {"qb": 2.81, "q": 2.71, "s0": 1.58, "s1": 1.59}
DRAWN_Q_QB_COUPLING_FF = 0.74
DRAWN_TOLERANCE = 0.10
RC_TO_C_TOLERANCE = 0.01
STORAGE = ("q", "qb", "s0", "s1")
PROJECT_FILES = ("build/gds/rsp14t.gds", "build/netlist/rsp14t.spice")


@pytest.mark.parametrize("piece, base", [
    ("q__label6xt0", "q"), ("VDD__label3xt0", "vdd"), ("a3__a_1253_107t0", "a3"), ("QB", "qb"), ("a__b__c", "a"),
])
def test_base_name(piece, base):
    print(f"base of {piece}")
    assert base_name(piece) == base


def test_rc_case_merges_to_hand_totals():
    print(f"reading {RC_CASE.name} and {C_CASE.name}")
    rc, c_only = read_extracted(RC_CASE), read_extracted(C_CASE)
    for node, total in HAND_TOTALS_FF.items():
        assert rc.wiring_f(node) == pytest.approx(total * FF, rel=1e-12), node
        assert c_only.wiring_f(node) == pytest.approx(total * FF, rel=1e-12), node


def test_couplings_are_largest_first():
    extracted = read_extracted(RC_CASE)
    couplings = extracted.couplings("Q")
    print(f"couplings of q: {couplings}")
    assert list(couplings) == list(HAND_COUPLINGS_OF_Q_FF)
    assert [value / FF for value in couplings.values()] == pytest.approx(list(HAND_COUPLINGS_OF_Q_FF.values()))
    assert extracted.coupling_f("q", "QB") == pytest.approx(2.0 * FF)
    assert extracted.coupling_f("qb", "q") == pytest.approx(2.0 * FF)
    assert extracted.coupling_f("a1", "q") == 0.0


def test_ground_takes_both_supplies():
    extracted = read_extracted(RC_CASE)
    print("ground of q and qb")
    assert extracted.ground_f("q") == pytest.approx(2.0 * FF)
    assert extracted.ground_f("qb") == pytest.approx(0.75 * FF)


def test_capacitors_inside_one_net_add_nothing():
    extracted = read_extracted(RC_CASE)
    inside = sorted(cap.name for cap in extracted.internal_capacitors)
    print(f"capacitors inside one net: {inside}")
    assert inside == ["Cw6", "Cw7"]
    assert read_extracted(C_CASE).internal_capacitors == []


def test_devices_carry_base_names_and_sizes():
    extracted = read_extracted(RC_CASE)
    print(f"{len(extracted.devices)} devices in {RC_CASE.name}")
    assert len(extracted.devices) == 4
    first = extracted.devices[0]
    assert (first.name, first.model) == ("X0", "sg13_lv_nmos")
    assert (first.drain, first.gate, first.source, first.bulk) == ("q", "qb", "vss", "vss")
    assert (first.w_um, first.l_um) == pytest.approx((0.5, 0.13))
    assert (first.ad_um2, first.as_um2, first.pd_um, first.ps_um) == pytest.approx((0.145, 0.2375, 1.15, 1.95))


@pytest.mark.parametrize("call", ["wiring_f", "ground_f", "couplings"])
def test_missing_node_is_named(call):
    extracted = read_extracted(RC_CASE)
    print(f"{call} of a node the netlist does not have")
    with pytest.raises(ExtractionError, match="no node 's9'"):
        getattr(extracted, call)("s9")


def test_coupling_to_missing_node_is_named():
    extracted = read_extracted(RC_CASE)
    with pytest.raises(ExtractionError, match="no node 'S9'"):
        extracted.coupling_f("q", "S9")
    with pytest.raises(ExtractionError, match="same net"):
        extracted.coupling_f("q", "q__p1")


def test_zero_capacitor_is_kept(tmp_path):
    path = tmp_path / "zero.spice"
    path.write_text(RC_CASE.read_text().replace("Cw11 a1__a_10_20t0 VDD__p0 0.1f", "Cw11 a1__a_10_20t0 VDD__p0 0"))
    print("a capacitor of zero")
    assert read_extracted(path).wiring_f("a1") == 0.0


@pytest.mark.parametrize("old, new, message", [
    ("Cw11 a1__a_10_20t0 VDD__p0 0.1f", "Cw11 a1__a_10_20t0 VDD__p0 -1e-21", "negative"),
    ("Cw11 a1__a_10_20t0 VDD__p0 0.1f", "Cw11 a1__a_10_20t0 VDD__p0 0.1ff", "not a number"),
    ("Cw11 a1__a_10_20t0 VDD__p0 0.1f", "Cw11 a1__a_10_20t0 VDD__p0 nan", "not a number"),
    ("Cw11 a1__a_10_20t0 VDD__p0 0.1f", "Cw11 q__p1 Q__P1 0.1f", "same piece"),
    ("Cw11 a1__a_10_20t0 VDD__p0 0.1f", "Cw11 a1 VDD 0.1f 2", "two nodes and a value"),
    ("Cw11 a1__a_10_20t0 VDD__p0 0.1f", "Lw0 a1 VDD 1n", "unparsed line"),
    ("Cw11 a1__a_10_20t0 VDD__p0 0.1f", ".option scale=1e-6", "unparsed line"),
    ("+ ps=1.95u w=0.5u l=0.13u", "+ ps=1.95u w=0.5u", "no l="),
    ("X3 BL WL__p0 q VSS sg13_lv_nmos", "X3 BL WL__p0 VSS sg13_lv_nmos", "device line needs"),
    (".subckt latch_rc BL WL VDD VSS", "", "outside the .subckt"),
    (".ends latch_rc", "", "has no .ends"),
    ("* latch_rc, a hand-written", "+ latch_rc, a hand-written", "continuation line with nothing before it"),
])
def test_garbled_lines_fail(tmp_path, old, new, message):
    text = RC_CASE.read_text()
    assert old in text
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(old, new, 1))
    print(f"replacing {old!r} by {new!r}")
    with pytest.raises(ExtractionError, match=re.escape(message)):
        read_extracted(path)


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("* only a comment\n", "no .subckt"),
    (".subckt a x\nX0 x x x x m w=1u l=1u ad=0 as=0 pd=0 ps=0\n.ends\n.subckt b y\n.ends\n", "a second .subckt"),
    (".subckt a x\nCw0 x y 1f\n.ends\n", "has no devices"),
])
def test_netlists_without_a_cell_fail(tmp_path, text, message):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    print(f"a netlist that should fail with {message!r}")
    with pytest.raises(ExtractionError, match=re.escape(message)):
        read_extracted(path)


def test_missing_file_fails(tmp_path):
    print("reading a file that is not there")
    with pytest.raises(ExtractionError, match="not found"):
        read_extracted(tmp_path / "absent.spice")


def test_copy_without_wiring_of_qb(tmp_path):
    copy = tmp_path / "no_qb.spice"
    changed = write_scaled_wiring(RC_CASE, copy, "QB")
    extracted = read_extracted(copy)
    print(f"removed {changed} capacitors of qb")
    assert changed == 5
    assert extracted.wiring_f("qb") == 0.0
    assert extracted.wiring_f("q") == pytest.approx(2.25 * FF)
    assert extracted.wiring_f("wl") == pytest.approx(0.25 * FF)
    assert len(extracted.devices) == 4


def test_copy_with_wiring_scaled(tmp_path):
    copy = tmp_path / "half.spice"
    changed = write_scaled_wiring(RC_CASE, copy, ["qb", "a1"], factor=0.5)
    extracted = read_extracted(copy)
    print(f"halved {changed} capacitors")
    assert changed == 6
    assert extracted.wiring_f("qb") == pytest.approx(1.875 * FF)
    assert extracted.wiring_f("q") == pytest.approx(3.25 * FF)
    assert extracted.wiring_f("a1") == pytest.approx(0.05 * FF)


@pytest.mark.parametrize("nodes, factor, message", [
    (["s9"], 0.0, "no node 's9'"),
    ([], 0.0, "no node given"),
    (["qb"], -0.1, "not a finite number"),
    (["qb"], float("nan"), "not a finite number"),
])
def test_copy_refuses_bad_requests(tmp_path, nodes, factor, message):
    print(f"copy of {nodes} scaled by {factor}")
    with pytest.raises(ExtractionError, match=re.escape(message)):
        write_scaled_wiring(RC_CASE, tmp_path / "copy.spice", nodes, factor)


def test_copy_refuses_to_overwrite_its_source(tmp_path):
    source = tmp_path / "source.spice"
    shutil.copy(RC_CASE, source)
    print("copy onto its own source")
    with pytest.raises(ExtractionError, match="overwrite"):
        write_scaled_wiring(source, source, ["qb"])
    assert source.read_text() == RC_CASE.read_text()


def test_table_printer(capsys):
    assert main([str(RC_CASE), "--nodes", "q", "qb"]) == 0
    table = capsys.readouterr().out
    print(table)
    assert "12 capacitors, 2 inside one net left out" in table
    assert re.search(r"^Q +4\.25 +QB 2\.00  VSS 1\.50  VDD 0\.50$", table, re.MULTILINE)
    assert re.search(r"^QB +3\.75 +Q 2\.00  WL 1\.00  VSS 0\.75$", table, re.MULTILINE)


def test_table_printer_on_missing_storage_node(capsys):
    assert main([str(RC_CASE)]) == 1
    assert "no node 's0'" in capsys.readouterr().err


def test_table_printer_on_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice")]) == 1
    assert "not found" in capsys.readouterr().err


def _project_copy(folder, parasitics):
    # copy what signoff extract reads: the configurations, the layout and the schematic
    for path in (ROOT / "signoff").glob("*.toml"):
        (folder / "signoff").mkdir(parents=True, exist_ok=True)
        shutil.copy(path, folder / "signoff" / path.name)
    for name in PROJECT_FILES:
        if not (ROOT / name).is_file():
            pytest.fail(f"{name} is missing; run make all first")
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)

    # set the parasitics of the cell rsp14t alone
    config = folder / "signoff" / "rsp14t.toml"
    text = config.read_text()
    block = re.search(r'\[\[cell\]\]\nname = "rsp14t"\n(?:(?!\[).*\n)*', text)
    assert block, "signoff/rsp14t.toml has no [[cell]] block for rsp14t"
    edited = re.sub(r'parasitics = "\w+"', f'parasitics = "{parasitics}"', block.group(0))
    config.write_text(text[:block.start()] + edited + text[block.end():])
    cells = {cell["name"]: cell for cell in tomllib.loads(config.read_text())["cell"]}
    assert cells["rsp14t"].get("parasitics") == parasitics

    # extract into the copy
    signoff = shutil.which("signoff")
    if signoff is None:
        pytest.fail("signoff is not on the PATH")
    print(f"extracting rsp14t with parasitics = {parasitics!r} in {folder}")
    result = subprocess.run(
        [signoff, "extract", "signoff/rsp14t.toml", "rsp14t"],
        cwd=folder, capture_output=True, text=True, timeout=300,
    )
    assert result.returncode == 0, f"signoff extract failed:\n{result.stdout}\n{result.stderr}"
    return read_extracted(folder / "build" / "extracted" / "rsp14t.spice")


@pytest.fixture(scope="module")
def extractions(tmp_path_factory):
    return {
        "rc": _project_copy(tmp_path_factory.mktemp("rc"), "rc"),
        "c": _project_copy(tmp_path_factory.mktemp("c"), "c"),
    }


def test_rc_totals_equal_c_totals(extractions):
    rc, c_only = extractions["rc"], extractions["c"]
    print(f"capacitors: {len(rc.capacitors)} with RC, {len(c_only.capacitors)} with C only; "
          f"inside one net: {len(rc.internal_capacitors)} and {len(c_only.internal_capacitors)}")
    for node in STORAGE:
        merged, whole = rc.wiring_f(node), c_only.wiring_f(node)
        print(f"{node}: {merged / FF:.4f} fF merged RC, {whole / FF:.4f} fF C only")
        assert whole > 0
        assert abs(merged - whole) <= RC_TO_C_TOLERANCE * whole, node


def test_named_star_points_carry_no_capacitance(extractions):
    rc = extractions["rc"]
    named = [cap.name for cap in rc.capacitors if cap.end_a.lower() in STORAGE or cap.end_b.lower() in STORAGE]
    print(f"capacitors on the named storage nets themselves: {len(named)}")
    assert named == []


def test_committed_layout_wiring_matches_the_recorded_figures(extractions):
    rc = extractions["rc"]
    for node, planned in DRAWN_WIRING_FF.items():
        measured = rc.wiring_f(node) / FF
        print(f"{node}: {measured:.3f} fF against {planned} fF recorded")
        assert measured == pytest.approx(planned, rel=DRAWN_TOLERANCE), node
    coupling = rc.coupling_f("q", "qb") / FF
    print(f"q to qb: {coupling:.3f} fF against {DRAWN_Q_QB_COUPLING_FF} fF recorded")
    assert coupling == pytest.approx(DRAWN_Q_QB_COUPLING_FF, rel=DRAWN_TOLERANCE)


def test_real_extraction_without_qb_wiring(extractions, tmp_path):
    source = extractions["rc"].path
    copy = tmp_path / "rsp14t_no_qb.spice"
    changed = write_scaled_wiring(source, copy, ["qb"])
    before, after = extractions["rc"], read_extracted(copy)
    print(f"removed {changed} capacitors; q keeps {after.wiring_f('q') / FF:.3f} fF")
    assert changed > 0
    assert after.wiring_f("qb") == 0.0
    assert after.wiring_f("q") == pytest.approx(before.wiring_f("q") - before.coupling_f("q", "qb"))
    assert len(after.devices) == len(before.devices) == 14
