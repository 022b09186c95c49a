"""Known-answer cases for the histogram DNL."""

import numpy as np
import pytest

from meas import linearity
from meas.capture import RecordError

STEPS_PER_LSB = 64


def ramp_codes(widths=None, steps_per_lsb=STEPS_PER_LSB, low=-2.0, high=258.0):
    """Codes of a ramp in LSB through a transfer whose inner codes have the given widths."""
    width = np.ones(254)
    for code, value in (widths or {}).items():
        width[code - 1] = value

    # Place the transitions into codes 1 to 255 and sample between grid points
    transitions = 1 + np.concatenate(([0.0], np.cumsum(width)))
    ramp = np.arange(low, high, 1 / steps_per_lsb) + 0.5 / steps_per_lsb
    return np.searchsorted(transitions, ramp, side="right")


def dnl_of(codes):
    inner, dnl, inl = linearity.dnl_inl(codes)
    return dict(zip(inner.tolist(), dnl)), dict(zip(inner.tolist(), inl))


def test_ideal_ramp_has_no_dnl():
    inner, dnl, inl = linearity.dnl_inl(ramp_codes())
    assert inner[0] == 1 and inner[-1] == 254
    assert np.allclose(dnl, 0) and np.allclose(inl, 0)


def test_wide_and_missing_codes():
    # Code 100 is two LSB wide and code 180 is missing, so the span is unchanged
    dnl, inl = dnl_of(ramp_codes({100: 2.0, 180: 0.0}))
    print(f"DNL at 99, 100, 101: {dnl[99]:+.3f} {dnl[100]:+.3f} {dnl[101]:+.3f}")
    print(f"DNL at 179, 180, 181: {dnl[179]:+.3f} {dnl[180]:+.3f} {dnl[181]:+.3f}")
    assert dnl[100] == pytest.approx(1.0, abs=1e-9)
    assert dnl[180] == pytest.approx(-1.0, abs=1e-9)
    for code in (99, 101, 179, 181):
        assert dnl[code] == pytest.approx(0.0, abs=1e-9)

    # Upper transitions of codes 100 to 179 sit one LSB high
    assert inl[99] == pytest.approx(0.0, abs=1e-9)
    assert inl[100] == pytest.approx(1.0, abs=1e-9)
    assert inl[179] == pytest.approx(1.0, abs=1e-9)
    assert inl[180] == pytest.approx(0.0, abs=1e-9)


def test_worst_wide_code_is_picked():
    codes = ramp_codes({60: 1.5, 130: 0.75, 200: 0.75})
    assert linearity.dnl_max(codes) == (pytest.approx(0.5, abs=1e-9), 60)


def test_worst_narrow_code_is_picked():
    codes = ramp_codes({60: 1.25, 130: 1.25, 200: 0.5})
    assert linearity.dnl_max(codes) == (pytest.approx(0.5, abs=1e-9), 200)


def test_overdrive_stays_in_the_end_codes():
    near = linearity.dnl_inl(ramp_codes({100: 2.0, 180: 0.0}, low=-0.5, high=255.5))[1]
    far = linearity.dnl_inl(ramp_codes({100: 2.0, 180: 0.0}, low=-20.0, high=280.0))[1]
    assert np.allclose(near, far)


def test_ramp_short_of_either_end_fails():
    with pytest.raises(RecordError, match="never reaches code 0"):
        linearity.dnl_inl(ramp_codes(low=1.0))
    with pytest.raises(RecordError, match="never reaches code 255"):
        linearity.dnl_inl(ramp_codes(high=255.0))


def test_short_ramp_fails():
    with pytest.raises(RecordError, match="record too short"):
        linearity.dnl_inl(ramp_codes(steps_per_lsb=8))


def test_missing_codes_file_fails(tmp_path, capsys):
    assert linearity.main([str(tmp_path / "none.txt")]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_garbled_codes_file_fails(capsys):
    assert linearity.main(["tests/cases/garbled_codes.txt"]) == 1
    assert "'16O' is not a decimal code" in capsys.readouterr().err


def test_command_line_prints_worst_code(tmp_path, capsys):
    path = tmp_path / "ramp.txt"
    path.write_text("".join(f"{code}\n" for code in ramp_codes({60: 1.25, 130: 1.25, 200: 0.5})))
    assert linearity.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dnl_max_lsb"]) == pytest.approx(0.5, abs=1e-4)
    assert int(printed["dnl_max_code"]) == 200
    assert int(printed["missing_codes"]) == 0
