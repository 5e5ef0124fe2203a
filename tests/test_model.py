"""Lookup-table model: code solving, INL, yield, Pelgrom fits, tables and simulation output."""

from pathlib import Path

import numpy as np
import pytest

from model import ModelError, agree, bench, dac, noise, pelgrom, spice, table

ROOT = Path(__file__).resolve().parent.parent
LSB = 0.3 / 1024


def tanh_table(scale=0.04, tail=125e-9, cms=(0.15, 0.30, 0.45)):
    vid = np.arange(-0.04, 0.04 + 1e-9, 0.00025)
    delta = [-tail * np.tanh(vid / scale) for _ in cms]
    total = [np.full_like(vid, tail) for _ in cms]
    return table.UnitTable(vid, cms, delta, total)


def linear_table(cms=(0.15, 0.45)):
    return tanh_table(scale=1e3, cms=cms)


def bisect(unit, inputs, scales):
    """OUT by plain bisection, independent of the model's Newton steps."""
    low, high = min(inputs) - 0.01, max(inputs) + 0.01
    for _ in range(80):
        out = (low + high) / 2
        total = sum(scale * unit.current(np.array([value - out]), np.array([out]))[0][0] for value, scale in zip(inputs, scales))
        low, high = (out, high) if total < 0 else (low, out)
    return (low + high) / 2


def segment(low=0.44, high=0.4494):
    count = np.arange(dac.UNITS)
    return np.full((1, dac.UNITS), low), np.full((1, dac.UNITS), high), count


# code solving and INL

def test_ideal_units_give_zero_inl():
    low, high, count = segment()
    zeros = np.zeros((1, dac.UNITS))
    out = dac.solve(linear_table(), low, high, count, zeros, zeros)[0]
    assert out == pytest.approx(low[0] + count / 32 * (high[0] - low[0]), abs=1e-12)
    assert np.max(np.abs(dac.inl(range(32), out))) < 1e-6


def test_tanh_units_match_bisection_and_bend_a_little():
    unit = tanh_table()
    low, high, count = segment()
    zeros = np.zeros((1, dac.UNITS))
    out = dac.solve(unit, low, high, count, zeros, zeros)[0]
    for k in (1, 7, 16, 25, 31):
        inputs = [high[0, 0]] * k + [low[0, 0]] * (32 - k)
        assert out[k] == pytest.approx(bisect(unit, inputs, [1] * 32), abs=1e-9)
    curvature = np.max(np.abs(dac.inl(range(32), out)))
    assert 1e-4 < curvature < 0.1


@pytest.mark.parametrize("offset", [+2e-3, -2e-3])
def test_offset_on_one_unit_shifts_every_code_by_a_32nd(offset):
    low, high, count = segment()
    offsets = np.zeros((1, dac.UNITS))
    offsets[0, 5] = offset
    ideal = dac.solve(linear_table(), low, high, count, np.zeros((1, 32)), np.zeros((1, 32)))[0]
    shifted = dac.solve(linear_table(), low, high, count, offsets, np.zeros((1, 32)))[0]
    assert shifted - ideal == pytest.approx(np.full(32, -offset / 32), abs=1e-10)


@pytest.mark.parametrize("alpha", [+0.1, -0.1])
def test_tail_error_on_first_unit_gives_its_step(alpha):
    low, high, count = segment()
    alphas = np.zeros((1, dac.UNITS))
    alphas[0, 0] = alpha
    out = dac.solve(linear_table(), low, high, count, np.zeros((1, 32)), alphas)[0]
    span = high[0, 0] - low[0, 0]
    expected = low[0, 0] + span * (count + alpha * (count > 0)) / (32 + alpha)
    assert out == pytest.approx(expected, abs=1e-10)
    step = (out[1] - out[0]) / ((out[-1] - out[0]) / 31) - 1
    assert step == pytest.approx((1 + alpha) * 31 / (31 + alpha) - 1, rel=1e-6)


