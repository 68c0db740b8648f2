# Datasheet plots from the recorded runs

import argparse
import importlib.util
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from crowbar_pad.records import MODE_NAMES, RecordError, read_csv  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SIZE_IN = (6, 4)
DPI = 100
CORNER_ORDER = ["tt", "ss_hot", "ss_cold", "ff_hot"]
CORNER_COLORS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:cyan", "ff_hot": "tab:orange"}


class PlotError(RuntimeError):
    pass


def _failed(row, column):
    return bool(row.get("failure"))


def _table(path, columns, numeric, may_be_blank=_failed):
    """Rows of a recorded CSV, with the named columns turned into numbers.
    A blank is left as None only where may_be_blank(row, column) allows it."""
    try:
        rows = read_csv(path)
    except RecordError as error:
        raise PlotError(str(error)) from None
    if not rows:
        raise PlotError(f"{path}: holds no rows")
    missing = [column for column in columns if column not in rows[0]]
    if missing:
        raise PlotError(f"{path}: has no column {', '.join(missing)}")
    for number, row in enumerate(rows, start=1):
        for column in numeric:
            text = row.get(column)
            if text in (None, "") and may_be_blank(row, column):
                row[column] = None
                continue
            try:
                row[column] = float(text)
            except (TypeError, ValueError):
                raise PlotError(f"{path}: row {number} has '{text}' in {column}, not a number") from None
    return rows


