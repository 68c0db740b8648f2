# Stress sweep and power-up records

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from crowbar_pad.merge_fingers import number

MODES = {1: "ps", 2: "pd", 3: "ns", 4: "nd"}
MODE_NAMES = {"ps": "positive to VSS", "pd": "positive to VDD",
              "ns": "negative to VSS", "nd": "negative to VDD"}
TARGET_A = 1.0

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
PARAMETER = re.compile(r"^\.param (\w+)=(\S+)\s*$")
PROBLEM = re.compile(r"(error|too small|aborted|stopped|failed|fatal)", re.IGNORECASE)

TLP_COLUMNS = ["mode", "line_v", "pad_v", "pad_a", "protection_a", "pa_a", "rail_v",
               "pad_peak_v", "time_points", "seconds", "failure"]
RAIL_COLUMNS = ["variant", "corner", "target_a", "line_v", "rail_v", "rail_a", "rail_peak_v",
                "gate_hold_ratio", "passes", "time_points", "seconds", "failure"]


class RecordError(RuntimeError):
    pass


def read_csv(path):
    """Rows of a CSV whose comment lines begin with '#'."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise RecordError(f"{path}: holds no header line")
    return list(csv.DictReader(lines))


def _write_csv(path, columns, rows, comments):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        for comment in comments:
            handle.write(f"# {comment}\n")
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({column: row.get(column, "") for column in columns})
    print(f"records: wrote {len(rows)} rows to {path}")


def _run_folders(outs, bench):
    folders = []
    for out in outs:
        found = sorted(Path(out).glob(f"spec/{bench}/*/run.sp"))
        if not found:
            raise RecordError(f"{out}: holds no run of bench {bench}")
        folders += [deck.parent for deck in found]
    return folders


def _parameters(deck):
    """Corner and the .param lines that signoff appends after the control section."""
    text = deck.read_text(errors="replace").splitlines()
    parameters = {}
    tail = text[next((i for i, line in enumerate(text) if line.strip() == ".endc"), len(text)):]
    for line in tail:
        match = PARAMETER.match(line)
        if match:
            parameters[match.group(1)] = match.group(2)

    # The run folder is the corner's name followed by _NAME_VALUE for each
    # swept parameter, and corner names hold underscores themselves.
    folder = deck.parent.name
    cuts = [folder.find(f"_{name}_{value}") for name, value in parameters.items()]
    cuts = [cut for cut in cuts if cut > 0]
    corner = folder[:min(cuts)] if cuts else folder
    if not corner:
        raise RecordError(f"{deck}: the run folder names no corner")
    return corner, parameters


def _failure(log_text):
    for line in log_text.splitlines():
        if PROBLEM.search(line):
            return " ".join(line.split())[:200]
    return "the log holds no figures"


def read_run(folder, wanted):
    """One run's corner, parameters, figures, time and failure."""
    corner, parameters = _parameters(folder / "run.sp")
    log = folder / "run.log"
    run = {"corner": corner, "parameters": parameters, "figures": {}, "failure": "", "seconds": ""}
    if not log.is_file():
        run["failure"] = "no run.log, the run never started"
        return run
    text = log.read_text(errors="replace")
    run["seconds"] = f"{max(0.0, log.stat().st_mtime - (folder / 'run.sp').stat().st_mtime):.0f}"
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    run["figures"] = figures
    missing = [name for name in wanted if name not in figures]
    if missing or any(PROBLEM.search(line) for line in text.splitlines()):
        run["failure"] = _failure(text)
    elif any(not math.isfinite(figures[name]) for name in wanted):
        run["failure"] = "a figure is not a number"
    return run


def _number(value):
    return f"{value:.6g}"


