# tests of the datasheet generator on the inputs in tests/cases
import pathlib
import sys

here = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(here.parent / "doc"))
import datasheet

cases = here / "cases"
temperatures = {"typical": 27, "slow": -40, "fast": 125}
passed = 0
failed = 0


def check(name, got, expected):
    global passed, failed
    if got == expected:
        passed += 1
        print(f"ok    {name}")
    else:
        failed += 1
        print(f"FAIL  {name}: got {got!r}, expected {expected!r}")


def fails(name, action, pattern):
    global passed, failed
    try:
        action()
    except SystemExit as error:
        if pattern in str(error):
            passed += 1
            print(f"ok    {name}")
            return
        message = str(error)
    else:
        message = "no error"
    failed += 1
    print(f"FAIL  {name}: expected an error with '{pattern}', got '{message}'")


# min, typ and max from unequal values in both orders
expected = ("2.75 (fast, -40 C)", "3.5 (typical, 27 C)", "7.25 (slow, -40 C)")
for file in ("datasheet_values.csv", "datasheet_values_reversed.csv"):
    values = datasheet.read_values(cases / file)
    check(f"min, typ and max of start_time, {file}",
          datasheet.cells(values["start_time"], "fail", temperatures), expected)
    check(f"a run with no value leaves no extreme, {file}",
          datasheet.cells(values["gain"], "fail", temperatures), ("no value", "no value", "no value"))

# no figures at all, and an error row whose runs all gave values
check("a row with no figures is not reported", datasheet.cells([], "fail", temperatures),
      ("not reported", "not reported", "not reported"))
values = datasheet.read_values(cases / "datasheet_values.csv")
check("an error row shows no extreme", datasheet.cells(values["start_time"], "error", temperatures),
      ("no value", "3.5 (typical, 27 C)", "no value"))

# places of runs
check("corner at its own temperature", datasheet.place("slow", temperatures), "slow, -40 C")
check("corner at a temperature end", datasheet.place("fast temp=-40.0 sample 3", temperatures),
      "fast, -40 C, sample 3")

# reports
report = datasheet.read_report(cases / "datasheet_report.json")
check("report items", [item["name"] for item in report["checks"]["spec"]["items"]], ["start_time", "gain"])
fails("missing report", lambda: datasheet.read_report(cases / "no_such_report.json"), "no report")
fails("garbled report", lambda: datasheet.read_report(cases / "datasheet_report_garbled.json"), "not JSON")
fails("report without spec items", lambda: datasheet.read_report(cases / "datasheet_report_no_items.json"),
      "no spec items")

# values
fails("missing values", lambda: datasheet.read_values(cases / "no_such_values.csv"), "no values")
fails("garbled value", lambda: datasheet.read_values(cases / "datasheet_values_garbled.csv"), "is not a number")
fails("values without their header", lambda: datasheet.read_values(cases / "no_header.dat"), "the header is not")

# markers
text = ".. pending: begin, written by doc/datasheet.py\nold\n.. pending: end\n"
check("marked part replaced", datasheet.fill(text, {"pending": ["new"]}),
      ".. pending: begin, written by doc/datasheet.py\n\nnew\n\n.. pending: end\n")
fails("missing marker", lambda: datasheet.fill("no markers\n", {"pending": ["new"]}), "must hold one")

print(f"datasheet: {passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
