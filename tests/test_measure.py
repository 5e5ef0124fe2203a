import math

import pytest

from measure import linearity, settling, top, wrdata

LSB = linearity.NOMINAL_LSB


# linearity

def straight(codes, gain=1.0):
    return [0.15 + code * LSB * gain for code in codes]


def test_bow_gives_its_peak():
    codes = list(range(992, 1024))
    middle = (codes[0] + codes[-1]) / 2
    half = (codes[-1] - codes[0]) / 2
    volts = [volt + 0.4 * LSB * (1 - ((code - middle) / half) ** 2) for code, volt in zip(codes, straight(codes))]
    found = linearity.figures(codes, volts)
    assert found["inl_abs_max_lsb"] == pytest.approx(0.4, abs=0.01)


def test_gain_and_offset_are_fitted_out():
    codes = list(range(0, 64))
    volts = [volt + 0.01 for volt in straight(codes, gain=1.05)]
    found = linearity.figures(codes, volts)
    assert found["inl_abs_max_lsb"] < 1e-9
    assert found["lsb_uv"] == pytest.approx(LSB * 1.05 * 1e6, rel=1e-9)


@pytest.mark.parametrize("step", [+0.6, -0.6])
def test_one_wide_or_narrow_step(step):
    codes = list(range(0, 32))
    volts = straight(codes)
    volts = volts[:10] + [volt + step * LSB for volt in volts[10:]]
    found = linearity.figures(codes, volts)
    lsb = (volts[-1] - volts[0]) / 31
    expected = (volts[10] - volts[9]) / lsb - 1
    if step > 0:
        assert max(linearity.endpoint_errors(codes, volts)[1]) == pytest.approx(expected)
        assert found["dnl_min_lsb"] < 0
    else:
        assert found["dnl_min_lsb"] == pytest.approx(expected)
        assert found["dnl_min_lsb"] < -0.5
    assert found["dnl_abs_max_lsb"] == pytest.approx(abs(expected))


def test_low_codes_are_judged_alone():
    codes = list(range(0, 128))
    volts = straight(codes)
    volts[5] += 0.3 * LSB
    volts[100] += 0.8 * LSB
    assert linearity.low_codes_inl(codes, volts, 63) == pytest.approx(0.3, abs=1e-6)
    assert linearity.figures(codes, volts)["inl_abs_max_lsb"] == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("sign", [+1, -1])
def test_low_codes_against_a_far_end_point(sign):
    codes = list(range(0, 64)) + [1023]
    volts = straight(codes, gain=0.98)
    volts[20] += sign * 0.45 * LSB * 0.98
    assert linearity.low_codes_inl(codes, volts, 63) == pytest.approx(0.45, abs=1e-6)


def test_low_codes_with_a_gap_fail():
    codes = list(range(0, 30)) + list(range(31, 64)) + [1023]
    with pytest.raises(linearity.LinearityError):
        linearity.low_codes_inl(codes, straight(codes), 63)


def test_low_codes_without_an_end_point_fail():
    codes = list(range(0, 64))
    with pytest.raises(linearity.LinearityError):
        linearity.low_codes_inl(codes, straight(codes), 63)


def test_low_only_command(tmp_path, capsys):
    codes = list(range(0, 64)) + [1023]
    table = tmp_path / "low.dat"
    table.write_text(" code vout\n" + "\n".join(f"{code} {volt:.9e}" for code, volt in zip(codes, straight(codes))) + "\n")
    assert linearity.main([str(table), "--low", "63", "--low-only"]) == 0
    assert capsys.readouterr().out.startswith("inl_low_max_lsb = ")
    assert linearity.main([str(table)]) == 1


def test_endpoint_line_is_shared_by_every_reading():
    codes = list(range(0, 64)) + [1023]
    volts = straight(codes, gain=1.02)
    volts[7] -= 0.25 * LSB * 1.02
    inl, lsb = linearity.endpoint_inl(codes, volts)
    assert lsb == pytest.approx(LSB * 1.02, rel=1e-12)
    assert inl[7] == pytest.approx(-0.25, abs=1e-9)
    assert linearity.low_codes_inl(codes, volts, 63) == pytest.approx(0.25, abs=1e-9)
    assert linearity.endpoint_inl(codes[:64], volts[:64])[0] == linearity.endpoint_errors(codes[:64], volts[:64])[0]