def tlp_rows(outs):
    wanted = ["line_v", "pad_v", "pad_a", "protection_a", "pa_a", "rail_v", "pad_peak_v", "time_points"]
    rows = []
    corners = set()
    setups = set()
    for folder in _run_folders(outs, "tlp"):
        run = read_run(folder, wanted)
        corners.add(run["corner"])
        parameters = run["parameters"]
        setups.add((parameters.get("protection", "0"), parameters.get("pa", "1")))
        try:
            mode = MODES[int(float(parameters["mode"]))]
            amplitude = float(parameters["amplitude"])
        except (KeyError, ValueError):
            raise RecordError(f"{folder}: run.sp sets no valid mode and amplitude") from None
        row = {"mode": mode, "line_v": _number(amplitude), "seconds": run["seconds"],
               "failure": run["failure"]}
        if not run["failure"]:
            row.update({name: _number(run["figures"][name]) for name in wanted})
            row["time_points"] = f"{run['figures']['time_points']:.0f}"
        rows.append(row)
    if len(corners) != 1:
        raise RecordError(f"the runs cover corners {sorted(corners)}, not one")
    if len(setups) != 1:
        raise RecordError(f"the runs mix protection and PA settings {sorted(setups)}")
    order = list(MODES.values())
    rows.sort(key=lambda row: (order.index(row["mode"]), float(row["line_v"])))
    return corners.pop(), rows


def at_target(rows, mode, target_a=TARGET_A):
    """Pad voltage where the pad current reaches the target, interpolated between
    the two runs beside it; None with the reason when the sweep never got there."""
    done = [row for row in rows if row["mode"] == mode and not row["failure"]]
    done.sort(key=lambda row: float(row["line_v"]))
    for low, high in zip(done, done[1:]):
        current_low, current_high = float(low["pad_a"]), float(high["pad_a"])
        if current_low <= target_a <= current_high and current_high > current_low:
            share = (target_a - current_low) / (current_high - current_low)
            voltage = float(low["pad_v"]) + share * (float(high["pad_v"]) - float(low["pad_v"]))
            return voltage, f"between the {low['line_v']} and {high['line_v']} V runs"
    if done and float(done[0]["pad_a"]) >= target_a:
        return None, f"the lowest run ({done[0]['line_v']} V) already passes {target_a} A"
    highest = max(done, key=lambda row: float(row["pad_a"]), default=None)
    failed = [row["line_v"] for row in rows if row["mode"] == mode and row["failure"]]
    reason = f"never reached {target_a} A"
    if highest:
        reason += f", at most {float(highest['pad_a']):.3f} A at {highest['line_v']} V"
    if failed:
        reason += f"; the runs at {', '.join(failed)} V failed"
    return None, reason


def tlp_summary(rows):
    lines = []
    for mode in MODES.values():
        if not any(row["mode"] == mode for row in rows):
            continue
        voltage, how = at_target(rows, mode)
        if voltage is None:
            lines.append(f"{mode} ({MODE_NAMES[mode]}): {how}")
        else:
            lines.append(f"{mode} ({MODE_NAMES[mode]}): pad {voltage:.2f} V at {TARGET_A} A, "
                         f"interpolated {how}")
        for row in rows:
            if row["mode"] == mode and row["failure"]:
                lines.append(f"    {row['line_v']} V failed: {row['failure']}")
    return lines


def command_tlp(arguments):
    corner, rows = tlp_rows(arguments.outs)
    comments = [
        f"made by python3 -m crowbar_pad.records tlp from signoff sim benches/sweeps.toml tlp at {corner}",
        f"protection: {arguments.variant}, on the extracted core where the macro is used",
        "modes: ps positive to VSS, pd positive to VDD, ns negative to VSS, nd negative to VDD",
        "line_v is the open-circuit amplitude of the 50 Ohm line, 10 ns edges, 100 ns flat top",
        "pad_v, pad_a, protection_a and rail_v are averages from 80 to 100 ns after the flat top starts",
        "voltages and currents are magnitudes",
        "pad_a is the line's current into the pad, protection_a the protection's share and pa_a the PA cascode's",
        "rail_v is VDD minus VSS",
        "seconds is the run's wall time, taken from its files",
        "a row with a failure holds what stopped the run and no figures",
    ]
    _write_csv(arguments.csv, TLP_COLUMNS, rows, comments)
    for line in tlp_summary(rows):
        print(line)
    failed = sum(1 for row in rows if row["failure"])
    print(f"records: {len(rows)} runs at {corner}, {failed} failed")
    return 0


