"""tulvga datasheet tables, README results and curves from one sign-off run"""

import argparse
import csv
import math
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from figures import FigureError, read_columns  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

# what each bench simulates
SOURCES = {
    "model": "model",
    "logic": "model",
    "flow": "extracted (routed)",
}
DEFAULT_SOURCE = "extracted"

README_BEGIN = "<!-- results: written by scripts/datasheet.py -->"
README_END = "<!-- end of results -->"


class DatasheetError(Exception):
    pass


# run records

def read_rows(config):
    """The [[spec]] rows of a configuration and of the files it includes."""
    rows = []
    path = config
    seen = set()
    while path and path not in seen:
        seen.add(path)
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: {error}") from error
        kind = "specification" if path.endswith(".limits.toml") else "project"
        rows = [dict(row, kind=kind) for row in data.get("spec", [])] + rows
        path = data.get("include")
    if not rows:
        raise DatasheetError(f"{config}: no rows")
    return rows


def read_values(path):
    """values.csv as {row: [(where, value)]}."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path}: not a values table")
            for record in reader:
                try:
                    value = float(record["value"])
                except ValueError as error:
                    raise DatasheetError(f"{path}: {record['row']} has no number") from error
                values.setdefault(record["row"], []).append((record["where"], value))
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    return values


def corner_of(where):
    """The corner a run's place or folder name starts with."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if where == corner or where.startswith(corner + "_") or where.startswith(corner + " ") \
                or where.startswith(corner + "/"):
            return corner
    raise DatasheetError(f"no corner in '{where}'")


def read_printed(folder):
    """Every 'name = number' line of the logs in a run folder; the last one counts."""
    figures = {}
    logs = sorted(name for name in os.listdir(folder) if name.endswith(".log"))
    if not logs:
        raise DatasheetError(f"{folder}: no log")
    for name in logs:
        with open(os.path.join(folder, name), errors="replace") as handle:
            for line in handle:
                match = PRINTED.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    return figures


def bench_figures(spec, bench):
    """{folder name: figures} for every run of a bench."""
    folder = os.path.join(spec, bench)
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: bench not run")
    return {name: read_printed(os.path.join(folder, name)) for name in sorted(os.listdir(folder))
            if os.path.isdir(os.path.join(folder, name))}


# figures

def worst_and_best(values, low=None, high=None):
    """The value nearest a limit and the one farthest from it."""
    if not values:
        raise DatasheetError("no value")
    if low is not None and high is not None:
        def margin(value):
            return min(value - low, high - value)
    elif high is not None:
        def margin(value):
            return high - value
    elif low is not None:
        def margin(value):
            return value - low
    else:
        raise DatasheetError("a row without a limit")
    ordered = sorted(values, key=margin)
    return ordered[0], ordered[-1]


def per_corner(records, low, high):
    """{corner: worst value} over every sample and setting of a corner."""
    corners = {}
    for where, value in records:
        corners.setdefault(corner_of(where), []).append(value)
    return {corner: worst_and_best(found, low, high)[0] for corner, found in corners.items()}


def number(value):
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e4:
        return str(int(value))
    size = abs(value)
    if size >= 1000:
        return f"{value:.0f}"
    if size >= 100:
        return f"{value:.1f}"
    if size >= 1:
        return f"{value:.2f}"
    if size >= 0.01:
        return f"{value:.3f}"
    return f"{value:.2g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts)
    if row.get("stretch"):
        text += " (stretch)"
    return text


def source_of(row):
    return SOURCES.get(row["figure"].split(".")[0], DEFAULT_SOURCE)


def name_of(row):
    return row["name"] + (" (project)" if row.get("kind") == "project" else "")


def row_table(rows, values):
    """One line a row: the value at each corner, worst, typical, best, limit, source."""
    lines = []
    for row in rows:
        records = values.get(row["name"], [])
        if not records:
            lines.append([name_of(row), row.get("about", ""), row.get("unit", "")]
                         + ["not run"] + [""] * 7 + [limit_text(row), source_of(row)])
            continue
        low, high = row.get("min"), row.get("max")
        corners = per_corner(records, low, high)
        worst, best = worst_and_best(list(corners.values()), low, high)
        cells = [number(corners.get(corner)) for corner in CORNERS]
        lines.append([name_of(row), row.get("about", ""), row.get("unit", "")] + cells
                     + [number(worst), number(corners.get("tt")), number(best), limit_text(row),
                        source_of(row)])
    return lines


def list_table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(str(width) for width in widths))
    text.append("")
    for line in [header] + lines:
        text.append("   * - " + (line[0] or " "))
        for cell in line[1:]:
            text.append("     - " + (cell or " "))
    return "\n".join(text) + "\n"


def markdown_table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text) + "\n"


# curves

def two_columns(path):
    try:
        rows = read_columns(path, 2)
    except FigureError as error:
        raise DatasheetError(str(error)) from error
    return [row[0] for row in rows], [row[1] for row in rows]