def test_endpoint_line_of_a_falling_transfer_fails():
    with pytest.raises(linearity.LinearityError, match="does not rise from end to end"):
        linearity.endpoint_inl([0, 32, 64], [0.2, 0.19, 0.18])


# sweeps of spaced codes, read on a 2x transfer

WIDE_LSB = 0.6 / 1024
SPACED_CODES = list(range(0, 1024, 32)) + [1023]


def spaced(bows):
    """A 2x-span transfer at SPACED_CODES with the points of bows moved by their amounts in LSB."""
    volts = [0.15 + code * WIDE_LSB for code in SPACED_CODES]
    for index, bow in bows.items():
        volts[index] += bow * WIDE_LSB
    return volts


@pytest.mark.parametrize("bows", [{1: 0.3, -2: -0.1}, {1: 0.1, -2: -0.3}])
def test_spaced_sweep_finds_its_worst_point_first_or_last(bows):
    found = linearity.spaced_figures(SPACED_CODES, spaced(bows))
    assert sorted(found) == ["inl_abs_max_lsb", "lsb_uv"]
    assert found["inl_abs_max_lsb"] == pytest.approx(0.3, abs=0.01)
    assert found["lsb_uv"] == pytest.approx(585.9375, abs=0.01)


@pytest.mark.parametrize("codes", [[0, 32, 32, 64], [0, 64, 32, 96], [0, 1023], [0, 32, 64, 64.2]])
def test_spaced_sweep_with_codes_that_do_not_rise_fails(codes):
    with pytest.raises(linearity.LinearityError):
        linearity.spaced_figures(codes, straight(codes))


def test_spaced_sweep_with_unmatched_lengths_fails():
    with pytest.raises(linearity.LinearityError, match="matching"):
        linearity.spaced_figures(SPACED_CODES, spaced({})[:-1])


