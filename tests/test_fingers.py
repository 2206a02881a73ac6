"""orctile.measure.fingers: an extracted netlist's parallel fingers merged into one device each."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from orctile.measure import fingers
from orctile.measure.fingers import FingerError

NET = """* top, extracted by Magic
.subckt top D G S B
X0 D G S B sg13_hv_nmos ad=0.2p pd=1.4u as=0.4p ps=2.8u w=1u l=0.45u pre_layout=0
X1 S G D B sg13_hv_nmos ad=0.1p pd=0.7u as=0.2p ps=1.4u w=1u l=0.45u pre_layout=0
X2 D G S B sg13_hv_nmos ad=0.2p pd=1.4u as=0.4p ps=2.8u w=1u l=0.9u pre_layout=0
X3 D S S B sg13_hv_nmos ad=0.2p pd=1.4u as=0.4p ps=2.8u w=1u l=0.45u pre_layout=0
C0 D B 1f
.ends
"""


def _line(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def test_two_fingers_in_either_order_merge_and_the_rest_stay():
    out, n_in, n_out = fingers.merge(NET)
    assert (n_in, n_out) == (4, 3)
    x0 = _line(out, "X0").split()
    assert x0[1:6] == ["D", "G", "S", "B", "sg13_hv_nmos"]
    p = dict(t.split("=") for t in x0[6:])
    # X1 runs S to D: its ad (0.1p) is the merged device's as, its as (0.2p) the merged ad
    assert float(p["w"]) == pytest.approx(2e-6) and p["ng"] == "2" and p["l"] == "0.45u"
    assert float(p["ad"]) == pytest.approx(0.4e-12) and float(p["as"]) == pytest.approx(0.5e-12)
    assert float(p["pd"]) == pytest.approx(2.8e-6) and float(p["ps"]) == pytest.approx(3.5e-6)
    assert "X1 " not in out
    assert "l=0.9u" in _line(out, "X2") and "ng=1" in _line(out, "X2")  # another length: its own device
    assert _line(out, "X3").split()[1:4] == ["D", "S", "S"]  # another gate: its own device
    assert "C0 D B 1f" in out and out.index("X0") < out.index("X2") < out.index("C0")


@pytest.mark.parametrize("edit, says", [
    (("w=1u l=0.45u pre_layout=0\nX1", "w=1u l=0.45u pre_layout=0 m=2\nX1"), "m = 2"),
    (("X2 D G S B sg13_hv_nmos ad=0.2p", "X2 D G S B sg13_hv_nmos ad 0.2p"), "cannot read"),
    (("w=1u l=0.9u", "l=0.9u"), "no w or l"),
    (("l=0.9u pre_layout=0\n", "l=0.9u pre_layout=0\n+ nf=1\n"), "continuation"),
    (("ad=0.1p", "ad=0.1q"), "unknown scale"),
])
def test_a_line_it_cannot_read_fails(edit, says):
    with pytest.raises(FingerError, match=says):
        fingers.merge(NET.replace(*edit))


def test_a_second_simulation_reads_the_same_current(tmp_path):
    """Cross-check with the kit's PSP model: two 1 um fingers, drawn apart, and their merged device carry the same
    drain current within 1e-6 at a bias in saturation."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
    lib = kit / "libs.tech/ngspice/models/cornerMOShv.lib"
    init = kit / "libs.tech/ngspice/.spiceinit"
    if not lib.is_file() or not init.is_file():
        pytest.fail(f"the kit's models are missing under {kit}")
    cell = ".subckt two D G S B\n" + "\n".join(NET.splitlines()[2:4]) + "\n.ends\n"
    currents = []
    for k, text in enumerate((cell, fingers.merge(cell)[0])):
        work = tmp_path / str(k)
        work.mkdir()
        shutil.copy(init, work / ".spiceinit")
        (work / "t.sp").write_text(f"t\n.lib {lib} mos_tt\n{text}Vd d 0 2\nVg g 0 1.5\nX1 d g 0 0 two\n"
                                   ".control\nop\nprint -i(vd)\n.endc\n.end\n")
        done = subprocess.run(["ngspice", "-b", "t.sp"], cwd=work, capture_output=True, text=True, timeout=120,
                              env=dict(os.environ, PDK="ihp-sg13g2"))
        line = next((x for x in done.stdout.splitlines() if x.strip().startswith("-i(vd)")), None)
        assert line is not None, done.stdout[-2000:] + done.stderr[-2000:]
        currents.append(float(line.split("=")[1]))
    assert currents[0] > 1e-5 and currents[1] == pytest.approx(currents[0], rel=1e-6)
