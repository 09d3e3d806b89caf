"""Time table of make test"""

import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import time_table  # noqa: E402


def times(tmp_path, text):
    path = tmp_path / "times.txt"
    path.write_text(text)
    return str(path)


def report(tmp_path, checks):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"name": "ota", "checks": checks}))
    return str(path)


def test_parts_follow_their_step(tmp_path):
    steps = time_table.read_times(times(tmp_path, "1\tbuild\t6.0\t0\t5.9\n2\ta.test\t2.5\t0\t2.4\n"
                                                  "2\tb.test\t40.0\t0\t79.5\n1\tunit\t43.1\t0\t82.0\n"))
    text = time_table.table(steps)
    lines = text.splitlines()
    assert lines[2] == "| build | 6.0 | 5.9 | 0 |"
    assert lines[3:6] == ["| unit | 43.1 | 82.0 | 0 |", "| . a.test | 2.5 | 2.4 | 0 |", "| . b.test | 40.0 | 79.5 | 0 |"]
    assert lines[-1] == "| all steps | 49.1 | 87.9 | 0 |"


def test_processor_not_measured():
    steps = [("signoff ota", 400.0, 0, 700.0, [("drc", 4.0, 0, None)]), ("datasheet", 1.0, 0, None, [])]
    lines = time_table.table(steps).splitlines()
    assert lines[3] == "| . drc | 4.0 | - | 0 |"
    assert lines[-1] == "| all steps | 401.0 | - | 0 |"


def test_failed_step_shows(tmp_path):
    steps = time_table.read_times(times(tmp_path, "1\tbuild\t6.0\t0\t6.0\n1\tsignoff ota\t400.0\t1\t790.0\n"))
    assert time_table.table(steps).splitlines()[-2:] == ["| signoff ota | 400.0 | 790.0 | 1 |",
                                                         "| all steps | 406.0 | 796.0 | 1 |"]


def test_missing_file(tmp_path):
    with pytest.raises(time_table.TimeError, match="no time file"):
        time_table.read_times(str(tmp_path / "none.txt"))


def test_empty_file(tmp_path):
    with pytest.raises(time_table.TimeError, match="empty"):
        time_table.read_times(times(tmp_path, ""))


@pytest.mark.parametrize("line", ["1\tbuild\t6.0\t0\n", "3\tbuild\t6.0\t0\t6.0\n", "1\tbuild\tsix\t0\t6.0\n",
                                  "1\tbuild\t-1\t0\t6.0\n", "1\t\t6.0\t0\t6.0\n", "1\tbuild\t6.0\tx\t6.0\n",
                                  "1\tbuild\t6.0\t0\tsix\n"])
def test_garbled_line(tmp_path, line):
    with pytest.raises(time_table.TimeError):
        time_table.read_times(times(tmp_path, line))


def test_parts_without_step(tmp_path):
    with pytest.raises(time_table.TimeError, match="after the last step"):
        time_table.read_times(times(tmp_path, "1\tbuild\t6.0\t0\t6.0\n2\ta.test\t2.5\t0\t2.5\n"))


def test_check_lines(tmp_path):
    path = report(tmp_path, {"drc": {"status": "pass", "seconds": 7.6},
                             "spec": {"status": "fail", "seconds": 120.04},
                             "lef": {"status": "n/a", "seconds": 0.0}})
    assert time_table.check_lines(path) == ["2\tdrc\t7.6\t0\t-", "2\tspec\t120.0\t1\t-", "2\tlef\t0.0\t0\t-"]


def test_check_lines_open(tmp_path):
    path = report(tmp_path, {"spec": {"status": "open", "seconds": 36.2}, "faults": {"status": "error", "seconds": 1.0}})
    assert time_table.check_lines(path) == ["2\tspec\t36.2\t0\t-", "2\tfaults\t1.0\t1\t-"]


def test_check_lines_unknown_status(tmp_path):
    with pytest.raises(time_table.TimeError, match="no status or seconds"):
        time_table.check_lines(report(tmp_path, {"spec": {"status": "partial", "seconds": 2.0}}))


def test_check_lines_missing_report(tmp_path):
    with pytest.raises(time_table.TimeError, match="no .*report.json"):
        time_table.check_lines(str(tmp_path / "report.json"))


def test_check_lines_garbled_report(tmp_path):
    path = tmp_path / "report.json"
    path.write_text("{\"checks\": ")
    with pytest.raises(time_table.TimeError, match="garbled"):
        time_table.check_lines(str(path))


def test_check_without_seconds(tmp_path):
    with pytest.raises(time_table.TimeError, match="no status or seconds"):
        time_table.check_lines(report(tmp_path, {"drc": {"status": "pass"}}))


# the timed step
def timed(tmp_path, *args, env_times=True):
    env = dict(os.environ)
    env.pop("TIMES", None)
    if env_times:
        env["TIMES"] = str(tmp_path / "times.txt")
    return subprocess.run(["bash", os.path.join(ROOT, "scripts", "timed.sh"), *args],
                          capture_output=True, text=True, env=env)


def test_timed_step(tmp_path):
    done = timed(tmp_path, "demo step", "python3", "-c", "sum(range(10**6))")
    assert done.returncode == 0 and done.stdout.startswith("time demo step: ")
    steps = time_table.read_times(str(tmp_path / "times.txt"))
    assert [(s[0], s[2]) for s in steps] == [("demo step", 0)] and steps[0][3] > 0


def test_timed_failure_kept(tmp_path):
    done = timed(tmp_path, "failing", "bash", "-c", "exit 3")
    assert done.returncode == 3
    assert time_table.read_times(str(tmp_path / "times.txt"))[0][2] == 3


def test_timed_report(tmp_path):
    path = report(tmp_path, {"drc": {"status": "pass", "seconds": 7.6}})
    done = timed(tmp_path, "--report", path, "signoff demo", "true")
    assert done.returncode == 0
    steps = time_table.read_times(str(tmp_path / "times.txt"))
    assert steps[0][0] == "signoff demo" and steps[0][4] == [("drc", 7.6, 0, None)]


def test_timed_missing_report(tmp_path):
    done = timed(tmp_path, "--report", str(tmp_path / "none.json"), "signoff demo", "true")
    assert done.returncode == 1
    assert time_table.read_times(str(tmp_path / "times.txt"))[0][2] == 1


def test_timed_without_file(tmp_path):
    assert timed(tmp_path, "demo", "true", env_times=False).returncode == 2
