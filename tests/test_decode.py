from pathlib import Path

import numpy as np
import pytest

from model.decode import WaveformError, decode, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
TABLE = CASES / "dout_wrdata.txt"
STROBES = np.arange(6) * 1e-6 + 0.5e-6
CODES = [0, 1, 512, 1023, 341, 682]


def test_codes_at_strobes():
    codes, valid = decode(TABLE, STROBES, vdd=1.2)
    assert list(codes) == CODES
    assert list(valid) == [False, True, True, True, True, True]


def test_reversed_bit_order_gives_mirrored_code():
    codes, _ = decode(TABLE, STROBES, vdd=1.2, reverse_bits=True)
    assert list(codes) == [0, 512, 1, 1023, 682, 341]


def test_threshold_is_half_supply():
    # the table swings to 1.2 V, so a 2.6 V supply reads every bit low
    codes, valid = decode(TABLE, STROBES, vdd=2.6)
    assert not codes.any() and not valid.any()
    codes, _ = decode(TABLE, STROBES, vdd=2.2)
    assert list(codes) == CODES


def test_strobe_past_the_data_raises(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("\n".join(TABLE.read_text().splitlines()[:10]) + "\n")
    with pytest.raises(WaveformError):
        decode(short, STROBES, vdd=1.2)
    codes, _ = decode(short, STROBES[:3], vdd=1.2)
    assert list(codes) == CODES[:3]


def test_ragged_last_line_raises(tmp_path):
    lines = TABLE.read_text().splitlines()
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("\n".join(lines[:-1] + [lines[-1][: len(lines[-1]) // 2]]) + "\n")
    with pytest.raises(WaveformError):
        decode(ragged, STROBES[:2], vdd=1.2)


def test_header_and_single_scale_layouts(tmp_path):
    vectors = read_wrdata(TABLE)
    time = vectors["dout0"][0]
    names = [f"dout{bit}" for bit in range(10)] + ["dvalid"]

    paired = tmp_path / "paired.txt"
    header = "".join(f" time  v({name}) " for name in reversed(names))
    rows = [" ".join(f"{time[row]:.8e} {vectors[name][1][row]:.8e}" for name in reversed(names))
            for row in range(time.size)]
    paired.write_text("\n".join([header] + rows) + "\n")
    assert list(decode(paired, STROBES, vdd=1.2)[0]) == CODES

    single = tmp_path / "single.txt"
    header = " time " + " ".join(f"V({name.upper()})" for name in names)
    rows = [f"{time[row]:.8e} " + " ".join(f"{vectors[name][1][row]:.8e}" for name in names)
            for row in range(time.size)]
    single.write_text("\n".join([header] + rows) + "\n")
    assert list(decode(single, STROBES, vdd=1.2)[0]) == CODES


def test_missing_vector_and_file_raise(tmp_path):
    partial = tmp_path / "partial.txt"
    partial.write_text(" time v(dout0)\n 0.0 0.0\n 1e-6 1.2\n")
    with pytest.raises(WaveformError):
        decode(partial, [0.5e-6], vdd=1.2)
    with pytest.raises(FileNotFoundError):
        decode(tmp_path / "none.txt", [0.5e-6], vdd=1.2)
