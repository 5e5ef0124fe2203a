#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's corners."""

import argparse
import concurrent.futures
import datetime
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path("build/crossings")

CROSSINGS = [
    {"name": "slow_cold_high", "process": "ss", "vdd": 1.32, "temp": -20, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "fast_hot_low", "process": "ff", "vdd": 1.14, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "ss_passives_bcs", "process": "ss", "vdd": 1.14, "temp": -20, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "ff_passives_wcs", "process": "ff", "vdd": 1.32, "temp": 85, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
]

# Shortest bench of each block, timed at the typical corner
BENCHES = {
    "rstring": "path",
    "tapsel": "path",
    "finesel": "path",
    "unitpair": "amp_dc",
    "pairs": "amp_dc",
    "classab": "amp_dc",
    "span": "loop_2x",
    "refbuf": "refbuf",
    "bias": "startup",
    "pwrctl": "pwrctl",
    "cruvia_decode": "loop",
    "cruvia_seq": "pd",
}

# Figures shown for each bench. A figure that a row of the specification bounds
# is shown as well.
SHOWN = {
    "path": ["bus_err_lsb", "bus_settle_ns", "unit_settle_ns", "jump_settle_ns", "glitch_lsb", "iref_ua", "ipd_na"],
    "amp_dc": ["fine_inl_lsb", "amp_inl_lsb", "vos_mv", "vds_mirror_min_mv", "vsd_pair_min_mv", "ivdd_ua"],
    "startup": ["bias_ratio", "tail_ua", "boost_ua", "tail_settle_us", "ipd_na"],
    "pwrctl": ["vddl_rise_ns", "rstn_delay_ns", "vddl_droop_mv", "ready_low_pd", "ready_passes", "ipd_na"],
    "loop": ["pm_deg", "ugf_mhz"],
    "loop_2x": ["pm_deg", "ugf_mhz"],
    "refbuf": ["refbuf_pm_deg", "refbuf_ugf_mhz", "refbuf_vn_uv", "refbuf_bow_uv", "refbuf_ivdd_ua", "refbuf_start_us"],
    "pd": ["ivdd_ua"],
}

# Figures that must be 1, as the deck prints a pass as 1 and a miss as 0
FLAGS = {"pwrctl.ready_low_pd", "pwrctl.ready_passes"}

LONGEST_FIRST = ["pd", "pwrctl", "path", "loop_2x", "loop", "refbuf", "startup", "amp_dc"]
MOST_AT_ONCE = 3

VALUE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class BadInput(Exception):
    pass


# TOML writer for the few types that a configuration holds

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(entry) for entry in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(key)} = {toml_value(entry)}" for key, entry in value.items()) + "}"
    raise BadInput(f"cannot write {value!r} back as TOML")


def toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def is_table_list(value):
    return isinstance(value, list) and value and all(isinstance(entry, dict) for entry in value)


def toml_text(data):
    plain = [key for key, value in data.items() if not isinstance(value, dict) and not is_table_list(value)]
    lines = [f"{key} = {toml_value(data[key])}" for key in plain]
    for key, value in data.items():
        if isinstance(value, dict):
            lines += ["", f"[{key}]"] + [f"{toml_key(name)} = {toml_value(entry)}" for name, entry in value.items()]
        elif is_table_list(value):
            for entry in value:
                lines += ["", f"[[{key}]]"] + [f"{toml_key(name)} = {toml_value(field)}" for name, field in entry.items()]
    return "\n".join(lines) + "\n"


# Configuration and limits

def read_toml(path):
    try:
        return tomllib.loads((ROOT / path).read_text())
    except FileNotFoundError:
        raise BadInput(f"{path}: no such file") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BadInput(f"{path}: {error}") from None


def included(data):
    names = data.get("include", [])
    return [names] if isinstance(names, str) else list(names)


def limits_of(rows):
    """{figure: row} of the rows that carry a bound."""
    found = {}
    for row in rows:
        if "figure" in row and ("min" in row or "max" in row):
            found.setdefault(row["figure"], row)
    return found