def test_string_taps_with_sources_and_switches():
    taps = dac.taps(np.full(32, 1000.0), bottom=75.0, top=75.0)
    current = 0.3 / (1000 + 150 + 32000)
    assert taps[0] == pytest.approx(0.15 + current * 575)
    assert taps[-1] == pytest.approx(0.45 - current * 575)
    assert np.diff(taps) == pytest.approx(np.full(32, current * 1000))


def test_one_long_segment_gives_its_inl():
    segments = np.full((1, 32), 1000.0)
    segments[0, 16] *= 1.02
    zeros = np.zeros((1, 32))
    out = dac.transfer(linear_table(), segments, 0.0, 0.0, zeros, zeros)
    inl = dac.inl(range(dac.CODES), out)[0]
    # tap 17 sits 0.02 segments high against the taps below; the fit tilts by 0.02 over 1023 codes
    assert inl[544] == pytest.approx(0.02 * 32 * (1 - 544 / 1023), rel=0.03)
    assert inl[512] == pytest.approx(-0.02 * 32 * 512 / 1023, rel=0.03)


def test_string_sigma_reaches_the_midscale_inl():
    rng = np.random.default_rng(3)
    sigma = 0.002
    offsets, alphas, errors = dac.draw(rng, 400, 0.0, 0.0, np.full(32, sigma))
    out = dac.transfer(linear_table(), 1000.0 * (1 + errors), 0.0, 0.0, offsets, alphas)
    inl = dac.inl(range(dac.CODES), out)[:, 512]
    # a random walk of 16 segments tied down at both ends: sigma sqrt(16 * 16 / 32) segments
    assert np.std(inl) == pytest.approx(sigma * np.sqrt(8) * 32, rel=0.12)


def test_draw_keeps_each_sigma():
    rng = np.random.default_rng(4)
    offsets, alphas, errors = dac.draw(rng, 2000, 1e-3, 0.01, np.full(32, 0.002))
    assert np.std(offsets) == pytest.approx(1e-3, rel=0.03)
    assert np.std(alphas) == pytest.approx(0.01, rel=0.03)
    assert np.std(errors) == pytest.approx(0.002, rel=0.03)


# yield

def test_yield_counts_the_limit_as_within():
    assert dac.inl_yield([0.5, 1.0, 1.5, 0.99]) == pytest.approx(75.0)
    assert dac.inl_yield([2.0, 3.0]) == 0.0


@pytest.mark.parametrize("worst", [[], [np.nan, 0.1], [[0.1, 0.2]]])
def test_yield_of_bad_samples_fails(worst):
    with pytest.raises(ModelError):
        dac.inl_yield(worst)


def test_a_doubled_sigma_shows_in_the_yield():
    rng = np.random.default_rng(5)
    zeros = np.zeros((300, 32))
    errors = rng.normal(0.0, 1.0, (300, 32))
    yields = []
    for sigma in (0.004, 0.008):
        out = dac.transfer(linear_table(), 1000.0 * (1 + sigma * errors), 0.0, 0.0, zeros, zeros)
        yields.append(dac.inl_yield(np.max(np.abs(dac.inl(range(dac.CODES), out)), axis=1)))
    # sigma(INL) at midscale is 0.36 and 0.72 LSB
    assert yields[0] > 90
    assert yields[1] < 75


@pytest.mark.parametrize("worst", [[0.1, 0.5, 0.3], [0.5, 0.3, 0.1]])
def test_median_sample_in_both_orders(worst):
    assert worst[dac.median_sample(worst)] == 0.3


# Pelgrom fits

def test_area_law_recovers_a_known_coefficient():
    rng = np.random.default_rng(6)
    areas, sigmas = [2.0, 8.0, 32.0], []
    for area in areas:
        sigmas.append(np.std(rng.normal(0.0, 3e-3 / np.sqrt(area), 2000), ddof=1))
    found = pelgrom.area_law(areas, sigmas, [2000] * 3)
    assert found == pytest.approx(3e-3, rel=0.03)
    assert pelgrom.area_law(areas, [2 * sigma for sigma in sigmas], [2000] * 3) == pytest.approx(2 * found)


@pytest.mark.parametrize("sigmas", [[1e-3, 0.0, 1e-3], [1e-3, np.nan, 1e-3]])
def test_area_law_refuses_bad_sigmas(sigmas):
    with pytest.raises(ModelError):
        pelgrom.area_law([1, 2, 3], sigmas, [10, 10, 10])


