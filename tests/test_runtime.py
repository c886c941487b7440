"""Short tests of measure/runtime.py: run folders with known file times, both orders, and bad folders."""

import os

import pytest

from measure import runtime


def make_run(top, path, start, seconds):
    folder = top / path
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("run.log.cmd", start), ("run.log", start + seconds)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (stamp, stamp))
    return folder


def test_known_spans_sum_by_bench(tmp_path):
    make_run(tmp_path, "spec/startup/tt_sample_1", 1000, 90)
    make_run(tmp_path, "spec/startup/tt_sample_2", 5000, 30)
    make_run(tmp_path, "spec/preamp/tt", 2000, 12)
    runs = runtime.by_bench(tmp_path)
    assert sorted(runs["startup"]) == [30, 90]
    assert runs["preamp"] == [12]
    text, total = runtime.table(runs)
    # 132 s is 2.2 min: a factor of 60 or of 2 would read 132, 7920, 1.1 or 4.4
    assert total == pytest.approx(2.2)
    assert "| startup | 2 | 0.50 to 1.50 | 2.0 |" in text


def test_heaviest_bench_first_in_either_order(tmp_path):
    for first, second in (("alpha", "beta"), ("beta", "alpha")):
        top = tmp_path / first
        make_run(top, f"spec/{first}/tt", 0, 60)
        make_run(top, f"spec/{second}/tt", 0, 600)
        text, _ = runtime.table(runtime.by_bench(top))
        rows = text.splitlines()[2:]
        assert rows[0].startswith(f"| {second} |")


def test_fault_runs_keep_their_fault(tmp_path):
    make_run(tmp_path, "faults/preamp_trim_msb/spec/preamp/tt", 0, 20)
    runs = runtime.by_bench(tmp_path)
    assert list(runs) == ["preamp (fault preamp_trim_msb)"]


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(runtime.MeasureError):
        runtime.by_bench(tmp_path)
    with pytest.raises(runtime.MeasureError):
        runtime.by_bench(tmp_path / "nothing")


def test_run_folder_with_one_file_fails(tmp_path):
    folder = tmp_path / "spec" / "dc" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("x\n")
    with pytest.raises(runtime.MeasureError):
        runtime.by_bench(tmp_path)


def test_command_line_fails_on_a_bad_folder(tmp_path, capsys):
    assert runtime.main([str(tmp_path / "nothing")]) == 1
    assert runtime.main([]) == 2


def test_command_bench_and_extraction_folders_count(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt_sample_3"
    folder.mkdir(parents=True)
    for name, stamp in (("command.log.cmd", 100), ("model_dac.log", 130), ("command.log", 145)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (stamp, stamp))
    cell = tmp_path / "cells" / "sar_capdac"
    cell.mkdir(parents=True)
    for name, stamp in (("extract.log.cmd", 0), ("extract.log", 20), ("netgen.log.cmd", 21), ("netgen.log", 30)):
        (cell / name).write_text("x\n")
        os.utime(cell / name, (stamp, stamp))
    runs = runtime.by_bench(tmp_path)
    assert runs == {"model": [45], "sar_capdac (extraction)": [30]}
