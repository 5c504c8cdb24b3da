"""Wiring allowance tests"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sizer import equations, wiring
from sizer.benches import read_figures
from sizer.parasitics import read_extracted
from sizer.sizing import load_sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wiring"
EXTRACTED = ROOT / "build" / "extracted" / "rsp14t.spice"
SIZING = ROOT / "sizing" / "rsp14t.toml"
CELL = CASES / "cell_rc.spice"
NO_MISSES = CASES / "pending_none.txt"
WIRELESS_PS = 1000.0

# each storage node's capacitors in cell_rc.spice, added up and written out here
HAND_ROWS = {
    "Q": (2.95, "QB 2.00  VSS 0.50  WL 0.30"),
    "QB": (3.55, "Q 2.00  WL 1.10  VSS 0.40"),
    "S0": (2.00, "S1 0.90  WL 0.70  VDD 0.25"),
    "S1": (1.40, "S0 0.90  VDD 0.35  VSS 0.10"),
}
HAND_PAIRS = {"Q/QB": 2.00, "S0/S1": 0.90, "QB/S1": 0.05, "Q/S0": 0.15}
# Cw0 to Cw13 touch a storage node, Cw14 lies on BL alone
HAND_SCALED = 14

# the equations' wireless write time within a factor of 2 of the bench's
SECOND_METHOD = (0.5, 2.0)


def fake_benches(monkeypatch, extracted, wireless):
    # answer each run folder with its own figures in place of ngspice
    figures = {"extracted": extracted, "wireless": wireless}

    def simulate(netlist, folder, timeout_s):
        assert Path(netlist).is_file()
        return {f"{direction}_ps": [value] for direction, value in figures[Path(folder).name].items()}

    monkeypatch.setattr(wiring, "simulate", simulate)


def run_check(tmp_path, capsys, netlist=CELL, misses=NO_MISSES, **options):
    code = wiring.check(netlist, tmp_path / "wiring", misses, jobs=2, **options)
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return code, captured.out, captured.err


def ratios(times):
    return {direction: time / WIRELESS_PS for direction, time in times.items()}


# ---------------------------------------------------------------- the ratio decision


@pytest.mark.parametrize("direction", ["write_0", "write_1"])
@pytest.mark.parametrize("extracted_ps, verdict", [(1240.0, wiring.MET), (1250.0, wiring.MET), (1260.0, wiring.OVER)])
def test_judge_at_the_limit(direction, extracted_ps, verdict):
    judgement = wiring.judge(extracted_ps, WIRELESS_PS)
    print(f"{direction}: {extracted_ps:g} ps over {WIRELESS_PS:g} ps, ratio {judgement.ratio:.3f}: {judgement.verdict}")
    assert judgement.verdict == verdict


@pytest.mark.parametrize("extracted_ps, verdict", [(1260.0, wiring.LISTED), (1240.0, wiring.STALE)])
def test_judge_of_a_listed_direction(extracted_ps, verdict):
    judgement = wiring.judge(extracted_ps, WIRELESS_PS, listed=True)
    print(f"listed: ratio {judgement.ratio:.3f}: {judgement.verdict}")
    assert judgement.verdict == verdict
    assert judgement.fails == (verdict == wiring.STALE)


@pytest.mark.parametrize("extracted_ps, wireless_ps, message", [
    (1000.0, 0.0, "no write can take"),
    (1000.0, -5.0, "no write can take"),
    (0.0, 1000.0, "no write can take"),
    (float("nan"), 1000.0, "not a number"),
    (1000.0, float("inf"), "not a number"),
])
def test_judge_refuses_a_figure_that_is_no_write_time(extracted_ps, wireless_ps, message):
    with pytest.raises(wiring.WiringError, match=message) as error:
        wiring.judge(extracted_ps, wireless_ps)
    print(error.value)


@pytest.mark.parametrize("times, code, worse", [
    ({"write_0": 1240.0, "write_1": 1240.0}, 0, "write_0"),
    ({"write_0": 1200.0, "write_1": 1240.0}, 0, "write_1"),
    ({"write_0": 1240.0, "write_1": 1200.0}, 0, "write_0"),
    ({"write_0": 1240.0, "write_1": 1260.0}, 1, "write_1"),
    ({"write_0": 1260.0, "write_1": 1240.0}, 1, "write_0"),
    ({"write_0": 1260.0, "write_1": 1260.0}, 1, "write_0"),
], ids=["both_1.24", "1.20_1.24", "1.24_1.20", "1.24_1.26", "1.26_1.24", "both_1.26"])
def test_the_worse_direction_decides(tmp_path, capsys, monkeypatch, times, code, worse):
    fake_benches(monkeypatch, times, {"write_0": WIRELESS_PS, "write_1": WIRELESS_PS})
    found, out, _ = run_check(tmp_path, capsys)
    assert found == code
    assert f"worse direction {worse}, ratio {ratios(times)[worse]:.3f} against 1.25" in out
    assert out.rstrip().splitlines()[-2].endswith("FAIL" if code else "PASS")

    # expect the report to hold the same figures and verdict
    report = json.loads((tmp_path / "wiring" / "report.json").read_text())
    assert report["exit"] == code
    for direction, time in times.items():
        assert report["directions"][direction]["extracted_ps"] == time
        assert report["directions"][direction]["ratio"] == pytest.approx(time / WIRELESS_PS)


def test_a_listed_miss_that_is_over_passes_with_its_reason(tmp_path, capsys, monkeypatch):
    fake_benches(monkeypatch, {"write_0": 1260.0, "write_1": 1240.0}, {"write_0": WIRELESS_PS, "write_1": WIRELESS_PS})
    code, out, _ = run_check(tmp_path, capsys, misses=CASES / "pending_write_0.txt")
    assert code == 0
    assert re.search(r"^write_0 \(QB rises\) +1260\.0 +1000\.0 +1\.260  listed miss$", out, re.M)
    assert "listed miss: write_0: extracted 1260.0 ps, wireless 1000.0 ps, ratio 1.260 over 1.25; S1 still runs beside S0" in out
    assert "write_0 a listed miss: OPEN" in out


def test_a_listed_miss_that_is_met_fails(tmp_path, capsys, monkeypatch):
    fake_benches(monkeypatch, {"write_0": 1240.0, "write_1": 1200.0}, {"write_0": WIRELESS_PS, "write_1": WIRELESS_PS})
    code, out, _ = run_check(tmp_path, capsys, misses=CASES / "pending_write_0.txt")
    assert code == 1
    assert re.search(r"^write_0 \(QB rises\) .*  listed but met$", out, re.M)
    assert "write_0 listed as a miss but within 1.25, so the row wiring:write_0 must be removed from" in out


def test_a_listed_miss_does_not_cover_the_other_direction(tmp_path, capsys, monkeypatch):
    fake_benches(monkeypatch, {"write_0": 1300.0, "write_1": 1260.0}, {"write_0": WIRELESS_PS, "write_1": WIRELESS_PS})
    code, out, _ = run_check(tmp_path, capsys, misses=CASES / "pending_write_0.txt")
    assert code == 1
    assert "worse direction write_0, ratio 1.300 against 1.25, write_1 over: FAIL" in out


@pytest.mark.parametrize("case, message", [
    ("pending_unknown_direction.txt", "line 2 names direction 'write_2'"),
    ("pending_no_reason.txt", "line 2 gives key wiring:write_1 without a reason"),
    ("pending_repeated.txt", "line 3 lists wiring:write_1 a second time"),
    ("pending_garbled.txt", "line 3 does not begin with a key NAME:CHECK"),
    ("pending_no_check.txt", "line 2 does not begin with a key NAME:CHECK"),
    ("pending_absent.txt", "the pending list is missing"),
])
def test_a_bad_pending_list_cannot_be_judged(tmp_path, capsys, monkeypatch, case, message):
    fake_benches(monkeypatch, {"write_0": 1000.0, "write_1": 1000.0}, {"write_0": WIRELESS_PS, "write_1": WIRELESS_PS})
    code, out, err = run_check(tmp_path, capsys, misses=CASES / case)
    assert code == 2
    assert message in err
    assert "cannot be judged: FAIL" in out


@pytest.mark.parametrize("times", [{"write_0": 1856.0, "write_1": 1958.0}, {"write_0": 1260.0, "write_1": 1000.0}], ids=["both_over", "write_0_over"])
def test_a_pending_list_without_the_wiring_rows_fails_a_direction_over(tmp_path, capsys, monkeypatch, times):
    # the other rows of the list cover no direction
    fake_benches(monkeypatch, times, {"write_0": WIRELESS_PS, "write_1": WIRELESS_PS})
    code, out, _ = run_check(tmp_path, capsys, misses=CASES / "pending_none.txt")
    assert code == 1
    assert re.search(r"^write_0 \(QB rises\) .*  over$", out, re.M)
    assert out.rstrip().splitlines()[-2].endswith(": FAIL")


def test_a_listed_miss_that_is_met_names_its_pending_row(tmp_path, capsys, monkeypatch):
    fake_benches(monkeypatch, {"write_0": 1200.0, "write_1": 1000.0}, {"write_0": WIRELESS_PS, "write_1": WIRELESS_PS})
    code, out, _ = run_check(tmp_path, capsys, misses=CASES / "pending_write_0.txt")
    assert code == 1
    assert f"so the row wiring:write_0 must be removed from {CASES / 'pending_write_0.txt'}: FAIL" in out


def test_rows_of_other_keys_are_no_wiring_misses():
    misses = wiring.read_misses(CASES / "pending_write_0.txt")
    assert misses == {"write_0": "S1 still runs beside S0 on Metal2 in this floorplan"}
    assert wiring.read_misses(CASES / "pending_none.txt") == {}


def test_the_committed_pending_list_reads():
    misses = wiring.read_misses(wiring.PENDING)
    print(f"listed misses: {misses or 'none'}")
    assert set(misses) <= set(wiring.DIRECTIONS)


def test_make_wiring_reads_the_pending_list():
    text = (ROOT / "mk" / "wiring.mk").read_text()
    assert "--pending signoff/pending" in text
    assert not (ROOT / "sizer" / "wiring_misses.toml").exists()


# ---------------------------------------------------------------- inputs that cannot be judged


@pytest.mark.parametrize("netlist, message", [
    ("absent.spice", "the extracted netlist is missing"),
    ("cell_garbled.spice", "unparsed line: Lw0 q__p2 VSS 1n"),
    ("cell_no_s1.spice", "no node 'S1'"),
])
def test_a_netlist_that_cannot_be_judged(tmp_path, capsys, monkeypatch, netlist, message):
    fake_benches(monkeypatch, {"write_0": 1000.0, "write_1": 1000.0}, {"write_0": WIRELESS_PS, "write_1": WIRELESS_PS})
    code, out, err = run_check(tmp_path, capsys, netlist=CASES / netlist)
    assert code == 2
    assert message in err
    report = json.loads((tmp_path / "wiring" / "report.json").read_text())
    assert report["exit"] == 2 and message in report["error"]


def test_a_netlist_without_wiring_on_a_storage_node_cannot_be_judged(tmp_path, capsys, monkeypatch):
    netlist = tmp_path / "no_s1_wiring.spice"
    netlist.write_text("\n".join(line for line in CELL.read_text().splitlines() if not re.match(r"Cw(7|8|11|12) ", line)) + "\n")
    fake_benches(monkeypatch, {"write_0": 1000.0, "write_1": 1000.0}, {"write_0": WIRELESS_PS, "write_1": WIRELESS_PS})
    code, _, err = run_check(tmp_path, capsys, netlist=netlist)
    assert code == 2
    assert "node S1 carries no wiring capacitance" in err


@pytest.mark.parametrize("wireless_ps", [0.0, -3.0])
def test_a_wireless_write_time_of_zero_or_less_cannot_be_judged(tmp_path, capsys, monkeypatch, wireless_ps):
    fake_benches(monkeypatch, {"write_0": 1000.0, "write_1": 1000.0}, {"write_0": wireless_ps, "write_1": WIRELESS_PS})
    code, _, err = run_check(tmp_path, capsys)
    assert code == 2
    assert "the wireless write time" in err


def fake_ngspice(tmp_path, monkeypatch, script):
    # put a stand-in ngspice first on the PATH, so that the bench machinery runs it
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script + "\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    assert shutil.which("ngspice") == str(program)


@pytest.mark.parametrize("script, timeout_s, message", [
    (f"cat {CASES / 'bench_without_write_0.txt'}", 60, "0 values of write_0_ps"),
    ("echo 'fatal: stand-in crash' >&2; exit 1", 60, "ngspice failed (exit 1)"),
    ("exec sleep 20", 1, "ngspice ran past 1 s"),
], ids=["no_write_0", "crash", "time_out"])
def test_a_bench_that_gives_no_figure_cannot_be_judged(tmp_path, capsys, monkeypatch, script, timeout_s, message):
    fake_ngspice(tmp_path, monkeypatch, script)
    code, _, err = run_check(tmp_path, capsys, timeout_s=timeout_s)
    assert code == 2
    assert message in err


def test_write_times_take_one_value_of_each_direction():
    figures = read_figures((CASES / "bench_without_write_0.txt").read_text())
    print(f"figures of the log: {sorted(figures)}")
    with pytest.raises(wiring.WiringError, match="0 values of write_0_ps"):
        wiring.write_times(figures, "extracted")
    with pytest.raises(wiring.WiringError, match="2 values of write_1_ps"):
        wiring.write_times({"write_0_ps": [900.0], "write_1_ps": [900.0, 910.0]}, "extracted")
    assert wiring.write_times({"write_0_ps": [900.0], "write_1_ps": [910.0]}, "wireless") == {"write_0": 900.0, "write_1": 910.0}


# ---------------------------------------------------------------- printed wiring


def test_printed_wiring_of_a_hand_written_cell(tmp_path, capsys, monkeypatch):
    fake_benches(monkeypatch, {"write_0": 1100.0, "write_1": 1150.0}, {"write_0": WIRELESS_PS, "write_1": WIRELESS_PS})
    code, out, _ = run_check(tmp_path, capsys)
    assert code == 0
    assert "15 capacitors, 1 inside one net left out" in out
    for node, (total, largest) in HAND_ROWS.items():
        assert re.search(rf"^{node} +{total:.2f}   {largest}$", out, re.M), node
    for pair, value in HAND_PAIRS.items():
        assert re.search(rf"^  {pair} +{value:.2f}$", out, re.M), pair
    assert f"{HAND_SCALED} capacitors on Q, QB, S0, S1 scaled by 0" in out

    # expect the copy to keep no wiring on the storage nodes and all of BL's
    copy = read_extracted(tmp_path / "wiring" / wiring.COMPARED_FILE)
    assert all(copy.wiring_f(node) == 0.0 for node in wiring.STORAGE_NODES)
    assert copy.wiring_f("bl") == pytest.approx(2e-15)


# ---------------------------------------------------------------- the extracted cell


def run_module(folder, *options):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; make pytest extracts the cell first")
    command = [sys.executable, "-m", "sizer.wiring", "--netlist", str(EXTRACTED), "--folder", str(folder),
               "--pending", str(NO_MISSES), "--jobs", "2", *options]
    print(f"running {' '.join(command[1:])}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    print(result.stdout + result.stderr)
    return result


def printed_rows(text):
    rows = {}
    for direction, rising in wiring.RISING.items():
        match = re.search(rf"^{direction} \({rising} rises\) +(\S+) +(\S+) +(\S+)  (.+)$", text, re.M)
        assert match, f"no row of {direction}"
        rows[direction] = (float(match.group(1)), float(match.group(2)), match.group(3), match.group(4))
    return rows


@pytest.fixture(scope="module")
def extracted_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wiring_extracted")
    return run_module(folder), folder


def test_extracted_cell_prints_both_ratios(extracted_run):
    result, folder = extracted_run
    assert result.returncode in (0, 1), result.stderr
    rows = printed_rows(result.stdout)
    for direction, (extracted_ps, wireless_ps, ratio, verdict) in rows.items():
        print(f"{direction}: extracted {extracted_ps} ps, wireless {wireless_ps} ps, ratio {ratio}, {verdict}")
        assert 0 < wireless_ps < extracted_ps
        assert verdict == (wiring.OVER if float(ratio) > wiring.LIMIT else wiring.MET)
    over = any(verdict == wiring.OVER for *_, verdict in rows.values())
    assert result.returncode == (1 if over else 0)
    report = json.loads((folder / "report.json").read_text())
    assert report["exit"] == result.returncode


def test_unchanged_copy_gives_a_ratio_of_one(tmp_path):
    result = run_module(tmp_path, "--factor", "1.0")
    assert result.returncode == 2, result.stderr
    rows = printed_rows(result.stdout)
    assert [row[2] for row in rows.values()] == ["1.000", "1.000"]
    assert "no verdict" in result.stdout


@pytest.mark.parametrize("value", [0, 1], ids=["write_0", "write_1"])
def test_equations_against_the_wireless_bench(extracted_run, value):
    _, folder = extracted_run
    report = json.loads((folder / "report.json").read_text())
    measured = report["directions"][f"write_{value}"]["wireless_ps"]

    # give the equations the extracted devices that the bench ran, without the storage nodes' wiring
    cell = equations.Cell(load_sizing(SIZING), wiring.CORNER, wiring.TEMP, extracted=read_extracted(folder / wiring.COMPARED_FILE))
    assert all(cell.caps.nodes[node].wiring_f == 0.0 for node in equations.STORAGE_NODES)
    predicted = equations.write_time(cell, value)
    ratio = predicted.time_ps / measured
    print(f"write {value} at {wiring.CORNER} {wiring.TEMP} C without wiring: equations {predicted.time_ps:.0f} ps, "
          f"bench {measured:.0f} ps, ratio {ratio:.3f}")
    assert predicted.written
    assert SECOND_METHOD[0] < ratio < SECOND_METHOD[1]
