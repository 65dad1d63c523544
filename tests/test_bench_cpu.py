"""Known answers for the CPU table of a signoff run."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import bench_cpu  # noqa: E402


def write_log(spec, bench, point, text):
    folder = spec / bench / point
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_each_run_in_its_row(tmp_path):
    spec = tmp_path / "spec"
    write_log(spec, "line", "tt_temp_-40", "# a log line\ntmin_ps = 246\ncpu_s = 303.5\n")
    write_log(spec, "loop", "ss", "locked = 1\ncpu_s = 2324\nheld_cpu_s = 1200\n")
    table = bench_cpu.collect(spec)
    assert table == {("line", "tt_temp_-40"): 303.5, ("loop", "ss"): 2324.0}


def test_total_printed(tmp_path, capsys):
    spec = tmp_path / "spec"
    write_log(spec, "a", "tt", "cpu_s = 10\n")
    write_log(spec, "b", "ff", "cpu_s = 32.5\n")
    assert bench_cpu.main(["bench_cpu.py", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].split() == ["total", "42.5"]


@pytest.mark.parametrize("text", ["tmin_ps = 1\n", "cpu_s = fast\n", "cpu_s = 1\ncpu_s = 2\n", "cpu_s = -3\n"])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    spec = tmp_path / "spec"
    write_log(spec, "good", "tt", "cpu_s = 5\n")
    write_log(spec, "bad", "tt", text)
    assert bench_cpu.main(["bench_cpu.py", str(tmp_path)]) == 1


def test_no_logs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    assert bench_cpu.main(["bench_cpu.py", str(tmp_path)]) == 1
    assert bench_cpu.main(["bench_cpu.py", str(tmp_path / "absent")]) == 1
