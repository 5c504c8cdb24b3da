"""Tile read bench and its post script"""

from pathlib import Path

import numpy as np
import pytest

from sizer.benches import (RESOLVED_SPLIT_MV, TILE_VECTORS, BenchError, post_tile_read, tile_reads,
                           write_bench)

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
STEP = 3e-9
DT = 10e-12

# the bench's pattern: row 0 written (1, 0), row 1 written (0, 1), then reads
WRITES = [("write", 0, (1, 0), None), ("write", 1, (0, 1), None)]


def read(row, outputs=None, splits=(500.0, 500.0)):
    """A read step: outputs as (OUTP, OUTN) levels by column, splits as BL - BLB in mV by column."""
    return ("read", row, outputs, splits)


def waves(steps, vdd=VDD, clock_pulse=0.8e-9, rows_high=None):
    t = np.arange(0.0, len(steps) * STEP + DT / 2, DT)
    names = [name[2:-1] for name in TILE_VECTORS]
    wave = {name: np.zeros_like(t) for name in names}
    wave["vdd"][:] = vdd
    for net in ("bl0", "blb0", "bl1", "blb1"):
        wave[net][:] = vdd
    stored = {}

    # draw each step from its start
    for k, (kind, row, values, splits) in enumerate(steps):
        t0 = k * STEP
        wl = (t >= t0 + 0.5e-9) & (t < t0 + 1.5e-9)
        for high_row in (rows_high or {}).get(k, (row,)):
            wave[f"wl{high_row}"][wl] = vdd
        if kind == "write":
            stored[row] = values
            drive = (t >= t0 + 0.4e-9) & (t < t0 + 1.6e-9)
            wave["we"][drive] = vdd
            for column, bit in enumerate(values):
                wave[f"bl{column}"][drive] = vdd * bit
                wave[f"blb{column}"][drive] = vdd * (1 - bit)
            continue

        # a read splits the bitlines from WL's rise and decides after the clock rises
        clock = (t >= t0 + 0.8e-9) & (t < t0 + 0.8e-9 + clock_pulse)
        wave["clk"][clock] = vdd
        split_window = (t >= t0 + 0.5e-9) & (t < t0 + 1.5e-9)
        decided = (t >= t0 + 0.9e-9) & (t < t0 + 0.8e-9 + clock_pulse)
        for column in (0, 1):
            split_v = splits[column] / 1000
            wave[f"bl{column}"][split_window] = vdd - max(0.0, -split_v)
            wave[f"blb{column}"][split_window] = vdd - max(0.0, split_v)
            if values is None:
                bit = stored.get(row, (1, 1))[column]
                outp, outn = (vdd, 0.0) if bit else (0.0, vdd)
            else:
                outp, outn = values[column]
            wave[f"outp{column}"][decided] = outp
            wave[f"outn{column}"][decided] = outn
    result = {"time": t}
    result.update({f"v({name})": values for name, values in wave.items()})
    return result


def right_splits(row):
    # row 0 stores (1, 0) and row 1 stores (0, 1), so a right split has the stored bit's sign
    return (500.0, -500.0) if row == 0 else (-500.0, 500.0)


def pattern(reads_row0=6, reads_row1=6):
    return WRITES + [read(0, splits=right_splits(0))] * reads_row0 + [read(1, splits=right_splits(1))] * reads_row1


def test_right_reads_are_counted_and_none_is_wrong():
    print("the bench's pattern with every read right")
    reads = tile_reads(waves(pattern()))
    assert len(reads) == 24
    assert not any(r.wrong for r in reads)
    assert [r.stored for r in reads[:2]] == [1, 0]
    assert [r.stored for r in reads[-2:]] == [0, 1]
    assert min(r.split_mv for r in reads) == pytest.approx(500.0, abs=0.5)


def test_a_wrong_bit_is_a_wrong_read():
    print("column 1 of the third read of row 0 returns a 1")
    steps = pattern()
    steps[4] = read(0, outputs=((VDD, 0.0), (VDD, 0.0)), splits=right_splits(0))
    reads = tile_reads(waves(steps))
    wrong = [r for r in reads if r.wrong]
    assert [(r.row, r.column, r.read, r.stored) for r in wrong] == [(0, 1, 1, 0)]
    assert wrong[0].wrong_bit and not wrong[0].short_split


@pytest.mark.parametrize("outputs", [((VDD, VDD), (VDD, 0.0)), ((0.0, 0.0), (VDD, 0.0))])
def test_an_undecided_comparator_is_a_wrong_read(outputs):
    print("both outputs of column 0 on one side of half VDD")
    steps = pattern(reads_row0=0, reads_row1=1)
    steps[2] = read(1, outputs=outputs, splits=right_splits(1))
    reads = tile_reads(waves(steps))
    assert reads[0].read is None and reads[0].wrong
    assert not reads[1].wrong


@pytest.mark.parametrize("level, decided", [(0.5 * VDD + 0.002, True), (0.5 * VDD - 0.002, False)])
def test_an_output_just_past_half_vdd_decides(level, decided):
    print(f"OUTP of column 0 at {level:.3f} V with OUTN low")
    steps = pattern(reads_row0=1, reads_row1=0)
    steps[2] = read(0, outputs=((level, 0.0), (0.0, VDD)), splits=right_splits(0))
    reads = tile_reads(waves(steps))
    assert (reads[0].read == 1) is decided
    assert reads[0].wrong is not decided


