"""Write the CPU table of a signoff run into README.md.

usage: python3 scripts/cpu.py RUN_FOLDER "run description"

Every bench run is one single-threaded ngspice or Python process in a folder of
its own, so the time from the first file that the run writes to the last is
taken as its CPU time. The table replaces the text between the CPU markers.
"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BEGIN = "<!-- cpu: written by scripts/cpu.py -->"
END = "<!-- end of cpu -->"


def run_seconds(folder):
    stamps = []
    for base, _, names in os.walk(folder):
        for name in names:
            stamps.append(os.stat(os.path.join(base, name)).st_mtime)
    if len(stamps) < 2:
        raise SystemExit(f"{folder}: too few files to time")
    return max(stamps) - min(stamps)


def benches(spec):
    table = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        runs = [os.path.join(path, run) for run in sorted(os.listdir(path))
                if os.path.isdir(os.path.join(path, run))]
        if not runs:
            raise SystemExit(f"{path}: no runs")
        times = [run_seconds(run) for run in runs]
        table[bench] = (len(runs), max(times), sum(times))
    if not table:
        raise SystemExit(f"{spec}: no benches")
    return table


def markdown(table, run):
    lines = [BEGIN, "", f"From {run}.", "",
             "| Bench | Runs | Longest run, min | All runs, CPU-min |", "|---|---|---|---|"]
    total = 0.0
    for bench, (count, longest, together) in table.items():
        lines.append(f"| {bench} | {count} | {longest / 60:.1f} | {together / 60:.1f} |")
        total += together
    lines.append(f"| all | {sum(count for count, _, _ in table.values())} | | {total / 60:.1f} |")
    lines += ["", END]
    return "\n".join(lines)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.strip())
    folder, run = sys.argv[1:]
    text = markdown(benches(os.path.join(folder, "spec")), run)
    path = os.path.join(ROOT, "README.md")
    with open(path) as handle:
        content = handle.read()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(content):
        raise SystemExit(f"{path}: no CPU markers")
    with open(path, "w") as handle:
        handle.write(pattern.sub(lambda _: text, content))


if __name__ == "__main__":
    main()