def command_rail(arguments):
    wanted = ["line_v", "rail_v", "rail_a", "rail_peak_v", "gate_hold_ratio", "passes", "time_points"]
    rows = []
    for folder in _run_folders(arguments.outs, "rail_stress"):
        run = read_run(folder, wanted)
        parameters = run["parameters"]
        try:
            target = float(parameters["current"])
            variant = "kit" if float(parameters.get("protection", "0")) == 1 else "macro"
        except ValueError:
            raise RecordError(f"{folder}: run.sp sets no valid current") from None
        row = {"variant": variant, "corner": run["corner"], "target_a": _number(target),
               "seconds": run["seconds"], "failure": run["failure"]}
        if not run["failure"]:
            row.update({name: _number(run["figures"][name]) for name in wanted})
            row["passes"] = f"{run['figures']['passes']:.0f}"
            row["time_points"] = f"{run['figures']['time_points']:.0f}"
        rows.append(row)
    rows.sort(key=lambda row: (row["variant"], row["corner"], float(row["target_a"])))
    comments = [
        "made by python3 -m crowbar_pad.records rail from signoff sim benches/sweeps.toml rail_stress",
        "VDD pulsed against VSS through the 50 Ohm line, 10 ns edges, 100 ns flat top, pad open",
        "macro on the extracted core; kit is the kit's pad diodes with the project's trigger and clamp",
        "line_v is set so that rail_a, the average from 80 to 100 ns after the flat top starts, meets target_a",
        "rail_v is the average VDD pin voltage over the same window, rail_peak_v its peak",
        "gate_hold_ratio is the lowest GATE over the VDD pin voltage during the flat top",
    ]
    _write_csv(arguments.csv, RAIL_COLUMNS, rows, comments)
    for row in rows:
        if row["failure"]:
            print(f"{row['variant']} {row['corner']} {row['target_a']} A failed: {row['failure']}")
        else:
            print(f"{row['variant']} {row['corner']} {row['target_a']} A: rail {row['rail_v']} V late, "
                  f"{row['rail_peak_v']} V peak, gate hold {row['gate_hold_ratio']}, line {row['line_v']} V")
    return 0


def command_powerup(arguments):
    path = Path(arguments.data)
    if not path.is_file():
        raise RecordError(f"{path}: no such waveform file")
    header = path.read_text(errors="replace").splitlines()[0].split()
    expected = ["time", "v(vdd)", "v(xdut.gate)", "i(vivss)"]
    if header != expected:
        raise RecordError(f"{path}: columns {header}, expected {expected}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 4 or data.shape[0] < 10:
        raise RecordError(f"{path}: holds {data.shape} values, not rows of four")

    # keep every n-th point, the current's peak and the last point
    step = max(1, math.ceil(data.shape[0] / arguments.points))
    keep = set(range(0, data.shape[0], step))
    peak = int(np.argmax(data[:, 3]))
    keep |= {peak, data.shape[0] - 1}
    chosen = data[sorted(keep)]
    rows = [{"time_us": f"{row[0] * 1e6:.5g}", "vdd_v": f"{row[1]:.5g}", "gate_v": f"{row[2]:.5g}",
             "vss_pin_ua": f"{row[3] * 1e6:.5g}"} for row in chosen]
    comments = [
        f"made by python3 -m crowbar_pad.records powerup from signoff sim signoff/crowbar_pad.toml "
        f"powerup at {arguments.corner}, extracted core",
        "VDD ramped from 0 in 10 us, 1 Ohm onto 20 pF",
        f"every {step}th of {data.shape[0]} simulated points is kept, and the current's peak",
        f"VSS pin peak {data[peak, 3] * 1e6:.4g} uA at {data[peak, 0] * 1e6:.4g} us",
    ]
    _write_csv(arguments.csv, ["time_us", "vdd_v", "gate_v", "vss_pin_ua"], rows, comments)
    return 0


def _run_folder(out, bench, corner, protection):
    """The one run of a bench at a corner with the given protection setting."""
    found = []
    for deck in sorted(Path(out).glob(f"spec/{bench}/*/run.sp")):
        run_corner, parameters = _parameters(deck)
        try:
            setting = float(parameters.get("protection", "0"))
        except ValueError:
            raise RecordError(f"{deck}: protection is '{parameters['protection']}', not a number") from None
        if run_corner == corner and setting == protection:
            found.append(deck.parent)
    if len(found) != 1:
        raise RecordError(f"{out}: holds {len(found)} runs of bench {bench} at {corner} "
                          f"with protection {protection:g}, not one")
    return found[0]


def _figures_of(folder, names):
    text = ""
    for name in ("run.log", "post.log"):
        if (folder / name).is_file():
            text += (folder / name).read_text(errors="replace")
    if not text:
        raise RecordError(f"{folder}: holds no run.log")
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in names if name not in figures]
    if missing:
        raise RecordError(f"{folder}: no {', '.join(missing)}; {_failure(text)}")
    return figures


