"""layout/merge_fingers.py on a small netlist with a known answer, and on broken ones."""

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers as mf  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def devices(text):
    return {l.split()[0]: l.split() for l in text.splitlines() if l[:1] in "Xx"}


def params(words):
    return {w.split("=")[0]: float(w.split("=")[1]) for w in words if "=" in w}


def test_fingers_merge_with_the_flipped_one_swapped():
    out = mf.merge(CASE.read_text())
    dev = devices(out)
    # three fingers become X0 (drain D, source S); X1 was drawn S-to-D, so its as (4) and
    # ps (40) count on the drain side: ad = 1 + 4 + 5, as = 2 + 3 + 6
    assert set(dev) == {"X0", "X4"}
    assert dev["X0"][1:5] == ["D", "G", "S", "VSS"]
    p = params(dev["X0"])
    assert p == {"w": 30, "l": 0.15, "nf": 3, "ad": 10, "as": 11, "pd": 100, "ps": 110}
    # the shorted dummies (X3, X5) are gone; the resistor unit and both capacitors stay
    assert dev["X4"] == "X4 VDD D VSS sky130_fd_pr__res_high_po_5p73 l=21.5".split()
    assert "Cw0 D S 1e-15" in out and "Cw1 G VSS 2e-15" in out
    assert "dummies dropped (2)" in out


def test_order_of_fingers_does_not_change_the_sums():
    lines = CASE.read_text().splitlines()
    # the S-to-D finger first: it then sets the orientation, and ad/as trade places
    i0 = next(i for i, l in enumerate(lines) if l.startswith("X0 "))
    i1 = next(i for i, l in enumerate(lines) if l.startswith("X1 "))
    lines[i0], lines[i1] = lines[i1], lines[i0]
    dev = devices(mf.merge("\n".join(lines)))
    assert dev["X1"][1:5] == ["S", "G", "D", "VSS"]
    p = params(dev["X1"])
    assert (p["w"], p["nf"], p["ad"], p["as"]) == (30, 3, 11, 10)


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), *args],
                          capture_output=True, text=True)


def test_missing_or_garbled_netlist_fails(tmp_path):
    out = tmp_path / "out.spice"
    assert run(str(tmp_path / "none.spice"), str(out)).returncode != 0
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace("w=10 l=0.15\n", "w=ten l=0.15\n", 1))
    assert run(str(bad), str(out)).returncode != 0
    bad.write_text(CASE.read_text().replace(".ends core\n", ""))
    assert run(str(bad), str(out)).returncode != 0
    assert not out.exists()


def test_scaled_numbers_as_magic_writes_large_sums():
    # Magic writes a node's whole junction perimeter on one finger, scaled (ps=1.558k)
    text = CASE.read_text().replace("ad=5 pd=50", "ad=5 pd=0.05k").replace("ps=60", "ps=60000m")
    p = params(devices(mf.merge(text))["X0"])
    assert (p["ad"], p["pd"], p["ps"]) == (10, 100, 110)
