import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import stimulus  # noqa: E402

PERIOD, LAUNCH = 100e-12, 1e-9


def waves(text):
    """{source name: (times, volts)} of the generated PWL sources."""
    found = {}
    for name, body in re.findall(r"(?m)^(v\w+) \S+ \S+ pwl\((.*)\)$", text):
        pairs = np.array([float(word.rstrip("p")) * (1e-12 if word.endswith("p") else 1) for word in body.split()]).reshape(-1, 2)
        found[name] = (pairs[:, 0], pairs[:, 1])
    return found


def decode(found, time):
    code = 0
    for bit in range(6):
        high = np.interp(time, *found[f"vd{bit}p_swing"])
        low = np.interp(time, *found[f"vd{bit}n_swing"])
        code |= int(high > low) << bit
    return code


def test_each_sample_holds_its_code_from_its_launch():
    codes = [0, 63, 1, 62, 32, 31, 5, 40]
    found = waves(stimulus.stimulus(codes, LAUNCH, PERIOD, 20e-12, 0, (0.0, PERIOD), "test"))
    assert [decode(found, LAUNCH + (n + 0.5) * PERIOD) for n in range(len(codes))] == codes
    middle = LAUNCH + 2.5 * PERIOD
    assert abs(np.interp(middle, *found["vd3p_swing"]) - np.interp(middle, *found["vd3n_swing"])) == pytest.approx(0.3)
    # a 25 ps ramp centred on the launch: a quarter of the way into it the old code still leads
    assert decode(found, LAUNCH + PERIOD - 6e-12) == codes[0]
    assert decode(found, LAUNCH + PERIOD + 6e-12) == codes[1]


def test_the_complement_fills_outside_the_valid_part():
    codes = [0, 63, 21, 42]
    found = waves(stimulus.stimulus(codes, LAUNCH, PERIOD, 20e-12, 0, (-20e-12, 40e-12), "test"))
    for n, code in enumerate(codes):
        assert decode(found, LAUNCH + n * PERIOD + 10e-12) == code
        assert decode(found, LAUNCH + n * PERIOD + 60e-12) == 63 - code


def test_codes_repeat_up_to_the_sample_count():
    found = waves(stimulus.stimulus([3, 60], LAUNCH, PERIOD, 20e-12, 5, (0.0, PERIOD), "test"))
    assert [decode(found, LAUNCH + (n + 0.5) * PERIOD) for n in range(5)] == [3, 60, 3, 60, 3]


def test_a_window_narrower_than_an_edge_is_refused():
    with pytest.raises(SystemExit):
        stimulus.stimulus([1, 2], LAUNCH, PERIOD, 20e-12, 0, (0.0, 10e-12), "test")


@pytest.mark.parametrize("text", ["", "12\n70\n", "12\nx\n"])
def test_a_bad_codes_file_fails(tmp_path, text):
    path = tmp_path / "bad.codes"
    path.write_text(text)
    done = subprocess.run([sys.executable, str(ROOT / "scripts/stimulus.py"), str(path), str(tmp_path / "out.inc")],
                          capture_output=True, text=True)
    assert done.returncode != 0


@pytest.mark.parametrize("name", ["transfer", "spectrum", "burst", "tap"])
def test_committed_stimulus_is_current(name, tmp_path):
    makefile = (ROOT / "Makefile").read_text()
    rule = re.search(rf"(?m)^benches/{name}_stimulus.inc:.*\n\tpython3 scripts/stimulus.py \$< \$@(.*)$", makefile)
    assert rule, f"no Makefile rule for {name}_stimulus.inc"
    out = tmp_path / "stimulus.inc"
    subprocess.run([sys.executable, str(ROOT / "scripts/stimulus.py"), str(ROOT / f"benches/{name}.codes"), str(out),
                    *rule[1].split()], check=True, cwd=ROOT)
    committed = (ROOT / f"benches/{name}_stimulus.inc").read_text()
    assert committed.split("\n", 1)[1] == out.read_text().split("\n", 1)[1], f"run make stimulus: {name} is stale"