@pytest.mark.parametrize("split_mv, short", [(RESOLVED_SPLIT_MV + 1, False), (RESOLVED_SPLIT_MV - 1, True)])
def test_a_split_just_under_the_comparators_split_is_a_wrong_read(split_mv, short):
    print(f"a right bit from a split of {split_mv} mV")
    steps = pattern(reads_row0=1, reads_row1=0)
    steps[2] = read(0, splits=(split_mv, -500.0))
    reads = tile_reads(waves(steps))
    assert reads[0].split_mv == pytest.approx(split_mv, abs=0.01)
    assert reads[0].short_split is short and reads[0].wrong is short
    assert not reads[0].wrong_bit


def test_a_split_against_the_stored_bit_is_negative():
    print("BL below BLB while the cell stores a 1")
    steps = pattern(reads_row0=1, reads_row1=0)
    steps[2] = read(0, splits=(-200.0, -500.0))
    reads = tile_reads(waves(steps))
    assert reads[0].split_mv == pytest.approx(-200.0, abs=0.01)
    assert reads[0].wrong


@pytest.mark.parametrize("first, second", [(80.0, 60.0), (60.0, 80.0)])
def test_the_least_split_is_found_in_either_order(tmp_path, first, second, monkeypatch):
    print(f"splits of {first} and {second} mV in rows 0 and 1")
    steps = WRITES + [read(0, splits=(first, -500.0)), read(1, splits=(-500.0, second))]
    data = waves(steps)
    monkeypatch.setattr("sizer.benches.read_raw", lambda path, names: data)
    figures = dict(post_tile_read(tmp_path))
    assert figures["least_split_mv"] == pytest.approx(60.0, abs=0.01)
    assert figures["least_split_row"] == (1 if second < first else 0)
    assert figures["reads"] == 4 and figures["wrong_reads"] == 0


def test_the_post_counts_wrong_reads_by_row(tmp_path, monkeypatch):
    print("one wrong bit in row 1 and one short split in row 0")
    steps = pattern(reads_row0=2, reads_row1=2)
    steps[3] = read(0, splits=(10.0, -500.0))
    steps[5] = read(1, outputs=((0.0, VDD), (0.0, VDD)), splits=right_splits(1))
    data = waves(steps)
    monkeypatch.setattr("sizer.benches.read_raw", lambda path, names: data)
    figures = dict(post_tile_read(tmp_path))
    assert figures["wrong_reads"] == 2
    assert figures["wrong_bits"] == 1 and figures["short_splits"] == 1
    assert figures["wrong_reads_row0"] == 1 and figures["wrong_reads_row1"] == 1


def test_a_read_before_its_row_is_written_is_refused():
    print("row 1 read before it was written")
    steps = [WRITES[0], read(1, splits=right_splits(1))]
    with pytest.raises(BenchError, match="before it was written"):
        tile_reads(waves(steps))


def test_a_read_with_both_word_lines_high_is_refused():
    print("both word lines high at the clock")
    steps = pattern(reads_row0=1, reads_row1=0)
    with pytest.raises(BenchError, match="2 word lines are high"):
        tile_reads(waves(steps, rows_high={2: (0, 1)}))


def test_a_clock_that_never_falls_is_refused():
    print("the last clock pulse runs past the end of the run")
    steps = pattern(reads_row0=1, reads_row1=0)
    with pytest.raises(BenchError, match="never falls"):
        tile_reads(waves(steps, clock_pulse=2.5e-9))


def test_a_run_without_a_clock_is_refused():
    print("writes only")
    with pytest.raises(BenchError, match="never rises"):
        tile_reads(waves(WRITES))


def test_a_clock_while_writing_is_refused():
    print("the comparators clocked during a write")
    data = waves(pattern(reads_row0=1, reads_row1=0))
    data["v(clk)"][(data["time"] > 0.8e-9) & (data["time"] < 1.2e-9)] = VDD
    with pytest.raises(BenchError, match="while WE is high"):
        tile_reads(data)


def test_a_weak_write_is_refused():
    print("a write that leaves BL and BLB 0.3 V apart")
    data = waves(pattern(reads_row0=1, reads_row1=0))
    drive = (data["time"] >= 0.4e-9) & (data["time"] < 1.6e-9)
    data["v(bl0)"][drive] = 0.75
    data["v(blb0)"][drive] = 0.45
    with pytest.raises(BenchError, match="only 300 mV apart"):
        tile_reads(data)


def test_a_missing_waveform_is_refused(tmp_path):
    print("no tile_read.raw in the run folder")
    with pytest.raises(BenchError, match="tile_read.raw is missing"):
        post_tile_read(tmp_path)


def test_a_garbled_waveform_is_refused(tmp_path):
    print("a tile_read.raw that is not a raw file")
    (tmp_path / "tile_read.raw").write_text("Title: nothing\nthis is not a waveform\n")
    with pytest.raises(BenchError, match="cannot read the waveform"):
        post_tile_read(tmp_path)


def test_the_written_deck_takes_the_tile_and_names_the_comparator(tmp_path):
    print("write the tile_read deck at ss and -40 C")
    cell = tmp_path / "tile.spice"
    cell.write_text(".subckt rsp14t_tile BL0 BLB0 BL1 BLB1 WL0 WL1 VDD VSS\n.ends\n")
    deck = write_bench("tile_read", "ss", -40, cell=cell, folder=tmp_path / "run")
    text = deck.read_text()
    assert (tmp_path / "run" / "rsp14t_tile.spice").is_file()
    assert ".include rsp14t_tile.spice" in text
    assert f".include {ROOT}/build/netlist/strongarm.spice" in text
    assert "$ROOT" not in text
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".temp -40" in text