def test_rppd_fit_recovers_three_terms_and_heads():
    known = pelgrom.Rppd(sheet=0.015, width=0.01, length=0.01, rsh=260.0, heads=70.0)
    sizes = pelgrom.RPPD_SIZES
    resistances = [known.resistance(*size) for size in sizes]
    sigmas = [known.sigma(*size) for size in sizes]
    found = pelgrom.rppd_fit(sizes, resistances, sigmas)
    for name in ("sheet", "width", "length", "rsh", "heads"):
        assert getattr(found, name) == pytest.approx(getattr(known, name), rel=1e-6)
    assert found.sigma(4.3, 20) == pytest.approx(known.sigma(4.3, 20), rel=1e-6)
    # the minimum width at the same squares is about ten times worse
    assert 8 < found.sigma(0.5, 2.325) / found.sigma(4.3, 20) < 12


def test_rppd_fit_from_samples_and_a_doubled_sheet():
    rng = np.random.default_rng(7)
    known = pelgrom.Rppd(sheet=0.015, width=0.01, length=0.01, rsh=260.0, heads=70.0)
    resistances, sigmas = [], []
    for size in pelgrom.RPPD_SIZES:
        values = known.resistance(*size) * (1 + rng.normal(0.0, known.sigma(*size), 3000))
        resistances.append(np.mean(values))
        sigmas.append(np.std(values, ddof=1) / np.mean(values))
    found = pelgrom.rppd_fit(pelgrom.RPPD_SIZES, resistances, sigmas)
    assert found.sigma(4.3, 20) == pytest.approx(known.sigma(4.3, 20), rel=0.08)
    doubled = pelgrom.rppd_fit(pelgrom.RPPD_SIZES, resistances, [2 * sigma for sigma in sigmas])
    assert doubled.sigma(4.3, 20) == pytest.approx(2 * found.sigma(4.3, 20), rel=1e-6)


def test_rppd_fit_refuses_a_negative_term():
    with pytest.raises(ModelError, match="negative"):
        pelgrom.rppd_fit(pelgrom.RPPD_SIZES, [5200.0, 30.0, 300.0], [0.001, 0.02, 0.001])


@pytest.mark.parametrize("offset", [+3e-3, -3e-3])
def test_crossings_find_each_offset(offset):
    vid = np.linspace(-0.02, 0.02, 21)
    delta = np.column_stack([-np.tanh((vid - offset) / 0.04), -np.tanh(vid / 0.04)])
    found = pelgrom.crossings(vid, delta)
    assert found[0] == pytest.approx(offset, abs=2e-5)
    assert found[1] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("column", [np.ones(21), np.sin(np.linspace(0, 9, 21))])
def test_crossings_refuse_none_or_many(column):
    with pytest.raises(ModelError, match="exactly once"):
        pelgrom.crossings(np.linspace(-0.02, 0.02, 21), column[:, None])


def test_unit_sizes_from_the_unitpair():
    lines, _ = bench.unit_source("")
    sizes = pelgrom.unit_sizes(lines)
    assert sizes["tail"] == pytest.approx((1.6, 9.0)) and sizes["pair"] == pytest.approx((4.0, 2.0))


# unit table

def test_table_interpolates_and_inverts():
    unit = tanh_table()
    vid = np.array([-0.0123, 0.0, 0.0301])
    current, slope = unit.current(vid, np.full(3, 0.31))
    assert current == pytest.approx(-125e-9 * np.tanh(vid / 0.04), rel=1e-4, abs=1e-15)
    assert slope[1] == pytest.approx(-125e-9 / 0.04, rel=1e-3)
    share = -np.tanh(0.0055 / 0.04)
    assert unit.input_for_share(share, 0.2) == pytest.approx(0.0055, abs=1e-6)


@pytest.mark.parametrize("vid, cm", [(0.05, 0.3), (-0.05, 0.3), (0.0, 0.5), (0.0, 0.1)])
def test_table_refuses_points_outside(vid, cm):
    with pytest.raises(ModelError, match="outside"):
        tanh_table().current(np.array([vid]), np.array([cm]))


