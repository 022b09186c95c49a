"""Known-answer cases for code capture."""

import numpy as np
import pytest

from meas import capture

VDD = 1.8
PERIOD = 500e-9
STEP = 1e-9


def synthetic_record(path, codes, release_cycles=0.5, first_eoc_cycle=15, late=20e-9, pins=8, cycles_each=10):
    """Write a wrdata-style record of a converter that produces the given codes."""
    cycles = first_eoc_cycle + cycles_each * len(codes) + 3
    time = np.arange(0, cycles * PERIOD, STEP)
    clk = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    release = release_cycles * PERIOD + PERIOD / 4
    pd = np.where(time < release, VDD, 0.0)
    eoc = np.zeros_like(time)
    data = np.zeros((pins, len(time)))

    # Raise eoc and load the code a little after the conversion's last rising edge
    for number, code in enumerate(codes):
        edge = (np.ceil(release / PERIOD) + first_eoc_cycle - 1 + cycles_each * number) * PERIOD
        start = edge + late
        eoc[(time >= start) & (time < start + PERIOD)] = VDD
        for bit in range(pins):
            level = VDD if (code >> (pins - 1 - bit)) & 1 else 0.0
            data[bit, time >= start] = level

    columns = [time, clk, pd, eoc] + list(data)
    names = ["time", "v(clk)", "v(pd)", "v(eoc)"] + [f"v(data{bit})" for bit in range(pins - 1, -1, -1)]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")
    return path


def test_known_codes(tmp_path):
    path = synthetic_record(tmp_path / "convert.txt", capture.EXPECTED_CODES)
    record = capture.read_record(path, ("eoc",) + capture.DATA_COLUMNS)
    codes = [code for _, code in capture.codes_at_eoc(record, VDD)]
    assert codes == list(capture.EXPECTED_CODES)
    assert capture.code_error_max(codes, capture.EXPECTED_CODES) == 0


def test_bit_order_is_msb_in_data7(tmp_path):
    # 0b00000001 read LSB-first would give 128
    path = synthetic_record(tmp_path / "convert.txt", [1, 0b11000000])
    record = capture.read_record(path, ("eoc",) + capture.DATA_COLUMNS)
    assert [code for _, code in capture.codes_at_eoc(record, VDD)] == [1, 192]


def test_code_is_read_after_eoc_rises(tmp_path):
    # Data changes with the rise of eoc, so a read at that edge returns the old code
    path = synthetic_record(tmp_path / "convert.txt", [10, 200, 33])
    record = capture.read_record(path, ("eoc",) + capture.DATA_COLUMNS)
    assert [code for _, code in capture.codes_at_eoc(record, VDD)] == [10, 200, 33]


def test_worst_error_in_both_orders():
    expected = (100, 50, 20)
    assert capture.code_error_max([101, 47, 20], expected) == 3
    assert capture.code_error_max([103, 49, 20], expected) == 3
    assert capture.code_error_max([99, 50, 22], expected) == 2


def test_too_few_codes_fail():
    with pytest.raises(capture.RecordError):
        capture.code_error_max([1, 2], (1, 2, 3))


def test_wake_counts_cycles_from_release(tmp_path):
    path = synthetic_record(tmp_path / "wake.txt", [172, 172], first_eoc_cycle=15)
    record = capture.read_record(path, ("clk", "pd", "eoc") + capture.DATA_COLUMNS)
    assert capture.first_code_cycles(record, VDD, 172) == 15


def test_wake_skips_a_wrong_first_code(tmp_path):
    path = synthetic_record(tmp_path / "wake.txt", [3, 172], first_eoc_cycle=15)
    record = capture.read_record(path, ("clk", "pd", "eoc") + capture.DATA_COLUMNS)
    assert capture.first_code_cycles(record, VDD, 172) == 25


def test_missing_record_fails(tmp_path):
    with pytest.raises(capture.RecordError, match="does not exist"):
        capture.read_record(tmp_path / "none.txt", ("eoc",))


def test_garbled_record_fails():
    with pytest.raises(capture.RecordError, match="not a number"):
        capture.read_record("tests/cases/garbled_record.txt", ("eoc",) + capture.DATA_COLUMNS)


def test_record_without_eoc_fails(tmp_path):
    path = tmp_path / "convert.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 1.8\n")
    with pytest.raises(capture.RecordError, match="no column eoc"):
        capture.read_record(path, ("eoc",))


