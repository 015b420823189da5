"""Recorded runs outside CI"""

import argparse
import datetime
import os
import re
import subprocess
import sys
import time

ROW = re.compile(r"^row (\S+), (.+?): (.*)$")
FIGURES = re.compile(r"^(\S+) (\S+): (.*=.*)$")


class RecordError(ValueError):
    pass


def parse(text, bench, corner):
    """Figures and row verdicts that `signoff sim` printed for one bench at one corner."""
    figures = {}
    rows = []
    for line in text.splitlines():
        match = FIGURES.match(line.strip())
        if match and match.group(1) == bench and match.group(2) == corner:
            if match.group(3).startswith("ngspice:"):
                # a simulator error under the run's name, kept below with the errors
                continue
            for item in match.group(3).split(", "):
                name, _, value = item.partition("=")
                if not name or not value:
                    raise RecordError(f"unreadable figure {item!r}")
                figures[name] = value
            continue
        match = ROW.match(line.strip())
        if match:
            rows.append((match.group(1), match.group(2), match.group(3)))
    errors = [line.strip() for line in text.splitlines()
              if "ngspice:" in line or "Timestep too small" in line or "Traceback" in line]
    if not figures and not rows and not errors:
        raise RecordError(f"no figure, row or error of {bench} at {corner} in the output")
    return figures, rows, errors


def run(spec, out_root):
    """Start one `signoff sim`; spec is CONFIG:BENCH:CORNER with optional :NAME=VALUE parts."""
    parts = spec.split(":")
    if len(parts) < 3:
        raise RecordError(f"run {spec!r} is not CONFIG:BENCH:CORNER[:NAME=VALUE]")
    config, bench, corner, settings = parts[0], parts[1], parts[2], parts[3:]
    tag = "_".join([bench, corner] + [s.replace("=", "") for s in settings])
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", os.path.join(out_root, tag)]
    for setting in settings:
        if "=" not in setting:
            raise RecordError(f"setting {setting!r} is not NAME=VALUE")
        command += ["--at", setting]
    log = open(os.path.join(out_root, tag + ".log"), "w")
    process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, text=True)
    return {"spec": spec, "bench": bench, "corner": corner, "settings": settings, "tag": tag,
            "process": process, "log": log, "start": time.time()}


def finish(job, out_root, status, usage):
    job["log"].close()
    with open(os.path.join(out_root, job["tag"] + ".log")) as handle:
        text = handle.read()
    try:
        figures, rows, errors = parse(text, job["bench"], job["corner"])
    except RecordError as error:
        figures, rows, errors = {}, [], [str(error)]
    job.update(figures=figures, rows=rows, errors=errors, status=status,
               cpu_min=(usage.ru_utime + usage.ru_stime) / 60, wall_min=(time.time() - job["start"]) / 60)
    return job


def markdown(title, jobs, commit, note):
    lines = [f"# {title}", "",
             f"Written by scripts/record_runs.py from `signoff sim` runs of commit {commit} on "
             f"{datetime.date.today().isoformat()}. {note}".strip(), "",
             "| run | settings | figures | rows | CPU min | exit |", "|---|---|---|---|---|---|"]
    for job in jobs:
        figures = ", ".join(f"{k} = {v}" for k, v in job["figures"].items()) or "none"
        rows = "<br>".join(f"{name}: {verdict}: {detail}" for name, verdict, detail in job["rows"]) or "none"
        if job["errors"]:
            rows += "<br>" + "<br>".join(e.replace("|", "/") for e in job["errors"][:3])
        lines.append(f"| {job['bench']} at {job['corner']} | {' '.join(job['settings']) or 'corner as locked'} "
                     f"| {figures} | {rows} | {job['cpu_min']:.1f} | {job['status']} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="record_runs")
    parser.add_argument("--title", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--note", default="")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/records")
    parser.add_argument("runs", nargs="+")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    pending = list(args.runs)
    running = {}
    done = []
    while pending or running:
        while pending and len(running) < args.jobs:
            job = run(pending.pop(0), args.out)
            running[job["process"].pid] = job
            print(f"record_runs: started {job['spec']}", flush=True)
        pid, status, usage = os.wait4(-1, 0)
        job = running.pop(pid, None)
        if job is None:
            continue
        done.append(finish(job, args.out, os.waitstatus_to_exitcode(status), usage))
        print(f"record_runs: finished {job['spec']} ({job['cpu_min']:.1f} CPU min)", flush=True)
    order = {spec: index for index, spec in enumerate(args.runs)}
    done.sort(key=lambda job: order[job["spec"]])
    with open(args.output, "w") as handle:
        handle.write(markdown(args.title, done, commit, args.note))
    print(f"record_runs: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
