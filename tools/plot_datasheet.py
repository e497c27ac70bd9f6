#!/usr/bin/env python3
"""Datasheet plots"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
from datasheet_table import spec_rows  # noqa: E402

CONFIG = ROOT / "signoff" / "azolock.toml"
TARGET_MHZ = 800.0
BAND = 0.005
SIZE_INCHES = (6, 4)
DPI = 100
LARGEST_BYTES = 60_000
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class PlotError(Exception):
    pass


def say(message):
    print(f"plot_datasheet: {message}", flush=True)


# configuration

def configuration():
    """Corners, and the rows whose limits the plots draw, from the models configuration."""
    config = tomllib.loads(CONFIG.read_text())
    corners = [corner["name"] for corner in tomllib.loads((ROOT / config["include"]).read_text()).get("corner", [])]
    rows = {row["name"]: row for row in spec_rows(CONFIG)}
    needed = ["tuning_low", "tuning_high", "lock", "phase_spacing_mismatch"]
    missing = [name for name in needed if name not in rows]
    if len(corners) < 1 or missing:
        raise PlotError(f"{CONFIG} has no corners or lacks the rows {', '.join(missing)}")
    return corners, rows


# input files

def need_file(path):
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: '{text}' is not finite")
    return value


def read_csv(path, columns):
    """Columns of a CSV file with exactly this header, at least two rows and a rising first column."""
    with open(need_file(path), newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != columns:
            raise PlotError(f"{path}: header {header} where {columns} is expected")
        rows = []
        for number, record in enumerate(reader, 2):
            if len(record) != len(columns):
                raise PlotError(f"{path}:{number}: {len(record)} fields where the header has {len(columns)}")
            rows.append([finite(field, f"{path}:{number}") for field in record])
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise PlotError(f"{path}: {columns[0]} does not rise")
    return [list(values) for values in zip(*rows)]


def read_pairs(path):
    """A two-column table of numbers separated by spaces, with a rising first column."""
    pairs = []
    for number, line in enumerate(need_file(path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2:
            raise PlotError(f"{path}:{number}: {len(words)} fields where two are expected")
        pairs.append(tuple(finite(word, f"{path}:{number}") for word in words))
    if len(pairs) < 2 or any(later[0] <= earlier[0] for earlier, later in zip(pairs, pairs[1:])):
        raise PlotError(f"{path}: fewer than two points, or a first column that does not rise")
    return [list(values) for values in zip(*pairs)]


def spice_number(text, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise PlotError(f"{where}: '{text}' is not a SPICE number")
    return finite(match.group(1), where) * SCALE.get(match.group(2), 1.0)


def deck_parameter(path, name):
    """The value of a .param in a run's deck; every definition must agree."""
    found = re.findall(rf"(?im)^\.param\b.*?\b{name}=(\S+)", need_file(path).read_text())
    values = {spice_number(value, f"{path}: {name}") for value in found}
    if len(values) != 1:
        raise PlotError(f"{path}: {len(values)} values of {name}")
    return values.pop()


def log_figure(text, name, path):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} lines of {name}")
    return finite(found[0], f"{path}: {name}")


# figures

def finish(axes, title, xlabel, ylabel, legend):
    """The house style of a single-panel plot: small labels, a legend where asked, and a light grid."""
    axes.set_title(title, fontsize=8)
    axes.set_xlabel(xlabel, fontsize=8)
    axes.set_ylabel(ylabel, fontsize=8)
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=6, loc=legend)
    axes.grid(alpha=0.3)


def save(figure, path):
    figure.set_dpi(DPI)
    figure.tight_layout()
    figure.canvas.draw()

    # store a 64-colour palette image, because thin antialiased lines push a full-colour one over the size limit
    picture = Image.frombuffer("RGBA", figure.canvas.get_width_height(), figure.canvas.buffer_rgba())
    plt.close(figure)
    picture.convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = path.stat().st_size
    if size > LARGEST_BYTES:
        path.unlink()
        raise PlotError(f"{path.name} came to {size} bytes, over {LARGEST_BYTES}, and was removed")
    say(f"wrote {path} ({size // 1000} kB)")


def lock_band(axes):
    axes.axhspan(TARGET_MHZ * (1 - BAND), TARGET_MHZ * (1 + BAND), color="tab:green", alpha=0.25, lw=0,
                 label="800 MHz within 0.5%")