def crossing_config(config_path, folder):
    """Writes the crossing configuration and its limits file, and returns their paths and the limits."""
    config = read_toml(config_path)
    spec_part = {}
    rows = list(config.get("spec", []))
    for name in included(config):
        part = read_toml(name)
        for key in ("kind", "kit", "models"):
            if key in part:
                spec_part.setdefault(key, part[key])
        rows += part.get("spec", [])
    if "kind" not in spec_part or "kit" not in spec_part:
        raise BadInput(f"{config_path}: its included files give no kind and kit")

    benches = {entry.get("name") for entry in config.get("bench", [])}
    if unknown := sorted({bench for bench in BENCHES.values() if bench not in benches}):
        raise BadInput(f"{config_path} has no bench {', '.join(unknown)}")

    config = snapshot_cells(config, folder / "cells")

    # Rows name the locked corners, which the crossing file does not hold, so they stay out.
    limits_path = folder / "crossings.limits.toml"
    config_out = folder / "crossings.toml"
    (ROOT / limits_path).write_text(
        "# Written by scripts/crossings.py: the corner crossings, with no rows\n"
        + toml_text({**spec_part, "corner": CROSSINGS}))
    body = {key: value for key, value in config.items() if key not in ("include", "spec")}
    (ROOT / config_out).write_text(
        f"# Written by scripts/crossings.py from {config_path}, without its rows\n"
        + toml_text({"include": str(limits_path), **body}))
    return config_out, limits_of(rows)


def cell_paths(config):
    """{cell: path of its netlist} of the configuration's cells."""
    library = config.get("library", {})
    own = {entry["name"]: entry for entry in config.get("cell", []) if "name" in entry}
    found = {}
    for cell in library.get("cells", []):
        source = own.get(cell, {}).get("schematic") or library.get("schematic", "")
        files = [source] if isinstance(source, str) else list(source)
        if files:
            found[cell] = [Path(os.path.expandvars(name.replace("{cell}", cell))) for name in files]
    return found


def snapshot_cells(config, folder):
    """Copies every cell's netlist into folder and points the configuration at the copies.

    A run takes most of an hour, and the tree may be edited meanwhile, so every bench
    must read the cells as they were when the run began.
    """
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    for cell, sources in cell_paths(config).items():
        try:
            (ROOT / folder / f"{cell}.spice").write_bytes(b"\n".join((ROOT / source).read_bytes() for source in sources))
        except OSError as error:
            raise BadInput(f"cell {cell}: cannot read {error.filename} ({error.strerror}); make logic builds the logic cells") from None
    copied = str(folder / "{cell}.spice")
    library = dict(config.get("library", {}))
    if "schematic" in library:
        library["schematic"] = copied
    cells = [entry | {"schematic": copied.replace("{cell}", entry["name"])} if "schematic" in entry else entry
             for entry in config.get("cell", [])]
    return config | {"library": library} | ({"cell": cells} if cells else {})


def cell_sources(config_path):
    """{path: bytes} of the cell netlists that the configuration names."""
    paths = [path for sources in cell_paths(read_toml(config_path)).values() for path in sources]
    return {str(path): (ROOT / path).read_bytes() for path in paths if (ROOT / path).exists()}


# Runs

def figures_of(folder, bench, corner):
    """{name: [values]} printed by the deck and its post script, nan where a measure failed."""
    found = {}
    place = ROOT / folder / "spec" / bench / corner
    for log in ("run.log", "post.log"):
        if not (place / log).exists():
            continue
        for line in (place / log).read_text(errors="replace").split("\n"):
            match = VALUE.match(line)
            if not match or match[3].strip() == "bytes.":
                continue
            value = match[2].split(",")[0]
            if NUMBER.fullmatch(value):
                found.setdefault(match[1].lower(), []).append(float(value))
            elif value.lower() == "failed":
                found.setdefault(match[1].lower(), []).append(math.nan)
    return found


def run_one(config, bench, corner):
    folder = BUILD / f"{corner}-{bench}"
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(folder), "-j", "1"]
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BadInput(f"signoff sim could not start: {error}") from None
    seconds = time.monotonic() - start
    output = done.stdout + done.stderr
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    (ROOT / folder / "sim.out").write_text(" ".join(command) + "\n" + output)
    return outcome(bench, corner, done.returncode, output, figures_of(folder, bench, corner), seconds, folder)


def outcome(bench, corner, code, output, figures, seconds, folder):
    """The run as a table entry: its figures, or the reason that it failed."""
    entry = {"bench": bench, "corner": corner, "seconds": seconds, "folder": str(folder), "figures": figures,
             "failure": None, "started": True}
    summary = next((line.split(": ", 1)[1] for line in output.split("\n") if line.startswith(f"{bench} {corner}: ")), "")
    if error := re.search(r"(?m)^SIGNOFF ERROR: (.*)$", output):
        entry["failure"], entry["started"] = f"signoff refused the run: {error[1]}", False
    elif code != 0:
        entry["failure"] = summary or f"signoff sim ended with exit status {code}"
    elif not figures:
        entry["failure"] = summary if summary and not re.match(r"\w+=", summary) else "no figure was printed"
    return entry


