import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import code_errors  # noqa: E402
import waves  # noqa: E402

CODES = waves.read_codes(ROOT / "benches" / "burst.codes")


def column_1_b3(code):
    select, bits = divmod(int(code), 16)
    return select >= 2 or (select == 1 and bits >= 8)


def test_column_1_b3_toggles_across_each_of_its_transitions():
    judged = CODES[code_errors.reference_step(CODES):]
    states = [column_1_b3(code) for code in judged]
    toggles = {(int(a), int(b)) for a, b, s, t in zip(judged, judged[1:], states, states[1:]) if s != t}
    assert len(toggles) >= 8
    # inside column 1, into and out of column 1, and over column 1 from both sides
    assert {(23, 24), (24, 23), (15, 32), (47, 16)} <= toggles


def test_the_burst_decodes_like_the_transfer_bench():
    first = code_errors.reference_step(CODES)
    assert CODES[first - 1] == 0 and CODES[first] == 63
    assert 0 in CODES[first:] and 63 in CODES[first:]
    # the closing run pads for the latency of about 1.5 cycles
    assert np.all(CODES[-3:] == CODES[-1]) and CODES[-4] != CODES[-1]
    assert len(CODES) <= 24
