"""Bench agree: transistor INL of the highest segment against the model fed with the same draw."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import held as held_sweep, linearity, print_figures

from . import ModelError, dac, spice, table
from .bench import unit_source

FIRST_CODE = 992
LAST_CODE = 1023
CHANNEL = "xcore.xa"
HOLD_US = 1.0
# processes where the DC sweep loses convergence and the codes are held in a transient
HELD_PROCESSES = {"ss"}
# Maximum steps of the held sweep, tried in turn. ngspice 45 stops some runs at a code
# edge with "timestep too small" near 1e-20 s (OSDI devices restart from a diverged
# Newton iterate), and which edge depends on the step; a run stopped so is run again.
HELD_STEPS_NS = held_sweep.STEPS_NS
HELD_TRAN = re.compile(r"(?m)^\.tran 10n 32u 0 \S+$")
PAIRS = f"{CHANNEL}.xpairs"


def unit_devices(netlist_text):
    """{unit: {'p': [...], 'n': [...], 't': [...]}} of ngspice device names for each unit's pair
    device on its own gate, pair device on fb, and tail.

    An extracted pairs cell numbers its devices X0, X1 ..., so each one is placed by its
    nets: unit N's devices all touch xuN_src. Drain and source may come out swapped."""
    units = {}
    if spice.defines(netlist_text, "unitpair"):
        roles = {}
        for line in spice.subcircuit(netlist_text, "unitpair"):
            if line.lower().startswith("x"):
                name, (_, gate, _, _), model, _ = spice.instance(line, 4)
                if model == "sg13_lv_pmos":
                    roles.setdefault({"inp": "p", "inn": "n", "tail": "t"}.get(gate, "?"), []).append(name)
        if set(roles) != {"p", "n", "t"}:
            raise ModelError("unitpair must hold devices with their gates on inp, inn and tail only")
        for line in spice.subcircuit(netlist_text, "pairs"):
            words = line.split()
            if words[0].lower().startswith("x") and words[-1].lower() == "unitpair":
                name, nodes, _, _ = spice.instance(line, 6)
                unit = _unit_of_gate(nodes[2])
                units[unit] = {role: [f"n.{PAIRS}.{name}.{device}.nsg13_lv_pmos" for device in names]
                               for role, names in roles.items()}
    else:
        for line in spice.subcircuit(netlist_text, "pairs"):
            if not line.lower().startswith("x"):
                continue
            name, (drain, gate, source, bulk), model, _ = spice.instance(line, 4)
            if model != "sg13_lv_pmos":
                continue
            tails = [node for node in (drain, source) if node.startswith("xu") and node.endswith("_src")]
            if not tails:
                continue
            unit = int(tails[0][2:-4])
            role = "t" if gate == "tail" else "n" if gate == "fb" else "p" if gate == f"g{unit}" else None
            if role is None or bulk not in (tails[0], "vdd"):
                raise ModelError(f"pairs device {name} on xu{unit}_src has gate {gate} and bulk {bulk}")
            units.setdefault(unit, {}).setdefault(role, []).append(f"n.{PAIRS}.{name}.nsg13_lv_pmos")
    if sorted(units) != list(range(dac.UNITS)) or any(set(devices) != {"p", "n", "t"} for devices in units.values()):
        raise ModelError(f"the pairs netlist must give each of the {dac.UNITS} units a pair device on its gate, "
                         "one on fb and a tail")
    return units


def _unit_of_gate(node):
    if not (node.startswith("g") and node[1:].isdigit()):
        raise ModelError(f"a unit's input gate is on {node}, not gN")
    return int(node[1:])


def control(units, held):
    names = ["v(ncode)", "v(line)", "v(out)", "v(xcore.t31)", "v(xcore.t32)", "v(xcore.tail)", f"v({CHANNEL}.x)",
             f"v({PAIRS}.mir)", *(f"v({CHANNEL}.g{unit})" for unit in range(dac.UNITS))]
    names += [f"@{device}[ids]" for unit in range(dac.UNITS) for role in "pnt" for device in units[unit][role]]
    if not held:
        return "\n".join([".control", "set filetype=ascii", spice.save_lines(names), "run", "write agree.raw", ".endc"])
    # first operating point from a ramped transient, as in common/fine_sweep.spice
    return "\n".join([".control", "optran 0 0 0 10n 6u 2u", "set filetype=ascii", spice.save_lines(names), "run",
                      "linearize", "write agree.raw", ".endc"])


def held_deck(body, step_ns):
    """The held sweep's body with its maximum step set."""
    if len(HELD_TRAN.findall(body)) != 1:
        raise ModelError("the held sweep must have exactly one line .tran 10n 32u 0 STEP")
    return HELD_TRAN.sub(f".tran 10n 32u 0 {step_ns:g}n", body)


def held_codes(vectors):
    """Each vector read 20 ns before the next code of the 1 us holds on the 10 ns grid."""
    time = spice.vector(vectors, "time", "agree.raw")
    if len(time) < 2 or time[-1] < HOLD_US * (LAST_CODE - FIRST_CODE + 1) * 1e-6 - 0.1e-6:
        raise ModelError(f"the held sweep stopped at {time[-1] if len(time) else 0:g} s")
    step = time[1] - time[0]
    picks = [int(round((HOLD_US * (code + 1) - 0.02) * 1e-6 / step)) for code in range(LAST_CODE - FIRST_CODE + 1)]
    if picks[-1] >= len(time):
        raise ModelError(f"the held sweep has {len(time)} points, too few for its last code")
    return {name: values[picks] for name, values in vectors.items() if name != "time"}


