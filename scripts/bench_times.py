"""Reported and wall minutes of every bench in a signoff run folder:
python3 scripts/bench_times.py build/signoff/docfin

The reported time is what each run prints: ngspice's total analysis time in a deck's run.log
(rusage time, without the loading of the netlist and models), or the cpu_s figure of a command
bench, which is the CPU time of its process and its children. Wall time comes from the file times
of each run folder, and includes any wait for a core."""

import os
import re
import sys

REPORTS = (("run.log", re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)),
           ("command.log", re.compile(r"^cpu_s = ([0-9.eE+-]+)$", re.M)))


def wall_minutes(folder):
    times = [os.lstat(os.path.join(folder, name)).st_mtime for name in os.listdir(folder)]
    return (max(times) - min(times)) / 60 if times else 0.0


def cpu_minutes(folder):
    """Reported minutes of one run, or None where the run reports none."""
    for name, pattern in REPORTS:
        path = os.path.join(folder, name)
        if os.path.exists(path):
            found = pattern.findall(open(path, errors="replace").read())
            if found:
                return float(found[-1]) / 60
    return None


def main():
    spec = os.path.join(sys.argv[1], "spec")
    rows = []
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        runs = [os.path.join(path, run) for run in sorted(os.listdir(path)) if os.path.isdir(os.path.join(path, run))]
        if not runs:
            continue
        cpu = [cpu_minutes(run) for run in runs]
        wall = [wall_minutes(run) for run in runs]
        reported = [value for value in cpu if value is not None]
        rows.append((bench, len(runs), sum(reported) if reported else None, max(reported) if reported else None,
                     len(runs) - len(reported), sum(wall), max(wall)))
    print("| Bench | Runs | Reported minutes in all | Longest run, reported | Wall minutes in all | Longest run, wall |")
    print("|---|---|---|---|---|---|")
    for bench, count, total, longest, missing, wall, wall_longest in rows:
        cpu = "not reported" if total is None else f"{total:.1f}" + (f" ({missing} runs not reported)" if missing else "")
        print(f"| {bench} | {count} | {cpu} | {'' if longest is None else f'{longest:.1f}'} | {wall:.1f} | {wall_longest:.1f} |")


if __name__ == "__main__":
    main()
