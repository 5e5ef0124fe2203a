"""Pelgrom fits to seeded runs of the kit's own mismatch models."""

from dataclasses import dataclass

import numpy as np

from . import ModelError, spice

MOS_SCALES = (0.5, 1.0, 2.0)
MOS_UNITS = 300
VID_STEP = 0.002
VID_SPAN = 0.024
RPPD_SIZES = ((0.5, 10.0), (10.0, 1.0), (4.0, 4.0))
RPPD_COUNT = 3000
RPPD_VOLTS = 0.05
RPPD_SHEET_GUESS = 250.0


# fits

def area_law(areas, sigmas, counts):
    """A of sigma = A / sqrt(area) (Eqs. 2 and 3 of "Yield-Ensuring DAC-Embedded Opamp Design
    Based on Accurate Behavioral Model Development" at a fixed overdrive), each size weighted
    by its sample count.

    The estimate of sigma^2 has a relative spread that is the same at every size, so we
    average A^2 = sigma^2 * area over the sizes."""
    areas, sigmas, counts = (np.asarray(values, dtype=float) for values in (areas, sigmas, counts))
    if not (len(areas) == len(sigmas) == len(counts)) or len(areas) < 2:
        raise ModelError("an area-law fit needs at least two sizes with their sigmas and counts")
    if np.any(areas <= 0) or np.any(sigmas <= 0) or np.any(counts < 2) or not np.all(np.isfinite(sigmas)):
        raise ModelError("an area-law fit needs positive areas and sigmas from at least two samples each")
    return float(np.sqrt(np.sum(counts * sigmas ** 2 * areas) / np.sum(counts)))


@dataclass
class Rppd:
    """sigma(dR/R)^2 = As^2/(WL) + Aw^2/(W^2 L) + Al^2/(W L^2) over the body, diluted by the
    contact heads, which draw no mismatch."""

    sheet: float    # A_s, relative sigma times sqrt(um^2)
    width: float    # A_w, relative sigma times um^1.5
    length: float   # A_l, relative sigma times um^1.5
    rsh: float      # ohm per square of the body
    heads: float    # ohm um, both contact heads together

    def body_sigma(self, width, length):
        return float(np.sqrt(self.sheet ** 2 / (width * length) + self.width ** 2 / (width ** 2 * length)
                             + self.length ** 2 / (width * length ** 2)))

    def resistance(self, width, length):
        return (self.rsh * length + self.heads) / width

    def sigma(self, width, length):
        """sigma(dR/R) of a whole resistor, heads included."""
        body = self.rsh * length / width
        return body / self.resistance(width, length) * self.body_sigma(width, length)


def rppd_fit(sizes, resistances, sigmas):
    """Sheet, width and length terms from three or more sizes (W, L in um).

    resistances are each size's mean, sigmas each size's sigma(dR/R). The heads come from
    R W = rsh L + heads."""
    sizes = np.asarray(sizes, dtype=float)
    resistances, sigmas = np.asarray(resistances, dtype=float), np.asarray(sigmas, dtype=float)
    if sizes.ndim != 2 or sizes.shape[1] != 2 or len(sizes) < 3 or len(resistances) != len(sizes) or len(sigmas) != len(sizes):
        raise ModelError("the rppd fit needs at least three sizes, each with a resistance and a sigma")
    if np.any(sizes <= 0) or np.any(resistances <= 0) or np.any(sigmas <= 0):
        raise ModelError("the rppd fit needs positive sizes, resistances and sigmas")
    width, length = sizes.T

    # body and heads
    (rsh, heads), *_ = np.linalg.lstsq(np.column_stack([length, np.ones_like(length)]), resistances * width, rcond=None)
    if rsh <= 0 or heads < 0:
        raise ModelError(f"the rppd resistances give a sheet of {rsh:.4g} ohm and heads of {heads:.4g} ohm um")
    body = sigmas * resistances * width / (rsh * length)

    # three terms
    terms = np.column_stack([1 / (width * length), 1 / (width ** 2 * length), 1 / (width * length ** 2)])
    squares, *_ = np.linalg.lstsq(terms, body ** 2, rcond=None)
    if np.any(squares < 0):
        raise ModelError(f"the rppd fit gives a negative term {squares}; the sizes don't separate them")
    return Rppd(*np.sqrt(squares), rsh=float(rsh), heads=float(heads))


def crossings(vid, delta):
    """The input voltage where each column of delta (points x instances) crosses zero.

    delta must change sign exactly once in each column, so that an offset outside the
    sweep fails and never lands on its edge."""
    vid, delta = np.asarray(vid, dtype=float), np.asarray(delta, dtype=float)
    if delta.ndim != 2 or delta.shape[0] != len(vid) or len(vid) < 2 or np.any(np.diff(vid) <= 0):
        raise ModelError("crossings need a rising sweep and one column of currents per instance")
    signs = np.where(delta >= 0, 1, -1)
    changes = np.sum(signs[1:] != signs[:-1], axis=0)
    if np.any(changes != 1):
        bad = int(np.argmax(changes != 1))
        raise ModelError(f"instance {bad} does not cross zero exactly once within the sweep")
    index = np.argmax(signs[1:] != signs[:-1], axis=0)
    columns = np.arange(delta.shape[1])
    before, after = delta[index, columns], delta[index + 1, columns]
    return vid[index] + before / (before - after) * (vid[index + 1] - vid[index])


# decks