def test_table_refuses_a_rising_current():
    vid = np.linspace(-0.01, 0.01, 11)
    with pytest.raises(ModelError, match="fall"):
        table.UnitTable(vid, [0.3], [np.tanh(vid)], [np.ones(11)])


def test_table_from_run_takes_magnitudes_and_refuses_a_sign_change():
    vid = np.linspace(-0.04, 0.04, 5)
    vectors = {"v(vid)": vid, "i(vdp0)": -(1 - vid), "i(vdn0)": -(1 + vid)}
    unit = table.from_run(vectors, common_modes=(0.3,))
    assert unit.delta[0] == pytest.approx(-2 * vid)
    vectors["i(vdn0)"] = vid
    with pytest.raises(ModelError, match="sign"):
        table.from_run(vectors, common_modes=(0.3,))


# noise

def test_white_and_flicker_noise_integrate_to_their_known_values():
    frequency = np.logspace(3, 6, 61)
    assert noise.integrated(frequency, np.full(61, 10e-9)) == pytest.approx(10e-9 * np.sqrt(999e3), rel=1e-3)
    assert noise.integrated(frequency, 1e-6 / np.sqrt(frequency)) == pytest.approx(1e-6 * np.sqrt(np.log(1000)), rel=1e-6)


def test_noise_short_of_the_band_fails():
    with pytest.raises(ModelError, match="spans"):
        noise.integrated(np.logspace(3, 5, 41), np.ones(41))


# simulation output

# midscale operating point as ngspice writes it in ASCII
OPERATING_POINT = [
    ("v(vdd)", "1.140000000000000e+00"),
    ("v(vrefp)", "4.465830442687967e-01"),
    ("v(vrefn)", "1.534169739086166e-01"),
    ("v(xcore.t0)", "1.540174281606091e-01"),
    ("v(xcore.t32)", "4.457682094692335e-01"),
    ("v(out)", "3.001731233319793e-01"),
    ("v(xcore.tail)", "6.415859902885053e-01"),
    ("v(xcore.xa.x)", "2.876230574959728e-01"),
    ("v(xcore.xa.xpairs.mir)", "2.870573266116426e-01"),
]


def write_raw(path, points):
    header = ["Title: cruvia model bench: midscale operating point and output noise", "Date: -",
              "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(points)}", "No. Points: 1",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, (name, _) in enumerate(points)]
    values = [f" 0\t{points[0][1]}"] + [f"\t{value}" for _, value in points[1:]]
    path.write_text("\n".join(header + ["Values:"] + values) + "\n")
    return path


def test_raw_file_reads(tmp_path):
    vectors = spice.read_raw(write_raw(tmp_path / "op.raw", OPERATING_POINT))
    assert vectors["v(xcore.tail)"][0] == pytest.approx(0.6415859903)
    point = bench.operating_point(vectors)
    assert point["string"] > 30e3
    assert 0 < point["bottom"] < 200 and 0 < point["top"] < 200


def test_garbled_or_missing_raw_file_fails(tmp_path):
    garbled = [(name, "0.28x7" if name == "v(out)" else value) for name, value in OPERATING_POINT]
    with pytest.raises(ModelError, match="not a number"):
        spice.read_raw(write_raw(tmp_path / "garbled.raw", garbled))
    with pytest.raises(ModelError, match="can't read"):
        spice.read_raw(tmp_path / "none.raw")
    short = write_raw(tmp_path / "op.raw", OPERATING_POINT).read_text().rstrip().rsplit("\n", 1)[0]
    (tmp_path / "short.raw").write_text(short + "\n")
    with pytest.raises(ModelError, match="values"):
        spice.read_raw(tmp_path / "short.raw")
    with pytest.raises(ModelError, match="no vector"):
        spice.vector(spice.read_raw(tmp_path / "op.raw"), "v(nowhere)")


