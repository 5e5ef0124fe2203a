"""Decks, ngspice runs, raw files and netlists for the model's simulations."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import ModelError

ROOT = Path(__file__).resolve().parent.parent
WORKERS = 2

LIB_LINE = re.compile(r"(?im)^(\.lib\s+)(\S+)(\s+)(\S+)\s*$")
SEED = re.compile(r"(?im)^(\.option\b.*?\bseed\s*=\s*)(\d+)")
RELATIVE_INCLUDE = re.compile(r"(?im)^(\.include[ \t]+)(?![/\"'])(\S+)")
FAILURE = re.compile(r"(?im)^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|no such command|is not a valid .* line, ignored|^undefined parameter|"
                     r"unable to open input file|^too (few|many) parameters for subcircuit|no such vector")


def needed(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"${name} is not set; signoff sets it for a command bench")
    return value


def corner_header(text, mismatch):
    """The corner's header with or without the kit's mismatch sections.

    A section gets its mismatch twin only where the library file has one (the diodes have none)."""
    found = 0

    def swap(match):
        nonlocal found
        path, section = match.group(2), match.group(4)
        plain = re.sub(r"(?i)_mismatch$", "", section)
        if not mismatch:
            found += plain != section
            return match.group(1) + path + match.group(3) + plain
        try:
            library = Path(path).read_text(errors="replace")
        except OSError as error:
            raise ModelError(f"can't read the model library {path}: {error.strerror}") from None
        if re.search(rf"(?im)^\.lib\s+{re.escape(plain)}_mismatch\s*$", library):
            found += 1
            return match.group(1) + path + match.group(3) + plain + "_mismatch"
        return match.group(1) + path + match.group(3) + plain

    result = LIB_LINE.sub(swap, text)
    if mismatch and not re.search(r"(?im)^\.lib\s+\S*cornerMOSlv\.lib\s+\S+_mismatch\s*$", result):
        raise ModelError("the header names no low-voltage MOS corner that has a mismatch section")
    if mismatch and not re.search(r"(?im)^\.lib\s+\S*cornerRES\.lib\s+\S+_mismatch\s*$", result):
        raise ModelError("the header names no resistor corner that has a mismatch section")
    if not mismatch and re.search(r"(?i)_mismatch", result):
        raise ModelError("a mismatch section is left in the plain header")
    return result


def with_seed(text, seed):
    """The header with its .option seed set to seed."""
    if len(SEED.findall(text)) != 1:
        raise ModelError("the header must set exactly one .option seed")
    return SEED.sub(lambda match: match.group(1) + str(seed), text)


def absolute_includes(text, folder):
    return RELATIVE_INCLUDE.sub(lambda match: match.group(1) + str(Path(folder).resolve() / match.group(2)), text)


def template(name):
    """A deck template from benches/, with its includes made absolute and its title line apart."""
    path = ROOT / "benches" / name
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"can't read {path}: {error.strerror}") from None
    if not lines:
        raise ModelError(f"{path} is empty")
    return lines[0], absolute_includes("\n".join(lines[1:]), path.parent)


def deck(title, header, netlist, body, extra=()):
    """A whole deck: title, corner header, the bench's cells, then the body."""
    includes = [f".include {header}", f".include {netlist}", *(f".include {path}" for path in extra)]
    return "\n".join([title, *includes, body.rstrip(), ".end"]) + "\n"


