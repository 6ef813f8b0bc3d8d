import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import static_soa  # noqa: E402
import waves  # noqa: E402

CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "static_soa_run.sp"

# a pair in a subcircuit over an hv NMOS sink, and a second npn at the top: xpair.xq1 (c vcc, b in,
# e xpair.tail), xpair.xp1 hv PMOS (d out, g in, s and b vcc), xsink hv NMOS (d out, g bias), xq2 (e out2)
STEADY = {"vcc": 2.5, "in": 1.7, "out": 1.5, "bias": 0.9, "xpair.tail": 1.0, "out2": 1.0}


def write_points(folder, steps):
    """A wrdata table as ngspice writes it: the scale twice, a branch current, a row a tenth of a step."""
    nodes = list(steps[0])
    lines = [" v-sweep " + " ".join(["v-sweep", "vin#branch"] + nodes)]
    for step, values in enumerate(steps):
        for tenth in range(10 if step < len(steps) - 1 else 1):
            # the fractional steps carry voltages far out of range, which must not count
            row = [step + tenth / 10, step + tenth / 10, -1e-6]
            row += [values[node] if tenth == 0 else 9.0 for node in nodes]
            lines.append(" ".join(f"{value: .4e}" for value in row))
    path = folder / "static_points.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def run(tmp_path, steps, netlist=NETLIST):
    points = write_points(tmp_path, steps)
    return static_soa.main(["--netlist", str(netlist), "--points", points, "--steps", str(len(steps))])


def test_kit_limits():
    models = static_soa.kit_models()
    assert static_soa.class_limits("npn13g2", models) == {"vbe_max": 1.6, "vbc_max": 5.1, "vce_max": 1.6}
    assert static_soa.class_limits("sg13_hv_nmos", models) == {
        "VGS_MAX": 3.0, "VGD_MAX": 3.0, "VGB_MAX": 3.0, "VDS_MAX": 3.0, "VDB_MAX": 1.6, "VSB_MAX": 1.6}
    assert set(static_soa.class_limits("sg13_lv_pmos", models).values()) == {1.6}


def test_devices_come_from_the_netlist():
    subcircuits, top, global_nodes = static_soa.read_netlist(NETLIST, static_soa.kit_models())
    devices = static_soa.flatten(subcircuits, top, "", {}, global_nodes, [])
    assert devices == [
        ("xpair.xq1", "npn13g2", {"c": "vcc", "b": "in", "e": "xpair.tail", "bn": "0"}),
        ("xpair.xp1", "sg13_hv_pmos", {"d": "out", "g": "in", "s": "vcc", "b": "vcc"}),
        ("xsink", "sg13_hv_nmos", {"d": "out", "g": "bias", "s": "0", "b": "0"}),
        ("xq2", "npn13g2", {"c": "vcc", "b": "in", "e": "out2", "bn": "0"}),
    ]


def test_inside_every_limit(tmp_path):
    figures = run(tmp_path, [STEADY, STEADY])
    assert figures["soa_warnings"] == 0
    # npn Vce 1.5 V, hv PMOS Vds and Vdb 1.0 V, hv NMOS Vdb 1.5 V
    assert figures["soa_margin_npn13g2_v"] == pytest.approx(0.1)
    assert figures["soa_margin_sg13_hv_pmos_v"] == pytest.approx(0.6)
    assert figures["soa_margin_sg13_hv_nmos_v"] == pytest.approx(0.1)


def test_every_device_limit_and_step_counts(tmp_path):
    # step 1: both npn at Vce 1.7 V; step 2: the sink's drain at 1.7 V (Vdb over, Vds not) and the
    # PMOS at |Vgd| 0 V; step 3: the pair's emitter at 0.05 V, so xq1 Vce 2.45 V and Vbe 1.65 V
    steps = [STEADY,
             dict(STEADY, **{"xpair.tail": 0.8, "out2": 0.8}),
             dict(STEADY, out=1.7),
             dict(STEADY, **{"xpair.tail": 0.05})]
    figures = run(tmp_path, steps)
    assert figures["soa_warnings"] == 5
    assert figures["soa_margin_npn13g2_v"] == pytest.approx(1.6 - 2.45)
    assert figures["soa_margin_sg13_hv_nmos_v"] == pytest.approx(1.6 - 1.7)
    assert figures["soa_margin_sg13_hv_pmos_v"] == pytest.approx(0.6)