def lock_release(spec, corners, output):
    figure, panels = plt.subplots(len(corners), 1, sharex=True, figsize=SIZE_INCHES, squeeze=False)
    for axes, corner in zip(panels[:, 0], corners):
        path = spec / "release" / corner / "release_model.csv"
        say(f"reading {path}")
        time, transistors, model = read_csv(path, ["time_ns", "transistor_mhz", "model_mhz"])
        lock_band(axes)
        axes.step(time, transistors, where="post", color="tab:blue", lw=1.2, label="transistors")
        axes.step(time, model, where="post", color="tab:orange", lw=1, ls="--", label="model")
        axes.text(0.01, 0.92, corner, transform=axes.transAxes, fontsize=7, va="top")
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3)
    panels[0, 0].set_title("Lock from release: schematic loop with the extracted ring core, and the model", fontsize=8)
    panels[0, 0].legend(fontsize=6, loc="lower right", ncol=3)
    panels[-1, 0].set_xlabel("time after release (ns)", fontsize=8)
    figure.supylabel("reference-period frequency (MHz)", fontsize=8)
    save(figure, output)


def lock_model(spec, corners, rows, output):
    limit_ns = rows["lock"]["max"] * 1e3
    figure, (whole, close) = plt.subplots(2, 1, sharex=True, figsize=SIZE_INCHES)
    for corner in corners:
        path = spec / "model" / corner / "model_lock.csv"
        say(f"reading {path}")
        time, frequency = read_csv(path, ["time_ns", "freq_mhz"])
        time_us = [moment * 1e-3 for moment in time]
        for axes in (whole, close):
            axes.step(time_us, frequency, where="post", lw=1, label=corner)

    # zoom the lower panel on the band
    for axes in (whole, close):
        lock_band(axes)
        axes.axvline(limit_ns * 1e-3, color="tab:red", ls=":", lw=1, label="lock limit")
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3)
    close.set_ylim(TARGET_MHZ * (1 - 2 * BAND), TARGET_MHZ * (1 + 2 * BAND))
    whole.set_title("Lock of the phase-domain model from release (model)", fontsize=8)
    whole.legend(fontsize=6, loc="lower right", ncol=2)
    close.set_xlabel("time after release (us)", fontsize=8)
    figure.supylabel("reference-period frequency (MHz)", fontsize=8)
    save(figure, output)


def tuning(spec, corners, rows, output):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for index, corner in enumerate(corners):
        folder = spec / "tuning" / corner
        path = folder / "command.log"
        say(f"reading {path}")
        log = need_file(path).read_text(errors="replace")
        sweep = []
        for line in re.findall(r"(?m)^sweep_mhz\b.*$", log):
            match = re.fullmatch(r"sweep_mhz = (\S+) at (\S+) V\s*", line)
            if not match:
                raise PlotError(f"{path}: unreadable line '{line}'")
            where = f"{path}: {line}"
            sweep.append((finite(match.group(2), where), finite(match.group(1), where)))
        if not sweep:
            raise PlotError(f"{path}: no sweep_mhz lines")

        # the forced ends leave fp and fn on opposite rails
        vdd = deck_parameter(folder / "header.spice", "vdd")
        low, high = (log_figure(log, name, path) for name in ("fmin_mhz", "fmax_mhz"))
        points = sorted([(-vdd, low)] + sweep + [(vdd, high)])
        colour = f"C{index}"
        axes.plot(*zip(*points), "o-", color=colour, ms=4, lw=1, label=f"{corner}, tuning bench")

        path = spec / "model" / corner / "tuning_table.txt"
        say(f"reading {path}")
        difference, frequency = read_pairs(path)
        axes.plot(difference, frequency, color=colour, lw=0.8, ls="--", alpha=0.8)

    axes.axhline(rows["tuning_low"]["max"], color="gray", ls=":", lw=1, label="tuning_low and tuning_high limits")
    axes.axhline(rows["tuning_high"]["min"], color="gray", ls=":", lw=1)
    axes.plot([], [], color="gray", ls="--", lw=0.8, label="model's table")
    finish(axes, "Tuning of the extracted ring core (tuning bench, dashed: model's table)",
           "fp minus fn (V), forced ends at the corner's supply", "ring frequency (MHz)", "upper left")
    save(figure, output)


