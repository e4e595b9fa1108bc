# tests of the tuning-curve collector on runs written here
import pathlib
import subprocess
import sys
import tempfile

here = pathlib.Path(__file__).resolve().parent
script = here.parent / "doc" / "tuning_curves.py"
passed = 0
failed = 0


def record(name, good, detail):
    global passed, failed
    if good:
        passed += 1
        print(f"ok    {name}")
    else:
        failed += 1
        print(f"FAIL  {name}: {detail}")


def run(folder, corners):
    for corner, text in corners.items():
        path = folder / "spec" / "curves" / corner
        path.mkdir(parents=True, exist_ok=True)
        (path / "curves.csv").write_text(text)
    output = folder / "out.csv"
    result = subprocess.run([sys.executable, str(script), str(folder), str(output)],
                            capture_output=True, text=True, cwd=here.parent)
    return result, output


good = "band,vtune_v,freq_ghz,kvco_mhz_per_v\n0,0.200,19.5,170.0\n3,0.900,18.7,1440.0\n"

with tempfile.TemporaryDirectory() as scratch:
    folder = pathlib.Path(scratch) / "run"
    result, output = run(folder, {"typical": good, "slow": good.replace("19.5", "19.1"), "fast": good})
    lines = output.read_text().splitlines() if output.exists() else []
    rows = [line for line in lines if not line.startswith("#")]
    record("header and corner column", rows[:1] == ["corner,band,vtune_v,freq_ghz,kvco_mhz_per_v"], rows[:1])
    record("slow row keeps its own frequency", "slow,0,0.200,19.100000,170.00" in rows, rows)
    record("six points from three corners", len(rows) == 7, len(rows))
    record("the run is named", any(line.startswith("# written by") for line in lines), lines[:2])

with tempfile.TemporaryDirectory() as scratch:
    result, output = run(pathlib.Path(scratch) / "run", {"typical": good, "slow": good})
    record("a missing corner fails", result.returncode != 0 and "fast" in result.stderr, result.stderr)

with tempfile.TemporaryDirectory() as scratch:
    result, output = run(pathlib.Path(scratch) / "run",
                         {"typical": good, "slow": good.replace("19.5", "abc"), "fast": good})
    record("a garbled line fails", result.returncode != 0 and "garbled" in result.stderr, result.stderr)

with tempfile.TemporaryDirectory() as scratch:
    result, output = run(pathlib.Path(scratch) / "run",
                         {"typical": good, "slow": "band,freq\n", "fast": good})
    record("a wrong header fails", result.returncode != 0 and "does not start" in result.stderr, result.stderr)

print(f"tuning curves: {passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
