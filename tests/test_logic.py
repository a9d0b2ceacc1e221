import os
import subprocess

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def test_tune_testbench_passes():
    run = subprocess.run(["make", "-C", "logic", "test"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert "failures = 0" in run.stdout.splitlines()