def test_spaced_command(tmp_path, capsys):
    table = tmp_path / "spaced.dat"
    rows = [f"{code} {volt:.9e}" for code, volt in zip(SPACED_CODES, spaced({16: 0.3}))]
    table.write_text(" code vout\n" + "\n".join(rows) + "\n")
    assert linearity.main([str(table), "--spaced"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert sorted(printed) == ["inl_abs_max_lsb", "lsb_uv"]
    assert float(printed["inl_abs_max_lsb"]) == pytest.approx(0.3, abs=0.01)
    assert float(printed["lsb_uv"]) == pytest.approx(585.9375, abs=0.01)
    # read as a sweep of every code, the gaps are missing codes
    assert linearity.main([str(table)]) == 1
    with pytest.raises(SystemExit) as stop:
        linearity.main([str(table), "--spaced", "--low", "63"])
    assert stop.value.code != 0


def test_missing_code_fails():
    codes = [0, 1, 2, 4, 5]
    with pytest.raises(linearity.LinearityError):
        linearity.figures(codes, straight(codes))


def test_falling_transfer_fails():
    codes = list(range(10))
    with pytest.raises(linearity.LinearityError):
        linearity.figures(codes, straight(codes)[::-1])


def test_command_reads_a_table(tmp_path, capsys):
    table = tmp_path / "fine.dat"
    rows = [f"{code} {volt:.9e}" for code, volt in zip(range(992, 1024), straight(range(992, 1024)))]
    table.write_text(" code vout\n" + "\n".join(rows) + "\n")
    assert linearity.main([str(table)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["inl_abs_max_lsb"]) < 1e-6
    assert float(printed["lsb_uv"]) == pytest.approx(LSB * 1e6)


@pytest.mark.parametrize("text", ["", " code vout\n", " code vout\n1 0.2\n2 nan\n", " code vout\n1 0.2\n2\n", "1 0.2\n2 0.3\n"])
def test_garbled_table_fails(tmp_path, text, capsys):
    table = tmp_path / "bad.dat"
    table.write_text(text)
    assert linearity.main([str(table)]) == 1
    assert capsys.readouterr().err.startswith("error:")


def test_absent_table_fails(tmp_path):
    assert linearity.main([str(tmp_path / "none.dat")]) == 1


def test_absent_column_fails(tmp_path):
    table = tmp_path / "fine.dat"
    table.write_text(" code vother\n1 0.1\n2 0.2\n3 0.3\n")
    assert linearity.main([str(table)]) == 1


# settling

def exponential(tau, start=1e-6, stop=20e-6, step=2e-9, low=0.15, high=0.45):
    times = [index * step for index in range(int(stop / step) + 1)]
    values = [low if time < start else high + (low - high) * math.exp(-(time - start) / tau) for time in times]
    return times, values


def test_exponential_settles_at_known_time():
    tau = 0.2e-6
    times, values = exponential(tau)
    found = settling.settle_time(times, values, 1e-6, 20e-6, LSB, final=0.45)
    assert found == pytest.approx(tau * math.log(0.3 / LSB), rel=0.01)


def test_falling_step_settles_alike():
    tau = 0.3e-6
    times, values = exponential(tau, low=0.45, high=0.15)
    found = settling.settle_time(times, values, 1e-6, 20e-6, LSB)
    assert found == pytest.approx(tau * math.log(0.3 / LSB), rel=0.01)


def test_unsettled_signal_fails():
    times, values = exponential(5e-6, stop=6e-6)
    with pytest.raises(settling.SettlingError):
        settling.settle_time(times, values, 1e-6, 6e-6, LSB, final=0.45)


def test_crossings_keep_their_direction():
    times = [0, 1, 2, 3, 4]
    values = [0, 1, 0, 1, 0]
    assert settling.crossing(times, values, 0.5, rising=True) == pytest.approx(0.5)
    assert settling.crossing(times, values, 0.5, rising=False) == pytest.approx(1.5)
    assert settling.crossing(times, values, 0.5, rising=True, after=1) == pytest.approx(2.5)
    with pytest.raises(settling.SettlingError):
        settling.crossing(times, values, 2, rising=True)


def test_times_must_rise():
    with pytest.raises(settling.SettlingError):
        settling.settle_time([0, 2, 1], [0, 1, 1], 0, 2, 0.1)


# whole-macro transient

def top_waveforms(rise_tau, fall_tau, vdd=1.2, bow=0.0, lsb=LSB):
    """Release at 1 us, READY at 4 us, code 0 until 10 us, then 1023, 0, 256, 512, 768, 1008 for 10 us each."""
    step = 5e-9
    times = [index * step for index in range(int(80e-6 / step) + 1)]
    schedule = [(0.0, 0), (10e-6, 1023), (20e-6, 0), (30e-6, 256), (40e-6, 512), (50e-6, 768), (60e-6, 1008)]
    ideal = lambda code: 0.15 + code * lsb + bow * lsb * math.sin(math.pi * code / 1023)
    out, codes, level, target, since = [], [], 0.0, ideal(0), 1e-6
    for time in times:
        code = [code for start, code in schedule if start <= time][-1]
        if ideal(code) != target and time >= 10e-6:
            level, target, since = out[-1], ideal(code), time
        tau = rise_tau if target > level else fall_tau
        out.append(0.0 if time < 1e-6 else target + (level - target) * math.exp(-(time - since) / tau))
        codes.append(code)
    pd = [vdd if time < 1e-6 else 0.0 for time in times]
    ready = [vdd if time > 4e-6 else 0.0 for time in times]
    bits = [[vdd * ((code >> bit) & 1) for code in codes] for bit in range(top.BITS)]
    out_en = [vdd if time > 2e-6 else 0.0 for time in times]
    tail = [0.6 + 0.05 * math.exp(-(time - 1e-6) / 0.5e-6) if time > 1e-6 else vdd for time in times]
    return times, out, pd, ready, bits, vdd, tail, out_en


@pytest.mark.parametrize("rise_tau, fall_tau", [(0.1e-6, 0.3e-6), (0.3e-6, 0.1e-6)])
def test_top_takes_the_slower_step(rise_tau, fall_tau):
    found = top.figures(*top_waveforms(rise_tau, fall_tau))
    slow = max(rise_tau, fall_tau)
    swing = 1023 * LSB
    assert found["settle_us"] == pytest.approx(slow * math.log(swing / LSB) * 1e6, rel=0.02)
    assert found["ready_us"] == pytest.approx(3.0, abs=0.01)
    assert found["wake_us"] == pytest.approx(rise_tau * math.log(0.15 / LSB) * 1e6, rel=0.02)
    assert found["inl_abs_max_lsb"] < 0.01
    assert found["ready_err_lsb"] == pytest.approx(0.15 * math.exp(-3e-6 / rise_tau) / LSB, rel=0.05, abs=1e-4)
    assert found["tail_at_enable_mv"] == pytest.approx(50 * math.exp(-2), rel=0.02)


def test_top_inl_sees_a_bow():
    found = top.figures(*top_waveforms(0.1e-6, 0.1e-6, bow=0.7))
    assert found["inl_abs_max_lsb"] == pytest.approx(0.7, abs=0.02)


def test_top_without_ready_fails():
    times, out, pd, ready, bits, vdd, tail, out_en = top_waveforms(0.1e-6, 0.1e-6)
    with pytest.raises(settling.SettlingError):
        top.figures(times, out, pd, [0.0] * len(times), bits, vdd, tail, out_en)


def test_top_without_both_steps_fails():
    times, out, pd, ready, bits, vdd, tail, out_en = top_waveforms(0.1e-6, 0.1e-6)
    bits = [[vdd * ((256 >> bit) & 1) if 10e-6 <= time < 30e-6 else level for time, level in zip(times, column)]
            for bit, column in enumerate(bits)]
    with pytest.raises(settling.SettlingError):
        top.figures(times, out, pd, ready, bits, vdd, tail, out_en)


def test_top_command_fails_on_a_missing_column(tmp_path):
    table = tmp_path / "top.dat"
    table.write_text(" time vload vpd\n0 0 1.2\n1e-9 0 1.2\n")
    assert top.main([str(table), "--vdd", "1.2"]) == 1


@pytest.mark.parametrize("rise_tau, fall_tau", [(0.3e-6, 0.1e-6), (0.1e-6, 0.3e-6)])
def test_top_in_the_wide_lsb(rise_tau, fall_tau):
    waveforms = top_waveforms(rise_tau, fall_tau)
    unity = top.figures(*waveforms)
    wide = top.figures(*waveforms, lsb=WIDE_LSB)
    slow = max(rise_tau, fall_tau)
    assert wide["ready_err_lsb"] * 2 == pytest.approx(unity["ready_err_lsb"], rel=1e-12)
    assert wide["wake_us"] == pytest.approx(rise_tau * math.log(0.15 / WIDE_LSB) * 1e6, rel=0.02)
    assert wide["settle_us"] == pytest.approx(slow * math.log(1023 * LSB / WIDE_LSB) * 1e6, rel=0.02)
    assert wide["inl_abs_max_lsb"] == unity["inl_abs_max_lsb"]


def test_top_of_a_wide_transfer():
    found = top.figures(*top_waveforms(0.1e-6, 0.2e-6, bow=0.7, lsb=WIDE_LSB), lsb=WIDE_LSB)
    assert found["settle_us"] == pytest.approx(0.2 * math.log(1023), rel=0.02)
    assert found["inl_abs_max_lsb"] == pytest.approx(0.7, abs=0.02)


def test_top_command_with_the_wide_span(tmp_path, capsys):
    times, out, pd, ready, bits, vdd, tail, out_en = top_waveforms(0.5e-6, 0.3e-6)
    columns = {"time": times, "vload": out, "vpd": pd, "vready": ready, "vtail": tail, "vouten": out_en}
    columns.update({f"vcode{bit}": bits[bit] for bit in range(top.BITS)})
    table = tmp_path / "top.dat"
    table.write_text(" " + " ".join(columns) + "\n" + "".join(
        " ".join(f"{values[index]:.12e}" for values in columns.values()) + "\n" for index in range(len(times))))
    found = []
    for span in ("1", "2"):
        assert top.main([str(table), "--vdd", "1.2", "--span", span]) == 0
        found.append(dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()))
    unity, wide = ({name: float(value) for name, value in printed.items()} for printed in found)
    assert unity["ready_err_lsb"] == pytest.approx(0.15 * math.exp(-6) / LSB, rel=0.05)
    assert wide["ready_err_lsb"] * 2 == pytest.approx(unity["ready_err_lsb"], rel=1e-5)
    assert wide["inl_abs_max_lsb"] == unity["inl_abs_max_lsb"]
    with pytest.raises(SystemExit) as stop:
        top.main([str(table), "--vdd", "1.2", "--span", "4"])
    assert stop.value.code != 0


def test_wrdata_reads_names_and_rows(tmp_path):
    table = tmp_path / "t.dat"
    table.write_text(" time v(out)\n 0.0 1.0\n 1e-9 2.0\n")
    assert wrdata.read(table) == {"time": [0.0, 1e-9], "v(out)": [1.0, 2.0]}
