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
    """(seconds, 'CPU', 'wall' or 'uncounted', runs) of one bench's run folders.

    A command bench that runs ngspice prints its own CPU time as bench_cpu_s; a deck's run
    gives only its wall time, from its deck's and its log's files. The logic's benches and the
    flow count none."""
    runs = sorted(path for path in folder.iterdir() if path.is_dir())
    if not runs:
        raise ReportError(f"{folder} holds no run")
    cpu, wall = 0.0, 0.0
    counted = set()
    for run in runs:
        command = run / "command.log"
        if command.is_file():
            found = CPU_FIGURE.findall(command.read_text(errors="replace"))
            if found:
                cpu += float(found[-1])
                counted.add("CPU")
            else:
                counted.add("uncounted")
        elif (run / "run.sp").is_file() and (run / "run.log").is_file():
            wall += (run / "run.log").stat().st_mtime - (run / "run.sp").stat().st_mtime
            counted.add("wall")
        else:
            raise ReportError(f"{run} holds neither command.log nor run.sp and run.log")
    if counted == {"CPU"}:
        return cpu, "CPU", len(runs)
    if counted == {"wall"}:
        return wall, "wall", len(runs)
    if counted == {"uncounted"}:
        return 0.0, "uncounted", len(runs)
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
            seconds, kind, runs = bench_time(folder)
            benches.append((seconds, kind, runs, f"{name} {folder.name}"))
    lines.append(f"  {'all':<16} {total:8.0f} s CPU  ({total / 60:.1f} min)")
    lines.append("Longest benches (CPU s that a command bench counts for its ngspice runs, "
                 "else the wall s of a deck's runs):")
    counted = [bench for bench in benches if bench[1] != "uncounted"]
    for seconds, kind, runs, name in sorted(counted, reverse=True)[:SHOWN]:
        lines.append(f"  {name:<28} {runs:3d} runs {seconds:8.0f} s {kind}")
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
