"""Tool runs in a process group of their own."""

import os
import signal
import subprocess


def run(command, timeout=None, capture_output=False, **options):
    """subprocess.run in a new session. A time-out, or any exception in the
    caller while it waits, kills the whole group, because klayout, Magic and
    ngspice start children that outlive a killed parent."""
    if capture_output:
        options.update(stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    process = subprocess.Popen(command, start_new_session=True, **options)
    try:
        stdout, stderr = process.communicate(timeout=timeout)
    except BaseException:
        _kill(process)
        raise
    return subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr)


def _kill(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.communicate()