def command_compare(arguments):
    corners = arguments.corners.split(",")
    lines = ["The kit's pad diodes (diodevdd_2kv from PAD to VDD, diodevss_2kv from VSS to PAD) with the",
             "project's trigger and clamp between the rails, beside the macro on its extracted core.",
             "The kit pair is a reference, not a product part. Made by python3 -m crowbar_pad.records compare",
             "from signoff sim signoff/crowbar_pad.toml (rf and swing at protection 0 and 1) and the TLP-style",
             "records of benches/sweeps.toml (tlp). The macro runs on its extracted core, and the kit pair's",
             "trigger and clamp run from their extracted leaves.",
             ""]

    # capacitance at the pad
    lines.append("Largest pad capacitance from 3.1 to 10.6 GHz, pad at VDD (fF)")
    lines.append(f"{'corner':<10}{'macro':>10}{'kit pair':>10}")
    for corner in corners:
        macro = _figures_of(_run_folder(arguments.rf, "rf", corner, 0), ["pad_cap_max_ff"])["pad_cap_max_ff"]
        kit = _figures_of(_run_folder(arguments.rf_kit, "rf", corner, 1), ["pad_cap_max_ff"])["pad_cap_max_ff"]
        lines.append(f"{corner:<10}{macro:>10.2f}{kit:>10.2f}")
    lines.append("")

    # swing leakage
    names = ["pad_mean_ua", "pad_max_v", "pad_min_v", "source_amplitude_v"]
    macro = _figures_of(_run_folder(arguments.swing, "swing", arguments.swing_corner, 0), names)
    kit_folder = _run_folder(arguments.swing_kit, "swing", arguments.swing_corner, 1)
    kit = _figures_of(kit_folder, names)
    lines.append(f"3.1 GHz swing to 2 VDD at {arguments.swing_corner}, against the swing row's 10 uA limit")
    lines.append(f"{'':<10}{'mean uA':>12}{'pad min V':>12}{'pad max V':>12}{'source V':>12}")
    for name, figures in (("macro", macro), ("kit pair", kit)):
        lines.append(f"{name:<10}{figures['pad_mean_ua']:>12.4g}{figures['pad_min_v']:>12.3f}"
                     f"{figures['pad_max_v']:>12.3f}{figures['source_amplitude_v']:>12.3f}")
    deck = kit_folder / "run.sp"
    vdd = float(_parameters(deck)[1].get("vdd", "nan"))
    if not math.isfinite(vdd):
        raise RecordError(f"{deck}: sets no vdd")
    reached = kit["pad_max_v"] >= 0.99 * 2 * vdd
    holds = "holds" if kit["pad_mean_ua"] <= 10 and reached else "does not hold"
    lines.append(f"The kit pair {holds} the 0 to 2 VDD swing.")
    lines.append("")

    # pad voltage at 1 A
    lines.append(f"Pad voltage at {TARGET_A} A late in the pulse (V), interpolated in the TLP-style sweeps")
    lines.append(f"{'mode':<6}{'corner':<8}{'macro':>10}{'kit pair':>10}")
    notes = []
    for corner in arguments.tlp_corners.split(","):
        tables = {}
        for variant in ("macro", "kit"):
            path = Path(arguments.runs) / f"tlp_{variant}_{corner}.csv"
            tables[variant] = read_csv(path)
        for mode in MODES.values():
            cells = []
            for variant in ("macro", "kit"):
                voltage, how = at_target(tables[variant], mode)
                if voltage is None:
                    cells.append("none")
                    notes.append(f"{variant} {mode} at {corner}: {how}")
                else:
                    cells.append(f"{voltage:.2f}")
            lines.append(f"{mode:<6}{corner:<8}{cells[0]:>10}{cells[1]:>10}")
    lines += [f"  {note}" for note in notes]

    output = Path(arguments.output)
    output.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"records: wrote {output}")
    return 0


