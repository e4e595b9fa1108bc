"""usage: python3 doc/plot_lock_sweep.py SWEEP_FOLDER RECORD OUTPUT_PNG

SWEEP_FOLDER is the folder that make lock-sweep leaves (build/lock-sweep),
RECORD the record that it writes (doc/lock_sweep.rst), which names the commit.
"""
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

SAMPLE = re.compile(r"^(?P<corner>[a-z]+)_temp_(?P<temp>-?[0-9.]+)_sample_(?P<sample>[0-9]+)$")
FIGURE = re.compile(r"^phase_deg = (\S+)$", re.MULTILINE)


def read_sweep(folder):
    runs = pathlib.Path(folder) / "spec" / "lock"
    if not runs.is_dir():
        raise SystemExit(f"no sweep runs in {runs}: make lock-sweep leaves them there")
    samples = {}
    for run in sorted(runs.iterdir()):
        found = SAMPLE.match(run.name)
        if not found:
            continue
        temperature = float(found["temp"])
        log = run / "post.log"
        phase = None
        if log.exists():
            figure = FIGURE.search(log.read_text())
            if figure:
                try:
                    phase = float(figure[1])
                except ValueError:
                    raise SystemExit(f"{log}: phase_deg '{figure[1]}' is not a number")
        samples.setdefault((found["corner"], temperature), []).append((int(found["sample"]), phase))
    if not samples:
        raise SystemExit(f"{runs} holds no sample runs")
    return samples


def commit(record):
    path = pathlib.Path(record)
    if not path.exists():
        raise SystemExit(f"no record {path}")
    found = re.search(r"``make lock-sweep`` at commit ([0-9a-f]+)", path.read_text())
    if not found:
        raise SystemExit(f"{path} names no commit of make lock-sweep")
    return found[1]


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    folder, record, output = sys.argv[1:]
    samples = read_sweep(folder)
    revision = commit(record)

    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    markers = ["o", "s", "^", "v"]
    for index, ((corner, temperature), runs) in enumerate(sorted(samples.items())):
        locked = sorted((sample, phase) for sample, phase in runs if phase is not None)
        label = f"{corner}, {temperature:g} C: {len(locked)} of {len(runs)} samples gave a figure"
        axes.plot([sample for sample, _ in locked], [phase for _, phase in locked],
                  markers[index % len(markers)], markersize=4, label=label)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("phase spread (deg)")
    axes.set_ylim(bottom=0)
    axes.set_title(f"lock sweep, phase spread after the kick, extracted core, make lock-sweep at {revision}",
                   fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": "doc/plot_lock_sweep.py"})


if __name__ == "__main__":
    main()
