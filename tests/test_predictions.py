"""Predictions beside the sign-off figures"""

import csv
import hashlib
import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from sizer import predict, predictions
from sizer.netlist import write_netlist
from sizer.sizing import load_sizing

from fault_copy import n4_wide_sizing

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "predictions"
FIXTURE = ROOT / "tests" / "fixtures" / "predictions"
HEADER = "block,row,figure,corner,temp,predicted,unit,limit,ngspice,note,netlist,netlist_sha256,extracted,extracted_sha256\n"
CASE_NETLIST_SHA = json.loads((CASE / "signoff" / "rsp14t" / "report.json").read_text())["inputs"]["build/netlist/rsp14t.spice"]
CASE_EXTRACTED_SHA = hashlib.sha256((CASE / "signoff" / "rsp14t" / "netlists" / "rsp14t.spice").read_bytes()).hexdigest()
# the netlist and extraction columns of every rsp14t line of the case
SOURCES = f",build/netlist/rsp14t.spice,{CASE_NETLIST_SHA},build/extracted/rsp14t.spice,{CASE_EXTRACTED_SHA}"
NO_SOURCES = ",none,,none,"
VALUES_HEADER = "row,where,value,unit,netlist\n"
WRITE_LOG = "t_wl                =  1.100000e-10\nwrite_0_ps = 1400\n"


def tree(tmp_path, log=WRITE_LOG):
    # copy the hand-written case and write the write_time run log beside it
    root = tmp_path / "case"
    shutil.copytree(CASE, root)
    if log is not None:
        folder = root / "signoff" / "rsp14t" / "spec" / "write_time" / "ss_temp_-40"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(log)
    return root


def run(root, capsys, **paths):
    arguments = {
        "predictions": root / "predictions.csv",
        "signoff": root / "signoff",
        "pending": root / "pending",
        "misses": root / "misses.toml",
        "configs": root / "configs",
        "out": root / "out" / "predictions_vs_ngspice.csv",
    }
    arguments.update(paths)
    argv = [item for name, path in arguments.items() for item in (f"--{name}", str(path))]
    code = predictions.main(argv)
    out, err = capsys.readouterr()
    print(out + err)
    print(f"exit {code}")
    return code, out, err


def verdicts(root):
    with (root / "out" / "predictions_vs_ngspice.csv").open() as handle:
        return {(line["row"], line["figure"], line["corner"], line["temp"]): line for line in csv.DictReader(handle)}


def set_read_snm(root, predicted, measured):
    text = (root / "predictions.csv").read_text().replace("read_snm,snm.read_snm_mv,tt,27,220,", f"read_snm,snm.read_snm_mv,tt,27,{predicted},")
    (root / "predictions.csv").write_text(text)
    values = (root / "signoff" / "rsp14t" / "spec" / "values.csv").read_text().replace("read_snm,tt temp=27,200,", f"read_snm,tt temp=27,{measured},")
    (root / "signoff" / "rsp14t" / "spec" / "values.csv").write_text(values)


def test_the_case_agrees(tmp_path, capsys):
    root = tree(tmp_path)
    code, out, _ = run(root, capsys)
    assert code == 0
    table = verdicts(root)
    assert {line["verdict"] for line in table.values()} == {"agree"}
    assert "agree 5, listed miss 0, miss 0, pending 0, no bench yet 0" in out
    assert out.rstrip().endswith("PASS")


@pytest.mark.parametrize("predicted, measured", [(199, 100), (51, 100)], ids=["1.99", "0.51"])
def test_ratios_inside_a_factor_of_two_agree(tmp_path, capsys, predicted, measured):
    root = tree(tmp_path)
    set_read_snm(root, predicted, measured)
    code, _, _ = run(root, capsys)
    line = verdicts(root)[("read_snm", "snm.read_snm_mv", "tt", "27")]
    assert code == 0
    assert line["verdict"] == "agree"
    assert float(line["ratio"]) == pytest.approx(predicted / measured)


@pytest.mark.parametrize(
    "predicted, measured", [(201, 100), (49, 100), (200, 100), (50, 100)], ids=["2.01", "0.49", "2.0", "0.5"]
)
def test_ratios_at_or_past_a_factor_of_two_miss(tmp_path, capsys, predicted, measured):
    root = tree(tmp_path)
    set_read_snm(root, predicted, measured)
    code, out, _ = run(root, capsys)
    assert code == 1
    assert f"miss: rsp14t read_snm snm.read_snm_mv at tt 27 C: predicted {predicted}, ngspice {measured}" in out
    assert verdicts(root)[("read_snm", "snm.read_snm_mv", "tt", "27")]["verdict"] == "miss"
    assert out.rstrip().endswith("FAIL")


@pytest.mark.parametrize(
    "predicted, measured, verdict, code",
    [(0, 0, "agree", 0), (1, 1, "agree", 0), (0, 1, "miss", 1), (1, 0, "miss", 1)],
    ids=["0_0", "1_1", "0_1", "1_0"],
)
def test_a_flip_figure_is_compared_by_equality(tmp_path, capsys, predicted, measured, verdict, code):
    root = tree(tmp_path)
    path = root / "predictions.csv"
    path.write_text(path.read_text().replace("strike.flip_q,tt,27,0,", f"strike.flip_q,tt,27,{predicted},"))
    path = root / "signoff" / "rsp14t" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("strike_q,tt temp=27,0,", f"strike_q,tt temp=27,{measured},"))
    result, _, _ = run(root, capsys)
    assert result == code
    assert verdicts(root)[("strike_q", "strike.flip_q", "tt", "27")]["verdict"] == verdict


def test_a_flip_figure_that_is_neither_0_nor_1_is_an_error(tmp_path, capsys):
    root = tree(tmp_path)
    path = root / "signoff" / "rsp14t" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("strike_q,tt temp=27,0,", "strike_q,tt temp=27,0.5,"))
    code, out, _ = run(root, capsys)
    assert code == 1
    assert "error: rsp14t strike_q strike.flip_q at tt 27 C" in out
    assert "a 0/1 figure reads predicted 0, ngspice 0.5" in out


@pytest.mark.parametrize(
    "predicted, measured, verdict, code",
    [(5, 0, "miss", 1), (0, 0, "agree", 0), (0, 5, "miss", 1)],
    ids=["zero_ngspice", "both_zero", "zero_prediction"],
)
def test_a_zero_on_either_side_of_a_continuous_figure(tmp_path, capsys, predicted, measured, verdict, code):
    root = tree(tmp_path)
    set_read_snm(root, predicted, measured)
    result, _, _ = run(root, capsys)
    assert result == code
    assert verdicts(root)[("read_snm", "snm.read_snm_mv", "tt", "27")]["verdict"] == verdict


