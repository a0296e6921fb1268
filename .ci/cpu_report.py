"""CPU time of each signoff configuration and of its longest benches, after `make signoff`."""

import re
import sys
from pathlib import Path

SHOWN = 6
CPU_FIGURE = re.compile(r"^bench_cpu_s = ([0-9.eE+-]+)\s*$", re.M)


class ReportError(RuntimeError):
    pass


def configuration_time(path):
    """(CPU s, wall s) from /usr/bin/time -f '%U %S %e'."""
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    words = path.read_text().split()
    try:
        user, system, wall = (float(word) for word in words[-3:])
    except ValueError:
        raise ReportError(f"{path}: unreadable time {' '.join(words)!r}") from None
    return user + system, wall


def bench_time(folder):
    """(seconds, 'CPU', 'wall' or 'uncounted', runs, runs without a count) of one bench's
    run folders.

    A command bench that runs ngspice prints its own CPU time as bench_cpu_s; a deck's run
    gives only its wall time, from its deck's and its log's files. The logic's benches and the
    flow count none. A command bench's run that failed before it printed its time is counted
    as missing, so the sum is a lower bound and the report says so."""
    runs = sorted(path for path in folder.iterdir() if path.is_dir())
    if not runs:
        raise ReportError(f"{folder} holds no run")
    cpu, wall = 0.0, 0.0
    counted = set()
    missing = 0
    for run in runs:
        command = run / "command.log"
        if command.is_file():
            found = CPU_FIGURE.findall(command.read_text(errors="replace"))
            if found:
                cpu += float(found[-1])
                counted.add("CPU")
            else:
                counted.add("uncounted")
                missing += 1
        elif (run / "run.sp").is_file() and (run / "run.log").is_file():
            wall += (run / "run.log").stat().st_mtime - (run / "run.sp").stat().st_mtime
            counted.add("wall")
        else:
            raise ReportError(f"{run} holds neither command.log nor run.sp and run.log")
    if counted in ({"CPU"}, {"CPU", "uncounted"}):
        return cpu, "CPU", len(runs), missing
    if counted == {"wall"}:
        return wall, "wall", len(runs), 0
    if counted == {"uncounted"}:
        return 0.0, "uncounted", len(runs), missing
    raise ReportError(f"{folder} mixes runs that count their time in different ways")


def report(build):
    logs = build / "logs"
    times = sorted(logs.glob("*.time")) if logs.is_dir() else []
    if not times:
        raise ReportError(f"no configuration time in {logs}")
    lines = ["CPU time by configuration (signoff run, user + system):"]
    total = 0.0
    benches = []
    for path in times:
        name = path.stem
        cpu, wall = configuration_time(path)
        total += cpu
        lines.append(f"  {name:<16} {cpu:8.0f} s CPU  {wall:6.0f} s wall")
        spec = build / "signoff" / name / "spec"
        if not spec.is_dir():
            raise ReportError(f"{spec} is missing")
        for folder in sorted(path for path in spec.iterdir() if path.is_dir()):
            seconds, kind, runs, missing = bench_time(folder)
            benches.append((seconds, kind, runs, f"{name} {folder.name}", missing))
    lines.append(f"  {'all':<16} {total:8.0f} s CPU  ({total / 60:.1f} min)")
    lines.append("Longest benches (CPU s that a command bench counts for its ngspice runs, "
                 "else the wall s of a deck's runs):")
    counted = [bench for bench in benches if bench[1] != "uncounted"]
    for seconds, kind, runs, name, missing in sorted(counted, reverse=True)[:SHOWN]:
        short = f", {missing} printed none" if missing else ""
        lines.append(f"  {name:<28} {runs:3d} runs {seconds:8.0f} s {kind}{short}")
    partial = [f"{bench[3]} ({bench[4]} of {bench[2]} runs)" for bench in benches
               if bench[1] == "CPU" and bench[4]]
    if partial:
        lines.append(f"  runs that failed before printing their CPU time, so their bench's "
                     f"sum is a lower bound: {', '.join(partial)}")
    uncounted = [bench[3] for bench in benches if bench[1] == "uncounted"]
    if uncounted:
        lines.append(f"  not counted: {', '.join(uncounted)}")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        print(report(Path(sys.argv[1] if len(sys.argv) > 1 else "build")))
    except (ReportError, OSError) as error:
        print(f"cpu report failed: {error}", file=sys.stderr)
        sys.exit(1)
