import subprocess
import sys

import pytest

from nimbleswing import proc
from test_drc import gone_after


def test_a_run_gives_its_exit_and_output():
    done = proc.run([sys.executable, "-c", "import sys; print('out'); sys.exit(3)"], capture_output=True, text=True)
    assert done.returncode == 3 and done.stdout == "out\n"


def test_a_time_out_ends_the_whole_group(tmp_path):
    script = ("import subprocess, sys, time\n"
              "child = subprocess.Popen([sys.executable, '-c', 'import time; time.sleep(60)'])\n"
              f"open({str(tmp_path / 'child.pid')!r}, 'w').write(str(child.pid))\n"
              "time.sleep(60)\n")
    with pytest.raises(subprocess.TimeoutExpired):
        proc.run([sys.executable, "-c", script], timeout=2)
    child = int((tmp_path / "child.pid").read_text())
    assert gone_after(child, 5.0), f"the child {child} of the timed-out run is still there"


def test_a_missing_tool_fails():
    with pytest.raises(FileNotFoundError):
        proc.run(["no-such-tool-here"])
