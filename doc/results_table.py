"""Write the README's table of results from a sign-off report.

usage: python3 doc/results_table.py REPORT_JSON
Prints a Markdown table: each [[spec]] row of the configuration with its
limit, the figure that signoff reported (worst case over its corners), and
its status.
"""
import json
import sys
import tomllib


def rows(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    found = []
    if "include" in config:
        found += rows(config["include"])
    found += config.get("spec", [])
    return found


def limit(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']}{unit}")
    return ", ".join(parts)


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    with open(sys.argv[1]) as handle:
        report = json.load(handle)
    spec = report["checks"]["spec"]
    items = {item["name"]: item for item in spec["items"]}
    for note in spec.get("notes", []):
        text = note if isinstance(note, str) else note.get("text", "")
        if text.startswith("stretch row "):
            name = text.split()[2].rstrip(",")
            items[name] = {"status": "printed", "text": text.split(": ", 1)[-1]}
    print("| Row | Limit | Figure (schematic) | Status |")
    print("|---|---|---|---|")
    for row in rows("signoff/tutqo.toml"):
        name = row["name"]
        if name not in items:
            raise SystemExit(f"the report has no item for row {name}")
        item = items[name]
        status = item["status"]
        if row.get("stretch"):
            status += " (stretch)"
        text = item["text"].replace("|", "/").split("; see ")[0]
        if len(text) > 160:
            text = text[:157] + "..."
        print(f"| {name} | {limit(row)} | {text} | {status} |")


if __name__ == "__main__":
    main()