@pytest.mark.parametrize(
    "predicted, measured", [(-220, 200), (220, -200), ("inf", 200), (220, "nan")], ids=["negative_predicted", "negative_ngspice", "inf", "nan"]
)
def test_a_negative_or_non_finite_value_is_an_error(tmp_path, capsys, predicted, measured):
    root = tree(tmp_path)
    set_read_snm(root, predicted, measured)
    code, out, _ = run(root, capsys)
    assert code == 1
    assert "a negative or non-finite value" in out
    assert verdicts(root)[("read_snm", "snm.read_snm_mv", "tt", "27")]["verdict"] == "error"


def test_units_that_differ_are_an_error(tmp_path, capsys):
    root = tree(tmp_path)
    path = root / "signoff" / "rsp14t" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("read_snm,tt temp=27,200,mV,", "read_snm,tt temp=27,0.2,V,"))
    code, out, _ = run(root, capsys)
    assert code == 1
    assert "the unit is 'V' in values.csv and 'mV' in predictions.csv" in out


def add_line(root, line, sources=SOURCES):
    with (root / "predictions.csv").open("a") as handle:
        handle.write(line + sources + "\n")


def test_a_missing_figure_of_a_configured_bench_fails(tmp_path, capsys):
    root = tree(tmp_path)
    add_line(root, "rsp14t,hold_snm,snm.hold_snm_mv,tt,27,460,mV,>= 200,not measured yet,")
    code, out, _ = run(root, capsys)
    assert code == 1
    assert "missing: rsp14t hold_snm snm.hold_snm_mv at tt 27 C" in out
    assert "missing 1" in out


def drop_bench(root, name):
    path = root / "configs" / "rsp14t.toml"
    text = path.read_text().replace(f'[[bench]]\nname = "{name}"\ndeck = "benches/{name}.sp"\n', "")
    assert f'"{name}"' not in text
    path.write_text(text)


def test_a_missing_figure_of_a_pending_row_without_a_bench_is_pending(tmp_path, capsys):
    root = tree(tmp_path)
    drop_bench(root, "strike")
    add_line(root, "rsp14t,strike_s0,strike.flip_s0,tt,27,0,,<= 0,not measured yet,")
    add_line(root, "rsp14t,strike_s0,strike.s0_excursion_mv,tt,27,117.4,mV,,not measured yet,")
    code, out, _ = run(root, capsys)
    assert code == 0
    table = verdicts(root)
    assert table[("strike_s0", "strike.flip_s0", "tt", "27")]["verdict"] == "pending"
    assert table[("strike_s0", "strike.s0_excursion_mv", "tt", "27")]["verdict"] == "pending"
    assert "pending 2" in out


def test_a_missing_figure_of_a_pending_row_with_a_configured_bench_fails(tmp_path, capsys):
    root = tree(tmp_path)
    add_line(root, "rsp14t,strike_s0,strike.flip_s0,tt,27,0,,<= 0,not measured yet,")
    add_line(root, "rsp14t,strike_s0,strike.s0_excursion_mv,tt,27,117.4,mV,,not measured yet,")
    code, out, _ = run(root, capsys)
    assert code == 1
    table = verdicts(root)
    assert table[("strike_s0", "strike.flip_s0", "tt", "27")]["verdict"] == "missing"
    assert table[("strike_s0", "strike.s0_excursion_mv", "tt", "27")]["verdict"] == "missing"
    assert "missing: rsp14t strike_s0 strike.flip_s0 at tt 27 C" in out
    assert "though bench strike is configured" in out
    assert "pending 0" in out and "missing 2" in out
    assert out.rstrip().endswith("FAIL")


def test_a_missing_figure_without_a_bench_is_no_bench_yet(tmp_path, capsys):
    root = tree(tmp_path)
    add_line(root, "rsp14t,leakage,leakage.leakage_pa,tt,27,72.75,pA,<= 50 stretch,not measured yet,")
    code, out, _ = run(root, capsys)
    assert code == 0
    assert verdicts(root)[("leakage", "leakage.leakage_pa", "tt", "27")]["verdict"] == "no bench yet"
    assert "no bench yet 1" in out


def test_a_missing_run_folder_of_a_configured_bench_fails(tmp_path, capsys):
    root = tree(tmp_path, log=None)
    code, out, _ = run(root, capsys)
    assert code == 1
    assert "missing: rsp14t write_time write_time.write_0_ps at ss -40 C" in out


def test_a_missing_area_fails(tmp_path, capsys):
    root = tree(tmp_path)
    path = root / "signoff" / "rsp14t" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if not line.startswith("area,")))
    code, out, _ = run(root, capsys)
    assert code == 1
    assert "missing: rsp14t area rsp14t.area_um2 at layout" in out


def test_a_figure_from_the_run_log_is_compared(tmp_path, capsys):
    root = tree(tmp_path)
    code, _, _ = run(root, capsys)
    line = verdicts(root)[("write_time", "write_time.write_0_ps", "ss", "-40")]
    print(f"write_0_ps: predicted {line['predicted']}, ngspice {line['ngspice']}, ratio {line['ratio']}")
    assert code == 0
    assert line["ngspice"] == "1400"
    assert float(line["ratio"]) == pytest.approx(1500 / 1400, rel=1e-5)


def test_a_figure_from_the_post_log_is_compared(tmp_path, capsys):
    root = tree(tmp_path, log="t_wl = 1.1e-10\n")
    (root / "signoff" / "rsp14t" / "spec" / "write_time" / "ss_temp_-40" / "post.log").write_text("write_0_ps = 700\n")
    code, out, _ = run(root, capsys)
    assert code == 1
    assert "miss: rsp14t write_time write_time.write_0_ps at ss -40 C: predicted 1500, ngspice 700" in out


@pytest.mark.parametrize(
    "run_log, post_log", [("write_0_ps = 1400\n", "write_0_ps = 1450\n"), ("write_0_ps = 1450\n", "write_0_ps = 1400\n")], ids=["run_first", "post_first"]
)
def test_a_figure_printed_twice_with_different_values_fails(tmp_path, capsys, run_log, post_log):
    root = tree(tmp_path, log=run_log)
    (root / "signoff" / "rsp14t" / "spec" / "write_time" / "ss_temp_-40" / "post.log").write_text(post_log)
    code, _, err = run(root, capsys)
    assert code == 2
    assert "write_0_ps is printed with different values" in err


def test_a_garbled_log_figure_fails(tmp_path, capsys):
    root = tree(tmp_path, log="write_0_ps = failed\n")
    code, _, err = run(root, capsys)
    assert code == 2
    assert "run.log: line 1 write_0_ps: 'failed' is not a number" in err


def test_a_listed_miss_does_not_fail(tmp_path, capsys):
    root = tree(tmp_path)
    set_read_snm(root, 500, 200)
    (root / "misses.toml").write_text(
        '[[miss]]\nblock = "rsp14t"\nrow = "read_snm"\nfigure = "snm.read_snm_mv"\ncorner = "tt"\ntemp = 27\n'
        'reason = "predicted 500 mV against 200 mV"\n'
    )
    code, out, _ = run(root, capsys)
    assert code == 0
    assert "listed miss: rsp14t read_snm snm.read_snm_mv at tt 27 C: predicted 500, ngspice 200, ratio 2.5" in out
    assert "listed miss 1, miss 0" in out


