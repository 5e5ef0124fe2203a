"""Several ngspice runs of one bench side by side, each in a folder of its own."""

import os
import re
import subprocess
import time
from pathlib import Path

RELATIVE_INCLUDE = re.compile(r"(?im)^(\.include[ \t]+)(?![/\"'])(\S+)")
FAILURE = re.compile(r"(?im)^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|no such command|is not a valid .* line, ignored|^undefined parameter|"
                     r"unable to open input file|^too (few|many) parameters for subcircuit|no such vector")


class RunError(Exception):
    pass


def needed(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"${name} is not set; signoff sets it for a command bench")
    return value


def absolute_includes(text, folder):
    """Relative includes made absolute, because each run has a folder of its own."""
    return RELATIVE_INCLUDE.sub(lambda match: match.group(1) + str(Path(folder).resolve() / match.group(2)), text)


def variant(deck, pattern, replacement, header, netlist, title):
    """The deck with its one line matching pattern replaced, the corner's header and cells in front.

    title is added to the deck's own title line."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise RunError(f"{deck} is empty")
    body = "\n".join(lines[1:])
    if len(re.findall(pattern, body)) != 1:
        raise RunError(f"{deck} must hold exactly one line matching {pattern.pattern}")
    body = re.sub(pattern, replacement, body)
    body = absolute_includes(body, Path(deck).parent)
    return "\n".join([f"{lines[0]}, {title}", f".include {header}", f".include {netlist}", body]) + "\n"


def check(log, code, outputs):
    """Why a run is worthless, or None."""
    text = Path(log).read_text(errors="replace")
    if code != 0:
        return f"ngspice exit {code}, see {log}"
    failure = FAILURE.search(text)
    if failure:
        return f"{failure.group(0).strip()} (see {log})"
    missing = [Path(output).name for output in outputs if not Path(output).exists()]
    if missing:
        return f"no {', '.join(missing)} written (see {log})"
    return None


def run(jobs, workers):
    """Run ngspice on each (folder, deck text, output names) job, workers at a time.

    Every job runs even after a failure. Returns [(folder, problem or None)] in the order
    of the jobs; an output left from an earlier run is removed first."""
    if workers < 1:
        raise RunError("at least one worker is needed")
    pending = [(index, Path(folder), text, outputs) for index, (folder, text, outputs) in enumerate(jobs)]
    started, results = [], {}
    while pending or started:
        while pending and len(started) < workers:
            index, folder, text, outputs = pending.pop(0)
            folder.mkdir(parents=True, exist_ok=True)
            for output in outputs:
                (folder / output).unlink(missing_ok=True)
            (folder / "run.sp").write_text(text)
            log = open(folder / "run.log", "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL)
            started.append((index, folder, outputs, log, process))
        finished = [entry for entry in started if entry[4].poll() is not None]
        if not finished:
            time.sleep(0.2)
            continue
        for index, folder, outputs, log, process in finished:
            started.remove((index, folder, outputs, log, process))
            log.close()
            results[index] = (folder, check(folder / "run.log", process.returncode, [folder / output for output in outputs]))
    return [results[index] for index in sorted(results)]
