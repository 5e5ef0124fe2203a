"""Bench model: unit table and Pelgrom fits at the corner, then the INL yield of 1000 seeded samples."""

import argparse
import sys
from pathlib import Path

import numpy as np

from measure import print_figures

from . import ModelError, dac, noise, pelgrom, spice, table

SAMPLES = 1000
SAMPLE_SEED = 1
MISMATCH_SEED = 1
INL_LIMIT = 1.0


def unit_source(netlist_text):
    """The unitpair subcircuit's lines, and the file to include for it where the netlist has none.

    An extracted pairs cell is flat, so the unit's schematic comes from spice/."""
    if spice.defines(netlist_text, "unitpair"):
        return spice.subcircuit(netlist_text, "unitpair"), []
    path = spice.ROOT / "spice" / "unitpair.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"can't read {path}: {error.strerror}") from None
    return spice.subcircuit(text, "unitpair"), [path]


def string_segments(netlist_text):
    """(W, L) in um of each rppd segment of rstring, bottom first, in the order of the netlist."""
    segments = []
    for line in spice.subcircuit(netlist_text, "rstring"):
        words = line.split()
        if words[0].lower().startswith("x") and "rppd" in (word.lower() for word in words):
            name, _, _, parameters = spice.instance(line, 3)
            if spice.number(parameters.get("b", "0")) != 0:
                raise ModelError(f"segment {name} is bent (b is not 0), which the fit does not cover")
            segments.append((spice.number(parameters["w"]) * 1e6, spice.number(parameters["l"]) * 1e6))
    if len(segments) != dac.SEGMENTS:
        raise ModelError(f"rstring holds {len(segments)} rppd segments, not {dac.SEGMENTS}")
    return segments


def headers(folder, header_path):
    """Plain and mismatch headers of the corner; the plain one is the given file where it has no mismatch."""
    text = Path(header_path).read_text()
    plain = spice.corner_header(text, mismatch=False)
    plain_path = Path(header_path)
    if plain != text:
        plain_path = folder / "plain.spice"
        plain_path.write_text(plain)
    mismatch_path = folder / "mismatch.spice"
    mismatch_path.write_text(spice.with_seed(spice.corner_header(text, mismatch=True), MISMATCH_SEED))
    return plain_path, mismatch_path


def operating_point(vectors):
    """The DAC's midscale bias and string, from the operating point."""
    value = lambda name: float(spice.vector(vectors, name, "op.raw")[0])
    current = (dac.VREFP - value("v(vrefp)")) / dac.SOURCE
    if current <= 0:
        raise ModelError("no current flows in the string at the operating point")
    return {"tail": value("v(xcore.tail)"), "x": value("v(xcore.xa.x)"), "mir": value("v(xcore.xa.xpairs.mir)"),
            "cm": value("v(out)"), "bottom": (value("v(xcore.t0)") - value("v(vrefn)")) / current,
            "top": (value("v(vrefp)") - value("v(xcore.t32)")) / current,
            "string": (value("v(xcore.t32)") - value("v(xcore.t0)")) / current}