def test_a_listed_miss_that_agrees_fails(tmp_path, capsys):
    root = tree(tmp_path)
    (root / "misses.toml").write_text(
        '[[miss]]\nblock = "rsp14t"\nrow = "read_snm"\nfigure = "snm.read_snm_mv"\ncorner = "tt"\ntemp = 27\n'
        'reason = "predicted 500 mV against 200 mV"\n'
    )
    code, out, _ = run(root, capsys)
    assert code == 1
    assert "listed but agrees: rsp14t read_snm snm.read_snm_mv at tt 27 C" in out
    assert "remove it from the list" in out


def test_a_listed_miss_of_an_unpredicted_point_fails(tmp_path, capsys):
    root = tree(tmp_path)
    (root / "misses.toml").write_text(
        '[[miss]]\nblock = "rsp14t"\nrow = "read_snm"\nfigure = "snm.read_snm_mv"\ncorner = "ff"\ntemp = 125\nreason = "none"\n'
    )
    code, _, err = run(root, capsys)
    assert code == 2
    assert "the listed miss rsp14t read_snm snm.read_snm_mv ff 125 names no line" in err


def test_a_listed_miss_without_a_reason_fails(tmp_path, capsys):
    root = tree(tmp_path)
    (root / "misses.toml").write_text('[[miss]]\nblock = "rsp14t"\nrow = "read_snm"\nfigure = "snm.read_snm_mv"\ncorner = "tt"\ntemp = 27\n')
    code, _, err = run(root, capsys)
    assert code == 2
    assert "misses.toml: entry 1 has keys" in err


ENTRY = '[[miss]]\nblock = "rsp14t"\nrow = "read_snm"\nfigure = "snm.read_snm_mv"\ncorner = "tt"\ntemp = 27\nreason = "wide"\n'


@pytest.mark.parametrize(
    "text, message",
    [
        ("[[miss]\n", "misses.toml: "),
        ("miss = 3\n", "only [[miss]] entries belong here"),
        ("[limits]\nratio = 3\n", "only [[miss]] entries belong here"),
        (ENTRY + ENTRY, "entry 2 repeats rsp14t read_snm snm.read_snm_mv tt 27"),
        (ENTRY.replace('"wide"', '" "'), "entry 1 gives no reason"),
    ],
    ids=["syntax", "not_a_table", "other_table", "repeat", "blank_reason"],
)
def test_a_garbled_list_of_misses_fails(tmp_path, capsys, text, message):
    root = tree(tmp_path)
    (root / "misses.toml").write_text(text)
    code, _, err = run(root, capsys)
    assert code == 2
    assert message in err


def test_a_bench_without_a_name_fails(tmp_path, capsys):
    root = tree(tmp_path)
    (root / "configs" / "rsp14t.toml").write_text('[[bench]]\ndeck = "benches/snm.sp"\n')
    code, _, err = run(root, capsys)
    assert code == 2
    assert "rsp14t.toml: a [[bench]] entry has no name" in err


@pytest.mark.parametrize("measured, verdict, code", [("0", "agree", 0), ("0.05", "miss", 1)], ids=["none_flipped", "some_flipped"])
def test_a_mismatch_figure_that_is_not_pending_is_compared(tmp_path, capsys, measured, verdict, code):
    root = tree(tmp_path)
    add_line(root, "rsp14t,strike_mc,strike_mc.flip_weakest#mismatch,tt,27,0,,<= 0.1,not measured yet,nominal devices")
    with (root / "signoff" / "rsp14t" / "spec" / "values.csv").open("a") as handle:
        handle.write(f'strike_mc,"tt temp=27, mean of 40 samples",{measured},,layout\n')
    result, _, _ = run(root, capsys)
    assert result == code
    assert verdicts(root)[("strike_mc", "strike_mc.flip_weakest#mismatch", "tt", "27")]["verdict"] == verdict


def test_a_pending_mismatch_figure_is_pending(tmp_path, capsys):
    root = tree(tmp_path)
    add_line(root, "rsp14t,strike_mc,strike_mc.flip_weakest#mismatch,tt,27,0,,<= 0.1,not measured yet,nominal devices")
    with (root / "pending").open("a") as handle:
        handle.write("rsp14t:spec:strike_mc*         the Monte Carlo strike bench is not built yet\n")
    code, _, _ = run(root, capsys)
    assert code == 0
    assert verdicts(root)[("strike_mc", "strike_mc.flip_weakest#mismatch", "tt", "27")]["verdict"] == "pending"


@pytest.mark.parametrize(
    "text, message",
    [
        ("block,row,figure\nrsp14t,read_snm,snm.read_snm_mv\n", "the header is 'block,row,figure'"),
        (HEADER + "rsp14t,read_snm,snm.read_snm_mv,tt,27,220,mV\n", "line 2 has 7 fields, not 14"),
        (HEADER + "rsp14t,read_snm,snm.read_snm_mv,tt,27,lots,mV,>= 120,not measured yet," + SOURCES + "\n", "line 2 predicted: 'lots' is not a number"),
        (HEADER + "rsp14t,read_snm,snm.read_snm_mv,tt,warm,220,mV,>= 120,not measured yet," + SOURCES + "\n", "temperature 'warm' is not a whole number"),
        ("", "the file is empty"),
        (HEADER, "the file has a header and no lines"),
    ],
    ids=["header", "fields", "value", "temp", "empty", "header_only"],
)
def test_a_garbled_or_empty_predictions_file_fails(tmp_path, capsys, text, message):
    root = tree(tmp_path)
    (root / "predictions.csv").write_text(text)
    code, _, err = run(root, capsys)
    assert code == 2
    assert "predictions.csv" in err and message in err
    assert len(err.strip().splitlines()) == 1


@pytest.mark.parametrize(
    "text, message",
    [
        (VALUES_HEADER + "read_snm,tt temp=27,high,mV,layout\n", "line 2 value: 'high' is not a number"),
        (VALUES_HEADER + "read_snm,tt temp=27,200,mV\n", "line 2 has 4 fields, not 5"),
        ("row,where,value\nread_snm,tt temp=27,200\n", "the header is 'row,where,value'"),
        (VALUES_HEADER + "read_snm,tt temp=27,200,mV,layout\nread_snm,tt temp=27,210,mV,layout\n", "line 3 repeats row read_snm"),
        ("", "the file is empty"),
    ],
    ids=["value", "fields", "header", "repeat", "empty"],
)
def test_a_garbled_values_file_fails(tmp_path, capsys, text, message):
    root = tree(tmp_path)
    (root / "signoff" / "rsp14t" / "spec" / "values.csv").write_text(text)
    code, _, err = run(root, capsys)
    assert code == 2
    assert "values.csv" in err and message in err


