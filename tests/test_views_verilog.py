"""Behavioural Verilog views of the cell and the comparator"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sizer.benches import EXTRACTED, deck_text, fill_folder, run_bench

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "views"
BENCHES = ROOT / "tests" / "verilog"
CASES = ROOT / "tests" / "cases" / "views"
VDD_MV = 1200.0
# a read decides only with at least this much between the bitlines
SENSE_MV = 100.0
# a stored value counts only with Q and QB at least this far apart
STORED_MV = 0.9 * VDD_MV
# the vector list: write 1, read, write 0, read, hold, with the stored value after each step
STEPS_STORED = (1, 1, 0, 0, 0)
READS = 2
ICARUS_FIGURE = re.compile(r"^(read_\d+|stored)\s*=\s*(\S+)")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on the PATH"
    return path


def run(command, cwd):
    print("running", " ".join(str(part) for part in command))
    return subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True, timeout=60)


def simulate(folder, sources):
    # compile with Icarus as Verilog-2005 and run the testbench
    binary = Path(folder) / "sim.vvp"
    compiled = run([tool("iverilog"), "-g2005", "-o", binary, *sources], folder)
    if compiled.returncode != 0:
        return compiled
    return run([tool("vvp"), "-n", binary], folder)


def lint(folder, model):
    result = run([tool("verilator"), "--lint-only", "-Wall", model], folder)
    output = result.stdout + result.stderr
    warnings = [line for line in output.splitlines() if line.startswith(("%Warning", "%Error"))]
    return result.returncode, warnings


def planted(tmp_path, name, swaps):
    # copy a model with each piece of text replaced exactly once
    text = (VIEWS / f"{name}.v").read_text()
    pattern = re.compile("|".join(re.escape(old) for old in swaps))
    text, count = pattern.subn(lambda match: swaps[match.group(0)], text)
    assert count == len(swaps), f"{count} replacements for {len(swaps)} planted changes"
    folder = tmp_path / "planted"
    folder.mkdir()
    (folder / f"{name}.v").write_text(text)
    return folder / f"{name}.v"


# ---------------------------------------------------------------- testbenches


@pytest.mark.parametrize("name", ["rsp14t", "strongarm"])
def test_testbench_passes(tmp_path, name):
    result = simulate(tmp_path, [VIEWS / f"{name}.v", BENCHES / f"tb_{name}.v"])
    output = result.stdout + result.stderr
    print(output)
    assert result.returncode == 0, output
    assert "FAIL" not in output
    assert output.count("PASS") >= 7
    assert "all checks passed" in output


@pytest.mark.parametrize("name", ["rsp14t", "strongarm"])
def test_model_passes_verilator_lint(tmp_path, name):
    code, warnings = lint(tmp_path, VIEWS / f"{name}.v")
    assert code == 0 and not warnings, "\n".join(warnings)


def test_lint_reports_an_unused_signal(tmp_path):
    # one unused wire is just past the limit of no warning
    model = planted(tmp_path, "rsp14t", {"    reg state;\n": "    reg state;\n    wire spare = WL;\n"})
    code, warnings = lint(model.parent, model)
    assert code != 0 and any("UNUSED" in line for line in warnings)


def test_read_on_the_stored_1_side_fails_the_testbench(tmp_path):
    model = planted(tmp_path, "rsp14t", {
        "(state ? 1'bz : 1'b0)": "(state ? 1'b0 : 1'bz)",
        "(state ? 1'b0 : 1'bz)": "(state ? 1'bz : 1'b0)",
        "pull_bl = selected && (state === 1'b0)": "pull_bl = selected && (state === 1'b1)",
        "pull_blb = selected && (state === 1'b1)": "pull_blb = selected && (state === 1'b0)",
    })
    result = simulate(model.parent, [model, BENCHES / "tb_rsp14t.v"])
    print(result.stdout)
    assert result.returncode != 0
    assert "FAIL read after write 1" in result.stdout


def test_outputs_reset_high_fail_the_testbench(tmp_path):
    model = planted(tmp_path, "strongarm", {
        "end else if (CLK === 1'b0) begin\n            OUTP = 1'b0;\n            OUTN = 1'b0;":
        "end else if (CLK === 1'b0) begin\n            OUTP = 1'b1;\n            OUTN = 1'b1;",
    })
    result = simulate(model.parent, [model, BENCHES / "tb_strongarm.v"])
    print(result.stdout)
    assert result.returncode != 0
    assert "FAIL reset while CLK is low" in result.stdout


def test_model_that_does_not_compile_fails(tmp_path):
    model = tmp_path / "rsp14t.v"
    model.write_text((VIEWS / "rsp14t.v").read_text().replace("endmodule", ""))
    result = simulate(tmp_path, [model, BENCHES / "tb_rsp14t.v"])
    assert result.returncode != 0


# ---------------------------------------------------------------- vectors against ngspice


def read_value(name, millivolts):
    # BL above BLB reads 1
    if abs(millivolts) < SENSE_MV:
        raise ValueError(f"{name} = {millivolts} mV is under the {SENSE_MV} mV needed to decide")
    return 1 if millivolts > 0 else 0


def stored_value(name, millivolts):
    if abs(millivolts) < STORED_MV:
        raise ValueError(f"{name} = {millivolts} mV leaves Q and QB less than {STORED_MV} mV apart")
    return 1 if millivolts > 0 else 0


def spice_values(figures):
    def one(name):
        values = figures.get(name, [])
        if len(values) != 1:
            raise ValueError(f"the deck printed {len(values)} values of {name}, not one")
        return values[0]

    reads = [read_value(f"read_{n}_mv", one(f"read_{n}_mv")) for n in range(1, READS + 1)]
    stored = [stored_value(f"stored_{n}_mv", one(f"stored_{n}_mv")) for n in range(1, len(STEPS_STORED) + 1)]
    return reads, stored


def icarus_values(text):
    values = {}
    for line in text.splitlines():
        match = ICARUS_FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in values:
            raise ValueError(f"{name} printed twice")
        if value not in ("0", "1"):
            raise ValueError(f"{name} is not a bit: {line.strip()!r}")
        values[name] = int(value)
    names = [f"read_{n}" for n in range(1, READS + 1)] + ["stored"]
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"the Icarus run printed no {', '.join(missing)}")
    return [values[f"read_{n}"] for n in range(1, READS + 1)], values["stored"]


def compare(spice, icarus):
    spice_reads, spice_stored = spice
    icarus_reads, icarus_stored = icarus
    if spice_reads != icarus_reads:
        raise AssertionError(f"ngspice read {spice_reads}, the model read {icarus_reads}")
    if spice_stored[-1] != icarus_stored:
        raise AssertionError(f"ngspice holds {spice_stored[-1]} after the hold, the model {icarus_stored}")


@pytest.fixture(scope="module")
def spice_figures(tmp_path_factory):
    tool("ngspice")
    folder = tmp_path_factory.mktemp("vectors")
    text = deck_text((CASES / "vectors.sp").read_text(), "tt", 27)
    deck = fill_folder(folder, EXTRACTED, text)
    figures = run_bench("vectors", deck.parent, timeout_s=120)
    for name, values in sorted(figures.items()):
        print(f"{name} = {values}")
    return figures


def icarus_vectors(folder, model=VIEWS / "rsp14t.v"):
    result = simulate(folder, [model, CASES / "vectors.v"])
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    return icarus_values(result.stdout)


def test_model_reads_what_the_extracted_cell_reads(spice_figures, tmp_path):
    spice = spice_values(spice_figures)
    assert spice[1] == list(STEPS_STORED), f"ngspice stored {spice[1]} after the steps"
    compare(spice, icarus_vectors(tmp_path))


def test_read_of_a_1_keeps_bl_high_and_pulls_blb_down(spice_figures):
    # read 1 follows write 1, so BL stays near its precharge and BLB falls
    (read_1,), (read_2,) = spice_figures["read_1_mv"], spice_figures["read_2_mv"]
    assert read_1 > SENSE_MV and read_2 < -SENSE_MV
    assert spice_figures["bl_1"][0] > 0.9 * VDD_MV / 1000 and spice_figures["blb_1"][0] < 0.1 * VDD_MV / 1000


def test_planted_model_differs_from_the_extracted_cell(spice_figures, tmp_path):
    model = planted(tmp_path, "rsp14t", {
        "(state ? 1'bz : 1'b0)": "(state ? 1'b0 : 1'bz)",
        "(state ? 1'b0 : 1'bz)": "(state ? 1'bz : 1'b0)",
        "pull_bl = selected && (state === 1'b0)": "pull_bl = selected && (state === 1'b1)",
        "pull_blb = selected && (state === 1'b1)": "pull_blb = selected && (state === 1'b0)",
    })
    with pytest.raises(AssertionError, match="ngspice read"):
        compare(spice_values(spice_figures), icarus_vectors(tmp_path, model))


def test_reads_in_a_different_order_differ():
    with pytest.raises(AssertionError, match="ngspice read"):
        compare(([1, 0], [1, 1, 0, 0, 0]), ([0, 1], 0))
    with pytest.raises(AssertionError, match="ngspice read"):
        compare(([0, 1], [1, 1, 0, 0, 0]), ([1, 0], 0))
    with pytest.raises(AssertionError, match="after the hold"):
        compare(([1, 0], [1, 1, 0, 0, 0]), ([1, 0], 1))


def test_read_just_under_the_sense_limit_is_undecided():
    assert read_value("read_1_mv", SENSE_MV) == 1
    assert read_value("read_1_mv", -SENSE_MV) == 0
    with pytest.raises(ValueError, match="needed to decide"):
        read_value("read_1_mv", SENSE_MV - 0.1)
    with pytest.raises(ValueError, match="apart"):
        stored_value("stored_5_mv", -(STORED_MV - 0.1))


def test_missing_or_garbled_figures_fail():
    figures = {f"read_{n}_mv": [1000.0 * (-1) ** (n + 1)] for n in (1, 2)}
    figures.update({f"stored_{n}_mv": [1200.0] for n in range(1, 5)})
    with pytest.raises(ValueError, match="stored_5_mv"):
        spice_values(figures)
    with pytest.raises(ValueError, match="read_2"):
        icarus_values("read_1 = 1\nstored = 0\n")
    with pytest.raises(ValueError, match="not a bit"):
        icarus_values("read_1 = 1\nread_2 = undecided (BL BLB = zz)\nstored = 0\n")
    with pytest.raises(ValueError, match="twice"):
        icarus_values("read_1 = 1\nread_1 = 1\nread_2 = 0\nstored = 0\n")