def judge(bench, entry, limits):
    """[(figure, values, unit, bound, verdict)] of the figures shown for the bench."""
    names = list(SHOWN.get(bench, entry["figures"]))
    names += [figure.split(".", 1)[1] for figure in limits if figure.startswith(bench + ".") and figure.split(".", 1)[1] not in names]
    judged = []
    for name in names:
        values = entry["figures"].get(name, [])
        row = limits.get(f"{bench}.{name}")
        if f"{bench}.{name}" in FLAGS:
            row = {"min": 1, "max": 1}
        bound, verdict = "", "printed"
        if row:
            low, high = row.get("min"), row.get("max")
            if low is not None and high is not None:
                bound = f"{low:g}" if low == high else f"{low:g} to {high:g}"
            else:
                bound = f"at least {low:g}" if low is not None else f"at most {high:g}"
            verdict = "met" if values and all(
                not math.isnan(value) and (low is None or value >= low) and (high is None or value <= high) for value in values) else "missed"
        if not values:
            verdict = "not printed" if not row else "missed, not printed"
        elif any(math.isnan(value) for value in values):
            verdict = "missed, measure failed" if row else "measure failed"
        judged.append((name, values, row.get("unit", "") if row else "", bound, verdict))
    return judged


# Page

def number(value):
    return "failed" if math.isnan(value) else f"{value:.4g}"


def spread(values):
    if not values:
        return "none"
    if len(set(values)) == 1:
        return number(values[0])
    shown = [value for value in values if not math.isnan(value)]
    return f"{number(min(shown))} to {number(max(shown))}" if len(shown) == len(values) else ", ".join(map(number, values))


def key_result(bench, entry, limits):
    if entry["failure"]:
        return "failed"
    judged = judge(bench, entry, limits)
    bound = [one for one in judged if one[3]] or judged[:1]
    return "; ".join(f"{name} {spread(values)}" + (f", {verdict}" if limit else "") for name, values, _, limit, verdict in bound)


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for row in [header] + rows:
        lines.append("   * - " + (row[0] or "\\ "))
        lines += ["     - " + (cell or "\\ ") for cell in row[1:]]
    return lines + [""]


def literal(text):
    return "``" + text.replace("`", "'") + "``" if text else ""


def page(entries, limits, commit, changed, started, minutes, config, moved=()):
    lines = [
        f".. Written by make crossings (scripts/crossings.py) from commit {commit}, run on {started}.",
        "",
        "Corner crossings",
        "================",
        "",
        f"These figures were written by ``make crossings`` (``scripts/crossings.py``) from commit {commit},"
        f" run on {started} in {minutes:.0f} minutes."
        + (" The working tree differed from that commit in " + ", ".join(f"``{name}``" for name in changed) + "." if changed else "")
        + " The cell netlists were copied when the run began, and every bench read those copies."
        + (" " + ", ".join(f"``{name}``" for name in moved) + " changed on disk during the run, after the copies were taken." if moved else ""),
        "",
        "The locked corners (typical, slow and fast) tie supply and temperature to the process. The"
        " specification's ranges of 1.14 V to 1.32 V and -20 C to 85 C also allow the crossings below,"
        " which are run once, outside CI. Each block is simulated with its shortest bench, as transistors"
        f" from their schematics or, for a block drawn in the configuration, from its extraction, through ``signoff sim`` on a copy of ``{config}`` that holds these four"
        " corners in place of the locked ones.",
        "",
    ]
    lines += list_table(["Crossing", "Process", "Resistors, capacitors, HBT", "VDD (V)", "Temperature (C)"],
                        [[literal(corner["name"]), corner["process"], corner["res"], f"{corner['vdd']:g}", f"{corner['temp']:g}"]
                         for corner in CROSSINGS])
    lines += [
        "Blocks",
        "------",
        "",
        "A block's entry gives the figure that a row of the specification bounds, or else the bench's first"
        " figure. Blocks that share a bench share its run.",
        "",
    ]
    by_run = {(entry["bench"], entry["corner"]): entry for entry in entries}
    rows = [[literal(block), literal(bench)] + [key_result(bench, by_run[bench, corner["name"]], limits) for corner in CROSSINGS]
            for block, bench in BENCHES.items()]
    lines += list_table(["Block", "Bench"] + [literal(corner["name"]) for corner in CROSSINGS], rows)

    lines += [
        "Figures",
        "-------",
        "",
        "A bound comes from a row of the specification for that figure, applied here at every crossing,"
        " or, for the flags of bench pwrctl, from the deck, which prints 1 for a pass. Repeated figures"
        " (the phase margin at three codes, the bias ratio after 22 us and 240 us) are given as their range,"
        " and every value must meet the bound.",
        "",
    ]
    rows = []
    for bench in sorted({entry["bench"] for entry in entries}, key=LONGEST_FIRST.index):
        for corner in CROSSINGS:
            entry = by_run[bench, corner["name"]]
            where = [literal(bench), literal(corner["name"])]
            if entry["failure"]:
                rows.append(where + ["failed: " + entry["failure"], "", "failed", f"{entry['seconds']:.0f}"])
                continue
            judged = judge(bench, entry, limits)
            rows.append(where + [
                ", ".join(f"{name} {spread(values)}" for name, values, _, _, _ in judged),
                ", ".join(f"{name} {limit}" for name, _, _, limit, _ in judged if limit),
                ", ".join(f"{name} {verdict}" for name, _, _, limit, verdict in judged if limit or verdict != "printed") or "printed",
                f"{entry['seconds']:.0f}"])
    lines += list_table(["Bench", "Crossing", "Figures", "Bound", "Status", "Time (s)"], rows, [10, 14, 44, 14, 12, 6])

    failed = [entry for entry in entries if entry["failure"]]
    lines += ["Runs", "----", ""]
    lines.append(
        f"Every run's deck and log are under ``{BUILD}/CROSSING-BENCH/spec``, and ``sim.out`` there holds what"
        " ``signoff sim`` printed. A run's time is its wall-clock time, with up to three runs at once. "
        + (f"{len(failed)} of {len(entries)} runs failed." if failed else f"All {len(entries)} runs printed their figures."))
    lines.append("")
    return "\n".join(lines)