def test_a_missing_values_file_fails(tmp_path, capsys):
    root = tree(tmp_path)
    (root / "signoff" / "rsp14t" / "spec" / "values.csv").unlink()
    code, _, err = run(root, capsys)
    assert code == 2
    assert "values.csv: missing, yet rsp14t read_snm snm.read_snm_mv at tt 27 C is neither pending nor without a bench" in err


def test_a_missing_values_file_is_allowed_while_nothing_can_be_measured(tmp_path, capsys):
    root = tree(tmp_path)
    (root / "predictions.csv").write_text(
        HEADER
        + "strongarm,decides,decision.correct,tt,27,1,,>= 1,not measured yet," + NO_SOURCES + "\n"
        + "strongarm,decision_time,decision.decision_ps,tt,27,149.2,ps,<= 150 stretch,not measured yet," + NO_SOURCES + "\n"
    )
    (root / "configs" / "strongarm.toml").write_text('name = "strongarm"\n')
    (root / "pending").write_text("strongarm:spec:decides         the decision bench is not built yet\n")
    code, out, _ = run(root, capsys)
    assert code == 0
    assert "agree 0, listed miss 0, miss 0, pending 1, no bench yet 1" in out


@pytest.mark.parametrize("name", ["pending", "misses", "configs"])
def test_a_missing_input_fails(tmp_path, capsys, name):
    root = tree(tmp_path)
    code, _, err = run(root, capsys, **{name: tmp_path / "none"})
    assert code == 2
    assert "none" in err and "cannot read" in err


def test_a_pending_key_without_a_reason_fails(tmp_path, capsys):
    root = tree(tmp_path)
    (root / "pending").write_text("rsp14t:spec:strike_s0*\n")
    code, _, err = run(root, capsys)
    assert code == 2
    assert "pending: line 1 gives key rsp14t:spec:strike_s0* without a reason" in err


def test_a_block_without_a_specification_fails(tmp_path, capsys):
    root = tree(tmp_path)
    add_line(root, "nokit,read_snm,snm.read_snm_mv,tt,27,220,mV,>= 120,not measured yet,")
    code, _, err = run(root, capsys)
    assert code == 2
    assert "block nokit, which has no specification" in err


def other_digest(digest):
    # change the last character of a sha256
    return digest[:-1] + ("0" if digest[-1] != "0" else "1")


def set_sources(root, netlist=None, netlist_sha=None, extracted=None, extracted_sha=None):
    path = root / "predictions.csv"
    lines = list(csv.reader(path.read_text().splitlines()))
    for line in lines[1:]:
        for index, value in zip(range(10, 14), (netlist, netlist_sha, extracted, extracted_sha)):
            if value is not None:
                line[index] = value
    with path.open("w", newline="") as handle:
        csv.writer(handle).writerows(lines)


def set_report(root, text, block="rsp14t"):
    (root / "signoff" / block / "report.json").write_text(text)


def report_text(inputs):
    return json.dumps({"name": "rsp14t", "inputs": inputs}, indent=1) + "\n"


def test_a_netlist_hash_of_the_predictions_that_differs_in_one_character_fails(tmp_path, capsys):
    root = tree(tmp_path)
    changed = other_digest(CASE_NETLIST_SHA)
    set_sources(root, netlist_sha=changed)
    code, out, err = run(root, capsys)
    assert code == 2
    assert f"rsp14t: the predictions were made from build/netlist/rsp14t.spice (sha256 {changed}), " in err
    assert f"but the sign-off run from build/netlist/rsp14t.spice (sha256 {CASE_NETLIST_SHA})" in err
    assert len(err.strip().splitlines()) == 1
    assert "PASS" not in out


def test_a_netlist_hash_of_the_report_that_differs_in_one_character_fails(tmp_path, capsys):
    root = tree(tmp_path)
    changed = other_digest(CASE_NETLIST_SHA)
    inputs = json.loads((root / "signoff" / "rsp14t" / "report.json").read_text())["inputs"]
    set_report(root, report_text(inputs | {"build/netlist/rsp14t.spice": changed}))
    code, _, err = run(root, capsys)
    assert code == 2
    assert f"(sha256 {CASE_NETLIST_SHA}), but the sign-off run from build/netlist/rsp14t.spice (sha256 {changed})" in err


def test_an_extraction_hash_of_the_predictions_that_differs_in_one_character_fails(tmp_path, capsys):
    root = tree(tmp_path)
    changed = other_digest(CASE_EXTRACTED_SHA)
    set_sources(root, extracted_sha=changed)
    code, _, err = run(root, capsys)
    assert code == 2
    assert f"the predictions were made from build/extracted/rsp14t.spice (sha256 {changed})" in err
    assert f"netlists/rsp14t.spice (sha256 {CASE_EXTRACTED_SHA})" in err


def test_an_extracted_cell_of_the_run_that_differs_in_one_character_fails(tmp_path, capsys):
    root = tree(tmp_path)
    path = root / "signoff" / "rsp14t" / "netlists" / "rsp14t.spice"
    path.write_text(path.read_text().replace(".ends", ".endS"))
    changed = hashlib.sha256(path.read_bytes()).hexdigest()
    code, _, err = run(root, capsys)
    assert code == 2
    assert f"(sha256 {CASE_EXTRACTED_SHA}), but the sign-off run measured {path} (sha256 {changed})" in err


def test_a_missing_report_fails(tmp_path, capsys):
    root = tree(tmp_path)
    (root / "signoff" / "rsp14t" / "report.json").unlink()
    code, _, err = run(root, capsys)
    assert code == 2
    assert "report.json: missing, so the netlist of the sign-off run beside values.csv is unknown" in err


@pytest.mark.parametrize(
    "text, message",
    [
        ('{"name": "rsp14t"}\n', "no 'inputs' object"),
        ('{"name": "rsp14t", "inputs": []}\n', "no 'inputs' object"),
        ('["rsp14t"]\n', "no 'inputs' object"),
        ('{"name": "rsp14t", "inputs": {\n', "not JSON"),
        ("", "not JSON"),
        ('{"inputs": {"build/netlist/rsp14t.spice": "5380cc10"}}\n', "input build/netlist/rsp14t.spice has '5380cc10', not a sha256"),
    ],
    ids=["no_inputs", "inputs_not_an_object", "not_an_object", "cut_short", "empty", "short_hash"],
)
def test_a_report_without_inputs_or_garbled_fails(tmp_path, capsys, text, message):
    root = tree(tmp_path)
    set_report(root, text)
    code, _, err = run(root, capsys)
    assert code == 2
    assert "report.json" in err and message in err
    assert len(err.strip().splitlines()) == 1


def test_predictions_without_a_netlist_fail_against_a_run_that_lists_one(tmp_path, capsys):
    root = tree(tmp_path)
    set_sources(root, netlist="none", netlist_sha="")
    code, _, err = run(root, capsys)
    assert code == 2
    assert f"rsp14t: the predictions used no netlist, but the sign-off run read build/netlist/rsp14t.spice (sha256 {CASE_NETLIST_SHA})" in err