STEP_FIGURES = ["pad_peak_v", "gate_hold_ratio"]


def _seconds_of(value):
    """A time step as ngspice writes it (20p, 5e-12) in seconds."""
    try:
        return number(value.strip())
    except ValueError:
        raise RecordError(f"max_step '{value}' is not a time") from None


def step_pairs(runs, limit_pct):
    """Each coarser step's figures against the finest step of the same run, and whether they agree."""
    by_corner = {}
    for run in runs:
        by_corner.setdefault(run["corner"], []).append(run)
    pairs = []
    for corner, found in sorted(by_corner.items()):
        steps = sorted(found, key=lambda run: run["step"])
        if len(steps) < 2:
            raise RecordError(f"{corner}: ran at one time step only, nothing to compare")
        fine = steps[0]
        for coarse in reversed(steps[1:]):
            pair = {"corner": corner, "coarse": coarse, "fine": fine, "deviation_pct": {}, "agree": None}
            if not coarse["failure"] and not fine["failure"]:
                for name in STEP_FIGURES:
                    reference = fine["figures"][name]
                    pair["deviation_pct"][name] = 100.0 * abs(coarse["figures"][name] - reference) / abs(reference)
                pair["agree"] = max(pair["deviation_pct"].values()) <= limit_pct
            pairs.append(pair)
    return pairs


def _step_line(run, verdict=""):
    if run["failure"]:
        cells = f"{'':>12}{'':>11}{'':>13}{run['seconds']:>9}  failed: {run['failure']}"
    else:
        figures = run["figures"]
        cells = (f"{figures['pad_peak_v']:>12.4f}{figures['gate_hold_ratio']:>11.5f}"
                 f"{figures['time_points']:>13.0f}{run['seconds']:>9}")
    return f"{run['corner']:<14}{run['step'] * 1e12:>8.3g}{cells}{verdict}"