def write_table(path, names, columns, formats):
    rows = [" ".join(names)] + [" ".join(format.format(value) for format, value in zip(formats, row)) for row in zip(*columns)]
    Path(path).write_text("\n".join(rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench", description=__doc__)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)
    try:
        header, netlist, folder = spice.needed("SIGNOFF_HEADER"), spice.needed("SIGNOFF_NETLIST"), Path(spice.needed("SIGNOFF_DIR"))
        if args.samples < 2:
            raise ModelError("the yield needs at least two samples")
        netlist_text = Path(netlist).read_text()
        unit_lines, unit_include = unit_source(netlist_text)
        sizes = pelgrom.unit_sizes(unit_lines)
        segments = string_segments(netlist_text)
        plain, mismatch = headers(folder, header)

        # midscale bias, noise and the rppd fit
        title, body = spice.template("model_noise.sp")
        spice.run([(folder / "dac", spice.deck(title, plain, netlist, body), ["op.raw", "density.raw", "total.raw"]),
                   (folder / "rppd", spice.deck("Cruvia model bench: rppd mismatch", mismatch, netlist, pelgrom.rppd_deck()),
                    ["rppd.raw"])])
        bias = operating_point(spice.read_raw(folder / "dac" / "op.raw"))
        density = spice.read_raw(folder / "dac" / "density.raw")
        vn = noise.integrated(spice.vector(density, "frequency"), spice.vector(density, "onoise_spectrum"))
        vn_total = float(spice.vector(spice.read_raw(folder / "dac" / "total.raw"), "v(onoise_total)")[0])
        rppd, _, _ = pelgrom.rppd_from_run(spice.read_raw(folder / "rppd" / "rppd.raw"))

        # unit table and MOS fit at that bias
        spice.run([(folder / "table", spice.deck("Cruvia model bench: unit-pair table", plain, netlist, table.deck(bias),
                                                 unit_include), ["table.raw"]),
                   (folder / "mos", spice.deck("Cruvia model bench: unit mismatch", mismatch, netlist,
                                               pelgrom.mos_deck(sizes, bias)), ["mos.raw"])])
        unit = table.from_run(spice.read_raw(folder / "table" / "table.raw"))
        mos = pelgrom.mos_fit(spice.read_raw(folder / "mos" / "mos.raw"), sizes)

        # sigmas at the drawn sizes
        offset_sigma = mos["offset_a"] / np.sqrt(sizes["pair"][0] * sizes["pair"][1])
        alpha_sigma = mos["alpha_a"] / np.sqrt(sizes["tail"][0] * sizes["tail"][1])
        segment_sigmas = np.array([rppd.sigma(width, length) for width, length in segments])
        drawn = np.array([rppd.resistance(width, length) for width, length in segments])
        nominal = bias["string"] * drawn / np.sum(drawn)

        # samples
        rng = np.random.default_rng(SAMPLE_SEED)
        offsets, alphas, errors = dac.draw(rng, args.samples, offset_sigma, alpha_sigma, segment_sigmas)
        codes = np.arange(dac.CODES)
        outputs = dac.transfer(unit, nominal * (1 + errors), bias["bottom"], bias["top"], offsets, alphas)
        inl = dac.inl(codes, outputs)
        worst = np.max(np.abs(inl), axis=1)
        middle = dac.median_sample(worst)
        ideal = dac.inl(codes, dac.transfer(unit, nominal[None], bias["bottom"], bias["top"],
                                            np.zeros((1, dac.UNITS)), np.zeros((1, dac.UNITS))))[0]

        write_table(folder / "yield.dat", ["sample", "inl_max_lsb"], [np.arange(1, args.samples + 1), worst], ["{:d}", "{:.6f}"])
        write_table(folder / "model_inl.dat", ["code", "inl_lsb"], [codes, inl[middle]], ["{:d}", "{:.6f}"])
    except (ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"model: {args.samples} samples, unit table at {len(unit.cm)} common modes, median is sample {middle + 1}")
    print_figures({
        "inl_yield_pct": dac.inl_yield(worst, INL_LIMIT),
        "median_inl_max_lsb": worst[middle],
        "largest_inl_max_lsb": np.max(worst),
        "nominal_inl_max_lsb": np.max(np.abs(ideal)),
        "unit_offset_sigma_mv": offset_sigma * 1e3,
        "unit_alpha_sigma_pct": alpha_sigma * 100,
        "offset_a_mv_um": mos["offset_a"] * 1e3,
        "alpha_a_pct_um": mos["alpha_a"] * 100,
        "segment_sigma_pct": np.max(segment_sigmas) * 100,
        "rppd_sheet_pct_um": rppd.sheet * 100,
        "rppd_width_pct_um": rppd.width * 100,
        "rppd_length_pct_um": rppd.length * 100,
        "vn_uv": vn * 1e6,
        "vn_ngspice_uv": vn_total * 1e6,
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