def plots(spec, extra, out):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    pyplot.rcParams.update({"font.size": 8, "figure.dpi": 110})
    os.makedirs(out, exist_ok=True)

    def save(figure, name):
        figure.tight_layout()
        figure.savefig(os.path.join(out, name))
        pyplot.close(figure)

    # gain against frequency at tt
    figure, axis = pyplot.subplots(figsize=(5.0, 3.0))
    for code in (15, 7, 0):
        frequencies, gains = two_columns(os.path.join(spec, "ac", "tt", f"response_code{code}.txt"))
        axis.semilogx([f / 1e6 for f in frequencies], [20 * math.log10(g) for g in gains],
                      label=f"code {code}")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_xlim(0.1, 2000)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    save(figure, "gain_response.png")

    # gain over the corners
    figure, axis = pyplot.subplots(figsize=(5.0, 3.0))
    positions = range(len(CORNERS))
    for name, label in (("gain_db", "code 15"), ("gain_code7_db", "code 7"), ("gain_code0_db", "code 0")):
        axis.plot(positions, [extra["ac"][corner][name] for corner in CORNERS], "o-", label=label)
    axis.axhspan(34.5, 37.5, color="0.9", label="code 15 limits")
    axis.set_xticks(list(positions), CORNERS)
    axis.set_ylabel("gain at 1 MHz (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, "gain_corners.png")

    # input noise density at 85 C
    figure, axis = pyplot.subplots(figsize=(5.0, 3.0))
    for corner in CORNERS:
        frequencies, density = two_columns(os.path.join(spec, "noise", f"{corner}_temp_85",
                                                        "noise_density.txt"))
        axis.loglog([f / 1e6 for f in frequencies], [d * 1e9 for d in density], label=corner)
    axis.plot([10], [18], "kv", label="limit at 10 MHz")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_xlim(0.01, 2000)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, "noise_density.png")

    # offset before and after trim, every sample
    figure, axis = pyplot.subplots(figsize=(5.0, 3.0))
    for corner, marker in (("ss_cold", "o"), ("ss_hot", "s")):
        samples = extra["cal_samples"][corner]
        indices = range(len(samples))
        axis.plot([index + 1 for index in indices], [abs(s["offset_before_uv"]) / 1e3 for s in samples], marker, fillstyle="none",
                  label=f"before, {corner}")
        axis.plot([index + 1 for index in indices], [abs(s["residual_uv"]) / 1e3 for s in samples], marker,
                  label=f"after, {corner}")
    axis.axhline(1.0, color="k", linewidth=0.8, label="residual limit")
    axis.set_yscale("log")
    axis.set_xlabel("mismatch sample")
    axis.set_xticks(range(1, 21, 2))
    axis.set_ylabel("input-referred offset (mV)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    save(figure, "offset_trim.png")

    # gain-step response
    figure, axes = pyplot.subplots(1, 2, figsize=(6.0, 3.0), sharey=True)
    for corner in CORNERS:
        times, output = two_columns(os.path.join(spec, "gain_step", corner, "gain_step.txt"))
        for axis, start in zip(axes, (300e-9, 700e-9)):
            window = [(t, v) for t, v in zip(times, output) if start - 20e-9 <= t <= start + 100e-9]
            axis.plot([(t - start) * 1e9 for t, _ in window], [v * 1e3 for _, v in window], label=corner)
    for axis, title in zip(axes, ("code 15 to 0", "code 0 to 15")):
        axis.axvline(50, color="k", linewidth=0.6)
        axis.set_title(title)
        axis.set_xlabel("time after the step (ns)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("differential output (mV)")
    axes[1].legend(fontsize=7)
    save(figure, "gain_step.png")


# the run

def collect(run, stage):
    spec = os.path.join(run, "spec")
    values = read_values(os.path.join(spec, "values.csv"))
    stage_values = read_values(os.path.join(stage, "spec", "values.csv"))
    extra = {"ac": {}, "noise": {}, "model": {}, "cal_samples": {"ss_cold": [], "ss_hot": []}}
    for bench in ("ac", "model"):
        for folder, figures in bench_figures(spec, bench).items():
            if folder in CORNERS:
                extra[bench][folder] = figures
    for folder, figures in bench_figures(spec, "noise").items():
        extra["noise"][corner_of(folder)] = figures
    def sample_number(folder):
        match = re.search(r"_sample_(\d+)$", folder)
        return int(match.group(1)) if match else 0

    cal = bench_figures(spec, "cal")
    for folder in sorted(cal, key=sample_number):
        corner = corner_of(folder)
        if sample_number(folder) and corner in extra["cal_samples"]:
            extra["cal_samples"][corner].append(cal[folder])
    for bench, need in (("ac", CORNERS), ("model", CORNERS), ("noise", CORNERS)):
        missing = [corner for corner in need if corner not in extra[bench]]
        if missing:
            raise DatasheetError(f"{bench}: no run at {', '.join(missing)}")
    for corner, samples in extra["cal_samples"].items():
        if not samples:
            raise DatasheetError(f"cal: no mismatch samples at {corner}")
    return spec, values, stage_values, extra


def extra_table(extra):
    """Figures that no row holds, at each corner."""
    def row(label, bench, name, scale=1.0, unit_label=""):
        cells = []
        for corner in CORNERS:
            figures = extra[bench].get(corner, {})
            if name not in figures:
                raise DatasheetError(f"{bench}.{name} not printed at {corner}")
            cells.append(number(figures[name] * scale))
        return [label + unit_label] + cells

    lines = [
        row("Gain at code 7", "ac", "gain_code7_db", unit_label=" (dB)"),
        row("Gain at code 0", "ac", "gain_code0_db", unit_label=" (dB)"),
        row("Stage 1 gain", "ac", "stage1_db", unit_label=" (dB)"),
        row("VGA gain at code 15", "ac", "stage2_db", unit_label=" (dB)"),
        row("Stage-1 output common mode", "ac", "mid_cm_mv", 1e-3, " (V)"),
        row("Output common mode", "ac", "out_cm_mv", 1e-3, " (V)"),
        row("Decision noise, input-referred rms, 85 C, estimate from .noise", "noise",
            "decision_noise_uv", unit_label=" (uV)"),
        row("Comparator offset at its input, nominal", "model", "comparator_offset_uv", unit_label=" (uV)"),
        row("Comparator decision delay after the falling clock edge", "model", "comparator_delay_ns",
            unit_label=" (ns)"),
        row("Comparator kick, peak on one input", "model", "kick_mv", unit_label=" (mV)"),
        row("Gain-change time constant of the VGA alone", "model", "gain_settle_ns", unit_label=" (ns)"),
    ]
    return lines


def offset_table(extra):
    lines = []
    for name, label in (("offset_before_uv", "Offset before trim"), ("residual_uv", "Residual after trim")):
        cells = [label + " (uV)"]
        for corner in ("ss_cold", "ss_hot"):
            samples = [sample[name] for sample in extra["cal_samples"][corner]]
            rms = math.sqrt(sum(value * value for value in samples) / len(samples))
            largest = max(samples, key=abs)
            cells += [number(rms), number(largest), str(len(samples))]
        lines.append(cells)
    return lines


def write_rst(path, label, rows, values, stage_rows, stage_values, extra):
    header = ["Row", "Figure", "Unit"] + CORNERS + ["Worst", "Typical", "Best", "Limit", "Source"]
    text = [".. Written by scripts/datasheet.py. Do not edit.", "", f"Figures from {label}.", ""]
    text.append(list_table(header, row_table(rows, values) + row_table(stage_rows, stage_values),
                           [10, 22, 5, 5, 5, 5, 5, 5, 5, 5, 5, 9, 9]))
    text.append("")
    text.append(list_table(["Figure"] + CORNERS, extra_table(extra), [40, 12, 12, 12, 12, 12]))
    text.append("")
    text.append(list_table(["Figure", "ss_cold rms", "ss_cold largest", "samples", "ss_hot rms",
                            "ss_hot largest", "samples"], offset_table(extra)))
    with open(path, "w") as handle:
        handle.write("\n".join(text))


def write_readme(path, label, rows, values):
    with open(path) as handle:
        readme = handle.read()
    if README_BEGIN not in readme or README_END not in readme:
        raise DatasheetError(f"{path}: no results markers")
    header = ["Row", "Unit"] + CORNERS + ["Limit", "Source"]
    lines = []
    for line in row_table(rows, values):
        lines.append([line[0], line[2]] + line[3:8] + line[11:13])
    block = (f"{README_BEGIN}\n\nFrom {label}.\n\n" + markdown_table(header, lines) + f"\n{README_END}")
    start = readme.index(README_BEGIN)
    end = readme.index(README_END) + len(README_END)
    with open(path, "w") as handle:
        handle.write(readme[:start] + block + readme[end:])


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/tulvga")
    parser.add_argument("--stage", default="build/signoff/fixed_gain_stage")
    parser.add_argument("--label", required=True, help="names the run in the generated files")
    parser.add_argument("--no-plots", action="store_true")
    arguments = parser.parse_args(argv)

    rows = read_rows("signoff/tulvga.toml")
    stage_rows = [row for row in read_rows("signoff/fixed_gain_stage.toml") if "figure" in row]
    spec, values, stage_values, extra = collect(arguments.run, arguments.stage)
    write_rst("doc/datasheet_figures.rst", arguments.label, rows, values, stage_rows, stage_values, extra)
    write_readme("README.md", arguments.label, rows, values)
    if not arguments.no_plots:
        plots(spec, extra, "doc/plots")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
