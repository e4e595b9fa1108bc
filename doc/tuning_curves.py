"""usage: python3 doc/tuning_curves.py RUN_FOLDER OUTPUT_CSV

Collects the curves.csv that the model's curves bench left at each corner of a
signoff sim run into one table for the datasheet.
"""
import csv
import pathlib
import subprocess
import sys

CORNERS = ["typical", "slow", "fast"]
HEADER = ["band", "vtune_v", "freq_ghz", "kvco_mhz_per_v"]


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise SystemExit("tuning_curves: the run must be made in a git checkout, to name it")
    return head + (" with uncommitted changes" if dirty else "")


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    folder, output = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    rows = []
    for corner in CORNERS:
        path = folder / "spec" / "curves" / corner / "curves.csv"
        if not path.exists():
            raise SystemExit(f"tuning_curves: no {path}; the curves bench did not finish at {corner}")
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            if next(reader, None) != HEADER:
                raise SystemExit(f"tuning_curves: {path} does not start with {','.join(HEADER)}")
            count = 0
            for line_number, fields in enumerate(reader, start=2):
                try:
                    band, vtune, freq, kvco = int(fields[0]), *map(float, fields[1:])
                except (ValueError, TypeError, IndexError):
                    raise SystemExit(f"tuning_curves: {path} line {line_number} is garbled")
                if len(fields) != 4:
                    raise SystemExit(f"tuning_curves: {path} line {line_number} is garbled")
                rows.append([corner, band, f"{vtune:.3f}", f"{freq:.6f}", f"{kvco:.2f}"])
                count += 1
            if not count:
                raise SystemExit(f"tuning_curves: {path} holds no points")
    with open(output, "w", newline="") as handle:
        handle.write(f"# written by doc/tuning_curves.py from make tuning-curves at {commit()}\n")
        handle.write("# Verilog-A model fed by the schematic blocks and the extracted core at each corner,"
                     " at the amplitude where the detector reaches its reference\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner"] + HEADER)
        writer.writerows(rows)


if __name__ == "__main__":
    main()
