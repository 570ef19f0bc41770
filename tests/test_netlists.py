"""The committed IA netlist is the one that its generator writes."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_gorlet_ia_matches_its_generator():
    out = subprocess.run([sys.executable, str(ROOT / "tools" / "gorlet_ia_netlist.py")],
                         check=True, capture_output=True, text=True).stdout
    assert out == (ROOT / "analog" / "gorlet_ia.sp").read_text()
