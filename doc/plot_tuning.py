"""usage: python3 doc/plot_tuning.py TUNING_CSV OUTPUT_PNG

TUNING_CSV is the table that make tuning-curves writes from the Verilog-A
model, its run named in comment lines that start with '#'.
"""
import pathlib
import sys
import textwrap
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

HEADER = ["corner", "band", "vtune_v", "freq_ghz", "kvco_mhz_per_v"]
LIMITS = pathlib.Path(__file__).resolve().parent.parent / "signoff" / "tutqo.limits.toml"


def read(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise SystemExit(f"no tuning curves {path}: make tuning-curves writes them")
    comments, header, points = [], None, []
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("#"):
            if line[1:].strip():
                comments.append(line[1:].strip())
            continue
        if not line.strip():
            continue
        fields = [field.strip() for field in line.split(",")]
        if header is None:
            if fields != HEADER:
                raise SystemExit(f"{path}: line {line_number}: the header is not {','.join(HEADER)}")
            header = fields
            continue
        if len(fields) != len(HEADER):
            raise SystemExit(f"{path}: line {line_number} has {len(fields)} fields, not {len(HEADER)}")
        try:
            points.append((fields[0], int(fields[1]), float(fields[2]), float(fields[3]), float(fields[4])))
        except ValueError:
            raise SystemExit(f"{path}: line {line_number}: a band, voltage, frequency or gain is not a number")
    if header is None or not points:
        raise SystemExit(f"{path}: no header or no points")
    if not comments:
        raise SystemExit(f"{path}: no comment line names the run")
    return comments, points


def band_ends():
    with open(LIMITS, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    return rows["tune_low"]["max"], rows["tune_high"]["min"]


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    source, output = sys.argv[1:]
    comments, points = read(source)
    low, high = band_ends()

    curves = {}
    for corner, band, vtune, frequency, gain in points:
        curves.setdefault((corner, band), []).append((vtune, frequency, gain))
    corners = list(dict.fromkeys(corner for corner, _ in curves))
    bands = sorted({band for _, band in curves})
    styles = ["-", "--", ":", "-."]
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]

    figure, (frequency_axes, gain_axes) = plt.subplots(
        2, 1, figsize=(8, 5), dpi=80, sharex=True, gridspec_kw={"height_ratios": [3, 2]}
    )
    frequency_axes.axhspan(low, high, color="0.9", label=f"specified range {low} to {high} GHz")
    for (corner, band), curve in sorted(curves.items()):
        curve.sort()
        style = styles[corners.index(corner) % len(styles)]
        colour = colours[bands.index(band) % len(colours)]
        voltages = [point[0] for point in curve]
        frequency_axes.plot(voltages, [point[1] for point in curve], style, color=colour, linewidth=1,
                            label=f"band {band}, {corner}")
        gain_axes.plot(voltages, [point[2] for point in curve], style, color=colour, linewidth=1)
    frequency_axes.set_ylabel("frequency (GHz)")
    frequency_axes.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1))
    frequency_axes.grid(linewidth=0.3)
    gain_axes.set_ylabel("gain (MHz/V)")
    gain_axes.set_xlabel("VTUNE (V)")
    gain_axes.grid(linewidth=0.3)
    title = "tuning curves, Verilog-A model: " + "; ".join(comments)
    frequency_axes.set_title("\n".join(textwrap.wrap(title, 100)), fontsize=8)
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": "doc/plot_tuning.py"})


if __name__ == "__main__":
    main()