def unit_errors(unit, vectors, units):
    """Each unit's offset and tail error (codes x units) from its device currents.

    The share (Ip - In) / (Ip + In) does not depend on the tail current, so the offset is
    where the table gives the same share; alpha is the tail current over the table's."""
    read = lambda name: spice.vector(vectors, name, "agree.raw")
    out = read("v(out)")
    offsets = np.empty((len(out), dac.UNITS))
    alphas = np.empty_like(offsets)
    for j in range(dac.UNITS):
        current = {role: sum(np.abs(read(f"@{device}[ids]")) for device in units[j][role]) for role in "pnt"}
        vid = read(f"v({CHANNEL}.g{j})") - out
        share = (current["p"] - current["n"]) / (current["p"] + current["n"])
        for index, level in enumerate(out):
            offsets[index, j] = vid[index] - unit.input_for_share(share[index], level)
            alphas[index, j] = current["t"][index] / unit.tail(vid[index] - offsets[index, j], level) - 1
    return offsets, alphas


def compare(codes, transistor_volts, model_volts):
    """Largest difference of the endpoint-fit INL (LSB) at any code, and each INL."""
    try:
        transistor = np.array(linearity.endpoint_errors(list(codes), list(transistor_volts))[0])
        model = np.array(linearity.endpoint_errors(list(codes), list(model_volts))[0])
    except linearity.LinearityError as error:
        raise ModelError(f"INL: {error}") from None
    return float(np.max(np.abs(model - transistor))), transistor, model


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.agree", description=__doc__)
    parser.parse_args(argv)
    try:
        header, netlist, folder = spice.needed("SIGNOFF_HEADER"), spice.needed("SIGNOFF_NETLIST"), Path(spice.needed("SIGNOFF_DIR"))
        netlist_text = Path(netlist).read_text()
        units = unit_devices(netlist_text)
        _, unit_include = unit_source(netlist_text)

        # transistors with the sample's own draw
        held = os.environ.get("SIGNOFF_PROCESS", "") in HELD_PROCESSES
        title, body = spice.template("agree_hold.sp" if held else "agree.sp")
        for step in HELD_STEPS_NS if held else (None,):
            text = held_deck(body, step) if held else body
            try:
                spice.run([(folder / "segment", spice.deck(title, header, netlist, text + "\n" + control(units, held)),
                            ["agree.raw"])])
                break
            except ModelError:
                if not held or step == HELD_STEPS_NS[-1] or not held_sweep.stalled(folder / "segment" / "run.log"):
                    raise
                print(f"note: the held sweep stopped near 1e-20 s at a {step} ns maximum step; run again", file=sys.stderr)
        vectors = spice.read_raw(folder / "segment" / "agree.raw")
        if held:
            vectors = held_codes(vectors)
        codes = np.round(spice.vector(vectors, "v(ncode)")).astype(int)
        if list(codes) != list(range(FIRST_CODE, LAST_CODE + 1)):
            raise ModelError(f"the transistor sweep holds codes {codes[0]} to {codes[-1]}, not {FIRST_CODE} to {LAST_CODE}")
        middle = len(codes) // 2
        bias = {"tail": spice.vector(vectors, "v(xcore.tail)")[middle], "x": spice.vector(vectors, f"v({CHANNEL}.x)")[middle],
                "mir": spice.vector(vectors, f"v({PAIRS}.mir)")[middle]}

        # unit table at the plain corner
        plain = Path(header)
        text = plain.read_text()
        if spice.corner_header(text, mismatch=False) != text:
            plain = folder / "plain.spice"
            plain.write_text(spice.corner_header(text, mismatch=False))
        spice.run([(folder / "table", spice.deck("Cruvia agreement bench: unit-pair table", plain, netlist,
                                                 table.deck(bias), unit_include), ["table.raw"])])
        unit = table.from_run(spice.read_raw(folder / "table" / "table.raw"))

        # model with the same units
        offsets, alphas = unit_errors(unit, vectors, units)
        offset, alpha = np.mean(offsets, axis=0), np.mean(alphas, axis=0)
        low, high = spice.vector(vectors, "v(xcore.t31)"), spice.vector(vectors, "v(xcore.t32)")
        model_volts = dac.solve(unit, low[None], high[None], codes % dac.UNITS, offset[None], alpha[None])[0]
        difference, transistor, model = compare(codes, spice.vector(vectors, "v(line)"), model_volts)
        bare = dac.solve(unit, low[None], high[None], codes % dac.UNITS, np.zeros((1, dac.UNITS)), np.zeros((1, dac.UNITS)))[0]
        bare_difference, _, _ = compare(codes, spice.vector(vectors, "v(line)"), bare)
        Path(folder / "agree.dat").write_text("code inl_transistor_lsb inl_model_lsb\n" + "".join(
            f"{code} {left:.6f} {right:.6f}\n" for code, left, right in zip(codes, transistor, model)))
    except (ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print_figures({
        "inl_diff_max_lsb": difference,
        "inl_transistor_max_lsb": np.max(np.abs(transistor)),
        "inl_model_max_lsb": np.max(np.abs(model)),
        "inl_diff_without_units_lsb": bare_difference,
        "unit_offset_sigma_mv": np.std(offset, ddof=1) * 1e3,
        "unit_alpha_sigma_pct": np.std(alpha, ddof=1) * 100,
        "unit_offset_drift_mv": np.max(np.ptp(offsets, axis=0)) * 1e3,
        "unit_alpha_drift_pct": np.max(np.ptp(alphas, axis=0)) * 100,
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