def _corners(rows):
    found = {row["corner"] for row in rows}
    return [corner for corner in CORNER_ORDER if corner in found] + sorted(found - set(CORNER_ORDER))


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path} ({Path(path).stat().st_size // 1024} kB)")


def _model_against_extracted(runs, doc, name, x_column, x_label, title):
    path = runs / f"{name}.csv"
    rows = _table(path, ["corner", x_column, "extracted_ff", "model_ff"],
                  [x_column, "extracted_ff", "model_ff"])
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for corner in _corners(rows):
        points = sorted((row for row in rows if row["corner"] == corner), key=lambda row: row[x_column])
        color = CORNER_COLORS.get(corner)
        axes.plot([row[x_column] for row in points], [row["extracted_ff"] for row in points],
                  color=color, label=corner)
        axes.plot([row[x_column] for row in points], [row["model_ff"] for row in points],
                  color=color, linestyle="--")
    axes.plot([], [], color="black", label="extracted")
    axes.plot([], [], color="black", linestyle="--", label="model")
    axes.set_xlabel(x_label)
    axes.set_ylabel("pad capacitance (fF)")
    axes.set_title(title)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    return figure


def plot_cap_frequency(runs, doc):
    figure = _model_against_extracted(runs, doc, "model_cap", "freq_ghz", "frequency (GHz)",
                                      "Pad capacitance, pad at VDD")
    _save(figure, doc / "pad_cap_frequency.png")


def plot_cap_bias(runs, doc):
    figure = _model_against_extracted(runs, doc, "model_bias", "pad_v", "pad voltage (V)",
                                      "Pad capacitance against pad bias")
    _save(figure, doc / "pad_cap_bias.png")


def plot_leakage(runs, doc):
    path = runs / "model_leakage.csv"

    # The model bench simulates the swing at the corner's own temperature
    # only, so the other swing rows leave the simulated column empty.
    rows = _table(path, ["corner", "temp_c", "quantity", "simulated_ua", "model_ua"],
                  ["temp_c", "simulated_ua", "model_ua"], may_be_blank=lambda row, column: column == "simulated_ua" and row["quantity"] == "swing")
    quantities = [quantity for quantity in ("standby", "swing") if any(row["quantity"] == quantity for row in rows)]
    unknown = {row["quantity"] for row in rows} - {"standby", "swing"}
    if unknown:
        raise PlotError(f"{path}: quantity {', '.join(sorted(unknown))} is neither standby nor swing")
    figure, panels = plt.subplots(1, len(quantities), figsize=SIZE_IN, squeeze=False)
    for axes, quantity in zip(panels[0], quantities):
        chosen = [row for row in rows if row["quantity"] == quantity]
        for corner in _corners(chosen):
            points = sorted((row for row in chosen if row["corner"] == corner), key=lambda row: row["temp_c"])
            color = CORNER_COLORS.get(corner)
            simulated = [row for row in points if row["simulated_ua"] is not None]
            axes.plot([row["temp_c"] for row in simulated], [row["simulated_ua"] for row in simulated],
                      "o", color=color, markersize=4, label=f"{corner} simulated")
            axes.plot([row["temp_c"] for row in points], [row["model_ua"] for row in points],
                      "-", color=color, label=f"{corner} model")
        values = [value for row in chosen for value in (row["model_ua"], row["simulated_ua"]) if value is not None]
        if all(value > 0 for value in values):
            axes.set_yscale("log")
        axes.set_xlabel("temperature (C)")
        axes.set_ylabel(f"{quantity} current (uA)")
        axes.set_title(quantity)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=6)
    _save(figure, doc / "leakage_temperature.png")


def plot_tlp(runs, doc):
    curves = [("macro", "tt", "-", "macro tt"), ("macro", "ss_hot", "-", "macro ss_hot"),
              ("kit", "tt", "--", "kit diodes tt"), ("kit", "ss_hot", "--", "kit diodes ss_hot"),
              ("macro_no_pa", "tt", ":", "macro, no PA, tt"),
              ("macro_no_pa", "ss_hot", ":", "macro, no PA, ss_hot"),
              ("kit_no_pa", "tt", "-.", "kit diodes, no PA, tt"),
              ("kit_no_pa", "ss_hot", "-.", "kit diodes, no PA, ss_hot")]
    tables = {}
    for variant, corner, _, _ in curves:
        path = runs / f"tlp_{variant}_{corner}.csv"
        tables[variant, corner] = _table(path, ["mode", "line_v", "pad_v", "pad_a", "failure"],
                                         ["line_v", "pad_v", "pad_a"])
    figure, panels = plt.subplots(2, 2, figsize=(6, 4.6), sharey=True)
    handles = {}
    for axes, mode in zip(panels.flat, MODE_NAMES):
        failures = []
        for variant, corner, style, label in curves:
            rows = [row for row in tables[variant, corner] if row["mode"] == mode]
            if not rows:
                continue
            done = sorted((row for row in rows if not row["failure"]), key=lambda row: row["line_v"])
            if len(done) < len(rows):
                failures.append(f"{label}: {len(rows) - len(done)} run(s) failed")
            line, = axes.plot([row["pad_v"] for row in done], [row["pad_a"] for row in done], style,
                              color=CORNER_COLORS[corner], marker=".", markersize=3, linewidth=1)
            handles[label] = line
        axes.axhline(1.0, color="grey", linewidth=0.5)
        if failures:
            axes.text(0.98, 0.04, "\n".join(failures), transform=axes.transAxes, fontsize=5,
                      horizontalalignment="right", verticalalignment="bottom")
        axes.set_title(MODE_NAMES[mode], fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3)
    for axes in panels[1]:
        axes.set_xlabel("pad voltage (V)", fontsize=8)
    for axes in panels[:, 0]:
        axes.set_ylabel("pad current (A)", fontsize=8)
    figure.suptitle("TLP-style I-V, 80 to 100 ns into the flat top", fontsize=9)
    figure.legend(handles.values(), handles.keys(), loc="lower center", ncol=4, fontsize=6)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(doc / "tlp_iv.png", dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {doc / 'tlp_iv.png'} ({(doc / 'tlp_iv.png').stat().st_size // 1024} kB)")


def plot_powerup(runs, doc):
    path = runs / "powerup_ff_hot.csv"
    rows = _table(path, ["time_us", "vdd_v", "gate_v", "vss_pin_ua"],
                  ["time_us", "vdd_v", "gate_v", "vss_pin_ua"])
    time_us = [row["time_us"] for row in rows]
    figure, axes = plt.subplots(figsize=SIZE_IN)
    axes.plot(time_us, [row["vdd_v"] for row in rows], color="tab:blue", label="VDD")
    axes.plot(time_us, [row["gate_v"] for row in rows], color="tab:green", label="GATE")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    current = axes.twinx()
    current.plot(time_us, [row["vss_pin_ua"] for row in rows], color="tab:red", label="VSS pin current")
    current.set_ylabel("VSS pin current (uA)")
    lines = axes.get_lines() + current.get_lines()
    axes.legend(lines, [line.get_label() for line in lines], fontsize=8, loc="center right")
    axes.set_title("Power-up at ff_hot, 10 us supply ramp")
    axes.grid(alpha=0.3)
    _save(figure, doc / "powerup.png")


def plot_large_signal(runs, doc):
    path = runs / "large_signal.csv"
    numeric = ["freq_ghz", "ceff_ff", "model_ceff_ff", "h2_dbc", "h3_dbc"]
    rows = _table(path, ["corner"] + numeric, numeric)
    figure, (capacitance, harmonic) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in _corners(rows):
        mine = sorted((row for row in rows if row["corner"] == corner), key=lambda row: row["freq_ghz"])
        freq = [row["freq_ghz"] for row in mine]
        color = CORNER_COLORS.get(corner, "black")
        capacitance.plot(freq, [row["ceff_ff"] for row in mine], marker="o", color=color, label=corner)
        capacitance.plot(freq, [row["model_ceff_ff"] for row in mine], linestyle="--", color=color)
        harmonic.plot(freq, [row["h2_dbc"] for row in mine], marker="o", color=color, label=f"{corner} 2nd")
        harmonic.plot(freq, [row["h3_dbc"] for row in mine], marker="s", linestyle=":", color=color, label=f"{corner} 3rd")
    capacitance.plot([], [], color="black", label="extracted")
    capacitance.plot([], [], color="black", linestyle="--", label="model")
    capacitance.set_xlabel("frequency (GHz)")
    capacitance.set_ylabel("C_eff over the 0 to 2 VDD swing (fF)")
    capacitance.grid(alpha=0.3)
    capacitance.legend(fontsize=7, ncol=2)
    harmonic.set_xlabel("frequency (GHz)")
    harmonic.set_ylabel("harmonic pad current (dBc)")
    harmonic.grid(alpha=0.3)
    harmonic.legend(fontsize=6, ncol=2)
    _save(figure, doc / "large_signal.png")


def plot_layout(layout, doc):
    script = ROOT / "layout" / "plot.py"
    if not script.is_file():
        raise PlotError(f"{script}: no such file")
    if not Path(layout).is_file():
        raise PlotError(f"{layout}: no such file, run make layout")
    specification = importlib.util.spec_from_file_location("layout_plot", script)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)

    # Draw at the script's own size, crop the white margin and halve the size
    # by averaging, which keeps the hatching readable in a small file.
    with tempfile.TemporaryDirectory() as folder:
        full = Path(folder) / "layout.png"
        try:
            module.main(str(layout), str(full))
        except SystemExit as stop:
            raise PlotError(f"layout/plot.py stopped: {stop}") from None
        image = plt.imread(full)[:, :, :3]
    ink = (image < 0.99).any(axis=2).nonzero()
    if ink[0].size == 0:
        raise PlotError("layout/plot.py drew a blank picture")
    image = image[ink[0].min():ink[0].max() + 1, ink[1].min():ink[1].max() + 1]
    height, width = (size // 2 * 2 for size in image.shape[:2])
    image = image[:height, :width].reshape(height // 2, 2, width // 2, 2, 3).mean(axis=(1, 3))
    path = doc / "layout.png"
    plt.imsave(path, image, pil_kwargs={"optimize": True})
    print(f"plots: wrote {path} ({path.stat().st_size // 1024} kB)")


PLOTS = {
    "cap_frequency": lambda arguments: plot_cap_frequency(arguments.runs, arguments.doc),
    "cap_bias": lambda arguments: plot_cap_bias(arguments.runs, arguments.doc),
    "leakage": lambda arguments: plot_leakage(arguments.runs, arguments.doc),
    "tlp": lambda arguments: plot_tlp(arguments.runs, arguments.doc),
    "powerup": lambda arguments: plot_powerup(arguments.runs, arguments.doc),
    "large_signal": lambda arguments: plot_large_signal(arguments.runs, arguments.doc),
    "layout": lambda arguments: plot_layout(arguments.layout, arguments.doc),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crowbar_pad.plots",
                                     description="Draw the datasheet plots from the records in runs/.")
    parser.add_argument("--runs", type=Path, default=ROOT / "runs")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    parser.add_argument("--layout", type=Path, default=ROOT / "build" / "layout" / "crowbar_pad_core.gds")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), help="draw these plots alone")
    arguments = parser.parse_args(argv)
    arguments.doc.mkdir(parents=True, exist_ok=True)

    # draw every plot that has its input, then fail if any had none
    failures = []
    for name in arguments.only or PLOTS:
        print(f"plots: drawing {name}")
        try:
            PLOTS[name](arguments)
        except PlotError as error:
            print(f"plots: error: {name}: {error}", file=sys.stderr)
            failures.append(name)
    if failures:
        print(f"plots: {len(failures)} of {len(arguments.only or PLOTS)} plots not drawn: {', '.join(failures)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
