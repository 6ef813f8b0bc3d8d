import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import bit_errors  # noqa: E402

PERIOD, LAUNCH = 100e-12, 1e-9
BITS = ROOT / "benches" / "slice_retime.bits"
CASES = ROOT / "tests" / "cases"


def output(bits, latency, swing=0.4, edge=20e-12):
    """Switch-base differential that steps to each bit at launch + n * period + latency, ramps centred there."""
    time = np.arange(0, LAUNCH + (len(bits) + 3) * PERIOD, 1e-12)
    levels = np.where(np.asarray(bits) > 0, swing, -swing)
    value = np.full(time.shape, levels[0])
    for index in range(1, len(bits)):
        middle = LAUNCH + index * PERIOD + latency
        ramp = np.clip((time - middle) / edge + 0.5, 0, 1)
        value = value + (levels[index] - levels[index - 1]) * ramp
    return time, value


def write_wave(path, time, value):
    rows = "\n".join(f"{t:.6e} {v:.6e}" for t, v in zip(time, value))
    path.write_text(" time vdiff\n" + rows + "\n")
    return path


def run(tmp_path, time, value, bits=BITS):
    wave = write_wave(tmp_path / "slice_retime.txt", time, value)
    return bit_errors.main(["--wave", str(wave), "--bits", str(bits), "--launch", str(LAUNCH), "--period", str(PERIOD)])


def pattern():
    return bit_errors.read_bits(BITS)


@pytest.mark.parametrize("latency", [35e-12, 80e-12])
def test_pattern_reads_no_errors_and_its_latency(tmp_path, latency):
    figures = run(tmp_path, *output(pattern(), latency))
    assert figures["bit_errors"] == 0
    assert figures["latency_ps"] == pytest.approx(latency * 1e12, abs=1.0)


def test_one_bit_slip_reads_errors(tmp_path):
    bits = pattern()
    slipped = np.concatenate((bits[:30], [bits[29]], bits[30:-1]))
    expected = int(np.count_nonzero(slipped != bits))
    assert expected > 0
    figures = run(tmp_path, *output(slipped, 50e-12))
    assert figures["bit_errors"] == expected


def test_output_a_whole_period_late_reads_the_bit_before(tmp_path):
    bits = pattern()
    late = np.concatenate(([bits[0]], bits[:-1]))
    figures = run(tmp_path, *output(late, 50e-12))
    assert figures["bit_errors"] == int(np.count_nonzero(late != bits))
    assert figures["latency_ps"] == pytest.approx(150.0, abs=1.0)


def test_inverted_output_reads_every_bit_wrong(tmp_path):
    time, value = output(pattern(), 50e-12)
    assert run(tmp_path, time, -value)["bit_errors"] == len(pattern())


def test_garbled_bits_fail(tmp_path):
    with pytest.raises(bit_errors.InputError, match="not a bit"):
        run(tmp_path, *output(pattern(), 50e-12), bits=CASES / "slice_bits_garbled.bits")


def test_missing_wave_fails():
    with pytest.raises(bit_errors.InputError):
        bit_errors.main(["--wave", str(CASES / "no_such_wave.txt"), "--bits", str(BITS),
                         "--launch", str(LAUNCH), "--period", str(PERIOD)])


def test_flat_wave_fails(tmp_path):
    time, value = output(pattern(), 50e-12)
    with pytest.raises(bit_errors.InputError, match="never changes sign"):
        run(tmp_path, time, np.full(time.shape, 0.3))


def test_wave_ending_early_fails(tmp_path):
    time, value = output(pattern(), 50e-12)
    short = time < LAUNCH + 40 * PERIOD
    with pytest.raises(bit_errors.InputError, match="before the last bit"):
        run(tmp_path, time[short], value[short])


def test_script_exits_non_zero_on_bad_input(tmp_path):
    wave = tmp_path / "slice_retime.txt"
    wave.write_text(" time vdiff\n1e-12 oops\n")
    arguments = ["--wave", str(wave), "--bits", str(BITS), "--launch", str(LAUNCH), "--period", str(PERIOD)]
    assert bit_errors.waves.run(bit_errors.main, arguments) == 1
