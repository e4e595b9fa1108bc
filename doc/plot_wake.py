"""Plot a wake run: the four cores' differential voltages, EN and READY.

usage: python3 doc/plot_wake.py WAKE_DAT OUTPUT_PNG TITLE
WAKE_DAT is the table that benches/wake.sp writes with wrdata.
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read(path):
    with open(path) as handle:
        names = handle.readline().split()
        columns = {name: [] for name in names}
        for line in handle:
            fields = line.split()
            if len(fields) != len(names):
                raise SystemExit(f"{path}: a row has {len(fields)} fields, not {len(names)}")
            for name, field in zip(names, fields):
                columns[name].append(float(field))
    return names[0], columns


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    source, output, title = sys.argv[1:]
    time, columns = read(source)
    nanoseconds = [t * 1e9 for t in columns[time]]

    figure, (cores, logic) = plt.subplots(
        2, 1, figsize=(7, 4), dpi=100, sharex=True, gridspec_kw={"height_ratios": [3, 1]}
    )
    for k in range(1, 5):
        cores.plot(nanoseconds, columns[f"d{k}"], linewidth=0.3, label=f"core {k}")
    cores.set_ylabel("differential (V)")
    cores.set_title(title, fontsize=9)
    cores.legend(fontsize=7, loc="upper right", ncol=4)
    logic.plot(nanoseconds, columns["en"], label="EN")
    logic.plot(nanoseconds, columns["ready"], label="READY")
    logic.set_xlabel("time (ns)")
    logic.set_ylabel("V")
    logic.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