def unit_sizes(lines):
    """{'tail': (W, L), 'pair': (W, L)} in um from the unitpair subcircuit's instance lines."""
    found = {}
    for line in lines:
        if not line.lower().startswith("x"):
            continue
        name, (drain, gate, source, bulk), model, parameters = spice.instance(line, 4)
        if model != "sg13_lv_pmos":
            continue
        role = {"tail": "tail", "inp": "pair", "inn": "pair_inn"}.get(gate)
        if role is None:
            raise ModelError(f"unitpair device {name} has its gate on {gate}")
        size = (spice.number(parameters["w"]) * 1e6, spice.number(parameters["l"]) * 1e6)
        if role in found:
            raise ModelError(f"unitpair has two devices with the gate on {gate}")
        found[role] = size
    if set(found) != {"tail", "pair", "pair_inn"} or found["pair"] != found["pair_inn"]:
        raise ModelError(f"unitpair must hold one tail and two equal pair devices, found {found}")
    return {"tail": found["tail"], "pair": found["pair"]}


def mos_deck(sizes, bias, units=MOS_UNITS, scales=MOS_SCALES):
    """Units of a few sizes at the DAC's bias: a tail and a pair each, plus one unit with no mismatch."""
    lines = ["vsupply vdd 0 {vdd}", f"vtail tail 0 {bias['tail']:.9g}", f"vdp dp 0 {bias['x']:.9g}",
             f"vdn dn 0 {bias['mir']:.9g}", f"vcm cm 0 {bias['cm']:.9g}", "vvid vid 0 0", "einp inp cm vid 0 1", ""]
    saves = ["v(vid)"]
    for index, scale in enumerate(scales):
        tail = "w={:.4g}u l={:.4g}u".format(*(scale * value for value in sizes["tail"]))
        pair = "w={:.4g}u l={:.4g}u".format(*(scale * value for value in sizes["pair"]))
        for unit in [*map(str, range(units)), "ref"]:
            name, off = f"{index}_{unit}", " mm_ok=0" if unit == "ref" else ""
            lines += [f"xt{name} s{name} tail vdd vdd sg13_lv_pmos {tail}{off}",
                      f"xp{name} dp inp s{name} s{name} sg13_lv_pmos {pair}{off}",
                      f"xn{name} dn cm s{name} s{name} sg13_lv_pmos {pair}{off}"]
            saves += [f"@n.x{role}{name}.nsg13_lv_pmos[ids]" for role in "tpn"]
    lines += ["", f".dc vvid {-VID_SPAN} {VID_SPAN} {VID_STEP}", ".control", "set filetype=ascii",
              spice.save_lines(saves), "run", "write mos.raw", ".endc"]
    return "\n".join(lines)


def mos_fit(vectors, sizes, units=MOS_UNITS, scales=MOS_SCALES):
    """Offset and alpha sigmas of each size, and their A (V um, and 1 um)."""
    vid = spice.vector(vectors, "v(vid)")
    zero = int(np.argmin(np.abs(vid)))
    current = lambda role, name: np.abs(spice.vector(vectors, f"@n.x{role}{name}.nsg13_lv_pmos[ids]"))
    offsets, alphas = [], []
    for index, _ in enumerate(scales):
        names = [f"{index}_{unit}" for unit in range(units)]
        delta = np.column_stack([current("p", name) - current("n", name) for name in names])
        offsets.append(crossings(vid, delta))
        reference = current("t", f"{index}_ref")[zero]
        alphas.append(np.array([current("t", name)[zero] for name in names]) / reference - 1)
    pair_areas = [scale ** 2 * sizes["pair"][0] * sizes["pair"][1] for scale in scales]
    tail_areas = [scale ** 2 * sizes["tail"][0] * sizes["tail"][1] for scale in scales]
    offset_sigmas = [float(np.std(values, ddof=1)) for values in offsets]
    alpha_sigmas = [float(np.std(values, ddof=1)) for values in alphas]
    counts = [units] * len(scales)
    return {"offset_a": area_law(pair_areas, offset_sigmas, counts), "alpha_a": area_law(tail_areas, alpha_sigmas, counts),
            "offset_sigmas": offset_sigmas, "alpha_sigmas": alpha_sigmas}


def rppd_deck(sizes=RPPD_SIZES, count=RPPD_COUNT):
    """Resistors of each size, each fed its own current for about RPPD_VOLTS across it."""
    lines, saves = [], []
    for index, (width, length) in enumerate(sizes):
        amps = RPPD_VOLTS * width / (RPPD_SHEET_GUESS * length)
        for unit in range(count):
            name = f"{index}_{unit}"
            lines += [f"i{name} 0 r{name} {amps:.6g}", f"xr{name} r{name} 0 0 rppd w={width:g}u l={length:g}u b=0"]
            saves.append(f"v(r{name})")
    lines += ["", ".control", "set filetype=ascii", spice.save_lines(saves), "op", "write rppd.raw", ".endc"]
    return "\n".join(lines)


def rppd_from_run(vectors, sizes=RPPD_SIZES, count=RPPD_COUNT):
    resistances, sigmas = [], []
    for index, (width, length) in enumerate(sizes):
        amps = RPPD_VOLTS * width / (RPPD_SHEET_GUESS * length)
        values = np.array([spice.vector(vectors, f"v(r{index}_{unit})")[0] for unit in range(count)]) / amps
        resistances.append(float(np.mean(values)))
        sigmas.append(float(np.std(values, ddof=1) / np.mean(values)))
    return rppd_fit(sizes, resistances, sigmas), resistances, sigmas
