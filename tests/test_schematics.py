import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import draw_schematic  # noqa: E402

CELL = """* test cell
.subckt pair inp inn vcc vss
XQ1 vcc inp e vss npn13G2 Nx=2   ; 2 mA
XR1 vcc e vss rppd w=1u l=2u      ; 0.3 V drop
.ends
"""


def labels(text):
    return [line.rsplit("lab=", 1)[1].rstrip("}") for line in text.splitlines() if "lab_pin.sym" in line]


def test_every_pin_gets_its_net_in_order():
    name, text = draw_schematic.draw(CELL)
    assert name == "pair"
    assert labels(text) == ["vcc", "inp", "e", "vss", "vcc", "e"]
    assert "Nx=2" in text and "body=vss" in text and "w=1u l=2u" in text
    assert [line.split("lab=")[1].rstrip("}") for line in text.splitlines() if "iopin.sym" in line] == ["inp", "inn", "vcc", "vss"]


def test_the_reason_is_drawn_beside_the_device():
    _, text = draw_schematic.draw(CELL)
    assert "T {0.3 V drop}" in text


@pytest.mark.parametrize("broken, message", [
    (CELL.replace("; 2 mA", ""), "no reason"),
    (CELL.replace("npn13G2", "npn_nokit"), "unknown device"),
    (CELL.replace("XQ1 vcc inp e vss", "XQ1 vcc inp e"), "nodes"),
    (CELL.replace(".subckt pair inp inn vcc vss\n", ""), "before .subckt"),
    (CELL.replace("Nx=2", "Nx=2 selft=0"), "cannot carry"),
])
def test_a_broken_device_list_is_refused(broken, message):
    with pytest.raises(draw_schematic.NetError, match=message):
        draw_schematic.draw(broken)


@pytest.mark.parametrize("net", sorted((ROOT / "cells").glob("*.net")), ids=lambda path: path.stem)
def test_committed_schematic_is_drawn_from_its_device_list(net):
    name, text = draw_schematic.draw(net.read_text(), str(net))
    assert name == net.stem
    assert net.with_suffix(".sch").read_text() == text, f"run make schematics: {net.stem}.sch is stale"


def test_the_command_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/draw_schematic.py"), str(tmp_path / "none.net"),
                           str(tmp_path / "none.sch")], capture_output=True, text=True)
    assert done.returncode != 0