def test_command_line_reports_error(tmp_path, capsys):
    status = capture.main(["convert", "--record", str(tmp_path / "none.txt"), "--vdd", "1.8"])
    assert status == 1
    assert "does not exist" in capsys.readouterr().err


def hold_record(path, delays_ns):
    """Clock edges with comp low before each and rising the given delay after it."""
    time = np.arange(0, (len(delays_ns) + 1) * PERIOD, 0.05e-9)
    clk = np.where(((time % PERIOD) >= PERIOD / 2), VDD, 0.0)
    comp = np.zeros_like(time)
    for number, delay in enumerate(delays_ns):
        edge = number * PERIOD + PERIOD / 2
        comp[(time >= edge + delay * 1e-9) & (time < edge + PERIOD / 4)] = VDD
    pd = np.zeros_like(time)
    names = ["time", "v(clk)", "v(pd)", "v(xadc.comp)"]
    np.savetxt(path, np.column_stack([time, clk, pd, comp]), header=" ".join(names), comments="")
    return capture.read_record(path, ("clk", "pd", "comp"))


def test_hold_takes_the_shortest_in_both_orders(tmp_path):
    assert capture.comp_hold_ns(hold_record(tmp_path / "a.txt", [2.0, 1.2, 3.0]), VDD, PERIOD) == pytest.approx(1.2, abs=0.06)
    assert capture.comp_hold_ns(hold_record(tmp_path / "b.txt", [1.2, 3.0, 2.0]), VDD, PERIOD) == pytest.approx(1.2, abs=0.06)


def test_hold_is_in_nanoseconds(tmp_path):
    assert capture.comp_hold_ns(hold_record(tmp_path / "c.txt", [5.0]), VDD, PERIOD) == pytest.approx(5.0, abs=0.06)


def test_hold_without_any_change_fails(tmp_path):
    record = hold_record(tmp_path / "d.txt", [])
    with pytest.raises(capture.RecordError):
        capture.comp_hold_ns(record, VDD, PERIOD)


def hold_bench_record(path, codes, delay_ns=5.0):
    """A converter record with comp rising a fixed delay after every rising clk edge."""
    synthetic_record(path, codes)
    table = np.loadtxt(path, skiprows=1)
    time, clk = table[:, 0], table[:, 1]
    comp = np.zeros_like(time)
    for edge in capture.crossings(time, clk, VDD / 2, rising=True):
        comp[(time >= edge + delay_ns * 1e-9) & (time < edge + PERIOD / 4)] = VDD
    header = open(path).readline().strip() + " v(xadc.comp)"
    np.savetxt(path, np.column_stack([table, comp]), header=header, comments="")
    return path


def test_hold_prints_codes_and_hold(tmp_path, capsys):
    path = hold_bench_record(tmp_path / "hold.txt", [172, 172])
    arguments = ["hold", "--record", str(path), "--vdd", "1.8", "--period", "500e-9", "--conversions", "2"]
    assert capture.main(arguments) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["code_error"]) == 0
    assert float(printed["comp_hold_ns"]) == pytest.approx(5.0, abs=STEP * 1e9)


def test_hold_reports_a_wrong_second_code(tmp_path, capsys):
    path = hold_bench_record(tmp_path / "hold.txt", [172, 192])
    arguments = ["hold", "--record", str(path), "--vdd", "1.8", "--period", "500e-9", "--conversions", "2"]
    assert capture.main(arguments) == 0
    assert "code_error = 20" in capsys.readouterr().out


def test_hold_fails_short_of_its_conversions(tmp_path, capsys):
    path = hold_bench_record(tmp_path / "hold.txt", [172])
    arguments = ["hold", "--record", str(path), "--vdd", "1.8", "--period", "500e-9", "--conversions", "2"]
    assert capture.main(arguments) == 1
    assert "1 codes captured, 2 expected" in capsys.readouterr().err


def test_run_needs_only_eoc_and_data(tmp_path, capsys):
    path = synthetic_record(tmp_path / "run.txt", [172] * 5)
    arguments = ["run", "--record", str(path), "--vdd", "1.8", "--conversions", "5"]
    assert capture.main(arguments) == 0
    assert capsys.readouterr().out.strip() == "code_error = 0"


def test_run_fails_short_of_its_conversions(tmp_path):
    path = synthetic_record(tmp_path / "run.txt", [172] * 4)
    arguments = ["run", "--record", str(path), "--vdd", "1.8", "--conversions", "5"]
    assert capture.main(arguments) == 1


