"""usage: python3 doc/datasheet.py DATASHEET BUILD_SIGNOFF

BUILD_SIGNOFF holds NAME/report.json and NAME/spec/values.csv for each
configuration in signoff/, as signoff run leaves them.
"""
import csv
import hashlib
import json
import math
import pathlib
import re
import subprocess
import sys
import tomllib

from results_table import clean, limit, load, netlist

GENERATOR = "doc/datasheet.py"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS_WORDS = {"pass": "met", "fail": "missed", "error": "no value", "printed": "printed"}
TUNING_CSV = pathlib.Path("doc/tuning_curves.csv")
TUNING_PNG = pathlib.Path("doc/tuning_curves.png")
LOCK_RECORD = pathlib.Path("doc/lock_sweep.rst")
LOCK_PNG = pathlib.Path("doc/lock_sweep_phase.png")


def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def number(value):
    return f"{value:.4g}"


def bounds(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}")
    if "max" in row:
        parts.append(f"at most {row['max']}")
    return ", ".join(parts)


# sign-off outputs

def read_report(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise SystemExit(f"no report {path}")
    try:
        report = json.loads(path.read_text())
    except ValueError as error:
        raise SystemExit(f"{path}: not JSON ({error})")
    if not isinstance(report, dict) or not {"name", "verdict", "checks"} <= report.keys():
        raise SystemExit(f"{path}: not a sign-off report, no name, verdict or checks")
    items = report["checks"].get("spec", {}).get("items")
    if not isinstance(items, list):
        raise SystemExit(f"{path}: no spec items")
    for item in items:
        if not isinstance(item, dict) or not {"name", "status", "text"} <= item.keys():
            raise SystemExit(f"{path}: a spec item lacks its name, status or text")
    return report


def read_values(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise SystemExit(f"no values {path}")
    values = {}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise SystemExit(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise SystemExit(f"{path}: line {line_number} has {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, text, unit, _ = fields
        if not row or not where:
            raise SystemExit(f"{path}: line {line_number} names no row or no run")
        # an empty or non-finite value is a run that gave none
        if text.strip() == "":
            value = None
        else:
            try:
                value = float(text)
            except ValueError:
                raise SystemExit(f"{path}: line {line_number}: value '{text}' is not a number")
            if not math.isfinite(value):
                value = None
        values.setdefault(row, []).append({"where": where, "value": value, "unit": unit})
    return values


def read_pending(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise SystemExit(f"no pending list {path}")
    entries = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        entries.append((parts[0], parts[1].strip() if len(parts) > 1 else ""))
    return entries


def corner_temperatures(config_path):
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    corners = list(config.get("corner", []))
    if "include" in config:
        with open(config["include"], "rb") as handle:
            corners += tomllib.load(handle).get("corner", [])
    return {corner["name"]: corner.get("temp") for corner in corners}


def place(where, temperatures):
    tokens = where.split()
    corner, settings, sample = tokens[0], {}, None
    for index, token in enumerate(tokens[1:], start=1):
        if "=" in token:
            key, value = token.split("=", 1)
            settings[key] = value
        elif token == "sample" and index + 1 < len(tokens):
            sample = tokens[index + 1]
    temperature = settings.pop("temp", temperatures.get(corner))
    words = [corner]
    if temperature is not None:
        words.append(f"{float(temperature):g} C")
    if "vdd" in settings:
        words.append(f"{float(settings.pop('vdd')):g} V")
    words += [f"{key}={value}" for key, value in settings.items()]
    if sample is not None:
        words.append(f"sample {sample}")
    return ", ".join(words)


def spread(runs):
    measured = [run for run in runs if run["value"] is not None]
    least = min(measured, key=lambda run: run["value"]) if measured else None
    greatest = max(measured, key=lambda run: run["value"]) if measured else None
    typical = [run for run in runs if run["where"].split()[0] == "typical"]
    return least, typical, greatest


def cells(runs, status, temperatures):
    if not runs:
        return "not reported", "not reported", "not reported"
    least, typical, greatest = spread(runs)
    missing = status == "error" or any(run["value"] is None for run in runs)

    def show(run):
        if run["value"] is None:
            return "no value"
        return f"{number(run['value'])} ({place(run['where'], temperatures)})"

    low = "no value" if missing or least is None else show(least)
    high = "no value" if missing or greatest is None else show(greatest)
    middle = ", ".join(show(run) for run in typical) if typical else "--"
    return low, middle, high


# run naming

def run_name(folder, report):
    # the checkout that holds the build names the commit, if the input hashes agree
    folder = pathlib.Path(folder).resolve()
    found = subprocess.run(["git", "-C", str(folder), "rev-parse", "--show-toplevel"],
                           capture_output=True, text=True)
    if found.returncode != 0:
        return f"sign-off run in {folder}, outside a checkout"
    top = pathlib.Path(found.stdout.strip())
    commit = subprocess.run(["git", "-C", str(top), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()

    # build/ holds what make writes, so only the committed inputs name a revision
    tracked = sorted(path for path in report.get("inputs", {}) if not path.startswith("build/"))
    for path in tracked:
        file = top / path
        if not file.exists() or hashlib.sha256(file.read_bytes()).hexdigest() != report["inputs"][path]:
            return f"sign-off run of a revision other than {commit}"
    changed = subprocess.run(["git", "-C", str(top), "diff", "--quiet", "HEAD", "--", *tracked])
    if changed.returncode != 0:
        return f"sign-off run of {commit} with uncommitted changes"
    return f"sign-off run of {commit}"


# generated parts

def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            bullet = "*" if index == 0 else " "
            lines.append(f"   {bullet} - {cell}".rstrip())
    return lines


def configurations(folder):
    found = []
    for config_path in sorted(pathlib.Path("signoff").glob("*.toml")):
        if config_path.name.endswith(".limits.toml"):
            continue
        name = config_path.stem
        report = read_report(folder / name / "report.json")
        values = read_values(folder / name / "spec" / "values.csv")
        config, rows = load(config_path)
        found.append({"name": name, "config": config, "rows": rows,
                      "report": report, "values": values, "run": run_name(folder, report),
                      "temperatures": corner_temperatures(config_path)})
    return found


def spec_items(report):
    spec = report["checks"]["spec"]
    items = {item["name"]: item for item in spec["items"]}
    for note in spec.get("notes", []):
        text = note if isinstance(note, str) else note.get("text", "")
        if text.startswith("stretch row "):
            name = text.split()[2].rstrip(",")
            verdict = text.split(",", 1)[1].split(":")[0].split()
            items[name] = {"status": "printed", "text": text.split(": ", 1)[-1],
                           "verdict": verdict[0] if verdict else "printed"}
    return items


def characteristics(found):
    lines = []
    for entry in found:
        report = entry["report"]
        items = spec_items(report)
        table, unvalued = [], []
        for row in entry["rows"]:
            name = row["name"]
            if name not in items:
                raise SystemExit(f"{entry['name']}: the report holds no item for row {name}")
            item = items[name]
            runs = entry["values"].get(name, [])
            low, middle, high = cells(runs, item["status"], entry["temperatures"])
            status = STATUS_WORDS.get(item["status"], item["status"])
            if row.get("stretch"):
                status = f"{item.get('verdict', status)} (stretch)"
            table.append([name, escape(row.get("about", "")), low, middle, high, row.get("unit", ""),
                          bounds(row), netlist(row, entry["config"]), status])
            if item["status"] == "error" or not runs or any(run["value"] is None for run in runs):
                unvalued.append(f"- {name}: {escape(clean(item['text']))}")
        title = f"Configuration {report['name']}, {entry['run']}, verdict {report['verdict']}"
        lines += list_table(title, ["Row", "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Netlist", "Status"],
                            table, [10, 28, 12, 12, 12, 6, 10, 12, 7])
        lines.append("")
        if unvalued:
            lines += [f"Rows of {report['name']} that lack figures in this run, with the reason that the run gives:", ""]
            lines += unvalued + [""]
    return lines


def layout_checks(found):
    rows, notes = [], []
    for entry in found:
        checks = entry["report"]["checks"]
        for group in ("drc", "lvs", "pex", "faults"):
            if group not in checks:
                continue
            for item in checks[group].get("items", []):
                rows.append([group, item["name"], escape(clean(item["text"])),
                             item["status"]])
            for note in checks[group].get("notes", []):
                text = note if isinstance(note, str) else note.get("text", "")
                notes.append(f"- {group}: {escape(text)}")
    runs = "; ".join(sorted({entry["run"] for entry in found}))
    lines = list_table(f"Layout checks and planted faults, {runs}", ["Check", "Item", "Result", "Status"],
                       rows, [8, 22, 60, 8])
    lines.append("")
    if notes:
        lines += ["Notes of the same run:", ""] + notes + [""]
    return lines


def pending(found, path):
    limits = {}
    for entry in found:
        for row in entry["rows"]:
            limits[f"{entry['name']}:spec:{row['name']}"] = row
    rows, parts = [], []
    for name, text in read_pending(path):
        if name in limits:
            row = limits[name]
            rows.append([row["name"], escape(limit(row)), escape(text)])
        else:
            parts.append([name, escape(text)])
    lines = []
    if rows:
        lines += list_table("Rows open", ["Row", "Limit", "Best figure and reason"], rows, [14, 16, 70])
        lines.append("")
    if parts:
        lines += list_table("Parts open", ["Part", "State"], parts, [20, 80])
        lines.append("")
    if not rows and not parts:
        lines += ["No row or part is open.", ""]
    return lines


def comment_lines(path):
    return [line[1:].strip() for line in path.read_text().splitlines() if line.startswith("#") and line[1:].strip()]


def tuning():
    if not TUNING_CSV.exists():
        return ["The tuning curves of the Verilog-A model are not drawn, because ``make tuning-curves``",
                "has not been run. The tune rows above give the band ends on the transistors.", ""]
    if not TUNING_PNG.exists():
        raise SystemExit(f"{TUNING_PNG} is missing: doc/plot_tuning.py draws it from {TUNING_CSV}")
    run = "; ".join(comment_lines(TUNING_CSV)) or "a run that the file does not name"
    return [f".. figure:: {TUNING_PNG.name}", "   :alt: tuning curves", "",
            "   Frequency and gain of the four bands at three corners, from the Verilog-A model",
            f"   ({escape(run)}), drawn by doc/plot_tuning.py from doc/tuning_curves.csv.", ""]


def lock_sweep():
    if not LOCK_PNG.exists():
        return ["The phase spread of the lock sweep is not drawn, because no sweep folder was",
                "found when the datasheet was last made.", ""]
    found = re.search(r"``make lock-sweep`` at commit ([0-9a-f]+)", LOCK_RECORD.read_text())
    if not found:
        raise SystemExit(f"{LOCK_RECORD} names no commit")
    return [f".. figure:: {LOCK_PNG.name}", "   :alt: phase spread of the lock sweep", "",
            "   Phase spread of each mismatch sample after the kick, from ``make lock-sweep``",
            f"   at {found.group(1)} on the extracted core with the other blocks as schematics, drawn by",
            "   doc/plot_lock_sweep.py. A sample that gave no figure is counted in the legend.", ""]


def fill(text, parts):
    for name, lines in parts.items():
        begin = f".. {name}: begin, written by {GENERATOR}"
        end = f".. {name}: end"
        if text.count(begin) != 1 or text.count(end) != 1:
            raise SystemExit(f"the datasheet must hold one '{begin}' and one '{end}'")
        head, rest = text.split(begin)
        tail = rest.split(end)[1]
        text = head + begin + "\n\n" + "\n".join(lines).rstrip() + "\n\n" + end + tail
    return text


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    datasheet = pathlib.Path(sys.argv[1])
    folder = pathlib.Path(sys.argv[2])
    found = configurations(folder)
    parts = {
        "characteristics": characteristics(found),
        "checks": layout_checks(found),
        "pending": pending(found, "signoff/pending"),
        "tuning": tuning(),
        "lock": lock_sweep(),
    }
    datasheet.write_text(fill(datasheet.read_text(), parts))


if __name__ == "__main__":
    main()