def phase_mismatch(spec, corners, rows, output):
    row = rows["phase_spacing_mismatch"]
    samples = int(row.get("samples", 0))
    corner = row.get("corners", corners)[0]
    found = {int(match.group(1)) for folder in (spec / "phase").glob(f"{corner}_sample_*")
             if (match := re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", folder.name))}
    if samples < 1 or found != set(range(1, samples + 1)):
        raise PlotError(f"{spec / 'phase'}: samples {sorted(found)} where 1 to {samples} are expected")

    # measure every sample's worst spacing
    errors = []
    for sample in range(1, samples + 1):
        path = spec / "phase" / f"{corner}_sample_{sample}" / "phases.txt"
        say(f"reading {path}")
        errors.append((measure.run_phase(measure.read_table(path))["error_deg"], sample))
    errors.sort()

    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.bar(range(samples), [error for error, _ in errors], color="tab:blue", width=0.8)
    axes.axhline(row["max"], color="tab:red", ls=":", lw=1, label=f"limit, {row['max']:g} degrees")
    axes.set_xticks(range(samples), [str(sample) for _, sample in errors], fontsize=6)
    axes.set_title(f"Worst adjacent phase error per mismatch sample, extracted ring core at {corner}", fontsize=8)
    axes.set_xlabel("sample, sorted by error", fontsize=8)
    axes.set_ylabel("worst deviation from 30 degrees (degrees)", fontsize=8)
    axes.tick_params(axis="y", labelsize=7)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(alpha=0.3, axis="y")
    save(figure, output)


def ripple_square(deck):
    """Ripple amplitude and the times of the square's high half, from the avdd source of the run's deck."""
    line = re.search(r"(?im)^vavdd\b.*\bpulse\((.*)\)\s*$", need_file(deck).read_text())
    if not line:
        raise PlotError(f"{deck}: no pulse source on avdd")
    fields = re.sub(r"\{[^}]*\}", "", line.group(1)).split()
    if len(fields) != 5:
        raise PlotError(f"{deck}: the avdd pulse has {len(fields)} timing fields where five are expected")
    delay, rise, fall, width, period = (spice_number(field, f"{deck}: avdd pulse") for field in fields)
    return deck_parameter(deck, "ripple"), delay + rise / 2, rise / 2 + width + fall / 2, period


def held_periods(spec, corners, output):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    squares = set()
    for corner in corners:
        folder = spec / "held" / corner
        say(f"reading {folder / 'held.txt'}")
        table = measure.read_table(need_file(folder / "held.txt"))
        time = table["time"]
        start = time[-1] - 300e-9
        rises = [edge for edge in measure.edges(table, "ph0") if edge >= start]
        if len(rises) < 3:
            raise PlotError(f"{folder / 'held.txt'}: fewer than three ph0 edges in the last 300 ns")
        periods = [(later - earlier) * 1e12 for earlier, later in zip(rises, rises[1:])]
        axes.plot([edge * 1e9 for edge in rises[:-1]], periods, lw=0.9, label=corner)
        # the held bench runs its deck again without KLU where the KLU run fails, and that deck wrote held.txt
        retried = folder / "held_noklu.sp"
        squares.add(ripple_square(retried if retried.is_file() else folder / "held.sp"))
    if len(squares) != 1:
        raise PlotError(f"the held runs' decks differ in their avdd ripple: {sorted(squares)}")
    ripple, high, width, period = squares.pop()

    # shade the high half of the ripple
    edge = high
    while edge < time[-1]:
        axes.axvspan(edge * 1e9, (edge + width) * 1e9, color="gray", alpha=0.12, lw=0)
        edge += period
    axes.axhline(1e6 / TARGET_MHZ, color="black", ls=":", lw=0.8)
    finish(axes, f"ph0 periods of the held run under a {ripple * 1e3:.0f} mV, {1e-6 / period:.0f} MHz square on avdd "
                 "(grey: high)\nschematic loop with the extracted ring core", "time (ns)", "ph0 period (ps)", "upper right")
    save(figure, output)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_datasheet.py BUILD_DIR OUT_DIR")
    spec = Path(sys.argv[1]) / "signoff" / "azolock" / "spec"
    output = Path(sys.argv[2])
    try:
        if not spec.is_dir():
            raise PlotError(f"{spec}: no such folder")
        output.mkdir(parents=True, exist_ok=True)
        corners, rows = configuration()
        say(f"corners {', '.join(corners)} from {spec}")
        lock_release(spec, corners, output / "lock_release.png")
        lock_model(spec, corners, rows, output / "lock_model.png")
        tuning(spec, corners, rows, output / "tuning.png")
        phase_mismatch(spec, corners, rows, output / "phase_mismatch.png")
        held_periods(spec, corners, output / "held_periods.png")
    except (PlotError, measure.MeasureError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        sys.exit(f"plot_datasheet: {error}")
    say("done")


if __name__ == "__main__":
    main()
