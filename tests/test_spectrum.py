"""Known-answer cases for the tone spectrum."""

import numpy as np
import pytest

from meas import spectrum
from meas.capture import RecordError

SAMPLES = 4096
CYCLES = 205
QUANTISATION_POWER = 1 / 12


def tone(amplitude, harmonic=0.0, order=3, cycles=CYCLES, samples=SAMPLES, quantise=True):
    """Codes of a mid-scale sine with one added harmonic, floored like the converter."""
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    level = 128 + amplitude * np.sin(phase) + harmonic * np.sin(order * phase + 0.4)
    return np.floor(level).astype(int) if quantise else level


def write_codes(path, codes):
    path.write_text("".join(f"{code}\n" for code in codes))
    return path


def test_ideal_8_bit_sine_gives_49_9_db():
    # Amplitude 127.5 LSB spans codes 0 to 255 without clipping
    figures = spectrum.tone_figures(tone(127.5))
    print(f"ideal sine: SNDR {figures['sndr_db']:.3f} dB, ENOB {figures['enob']:.3f}")
    assert figures["sndr_db"] == pytest.approx(49.9, abs=0.2)
    assert figures["enob"] == pytest.approx(8.0, abs=0.05)
    assert figures["tone_bin"] == CYCLES


def test_added_harmonic_sets_sndr_and_sfdr():
    # Power, not amplitude: 27.9 dB here, where amplitudes would give about 14 dB
    amplitude, harmonic = 100.0, 4.0
    expected = 10 * np.log10((amplitude ** 2 / 2) / (harmonic ** 2 / 2 + QUANTISATION_POWER))
    figures = spectrum.tone_figures(tone(amplitude, harmonic))
    print(f"third harmonic at {harmonic} LSB: SNDR {figures['sndr_db']:.3f} dB against {expected:.3f} dB")
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.2)
    assert figures["sfdr_db"] == pytest.approx(20 * np.log10(amplitude / harmonic), abs=0.1)


def test_larger_harmonic_lowers_sndr():
    small = spectrum.tone_figures(tone(100.0, 2.0))["sndr_db"]
    large = spectrum.tone_figures(tone(100.0, 8.0))["sndr_db"]
    assert large == pytest.approx(small - 12.0, abs=1.0)


def test_nyquist_bin_counts_once_and_dc_not_at_all():
    # Alternating samples of height h carry h squared, all in the fs/2 bin
    amplitude, alternating = 100.0, 1.0
    codes = tone(amplitude, quantise=False) + alternating * (-1.0) ** np.arange(SAMPLES)
    expected = 10 * np.log10((amplitude ** 2 / 2) / alternating ** 2)
    assert spectrum.tone_figures(codes)["sndr_db"] == pytest.approx(expected, abs=0.01)
    assert spectrum.tone_figures(codes + 50)["sndr_db"] == pytest.approx(expected, abs=0.01)


def test_spectrum_is_in_dbfs():
    frequency, level = spectrum.spectrum_dbfs(tone(64.0, quantise=False))
    assert frequency[CYCLES] == pytest.approx(CYCLES / SAMPLES)
    assert frequency[-1] == pytest.approx(0.5)
    assert level[CYCLES] == pytest.approx(-6.02, abs=0.01)
    assert spectrum.spectrum_dbfs(tone(128.0, quantise=False))[1][CYCLES] == pytest.approx(0.0, abs=0.01)


def test_tone_off_its_bin_fails():
    with pytest.raises(RecordError, match="not coherent"):
        spectrum.tone_figures(tone(100.0, cycles=CYCLES + 0.5))


def test_even_cycle_count_fails():
    with pytest.raises(RecordError, match="not coherent"):
        spectrum.tone_figures(tone(100.0, cycles=204))


def test_tone_outside_its_given_bin_fails():
    with pytest.raises(RecordError, match="largest bin is 205"):
        spectrum.tone_figures(tone(100.0), cycles=207)


def test_short_record_fails():
    with pytest.raises(RecordError, match="too short"):
        spectrum.tone_figures(tone(100.0, cycles=3, samples=64))


def test_codes_file_round_trip(tmp_path):
    codes = tone(127.5)
    assert np.array_equal(spectrum.read_codes(write_codes(tmp_path / "codes.txt", codes)), codes)


def test_missing_codes_file_fails(tmp_path):
    with pytest.raises(RecordError, match="does not exist"):
        spectrum.read_codes(tmp_path / "none.txt")


def test_empty_codes_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n\n")
    with pytest.raises(RecordError, match="holds no values"):
        spectrum.read_codes(path)


def test_garbled_codes_file_fails():
    with pytest.raises(RecordError, match="garbled_codes.txt:4: '16O' is not a decimal code"):
        spectrum.read_codes("tests/cases/garbled_codes.txt")


@pytest.mark.parametrize("text", ["256", "-1", "12.5", "nan"])
def test_code_outside_the_range_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(f"128\n{text}\n127\n")
    with pytest.raises(RecordError, match=":2: "):
        spectrum.read_codes(path)


def test_command_line_prints_figures(tmp_path, capsys):
    path = write_codes(tmp_path / "codes.txt", tone(127.5))
    assert spectrum.main([str(path), "--cycles", str(CYCLES)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sndr_db"]) == pytest.approx(49.9, abs=0.2)


def test_command_line_reports_error(tmp_path, capsys):
    assert spectrum.main([str(tmp_path / "none.txt")]) == 1
    assert "does not exist" in capsys.readouterr().err
