"""tables: the datasheet's tables of figures by corner, in Markdown, from a sign-off run (make tables).

Reads each configuration for the rows and build/signoff/NAME/spec/values.csv for the values; the netlist column says
what was simulated. The output is pasted into doc/datasheet.md and the README, which name the run.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def rows(name):
    config = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return limits.get("spec", []) + config.get("spec", [])


def values(path):
    found, views = {}, {}
    with open(path) as f:
        for entry in csv.DictReader(f):
            corner = entry["where"].split()[0]
            found.setdefault((entry["row"], corner), []).append(float(entry["value"]))
            views.setdefault(entry["row"], set()).add(entry["netlist"])
    return found, views


def extracted_cells(spec_folder, bench):
    """Cells that a bench's runs simulated from their extracted layout (the run folder's cells.spice names them)."""
    found = set()
    for cells in sorted((spec_folder / bench).glob("*/cells.spice"))[:1]:
        for line in cells.read_text().splitlines():
            if line.startswith("* ") and line.endswith((", extracted by Magic", ", extracted by the project")):
                found.add(line[2:].split(",")[0])
    return found


def table(name, path):
    if not path.exists():
        sys.exit(f"tables: {path} is missing; run make test first")
    measured, views = values(path)
    print(f"Configuration {name} ({path}):\n")
    print("| row | figure | limit | netlist | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|---|" + "---|" * len(CORNERS))
    for row in rows(name):
        limit = " ".join(part for part in (f">= {row['min']:g}" if "min" in row else "",
                                           f"<= {row['max']:g}" if "max" in row else "") if part)
        unit = row.get("unit", "")
        cells = []
        for corner in CORNERS:
            got = measured.get((row["name"], corner))
            if not got:
                cells.append("-")
                continue
            worst = max(got) if "max" in row and "min" not in row else min(got)
            cells.append(f"{worst:.4g}" + (f" ({len(got)} samples, worst)" if len(got) > 1 else ""))
        label = row["name"] + (" (stretch)" if row.get("stretch") else "")
        view = ", ".join(sorted(views.get(row["name"], []))) or "-"
        drawn = extracted_cells(path.parent, row["figure"].split(".")[0])
        if drawn and view != "-":
            view = f"{', '.join(sorted(drawn))} extracted, the rest schematic"
        bench = row["figure"].split(".")[0]
        if bench == "model" and view != "-":
            view = f"model, fitted on {view}"
        elif row["figure"] in ("mod.agree_pct_fs", "mod.x1_rms_pct_fs", "mod.x2_rms_pct_fs") and view != "-":
            view = f"model against transistors ({view})"
        elif bench in ("decim", "decim_reset") and view != "-":
            view = "RTL (Icarus)"
        elif bench == "decim_flow" and view != "-":
            view = "routed block (OpenROAD)"
        print(f"| {label} | {row['figure']} | {limit} {unit} | {view} | " + " | ".join(cells) + " |")
    print()


def main():
    base = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff"
    for name in ("reudsm", "ota1", "ota2"):
        table(name, base / name / "spec" / "values.csv")


if __name__ == "__main__":
    main()