def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else ""


def changed_files():
    """Files that the runs read and that differ from the commit."""
    watched = ("spice/", "benches/", "signoff/", "rtl/", "logic/", "measure/", "scripts/logic_spice.py")
    names = [line[3:] for line in git("status", "--porcelain", "--untracked-files=all").split("\n") if line]
    return sorted(name for name in names if name.startswith(watched))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the corner crossings.")
    parser.add_argument("output", help="reStructuredText page to write")
    parser.add_argument("--config", default="signoff/cruvia.toml", help="configuration of the benches and their cells")
    args = parser.parse_args(argv)

    try:
        (ROOT / BUILD).mkdir(parents=True, exist_ok=True)
        before = cell_sources(args.config)
        config, limits = crossing_config(args.config, BUILD)
        checked = subprocess.run(["signoff", "validate", str(config)], cwd=ROOT, capture_output=True, text=True)
        if checked.returncode != 0:
            raise BadInput(f"signoff does not accept {config}: {(checked.stdout + checked.stderr).strip()}")
    except BadInput as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"crossings: signoff could not start: {error}", file=sys.stderr)
        return 2

    commit, changed = git("rev-parse", "--short", "HEAD") or "unknown", changed_files()
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    clock = time.monotonic()
    runs = [(bench, corner["name"]) for bench in sorted(set(BENCHES.values()), key=LONGEST_FIRST.index) for corner in CROSSINGS]
    entries = []
    with concurrent.futures.ThreadPoolExecutor(MOST_AT_ONCE) as pool:
        waiting = {pool.submit(run_one, config, bench, corner): (bench, corner) for bench, corner in runs}
        try:
            for future in concurrent.futures.as_completed(waiting):
                entry = future.result()
                entries.append(entry)
                bench, corner = waiting[future]
                print(f"{bench} at {corner}: {entry['failure'] or 'done'} ({entry['seconds']:.0f} s)", flush=True)
        except BadInput as error:
            for future in waiting:
                future.cancel()
            print(f"crossings: {error}", file=sys.stderr)
            return 2

    minutes = (time.monotonic() - clock) / 60
    output = ROOT / args.output if not Path(args.output).is_absolute() else Path(args.output)
    after = cell_sources(args.config)
    moved = sorted(source for source in before if after.get(source) != before[source])
    output.write_text(page(entries, limits, commit, changed, started, minutes, args.config, moved))
    print(f"wrote {args.output}")
    refused = [entry for entry in entries if not entry["started"]]
    if refused:
        print(f"crossings: {len(refused)} runs did not start, for example {refused[0]['bench']} at"
              f" {refused[0]['corner']}: {refused[0]['failure']}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