def test_predictions_of_a_netlist_fail_against_a_run_that_lists_none(tmp_path, capsys):
    root = tree(tmp_path)
    set_report(root, report_text({}))
    code, _, err = run(root, capsys)
    assert code == 2
    assert f"(sha256 {CASE_NETLIST_SHA}), but the sign-off run from no build/netlist/rsp14t.spice" in err


def test_predictions_without_an_extraction_fail_against_a_run_that_extracted(tmp_path, capsys):
    root = tree(tmp_path)
    set_sources(root, extracted="none", extracted_sha="")
    code, _, err = run(root, capsys)
    assert code == 2
    assert f"the predictions used no extracted netlist, but the sign-off run measured {root}/signoff/rsp14t/netlists/rsp14t.spice" in err


def test_predictions_of_an_extraction_fail_against_a_run_without_one(tmp_path, capsys):
    root = tree(tmp_path)
    (root / "signoff" / "rsp14t" / "netlists" / "rsp14t.spice").unlink()
    code, _, err = run(root, capsys)
    assert code == 2
    assert f"(sha256 {CASE_EXTRACTED_SHA}), but the sign-off run measured no extracted cell" in err


def strongarm_case(root, inputs):
    # a comparator run that measured nothing, beside predictions made from no netlist
    (root / "predictions.csv").write_text(
        HEADER
        + "strongarm,decides,decision.correct,tt,27,1,,>= 1,not measured yet," + NO_SOURCES + "\n"
        + "strongarm,decision_time,decision.decision_ps,tt,27,149.2,ps,<= 150 stretch,not measured yet," + NO_SOURCES + "\n"
    )
    (root / "configs" / "strongarm.toml").write_text(
        'name = "strongarm"\n\n[[cell]]\nname = "strongarm"\nlayout = ""\nschematic = "build/netlist/strongarm.spice"\n'
    )
    (root / "pending").write_text("strongarm:spec:decides         the decision bench is not built yet\n")
    folder = root / "signoff" / "strongarm"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(VALUES_HEADER)
    (folder / "report.json").write_text(json.dumps({"name": "strongarm", "inputs": inputs}) + "\n")


def test_a_block_without_a_netlist_passes_when_its_run_lists_none(tmp_path, capsys):
    root = tree(tmp_path)
    strongarm_case(root, {})
    code, out, _ = run(root, capsys)
    assert code == 0
    assert "pending 1, no bench yet 1" in out


def test_a_block_without_a_netlist_fails_when_its_run_lists_one(tmp_path, capsys):
    root = tree(tmp_path)
    digest = hashlib.sha256(b"strongarm").hexdigest()
    strongarm_case(root, {"build/netlist/strongarm.spice": digest})
    code, _, err = run(root, capsys)
    assert code == 2
    assert f"strongarm: the predictions used no netlist, but the sign-off run read build/netlist/strongarm.spice (sha256 {digest})" in err


def test_lines_of_one_block_that_name_different_netlists_fail(tmp_path, capsys):
    root = tree(tmp_path)
    add_line(root, "rsp14t,hold_snm,snm.hold_snm_mv,tt,27,460,mV,>= 200,not measured yet,", sources=SOURCES.replace(CASE_NETLIST_SHA, other_digest(CASE_NETLIST_SHA)))
    code, _, err = run(root, capsys)
    assert code == 2
    assert "predictions.csv: lines 2 and 7 of rsp14t name different netlists or extractions" in err


@pytest.mark.parametrize(
    "sources",
    [
        f",build/netlist/rsp14t.spice,,build/extracted/rsp14t.spice,{CASE_EXTRACTED_SHA}",
        f",none,{CASE_NETLIST_SHA},build/extracted/rsp14t.spice,{CASE_EXTRACTED_SHA}",
        f",build/netlist/rsp14t.spice,{CASE_NETLIST_SHA.upper()},build/extracted/rsp14t.spice,{CASE_EXTRACTED_SHA}",
        f",build/netlist/rsp14t.spice,{CASE_NETLIST_SHA[:-1]},build/extracted/rsp14t.spice,{CASE_EXTRACTED_SHA}",
        f",,,build/extracted/rsp14t.spice,{CASE_EXTRACTED_SHA}",
        f",build/netlist/rsp14t.spice,{CASE_NETLIST_SHA},none,{CASE_EXTRACTED_SHA}",
    ],
    ids=["path_without_hash", "none_with_hash", "upper_case_hash", "short_hash", "empty", "extracted_none_with_hash"],
)
def test_garbled_netlist_columns_fail(tmp_path, capsys, sources):
    root = tree(tmp_path)
    add_line(root, "rsp14t,hold_snm,snm.hold_snm_mv,tt,27,460,mV,>= 200,not measured yet,", sources=sources)
    code, _, err = run(root, capsys)
    assert code == 2
    assert "predictions.csv: line 7 gives " in err and "not a file and its sha256 or none" in err


def test_a_configuration_without_the_block_cell_fails(tmp_path, capsys):
    root = tree(tmp_path)
    path = root / "configs" / "rsp14t.toml"
    path.write_text(path.read_text().replace('[[cell]]\nname = "rsp14t"\n', '[[cell]]\nname = "rsp14t_min"\n'))
    code, _, err = run(root, capsys)
    assert code == 2
    assert "rsp14t.toml: no [[cell]] named rsp14t, so its schematic is unknown" in err


def test_predictions_of_the_n4_wide_sizing_fail_against_the_committed_run(tmp_path, capsys):
    root = fixture_tree(tmp_path)

    # take the netlist columns that predict writes for the n4_wide sizing and its own netlist
    sizing = n4_wide_sizing(tmp_path)
    netlist = write_netlist(load_sizing(sizing), tmp_path / "n4_wide" / "rsp14t.spice")
    sources = predict.cell_sources(sizing, netlist, None, None)
    print(f"n4_wide sources: {sources}")

    # set them, and the review's read SNM of 102 mV at ff and 125 C, on the rsp14t lines of the real run
    path = root / "predictions.csv"
    lines = list(csv.reader(path.read_text().splitlines()))
    for line in lines[1:]:
        if line[0] == "rsp14t":
            line[10:14] = sources
        if line[1:5] == ["read_snm", "snm.read_snm_mv", "ff", "125"]:
            line[5] = "102"
    with path.open("w", newline="") as handle:
        csv.writer(handle).writerows(lines)

    # set them beside the run of the committed sizing
    committed = json.loads((root / "signoff" / "rsp14t" / "report.json").read_text())["inputs"]["build/netlist/rsp14t.spice"]
    n4_wide = hashlib.sha256(netlist.read_bytes()).hexdigest()
    assert sources[1] == n4_wide != committed
    code, out, err = run(root, capsys)
    assert code == 2
    assert f"rsp14t: the predictions were made from {netlist} (sha256 {n4_wide}), " in err
    assert f"but the sign-off run from build/netlist/rsp14t.spice (sha256 {committed})" in err
    assert "agree" not in out and "PASS" not in out