def test_failed_simulation_is_caught(tmp_path):
    log, output = tmp_path / "run.log", tmp_path / "out.raw"
    log.write_text("Note: fine\n")
    output.write_text("x")
    assert spice.check(log, 0, [output]) is None
    assert "exit 1" in spice.check(log, 1, [output])
    assert "no missing.raw" in spice.check(log, 0, [tmp_path / "missing.raw"])
    log.write_text("Error: no such vector v(x)\n")
    assert spice.check(log, 0, [output])
    log.write_text("doAnalyses: TRAN:  Timestep too small\n")
    assert spice.check(log, 0, [output])


def test_run_of_a_broken_deck_fails(tmp_path):
    deck = "broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nwrite out.raw v(nowhere)\n.endc\n.end\n"
    with pytest.raises(ModelError, match="simulation failed"):
        spice.run([(tmp_path / "broken", deck, ["out.raw"])])


def test_headers_swap_sections(tmp_path):
    library = tmp_path / "cornerMOSlv.lib"
    library.write_text(".LIB mos_ss\n.ENDL mos_ss\n.LIB mos_ss_mismatch\n.ENDL mos_ss_mismatch\n")
    resistors = tmp_path / "cornerRES.lib"
    resistors.write_text(".LIB res_wcs\n.ENDL res_wcs\n.LIB res_wcs_mismatch\n.ENDL res_wcs_mismatch\n")
    diodes = tmp_path / "cornerDIO.lib"
    diodes.write_text(".LIB dio_ss\n.ENDL dio_ss\n")
    plain = f".lib {library} mos_ss\n.lib {resistors} res_wcs\n.lib {diodes} dio_ss\n.option seed=1 reltol=1e-4\n"
    mismatch = spice.corner_header(plain, mismatch=True)
    assert f".lib {library} mos_ss_mismatch" in mismatch and f".lib {diodes} dio_ss\n" in mismatch
    assert spice.corner_header(mismatch, mismatch=False) == plain
    assert "seed=7 reltol" in spice.with_seed(mismatch, 7)
    with pytest.raises(ModelError, match="mismatch section"):
        spice.corner_header(f".lib {diodes} dio_ss\n", mismatch=True)
    with pytest.raises(ModelError, match="seed"):
        spice.with_seed(".lib x y\n", 3)


# netlists

def string_netlist(count=32, width="4.3u", length="20u", bent="0"):
    lines = [".subckt rstring vrefp vrefn pdb vss", "xtop vrefp pdb t32 vss sg13_lv_nmos w=26u l=0.13u"]
    lines += [f"xr{index} t{index + 1} t{index} vss rppd w={width} l={length} b={bent}" for index in range(count)]
    return "\n".join(lines + [".ends rstring"]) + "\n"


def test_string_segments_are_read():
    assert bench.string_segments(string_netlist()) == [(4.3, 20.0)] * 32
    assert bench.string_segments(string_netlist(width="0.5u", length="2.325u"))[0] == pytest.approx((0.5, 2.325))


@pytest.mark.parametrize("netlist", [string_netlist(count=31), string_netlist(bent="1"), "* no string\n"])
def test_odd_strings_fail(netlist):
    with pytest.raises(ModelError):
        bench.string_segments(netlist)


def extracted_pairs(drop=None, swap=False):
    lines, number = [".subckt pairs vdd vss tail fb x g0 g1"], 0
    for unit in range(32):
        source = f"xu{unit}_src"
        devices = [f"vdd tail {source} vdd", f"{source} g{unit} x {source}" if swap else f"x g{unit} {source} {source}",
                   f"mir fb {source} {source}"]
        for index, nodes in enumerate(devices):
            if (unit, index) != drop:
                lines.append(f"X{number} {nodes} sg13_lv_pmos w=4u l=2u")
                number += 1
    lines += [f"X{number} vdd vdd vdd vdd sg13_lv_pmos w=4u l=2u", f"X{number + 1} vss mir x vss sg13_lv_nmos w=5u l=1.5u"]
    return "\n".join(lines + [".ends pairs"]) + "\n"