def run(jobs):
    """Run ngspice on each (folder, deck, outputs) job, two at a time; every output must appear.

    Returns the run folders. The first failure stops nothing that already started, but every
    failure is reported."""
    started, failures = [], []
    pending = list(jobs)
    while pending or started:
        while pending and len(started) < WORKERS:
            folder, text, outputs = pending.pop(0)
            folder = Path(folder)
            folder.mkdir(parents=True, exist_ok=True)
            for output in outputs:
                (folder / output).unlink(missing_ok=True)
            (folder / "run.sp").write_text(text)
            log = open(folder / "run.log", "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL)
            started.append((folder, outputs, log, process))
        folder, outputs, log, process = started.pop(0)
        code = process.wait()
        log.close()
        problem = check(folder / "run.log", code, [folder / output for output in outputs])
        if problem:
            failures.append(f"{folder}: {problem}")
    if failures:
        raise ModelError("simulation failed: " + "; ".join(failures))
    return [Path(job[0]) for job in jobs]


def check(log, code, outputs):
    """Why a run is worthless, or None."""
    text = Path(log).read_text(errors="replace")
    if code != 0:
        return f"ngspice exit {code}, see {log}"
    failure = FAILURE.search(text)
    if failure:
        return f"{failure.group(0).strip()} (see {log})"
    missing = [output.name for output in outputs if not output.exists()]
    if missing:
        return f"no {', '.join(missing)} written (see {log})"
    return None


def read_raw(path):
    """{vector name: numpy array} of an ASCII raw file of one real plot. Names are lowered."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ModelError(f"can't read {path}: {error.strerror}") from None
    head, separator, values = text.partition("\nValues:")
    if not separator:
        raise ModelError(f"{path} is not an ASCII raw file (no Values: section)")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):[ \t]*(.*)$", head))
    if "complex" in fields.get("Flags", "").lower():
        raise ModelError(f"{path} holds a complex plot")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ModelError(f"{path} has no readable variable or point count") from None
    names = re.findall(r"(?m)^[ \t]+(\d+)[ \t]+(\S+)[ \t]+\S.*$", head.partition("\nVariables:")[2])
    if [int(index) for index, _ in names] != list(range(count)):
        raise ModelError(f"{path} lists {len(names)} variables, not {count}")
    words = values.split()
    if len(words) != points * (count + 1):
        raise ModelError(f"{path} holds {len(words)} values, not {points} points of {count}")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise ModelError(f"{path} holds a value that is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)) or not np.all(np.isfinite(table)):
        raise ModelError(f"{path} has a garbled point index or a value that is not finite")
    vectors = {}
    for (index, name), column in zip(names, table[:, 1:].T):
        # ngspice writes a saved device quantity as i(@dev[param])
        name = re.sub(r"^i\((@.*)\)$", r"\1", name.lower())
        vectors[name] = column
    if len(vectors) != count:
        raise ModelError(f"{path} names a vector twice")
    return vectors


def vector(vectors, name, path="the raw file"):
    try:
        return vectors[name.lower()]
    except KeyError:
        raise ModelError(f"{path} has no vector {name}") from None


def subcircuit(text, name):
    """Instance lines of subcircuit name (continuations joined, comments dropped)."""
    lines = joined(text)
    start = [index for index, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(name)}\s", line + " ")]
    if len(start) != 1:
        raise ModelError(f"the netlist defines subcircuit {name} {len(start)} times, not once")
    body = []
    for line in lines[start[0] + 1:]:
        if re.match(r"(?i)\.ends\b", line):
            return body
        if re.match(r"(?i)\.subckt\b", line):
            break
        body.append(line)
    raise ModelError(f"subcircuit {name} has no .ends of its own")


def defines(text, name):
    return any(re.match(rf"(?i)\.subckt\s+{re.escape(name)}\s", line + " ") for line in joined(text))


def joined(text):
    lines = []
    for line in text.splitlines():
        line = re.sub(r"(;|\s\$(\s|$)).*", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ModelError("a netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def instance(line, ports):
    """(name, nodes, model, {parameter: value}) of an X line whose model has ports nodes."""
    words = line.split()
    positional = [word for word in words if "=" not in word]
    if len(positional) != ports + 2:
        raise ModelError(f"can't read instance line: {line}")
    parameters = {}
    for word in words[len(positional):]:
        key, separator, value = word.partition("=")
        if not separator:
            raise ModelError(f"can't read instance line: {line}")
        parameters[key.lower()] = value
    return positional[0].lower(), [node.lower() for node in positional[1:-1]], positional[-1].lower(), parameters


def number(word):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", word.strip().lower())
    if not match:
        raise ModelError(f"{word!r} is not a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def save_lines(names, per_line=12):
    return "\n".join("save " + " ".join(names[start:start + per_line]) for start in range(0, len(names), per_line))