def fixture_tree(tmp_path):
    # restore the run.log and post.log names, which the repository ignores
    root = tmp_path / "fixture"
    shutil.copytree(FIXTURE, root)
    for path in root.rglob("*.log.txt"):
        path.rename(path.with_name(path.name.removesuffix(".txt")))
    (root / "misses.toml").write_text("# no point is listed as a miss\n")

    # stand in for the run's extracted cell, which the repository does not keep, and name its hash
    extracted = root / "signoff" / "rsp14t" / "netlists" / "rsp14t.spice"
    extracted.parent.mkdir(parents=True)
    extracted.write_text("* rsp14t: stand-in for the extracted cell of the copied run\n.subckt rsp14t BL BLB WL VDD VSS\n.ends\n")
    digest = hashlib.sha256(extracted.read_bytes()).hexdigest()
    path = root / "predictions.csv"
    lines = list(csv.reader(path.read_text().splitlines()))
    column = lines[0].index("extracted_sha256")
    for line in lines[1:]:
        if line[0] == "rsp14t":
            line[column] = digest
    with path.open("w", newline="") as handle:
        csv.writer(handle).writerows(lines)
    return root


def test_the_real_run_has_a_figure_for_every_measured_row(tmp_path, capsys):
    root = fixture_tree(tmp_path)
    code, out, _ = run(root, capsys)
    summary = out.rstrip().splitlines()[-1]
    print(f"summary: {summary}")
    assert summary.startswith("predictions beside ngspice: agree ")
    assert code == 0

    table = verdicts(root)
    measured = [line for line in table.values() if line["row"] in ("hold_snm", "read_snm", "write_margin", "leakage")]
    measured += [line for line in table.values() if line["row"] == "write_time" and line["figure"] == "write_time.write_time_ps"]
    measured += [table[("write_time", f"write_time.write_{value}_ps", "ss", temp)] for value in (0, 1) for temp in ("-40", "27", "125")]
    print(f"{len(measured)} lines of the measured rows")
    assert len(measured) == 15 * 4 + 3 + 6
    for line in measured:
        assert line["ngspice"] != predictions.NOT_MEASURED, line
        assert line["verdict"] == "agree", line
    assert table[("write_time", "write_time.write_0_ps", "ss", "-40")]["ngspice"] == "2511.52"


def test_a_missing_write_time_run_of_the_real_run_fails(tmp_path, capsys):
    root = fixture_tree(tmp_path)

    # remove the write_time run at ss and -40 C and its line of values.csv
    shutil.rmtree(root / "signoff" / "rsp14t" / "spec" / "write_time" / "ss_temp_-40")
    path = root / "signoff" / "rsp14t" / "spec" / "values.csv"
    text = path.read_text()
    path.write_text("".join(line for line in text.splitlines(keepends=True) if not line.startswith("write_time,ss temp=-40,")))
    assert path.read_text() != text

    code, out, _ = run(root, capsys)
    assert code == 1
    table = verdicts(root)
    for figure in ("write_time.write_time_ps", "write_time.write_0_ps", "write_time.write_1_ps"):
        assert table[("write_time", figure, "ss", "-40")]["verdict"] == "missing"
        assert f"missing: rsp14t write_time {figure} at ss -40 C" in out
    assert "missing 3" in out
    assert out.rstrip().endswith("FAIL")


def test_hand_check_of_read_snm_at_ff_125(tmp_path, capsys):
    root = fixture_tree(tmp_path)
    run(root, capsys)
    with (FIXTURE / "predictions.csv").open() as handle:
        predicted = next(
            float(line["predicted"]) for line in csv.DictReader(handle) if (line["row"], line["corner"], line["temp"]) == ("read_snm", "ff", "125")
        )
    with (FIXTURE / "signoff" / "rsp14t" / "spec" / "values.csv").open() as handle:
        measured = next(float(line["value"]) for line in csv.DictReader(handle) if (line["row"], line["where"]) == ("read_snm", "ff temp=125"))
    reported = verdicts(root)[("read_snm", "snm.read_snm_mv", "ff", "125")]["ratio"]
    print(f"read_snm at ff 125 C: predicted {predicted} mV, ngspice {measured} mV, ratio {predicted / measured:.6g}, reported {reported}")
    assert reported == f"{predicted / measured:.6g}"


