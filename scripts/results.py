"""Write the results table of a signoff run into README.md.

usage: python3 scripts/results.py RUN_FOLDER "run description"

RUN_FOLDER is the run's build/signoff/NAME folder. The table is signoff's own
spec/table.md with the source of each figure added; it replaces the text between
the results markers.
"""

import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BEGIN = "<!-- results: written by scripts/results.py -->"
END = "<!-- end of results -->"
CONFIGS = ["signoff/hopin.limits.toml", "signoff/hopin.toml"]
# benches that instantiate the biquad, which the models configuration takes from its extraction
DRAWN = {"calibrate", "response", "passband", "bracket", "stability", "startup", "biquad", "dac_step", "decision_noise", "tuning"}
# benches whose figures come from the model or the logic
OTHER = {"model": "model and extracted core", "fsm_bench": "logic and model", "fsm_reset": "logic",
         "fsm_flow": "routed logic"}


def sources():
    """Source of each row's figure, keyed by the row's description."""
    result = {}
    for config in CONFIGS:
        with open(os.path.join(ROOT, config), "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                bench = row["figure"].split(".")[0]
                result[row["about"]] = OTHER.get(bench, "extracted core" if bench in DRAWN else "schematic")
    return result


def rows(table_path):
    with open(table_path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.startswith("|")]
    if len(lines) < 3:
        raise SystemExit(f"{table_path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    body = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:]]
    for cells in body:
        if len(cells) != len(header):
            raise SystemExit(f"{table_path}: a row does not match the header: {cells}")
    return header, body


def markdown(header, body, run, source):
    lines = [BEGIN, "", f"From {run}. A figure marked extracted core comes from a bench that "
             "simulates the biquad core from its extracted layout and every other block from its "
             "schematic; a figure marked schematic comes from schematics alone. The model's figures "
             "come from the real-number model with its parameters from block runs, compared with the "
             "extracted core; the logic's come from the FSM in Icarus, around the model, or through "
             "the OpenROAD flow. The Status column is "
             "signoff's own wording, which reads \"on the schematic\" for the extracted-core "
             "figures as well; the Source column gives the netlists that the figure came from.", ""]
    lines.append("| " + " | ".join(header + ["Source"]) + " |")
    lines.append("|" + "---|" * (len(header) + 1))
    for cells in body:
        if cells[0] not in source:
            raise SystemExit(f"no row of {' or '.join(CONFIGS)} is described as: {cells[0]}")
        lines.append("| " + " | ".join(cells + [source[cells[0]]]) + " |")
    lines += ["", END]
    return "\n".join(lines)


def replace(path, text):
    with open(path) as handle:
        content = handle.read()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if pattern.search(content):
        content = pattern.sub(lambda _: text, content)
    elif "RESULTS_TABLE" in content:
        content = content.replace("RESULTS_TABLE", text)
    else:
        raise SystemExit(f"{path}: no place for the results table")
    with open(path, "w") as handle:
        handle.write(content)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.strip())
    folder, run = sys.argv[1:]
    header, body = rows(os.path.join(folder, "spec", "table.md"))
    text = markdown(header, body, run, sources())
    replace(os.path.join(ROOT, "README.md"), text)


if __name__ == "__main__":
    main()
