"""The drawn junctions on the IA's feedback nodes are the schematic's.

The feedback nodes fbp and fbn are held at DC by R1 alone (a few tenths of a picosiemens), so
any junction drawn on them leaks straight into the IA's output. Each node carries the drain of
the feedback-side reset switch and a self-shorted dummy (source and drain both on the node).

This test extracts build/layout/gorlet_ia.gds with the kit's own KLayout LVS deck (run_lvs.py,
extraction only) and reads the source and drain areas and perimeters of every hv NMOS whose
source and drain are one net, that is the two dummies. It stands in for the junction figures of
the sign-off extraction, which gives these two devices a source of 12.4 um2 and 105 um (see the
pending list).
"""
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "gorlet_ia.gds"

# the schematic's dummy, xsdp and xsdn in analog/gorlet_ia.sp: w = 2.5 um, as = ad = 0.85 pm2,
# ps = pd = 5.68 um
MAX_AREA_P = 0.85 * 1.05
MAX_PERIM_U = 5.68 * 1.05


def value(text, unit):
    """a KLayout value in pm2 (unit p) or um (unit u)"""
    assert text.endswith(unit), text
    return float(text[:-1])


def extracted_devices(netlist_text):
    """each device of the KLayout netlist as a dict of its nets and parameters"""
    joined = re.sub(r"\n\+", " ", netlist_text)
    devices = []
    for line in joined.splitlines():
        words = line.split()
        if not words or not words[0].startswith("M"):
            continue
        d, g, s, b, model = words[1:6]
        params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
        devices.append({"d": d, "g": g, "s": s, "b": b, "model": model, **params})
    return devices


def test_feedback_dummies_have_the_schematic_junction():
    assert GDS.is_file(), f"{GDS} is missing: run make layout"
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lvs = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs"
    assert (lvs / "run_lvs.py").is_file(), f"the kit's LVS runner is missing under {lvs}"
    with tempfile.TemporaryDirectory() as run_dir:
        subprocess.run([sys.executable, "run_lvs.py", f"--layout={GDS}", "--topcell=gorlet_ia",
                        f"--run_dir={run_dir}", "--net_only", "--no_simplify"],
                       cwd=lvs, check=True, capture_output=True, text=True, timeout=600)
        cir = pathlib.Path(run_dir) / "gorlet_ia_extracted.cir"
        assert cir.is_file(), "the kit's deck wrote no extracted netlist"
        devices = extracted_devices(cir.read_text())
    assert devices, "no device was read from the extracted netlist"
    dummies = [d for d in devices if d["model"] == "sg13_hv_nmos" and d["s"] == d["d"]]
    assert len(dummies) == 2, f"expected the two feedback dummies, found {len(dummies)}"
    for d in dummies:
        for area in ("AS", "AD"):
            assert value(d[area], "p") <= MAX_AREA_P, (area, d)
        for perim in ("PS", "PD"):
            assert value(d[perim], "u") <= MAX_PERIM_U, (perim, d)
