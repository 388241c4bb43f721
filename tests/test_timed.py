import os
import subprocess
import sys

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "timed.py")
BUSY = "import time\nend = time.process_time() + 2.5\nwhile time.process_time() < end: pass\n"


def timed(*command):
    return subprocess.run([sys.executable, SCRIPT, *command], capture_output=True, text=True)


def figures(line):
    # "time LABEL: W s wall, C s CPU (M CPU-minutes)"
    head, tail = line.split(": ", 1)
    fields = tail.split()
    return head, float(fields[0]), float(fields[3])


def test_child_cpu_time_counted():
    done = timed("busy", sys.executable, "-c", BUSY)
    assert done.returncode == 0
    label, wall, cpu = figures(done.stdout.strip().splitlines()[-1])
    assert label == "time busy"
    assert 2 <= cpu <= 4
    assert wall < 30


def test_idle_child_spends_no_cpu():
    done = timed("idle", sys.executable, "-c", "import time; time.sleep(1.2)")
    _, wall, cpu = figures(done.stdout.strip().splitlines()[-1])
    assert wall >= 1
    assert cpu < 1


def test_exit_status_passed_on():
    assert timed("fails", sys.executable, "-c", "raise SystemExit(3)").returncode == 3


def test_missing_command_or_label_fails():
    done = timed("absent", "no-such-command-here")
    assert done.returncode == 127
    assert "time absent" not in done.stdout
    assert timed("label only").returncode == 2
