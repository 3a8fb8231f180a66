import os
import subprocess
import sys

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")


def run_post(script, folder, vdd):
    """Runs a bench's post script on the waveform files in folder, as signoff would."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, os.path.join(BENCHES, script)], env=environment,
                          capture_output=True, text=True)


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed")
