"""Write the README's tables of results from the last sign-off reports.

usage: python3 doc/results_table.py README.md BUILD_SIGNOFF
Replaces the part of README.md between the results markers with a table a
configuration in signoff/, read from BUILD_SIGNOFF/NAME/report.json.
"""
import json
import pathlib
import sys
import tomllib

BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"

# benches that hold the whole macro, or its core, rather than one model
MACRO_BENCHES = {"wake", "lock", "tune", "loop", "pd", "bias", "mode", "core"}
OTHER_NETLISTS = {
    "coil": "coil model",
    "seq": "RTL in Icarus",
    "pn": "one core transistor and the tank",
    "detector": "detector, comparator and bias",
    "model": "Verilog-A model and schematic",
    "curves": "Verilog-A model",
    "flow": "routed sequencer",
}


def load(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    rows = []
    if "include" in config:
        included, rows = load(config["include"])
        config.setdefault("kind", included.get("kind"))
    rows += config.get("spec", [])
    return config, rows


def limit(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']}{unit}")
    return ", ".join(parts)


def drawn(config):
    cells = config.get("cell", [])
    return any(cell.get("name") == "tutqo_core" and cell.get("layout") for cell in cells) or bool(
        config.get("library", {}).get("layout"))


def netlist(row, config):
    bench = row["figure"].split(".")[0]
    if bench in MACRO_BENCHES:
        return "extracted core, schematic rest" if drawn(config) else "schematic"
    return OTHER_NETLISTS.get(bench, "schematic")


def clean(text):
    text = text.replace("|", "/").split("; see ")[0]
    return text if len(text) <= 160 else text[:157] + "..."


def table(config_path, report_path):
    config, rows = load(config_path)
    report = json.loads(report_path.read_text())
    checks = report["checks"]
    spec = checks["spec"]
    items = {item["name"]: item for item in spec["items"]}
    for note in spec.get("notes", []):
        text = note if isinstance(note, str) else note.get("text", "")
        if text.startswith("stretch row "):
            name = text.split()[2].rstrip(",")
            items[name] = {"status": "printed", "text": text.split(": ", 1)[-1]}
    lines = [f"Configuration {report['name']} ({config['kind']}), verdict {report['verdict']}.", "",
             "| Row | Limit | Figure | Netlist | Status |", "|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        if name not in items:
            raise SystemExit(f"{report_path}: no item for row {name}")
        item = items[name]
        status = item["status"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {limit(row)} | {clean(item['text'])} | {netlist(row, config)} | {status} |")
    for group in ("drc", "lvs", "pex", "faults"):
        if group in checks:
            for item in checks[group].get("items", []):
                lines.append(f"| {group}: {item['name']} | | {clean(item['text'])} | | {item['status']} |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    readme = pathlib.Path(sys.argv[1])
    folder = pathlib.Path(sys.argv[2])
    parts = []
    for config_path in sorted(pathlib.Path("signoff").glob("*.toml")):
        if config_path.name.endswith(".limits.toml"):
            continue
        report_path = folder / config_path.stem / "report.json"
        if not report_path.exists():
            raise SystemExit(f"no report {report_path}")
        parts.append(table(config_path, report_path))
    text = readme.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise SystemExit(f"{readme} must hold one pair of results markers")
    head, rest = text.split(BEGIN)
    tail = rest.split(END)[1]
    readme.write_text(head + BEGIN + "\n" + "\n\n".join(parts) + "\n" + END + tail)


if __name__ == "__main__":
    main()
