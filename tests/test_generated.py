import os
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_core_netlist_matches_its_generator(tmp_path):
    copy = tmp_path / "circuits"
    copy.mkdir()
    script = os.path.join(ROOT, "circuits", "gamil_core.py")
    with open(script) as handle:
        (copy / "gamil_core.py").write_text(handle.read())
    subprocess.run([sys.executable, str(copy / "gamil_core.py")], check=True)
    with open(os.path.join(ROOT, "circuits", "gamil_core.spice")) as handle:
        committed = handle.read()
    assert (copy / "gamil_core.spice").read_text() == committed