@pytest.mark.parametrize("first, second", [(0.8, 0.95), (0.95, 0.8)])
def test_worst_device_in_either_order(tmp_path, first, second):
    figures = run(tmp_path, [STEADY, dict(STEADY, **{"xpair.tail": first, "out2": second})])
    assert figures["soa_margin_npn13g2_v"] == pytest.approx(-0.1)
    assert figures["soa_warnings"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_worst_step_in_either_order(tmp_path, order):
    steps = [dict(STEADY, out=value) for value in (1.2, 1.58, 1.4)][::order]
    assert run(tmp_path, steps)["soa_margin_sg13_hv_nmos_v"] == pytest.approx(0.02)


def test_printed_figures(tmp_path, capsys):
    points = write_points(tmp_path, [STEADY])
    assert waves.run(static_soa.main, ["--netlist", str(NETLIST), "--points", points, "--steps", "1"]) == 0
    captured = capsys.readouterr()
    assert captured.out.splitlines() == [
        "soa_warnings = 0", "soa_margin_npn13g2_v = 0.1", "soa_margin_sg13_hv_nmos_v = 0.1",
        "soa_margin_sg13_hv_pmos_v = 0.6"]
    assert "xsink, VDB_MAX" in captured.err


def netlist_with(tmp_path, line):
    text = NETLIST.read_text().replace("rload out2 0 1k\n", f"rload out2 0 1k\n{line}\n")
    shutil.copy(CASES / "static_soa_cells.spice", tmp_path)
    path = tmp_path / "run.sp"
    path.write_text(text)
    return path


@pytest.mark.parametrize("line, message", [
    ("xd out 0 dantenna", "dantenna is not known"),
    ("q3 vcc in out2 0 npn13g2_nx_vbic", "no known SOA limits"),
    ("xq3 vcc in out2 npn13G2", "3 nodes for the 4 pins"),
    ("xnest vcc in pair", "2 nodes for the 4 pins"),
])
def test_unknown_or_garbled_devices_fail(tmp_path, line, message):
    with pytest.raises(waves.InputError, match=message):
        run(tmp_path, [STEADY], netlist_with(tmp_path, line))


def test_a_missing_node_fails(tmp_path):
    steps = [{node: value for node, value in STEADY.items() if node != "xpair.tail"}]
    with pytest.raises(waves.InputError, match="no voltage for node xpair.tail"):
        run(tmp_path, steps)


def test_a_netlist_without_devices_fails(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text("* run\nvcc vcc 0 2.5\nrload vcc 0 50\n.end\n")
    with pytest.raises(waves.InputError, match="no kit MOS or HBT"):
        run(tmp_path, [STEADY], path)


def test_a_missing_include_fails(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text(NETLIST.read_text())
    with pytest.raises(waves.InputError, match="static_soa_cells.spice"):
        run(tmp_path, [STEADY], path)


@pytest.mark.parametrize("text", [
    "", " v-sweep vcc\n", " v-sweep vcc\n 0.0 2.5 1.0\n", " v-sweep vcc\n 0.0 x\n",
    " v-sweep vcc\n 0.0 nan\n", "0.0 2.5\n",
])
def test_garbled_tables_fail(tmp_path, text, capsys):
    path = tmp_path / "static_points.txt"
    path.write_text(text)
    assert waves.run(static_soa.main, ["--netlist", str(NETLIST), "--points", str(path), "--steps", "1"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and len(captured.err.strip().splitlines()) == 1


@pytest.mark.parametrize("sweep", [[0.0, 0.5, 2.0], [0.0, 0.1], [1.0, 0.0], [0.0, 0.0, 1.0], [0.0, 1.0, 2.0, 3.0]])
def test_missing_repeated_or_extra_steps_fail(tmp_path, sweep):
    path = tmp_path / "static_points.txt"
    path.write_text(" v-sweep vcc\n" + "".join(f" {step} 2.5\n" for step in sweep))
    with pytest.raises(waves.InputError, match="not 0 to 2 in order"):
        static_soa.main(["--netlist", str(NETLIST), "--points", str(path), "--steps", "3"])


def test_a_kit_card_without_a_limit_fails(tmp_path, monkeypatch):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    card = (static_soa.kit_models() / "sg13g2_hbt_mod.lib").read_text(encoding="latin-1")
    (models / "sg13g2_hbt_mod.lib").write_text(card.replace("+ vce_max = 1.6", "+ vce_mux = 1.6"), encoding="latin-1")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    path = tmp_path / "run.sp"
    path.write_text("* run\nxq1 c b 0 0 npn13G2 Nx=1\n.end\n")
    with pytest.raises(waves.InputError, match="lacks vce_max"):
        run(tmp_path, [{"c": 1.0, "b": 0.8}], path)


def test_no_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(waves.InputError, match="PDK_ROOT"):
        static_soa.main(["--netlist", str(NETLIST), "--points", "static_points.txt", "--steps", "1"])