def command_step(arguments):
    wanted = STEP_FIGURES + ["time_points"]
    runs = []
    for folder in _run_folders(arguments.outs, "stress_ps"):
        run = read_run(folder, wanted)
        if "max_step" not in run["parameters"]:
            raise RecordError(f"{folder}: run.sp sets no max_step")
        run["step"] = _seconds_of(run["parameters"]["max_step"])

        # The folder names the corner, the step and then any mismatch
        # sample (tt_max_step_5p_sample_3), so drop the step to pair runs.
        run["corner"] = folder.name.replace(f"_max_step_{run['parameters']['max_step']}", "")
        runs.append(run)
    pairs = step_pairs(runs, arguments.limit_pct)

    lines = ["Positive-to-VSS stress (bench stress_ps) on the extracted core at several largest time steps.",
             "Made by make stress_step with signoff sim signoff/crowbar_pad.toml stress_ps --at max_step=...,",
             "read by python3 -m crowbar_pad.records step. Each run is compared with the same corner or sample",
             f"at its finest step, and agreement is judged within {arguments.limit_pct:g}% of that run's figures.",
             "",
             f"{'run':<14}{'step ps':>8}{'pad_peak_v':>12}{'gate_hold':>11}{'time points':>13}{'seconds':>9}  verdict"]
    for index, pair in enumerate(pairs):
        if pair["agree"] is None:
            verdict = "  not compared, a run failed"
        else:
            spread = ", ".join(f"{name} {value:.2f}%" for name, value in pair["deviation_pct"].items())
            verdict = f"  {'agrees' if pair['agree'] else 'differs'} ({spread})"
        lines.append(_step_line(pair["coarse"], verdict))
        if index + 1 == len(pairs) or pairs[index + 1]["corner"] != pair["corner"]:
            lines.append(_step_line(pair["fine"], "  finest"))

    # the largest step at which every run agrees with its finest
    lines.append("")
    undecided = sorted({pair["corner"] for pair in pairs if pair["agree"] is None})
    if undecided:
        lines.append(f"Not decided at {', '.join(undecided)}, where a run failed.")
    for step in sorted({pair["coarse"]["step"] for pair in pairs}, reverse=True):
        compared = [pair for pair in pairs if pair["coarse"]["step"] == step and pair["agree"] is not None]
        differ = [pair["corner"] for pair in compared if not pair["agree"]]
        if differ:
            lines.append(f"At {step * 1e12:g} ps the figures differ from the finest step at {', '.join(differ)}.")
        else:
            lines.append(f"At {step * 1e12:g} ps every compared run agrees with its finest step.")

    output = Path(arguments.output)
    output.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"records: wrote {output}")
    return 1 if undecided else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crowbar_pad.records",
                                     description="Collect sweep runs and waveforms into small CSV records.")
    commands = parser.add_subparsers(dest="command", required=True)

    tlp = commands.add_parser("tlp", help="one protection's TLP-style sweep at one corner")
    tlp.add_argument("csv")
    tlp.add_argument("outs", nargs="+", help="signoff sim --out folders of bench tlp")
    tlp.add_argument("--variant", required=True, help="words for the protection under test")
    tlp.set_defaults(run=command_tlp)

    rail = commands.add_parser("rail", help="rail stress runs")
    rail.add_argument("csv")
    rail.add_argument("outs", nargs="+", help="signoff sim --out folders of bench rail_stress")
    rail.set_defaults(run=command_rail)

    powerup = commands.add_parser("powerup", help="decimate the power-up waveforms")
    powerup.add_argument("csv")
    powerup.add_argument("data", help="the wrdata file of a powerup run")
    powerup.add_argument("--corner", required=True)
    powerup.add_argument("--points", type=int, default=400)
    powerup.set_defaults(run=command_powerup)

    compare = commands.add_parser("compare", help="the kit pair beside the macro")
    compare.add_argument("output")
    compare.add_argument("--rf", required=True, help="signoff sim --out folder of bench rf at protection 0")
    compare.add_argument("--rf-kit", required=True, help="the same at protection 1")
    compare.add_argument("--swing", required=True, help="signoff sim --out folder of bench swing at protection 0")
    compare.add_argument("--swing-kit", required=True, help="the same at protection 1")
    compare.add_argument("--corners", default="tt,ss_hot,ss_cold,ff_hot")
    compare.add_argument("--swing-corner", default="ff_hot")
    compare.add_argument("--tlp-corners", default="tt,ss_hot")
    compare.add_argument("--runs", default="runs")
    compare.set_defaults(run=command_compare)

    step = commands.add_parser("step", help="the stress run at several largest time steps")
    step.add_argument("output")
    step.add_argument("outs", nargs="+", help="signoff sim --out folders of bench stress_ps")
    step.add_argument("--limit-pct", type=float, default=2.0)
    step.set_defaults(run=command_step)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except RecordError as error:
        print(f"records: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