def test_macro_reads_its_own_record_without_comp(tmp_path, monkeypatch, capsys):
    synthetic_record(tmp_path / "macro.txt", [172, 171])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    arguments = ["macro", "--vdd", "1.8", "--expected", "172", "--conversions", "2"]
    assert capture.main(arguments) == 0
    assert capsys.readouterr().out.strip() == "code_error = 1"


def test_trial_thresholds_of_code_172():
    # 172 = 0b10101100: the trials test 128, 192, 160, 176, 168, 172, 174, 173
    assert capture.trial_thresholds_lsb(172) == [128, 192, 160, 176, 168, 172, 174, 173]


def residual_record(path, residuals_mv, release_cycles=0.5, first_eoc_cycle=15):
    """A one-conversion record whose Z - Y steps to a set value before each decision."""
    codes = [172]
    synthetic_record(path, codes, release_cycles, first_eoc_cycle)
    table = np.loadtxt(path, skiprows=1)
    time, clk, eoc = table[:, 0], table[:, 1], table[:, 3]
    rise = capture.crossings(time, eoc, VDD / 2, rising=True)[0]
    falls = capture.crossings(time, clk, VDD / 2, rising=False)
    falls = falls[falls < rise][-8:]
    z = np.full_like(time, 0.4)
    y = np.full_like(time, 0.4)
    for fall, value in zip(falls, residuals_mv):
        z[(time > fall - PERIOD / 2) & (time <= fall)] = 0.4 + value / 1000
    header = open(path).readline().strip() + " v(xadc.z) v(xadc.y)"
    np.savetxt(path, np.column_stack([table, z, y]), header=header, comments="")
    return path


def test_closest_residual_is_read_at_its_own_decision(tmp_path):
    # 537.79 mV lies nearest the threshold of 172, which the bit 2 trial tests
    values = [10.0, 20.0, 30.0, 40.0, 50.0, 0.123, 70.0, 80.0]
    path = residual_record(tmp_path / "convert.txt", values)
    record = capture.read_record(path, ("clk", "eoc", "z", "y"))
    lsb = 0.8 / 256
    [(bit, measured, ideal)] = capture.closest_residuals(record, VDD, [0.53779], [172], lsb)
    assert bit == 2
    assert measured == pytest.approx(0.123e-3, abs=1e-9)
    assert ideal == pytest.approx(0.53779 - 172 * lsb)


def test_ten_bit_codes_msb_in_data9(tmp_path):
    path = synthetic_record(tmp_path / "convert10.txt", capture.EXPECTED_CODES_10, pins=10, cycles_each=12)
    columns = capture.data_columns(10)
    record = capture.read_record(path, ("eoc",) + columns)
    codes = [code for _, code in capture.codes_at_eoc(record, VDD, columns)]
    assert codes == list(capture.EXPECTED_CODES_10)


def test_eight_bit_codes_read_left_aligned_on_ten_pins():
    assert capture.left_aligned([688, 1020, 4], 10, 8) == [172, 255, 1]


def test_low_bit_set_in_eight_bit_mode_fails():
    with pytest.raises(capture.RecordError, match="low bit"):
        capture.left_aligned([688, 689], 10, 8)


def test_ten_bit_wake_counts_to_a_code_within_one(tmp_path, capsys):
    path = synthetic_record(tmp_path / "wake10.txt", [5, 687, 688], first_eoc_cycle=17, pins=10, cycles_each=12)
    assert capture.main(["wake10", "--record", str(path), "--vdd", str(VDD), "--pins", "10", "--expected", "688"]) == 0
    assert "first_code_cycles = 29" in capsys.readouterr().out


def test_ten_bit_run_reads_its_expected_code(tmp_path, capsys):
    path = synthetic_record(tmp_path / "run10.txt", [688, 690], first_eoc_cycle=17, pins=10, cycles_each=12)
    assert capture.main(["run10", "--record", str(path), "--vdd", str(VDD), "--pins", "10", "--conversions", "2"]) == 0
    assert "code_error = 2" in capsys.readouterr().out


def test_ten_bit_thresholds_step_below_the_eight_bit_code():
    # After eight decisions of 688 = 172 * 4 the ninth trial tests 688 + 2, the tenth 688 + 1
    assert capture.trial_thresholds_lsb(688, 10)[-2:] == [690, 689]
