"""Block runs for the model"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# log lines that make a run worthless
FAILURE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|timestep too small|"
                     r"no such command|unable to open|too (few|many) parameters|\bfailed!", re.I | re.M)


class RunError(RuntimeError):
    pass


def compose(name, header, netlist, folder, overrides=None):
    """Write benches/NAME.sp into folder with the corner's header and cells included.

    overrides are .param values placed after the deck's own, where the last one wins.
    """
    source = ROOT / "benches" / f"{name}.sp"
    if not source.is_file():
        raise RunError(f"{source}: no such deck")
    lines = source.read_text().replace("$ROOT", str(ROOT)).split("\n")
    title, body = lines[0], lines[1:]
    if not title.startswith("*"):
        raise RunError(f"{source}: the first line must be a title comment")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise RunError(f"{path}: no such file")
    if overrides:
        ends = [i for i, line in enumerate(body) if line.strip().lower() in (".control", ".end")]
        if not ends:
            raise RunError(f"{source}: no .control or .end line")
        body[ends[0]:ends[0]] = [f".param {key}={value:.6g}" for key, value in overrides.items()]
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *body]))
    return deck


def start(deck, raws=()):
    """Start ngspice on a deck in its own folder and return the process and its log path.

    The raw files that the run will write are removed first, so an old one never passes.
    """
    for raw in raws:
        (deck.parent / raw).unlink(missing_ok=True)
    log = deck.with_suffix(".log")
    handle = open(log, "w")
    print(f"model: running {deck.name}", file=sys.stderr, flush=True)
    environment = os.environ | {"OMP_NUM_THREADS": "1", "ROOT": str(ROOT)}
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                               stderr=subprocess.STDOUT, env=environment)
    process.log_handle = handle
    return process, log


def finish(process, log, raws):
    """Wait for a run and check its log and its raw files."""
    code = process.wait()
    process.log_handle.close()
    text = log.read_text(errors="replace")
    failures = [line.strip() for line in text.split("\n") if FAILURE.search(line)]
    if code != 0 or failures:
        reason = failures[0] if failures else f"exit code {code}"
        raise RunError(f"{log.name}: {reason}")
    for raw in raws:
        path = log.parent / raw
        if not path.is_file() or path.stat().st_size == 0:
            raise RunError(f"{log.name}: the run wrote no {raw}")
    print(f"model: {log.stem} done", file=sys.stderr, flush=True)
    return text


def run_one(name, raws, header, netlist, folder, overrides=None):
    deck = compose(name, header, netlist, folder, overrides)
    return finish(*start(deck, raws), raws)


def stop(process):
    """End a run that is no longer wanted."""
    if process.poll() is None:
        process.kill()
    process.wait()
    process.log_handle.close()