@pytest.mark.parametrize("swap", [False, True])
def test_extracted_units_are_found_by_their_nets(swap):
    units = agree.unit_devices(extracted_pairs(swap=swap))
    assert units[0] == {"t": ["n.xcore.xa.xpairs.x0.nsg13_lv_pmos"], "p": ["n.xcore.xa.xpairs.x1.nsg13_lv_pmos"],
                        "n": ["n.xcore.xa.xpairs.x2.nsg13_lv_pmos"]}
    assert units[31]["n"] == ["n.xcore.xa.xpairs.x95.nsg13_lv_pmos"]


def test_a_unit_without_its_tail_fails():
    with pytest.raises(ModelError, match="each of the 32 units"):
        agree.unit_devices(extracted_pairs(drop=(7, 0)))


def test_schematic_units_are_found():
    text = (ROOT / "spice" / "pairs.spice").read_text() + (ROOT / "spice" / "unitpair.spice").read_text()
    units = agree.unit_devices(text)
    assert units[3]["p"] == ["n.xcore.xa.xpairs.xu3.xmp.nsg13_lv_pmos"]
    assert units[3]["t"] == ["n.xcore.xa.xpairs.xu3.xmt.nsg13_lv_pmos"]


def test_unit_errors_come_back_from_device_currents():
    unit = tanh_table()
    rng = np.random.default_rng(8)
    offsets, alphas = rng.normal(0, 1e-3, 32), rng.normal(0, 0.01, 32)
    low, high = 0.44, 0.4494
    count = np.arange(32)
    out = dac.solve(unit, np.full((1, 32), low), np.full((1, 32), high), count, offsets[None], alphas[None])[0]
    units = {j: {role: [f"{role}{j}"] for role in "pnt"} for j in range(32)}
    vectors = {"v(out)": out}
    for j in range(32):
        gate = np.where(j < count, high, low)
        vectors[f"v(xcore.xa.g{j})"] = gate
        tail = 125e-9 * (1 + alphas[j])
        delta = -tail * np.tanh((gate - out - offsets[j]) / 0.04)
        vectors[f"@p{j}[ids]"], vectors[f"@n{j}[ids]"] = (tail + delta) / 2, -(tail - delta) / 2
        vectors[f"@t{j}[ids]"] = np.full(32, tail)
    found_offsets, found_alphas = agree.unit_errors(unit, vectors, units)
    assert found_offsets == pytest.approx(np.tile(offsets, (32, 1)), abs=2e-7)
    assert found_alphas == pytest.approx(np.tile(alphas, (32, 1)), abs=1e-6)


@pytest.mark.parametrize("bump", [+0.2, -0.2])
def test_compare_finds_the_difference_in_both_orders(bump):
    codes = np.arange(992, 1024)
    straight = 0.44 + (codes - 992) * LSB
    bent = straight.copy()
    bent[10] += bump * LSB
    for first, second in ((straight, bent), (bent, straight)):
        difference, _, _ = agree.compare(codes, first, second)
        assert difference == pytest.approx(abs(bump), rel=1e-6)


def test_commands_fail_without_their_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert agree.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_held_codes_read_each_code_20_ns_before_the_next():
    time = np.arange(3201) * 10e-9
    vectors = {"time": time, "v(ncode)": 992 + np.floor(time / 1e-6), "v(line)": time * 2}
    held = agree.held_codes(vectors)
    assert list(np.round(held["v(ncode)"]).astype(int)) == list(range(992, 1024))
    assert held["v(line)"][0] == pytest.approx(2 * 0.98e-6)
    assert held["v(line)"][31] == pytest.approx(2 * 31.98e-6)
    assert "time" not in held


def test_held_codes_fail_on_a_sweep_that_stopped():
    time = np.arange(2000) * 10e-9
    with pytest.raises(ModelError, match="stopped"):
        agree.held_codes({"time": time, "v(line)": time})
    with pytest.raises(ModelError, match="time"):
        agree.held_codes({"v(line)": time})


def test_held_deck_sets_the_maximum_step():
    body = "x\n.tran 10n 32u 0 50n\ny\n"
    assert agree.held_deck(body, 20) == "x\n.tran 10n 32u 0 20n\ny\n"
    with pytest.raises(ModelError, match="exactly one"):
        agree.held_deck("x\n.tran 10n 16u 0 50n\n", 20)
