"""The committed IA netlist is the one that its generator writes."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_gorlet_ia_matches_its_generator():
    out = subprocess.run([sys.executable, str(ROOT / "tools" / "gorlet_ia_netlist.py")],
                         check=True, capture_output=True, text=True).stdout
    assert out == (ROOT / "analog" / "gorlet_ia.sp").read_text()


def test_r1_bench_copies_the_ia_r1():
    """The r1 bench measures copies of R1; they must have R1's size in the IA netlist."""
    netlist = (ROOT / "analog" / "gorlet_ia.sp").read_text().splitlines()
    r1 = [line.split() for line in netlist if line.startswith(("xr1p ", "xr1n "))]
    assert len(r1) == 2
    sizes = {tuple(field for field in words if field.startswith(("w=", "l="))) for words in r1}
    assert len(sizes) == 1
    bench = (ROOT / "benches" / "r1.sp").read_text().splitlines()
    copies = [line.split() for line in bench if line.startswith(("xcp", "xcn"))]
    assert len(copies) == 4
    for words in copies:
        assert tuple(field for field in words if field.startswith(("w=", "l="))) in sizes