def test_make_predictions_runs_the_module():
    assert shutil.which("make"), "make is not on the PATH"
    # drop the flags of a make that runs pytest, which would print directory lines around the command
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    result = subprocess.run(["make", "--no-print-directory", "-n", "predictions"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip().splitlines()[-1].endswith("-m sizer.predictions")


# ---------------------------------------------------------------- critical charge from the qcrit command bench


def qcrit_tree(tmp_path, log):
    # configure the command bench and write its log at ss and 125 C, as sign-off names it
    root = tree(tmp_path)
    with (root / "configs" / "rsp14t.toml").open("a") as handle:
        handle.write('\n[[bench]]\nname = "qcrit"\ncommand = ".venv/bin/python -m sizer.qcrit bench"\ncell = "rsp14t"\n')
    if log is not None:
        folder = root / "signoff" / "rsp14t" / "spec" / "qcrit" / "ss_temp_125"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(log)
    return root


QCRIT_LOG = "critical_charge_qb_stored_1_fc = 57.8906\ncritical_charge_q_stored_0_fc = 56.4844\ncritical_charge_fc = 56.4844\nweakest_is_qb_stored_1 = 0\n"


@pytest.mark.parametrize("predicted, verdict, code", [("64.57", "agree", 0), ("113", "miss", 1)], ids=["1.14", "2.00"])
def test_the_critical_charge_is_read_from_the_command_log(tmp_path, capsys, predicted, verdict, code):
    root = qcrit_tree(tmp_path, QCRIT_LOG)
    add_line(root, f"rsp14t,strike_mc,qcrit.critical_charge_fc,ss,125,{predicted},fC,,not measured yet,Q stored 0")
    result, _, _ = run(root, capsys)
    line = verdicts(root)[("strike_mc", "qcrit.critical_charge_fc", "ss", "125")]
    assert line["ngspice"] == "56.4844"
    assert line["verdict"] == verdict
    assert result == code


def test_a_missing_command_log_of_the_configured_bench_fails(tmp_path, capsys):
    root = qcrit_tree(tmp_path, None)
    add_line(root, "rsp14t,strike_mc,qcrit.critical_charge_fc,ss,125,64.57,fC,,not measured yet,")
    code, _, _ = run(root, capsys)
    assert code == 1
    assert verdicts(root)[("strike_mc", "qcrit.critical_charge_fc", "ss", "125")]["verdict"] == "missing"


@pytest.mark.parametrize(
    "predicted, measured, verdict",
    [("1", "0", "miss"), ("0", "1", "miss"), ("0", "0", "agree"), ("1", "1", "agree")],
    ids=["equations_qb_study_q", "equations_q_study_qb", "both_q", "both_qb"],
)
def test_another_weakest_node_is_a_miss(tmp_path, capsys, predicted, measured, verdict):
    log = QCRIT_LOG.replace("weakest_is_qb_stored_1 = 0", f"weakest_is_qb_stored_1 = {measured}")
    root = qcrit_tree(tmp_path, log)
    add_line(root, f"rsp14t,strike_mc,qcrit.weakest_is_qb_stored_1,ss,125,{predicted},,,not measured yet,")
    code, _, _ = run(root, capsys)
    assert verdicts(root)[("strike_mc", "qcrit.weakest_is_qb_stored_1", "ss", "125")]["verdict"] == verdict
    assert code == (1 if verdict == "miss" else 0)


def test_another_weakest_node_can_stand_as_a_listed_miss(tmp_path, capsys):
    root = qcrit_tree(tmp_path, QCRIT_LOG)
    add_line(root, "rsp14t,strike_mc,qcrit.weakest_is_qb_stored_1,ss,125,1,,,not measured yet,")
    (root / "misses.toml").write_text(
        '[[miss]]\nblock = "rsp14t"\nrow = "strike_mc"\nfigure = "qcrit.weakest_is_qb_stored_1"\ncorner = "ss"\ntemp = "125"\n'
        'reason = "the equations call QB with a stored 1 weakest, the study Q with a stored 0"\n'
    )
    code, out, _ = run(root, capsys)
    assert code == 0
    assert verdicts(root)[("strike_mc", "qcrit.weakest_is_qb_stored_1", "ss", "125")]["verdict"] == "listed miss"


def test_a_figure_printed_twice_with_different_values_fails(tmp_path, capsys):
    root = qcrit_tree(tmp_path, QCRIT_LOG)
    folder = root / "signoff" / "rsp14t" / "spec" / "qcrit" / "ss_temp_125"
    (folder / "run.log").write_text("critical_charge_fc = 57.8906\n")
    add_line(root, "rsp14t,strike_mc,qcrit.critical_charge_fc,ss,125,64.57,fC,,not measured yet,")
    code, _, err = run(root, capsys)
    assert code == 2
    assert "critical_charge_fc is printed with different values" in err


def test_a_mismatch_figure_given_twice_at_one_point_fails(tmp_path, capsys):
    root = tree(tmp_path)
    add_line(root, "rsp14t,strike_mc,strike_mc.flip_weakest#mismatch,tt,27,0,,<= 0.1,not measured yet,nominal devices")
    with (root / "signoff" / "rsp14t" / "spec" / "values.csv").open("a") as handle:
        handle.write('strike_mc,"tt temp=27, mean of 40 samples",0,,layout\nstrike_mc,tt temp=27,0,,layout\n')
    code, _, err = run(root, capsys)
    assert code == 2
    assert "gives row strike_mc at tt temp=27 2 times" in err


# ---------------------------------------------------------------- comparator rows beside its sign-off run

COMPARATOR_CASE = ROOT / "tests" / "cases" / "predictions_strongarm"


def comparator_tree(tmp_path, samples=None):
    # copy the comparator case and write one decides_mismatch value for each of its 40 samples
    root = tmp_path / "comparator"
    shutil.copytree(COMPARATOR_CASE, root)
    samples = samples if samples is not None else {number: "1.0" for number in range(1, 41)}
    with (root / "signoff" / "strongarm" / "spec" / "values.csv").open("a") as handle:
        for number, value in samples.items():
            handle.write(f"decides_mismatch,tt temp=27 sample {number},{value},,schematic\n")
    return root


def set_comparator(root, row, predicted=None, measured=None):
    # replace the predicted figure of a row, or its value in values.csv
    if predicted is not None:
        path = root / "predictions.csv"
        lines = list(csv.reader(path.read_text().splitlines()))
        for line in lines[1:]:
            if line[1] == row:
                line[5] = str(predicted)
        with path.open("w", newline="") as handle:
            csv.writer(handle).writerows(lines)
    if measured is not None:
        path = root / "signoff" / "strongarm" / "spec" / "values.csv"
        lines = list(csv.reader(path.read_text().splitlines()))
        for line in lines[1:]:
            if line[0] == row:
                line[2] = str(measured)
        with path.open("w", newline="") as handle:
            csv.writer(handle).writerows(lines)


def test_the_comparator_case_agrees(tmp_path, capsys):
    root = comparator_tree(tmp_path)
    code, out, _ = run(root, capsys)
    table = verdicts(root)
    assert code == 0
    assert {line["verdict"] for line in table.values()} == {"agree"}
    assert table[("offset_sigma", "offset.offset_mv", "tt", "27")]["ngspice"] == "6"
    assert table[("decision_time", "decision.decision_ps", "tt", "27")]["ngspice"] == "140"
    assert table[("decides_mismatch", "decision.correct", "tt", "27")]["ngspice"] == "1.0"
    assert out.rstrip().endswith("PASS")


@pytest.mark.parametrize("row", ["offset_sigma", "decision_time"])
@pytest.mark.parametrize(
    "predicted, measured, verdict",
    [(19.9, 10, "agree"), (20.1, 10, "miss"), (5.1, 10, "agree"), (4.9, 10, "miss")],
    ids=["above_inside", "above_outside", "below_inside", "below_outside"],
)
def test_a_comparator_figure_is_held_to_a_factor_of_two_in_both_orders(tmp_path, capsys, row, predicted, measured, verdict):
    root = comparator_tree(tmp_path)
    set_comparator(root, row, predicted, measured)
    code, out, _ = run(root, capsys)
    figure = {"offset_sigma": "offset.offset_mv", "decision_time": "decision.decision_ps"}[row]
    line = verdicts(root)[(row, figure, "tt", "27")]
    assert line["verdict"] == verdict
    assert float(line["ratio"]) == pytest.approx(predicted / measured)
    assert code == (0 if verdict == "agree" else 1)
    assert out.rstrip().endswith("PASS" if verdict == "agree" else "FAIL")


def test_a_comparator_miss_can_stand_as_a_listed_miss(tmp_path, capsys):
    root = comparator_tree(tmp_path)
    set_comparator(root, "offset_sigma", 13, 6)
    (root / "misses.toml").write_text(
        '[[miss]]\nblock = "strongarm"\nrow = "offset_sigma"\nfigure = "offset.offset_mv"\ncorner = "tt"\ntemp = "27"\n'
        'reason = "predicted 13 mV against 6 mV"\n'
    )
    code, out, _ = run(root, capsys)
    assert code == 0
    assert verdicts(root)[("offset_sigma", "offset.offset_mv", "tt", "27")]["verdict"] == "listed miss"


def test_an_offset_sigma_under_another_statistic_is_missing(tmp_path, capsys):
    root = comparator_tree(tmp_path)
    path = root / "signoff" / "strongarm" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("sigma of 40 samples", "mean of 40 samples"))
    code, out, _ = run(root, capsys)
    assert code == 1
    assert verdicts(root)[("offset_sigma", "offset.offset_mv", "tt", "27")]["verdict"] == "missing"


@pytest.mark.parametrize("wrong", [1, 40], ids=["first_sample", "last_sample"])
def test_decides_mismatch_takes_its_least_sample(tmp_path, capsys, wrong):
    samples = {number: "1.0" for number in range(1, 41)}
    samples[wrong] = "0.0"
    root = comparator_tree(tmp_path, samples)
    code, out, _ = run(root, capsys)
    line = verdicts(root)[("decides_mismatch", "decision.correct", "tt", "27")]
    assert line["ngspice"] == "0.0"
    assert line["verdict"] == "miss"
    assert code == 1


@pytest.mark.parametrize(
    "samples",
    [{number: "1.0" for number in range(1, 40)}, {number: "1.0" for number in range(1, 42)}, {number: "1.0" for number in range(2, 42)}],
    ids=["39_samples", "41_samples", "samples_2_to_41"],
)
def test_decides_mismatch_needs_every_sample_once(tmp_path, capsys, samples):
    root = comparator_tree(tmp_path, samples)
    code, _, err = run(root, capsys)
    assert code == 2
    assert "gives row decides_mismatch at tt temp=27 for" in err


def test_a_comparator_run_without_its_figures_fails(tmp_path, capsys):
    root = comparator_tree(tmp_path, samples={})
    (root / "signoff" / "strongarm" / "spec" / "values.csv").write_text(VALUES_HEADER)
    code, out, _ = run(root, capsys)
    assert code == 1
    assert {line["verdict"] for line in verdicts(root).values()} == {"missing"}
    assert "missing 4" in out
    assert out.rstrip().endswith("FAIL")


def test_a_comparator_run_without_its_report_fails(tmp_path, capsys):
    root = comparator_tree(tmp_path)
    (root / "signoff" / "strongarm" / "report.json").unlink()
    code, out, err = run(root, capsys)
    assert code == 2
    assert "report.json: missing" in err
    assert "PASS" not in out


def test_a_comparator_report_that_lists_another_netlist_fails(tmp_path, capsys):
    root = comparator_tree(tmp_path)
    path = root / "signoff" / "strongarm" / "report.json"
    report = json.loads(path.read_text())
    digest = report["inputs"]["build/netlist/strongarm.spice"]
    report["inputs"]["build/netlist/strongarm.spice"] = other_digest(digest)
    path.write_text(json.dumps(report))
    code, _, err = run(root, capsys)
    assert code == 2
    assert "strongarm: the predictions were made from build/netlist/strongarm.spice" in err


def test_a_missing_comparator_run_fails(tmp_path, capsys):
    root = comparator_tree(tmp_path)
    shutil.rmtree(root / "signoff" / "strongarm")
    code, out, err = run(root, capsys)
    assert code == 2
    assert "values.csv: missing, yet strongarm" in err
    assert "PASS" not in out


@pytest.mark.parametrize("worst", [1, 40], ids=["first_sample", "last_sample"])
def test_a_row_held_to_a_greatest_value_takes_its_greatest_sample(tmp_path, capsys, monkeypatch, worst):
    # hold decides_mismatch to at most 0 in a copy of the specification, so that its worst sample is the greatest
    limits = tmp_path / "strongarm.limits.toml"
    text = predict.LIMITS["strongarm"].read_text()
    held = 'name = "decides_mismatch"\nfigure = "decision.correct"\nmin = 1\n'
    assert held in text
    limits.write_text(text.replace(held, held.replace("min = 1", "max = 0")))
    monkeypatch.setitem(predictions.LIMITS, "strongarm", limits)

    samples = {number: "0.0" for number in range(1, 41)}
    samples[worst] = "1.0"
    root = comparator_tree(tmp_path, samples)
    set_comparator(root, "decides_mismatch", predicted=0)
    code, _, _ = run(root, capsys)
    line = verdicts(root)[("decides_mismatch", "decision.correct", "tt", "27")]
    assert line["ngspice"] == "1.0"
    assert line["verdict"] == "miss"
    assert code == 1


# a qcrit run in which neither candidate flips up to the bound prints the bound as a lower bound
CENSORED_LOG = ("qb_stored_1: no flip up to 240 fC\nq_stored_0: no flip up to 240 fC\n"
                "no candidate flips up to 240 fC, so the critical charge is at least the bound\n"
                "critical_charge_fc = 240\ncritical_charge_censored = 1\nother_strike_fc = 240\nother_flips = 0\n")


@pytest.mark.parametrize("predicted, verdict, code", [("inf", "beyond the bound", 0), ("121", "beyond the bound", 0), ("119", "miss", 1)],
                         ids=["no_flip", "just_over_half", "just_under_half"])
def test_a_censored_critical_charge_is_a_lower_bound(tmp_path, capsys, predicted, verdict, code):
    root = qcrit_tree(tmp_path, CENSORED_LOG)
    add_line(root, f"rsp14t,strike_mc,qcrit.critical_charge_fc,ss,125,{predicted},fC,,not measured yet,")
    result, out, _ = run(root, capsys)
    line = verdicts(root)[("strike_mc", "qcrit.critical_charge_fc", "ss", "125")]
    assert line["ngspice"] == "240"
    assert line["verdict"] == verdict
    assert result == code
    assert "beyond the bound" in out


def test_a_censored_run_prints_no_weakest_node_and_that_is_no_miss(tmp_path, capsys):
    root = qcrit_tree(tmp_path, CENSORED_LOG)
    add_line(root, "rsp14t,strike_mc,qcrit.weakest_is_qb_stored_1,ss,125,1,,,not measured yet,")
    code, _, _ = run(root, capsys)
    assert verdicts(root)[("strike_mc", "qcrit.weakest_is_qb_stored_1", "ss", "125")]["verdict"] == "beyond the bound"
    assert code == 0


def test_a_prediction_of_no_flip_against_a_measured_charge_is_an_error(tmp_path, capsys):
    root = qcrit_tree(tmp_path, QCRIT_LOG + "critical_charge_censored = 0\n")
    add_line(root, "rsp14t,strike_mc,qcrit.critical_charge_fc,ss,125,inf,fC,,not measured yet,")
    code, _, _ = run(root, capsys)
    assert verdicts(root)[("strike_mc", "qcrit.critical_charge_fc", "ss", "125")]["verdict"] == "error"
    assert code == 1


def test_a_garbled_censored_flag_cannot_be_judged(tmp_path, capsys):
    root = qcrit_tree(tmp_path, CENSORED_LOG.replace("critical_charge_censored = 1", "critical_charge_censored = 2"))
    add_line(root, "rsp14t,strike_mc,qcrit.critical_charge_fc,ss,125,inf,fC,,not measured yet,")
    code, _, err = run(root, capsys)
    assert code == 2
    assert "critical_charge_censored = 2, not 0 or 1" in err
