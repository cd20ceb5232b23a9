#!/usr/bin/env python3
"""Datasheet tables and plots from a sign-off run"""

import argparse
import math
import pathlib
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import waveform  # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
import compare_runs  # noqa: E402
import results_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
GENERATOR = "scripts/datasheet.py"
SOURCE = "transistors, stage 1 extracted, stage 2 schematic"


class DatasheetError(Exception):
    pass


def progress(message):
    print(f"datasheet: {message}", file=sys.stderr, flush=True)


# Reading a sign-off run

def read_values(out):
    """Figures of a sign-off run: row -> where -> value."""
    try:
        figures = compare_runs.read_values(out)
    except compare_runs.CompareError as error:
        raise DatasheetError(str(error)) from None
    values = {}
    for (row, where), value in figures.items():
        values.setdefault(row, {})[where.split(" temp=")[0].split(",")[0]] = value
    return values


def printed(log, names):
    """The 'name = value' lines of a command bench's log."""
    if not log.is_file():
        raise DatasheetError(f"{log}: no such file")
    text = log.read_text()
    return {name: waveform.printed_figure(text, name, DatasheetError, log) for name in names}


def model_figures(out):
    """The model bench's figures at each corner."""
    names = ("model_gain", "transistor_gain", "model_deviation_pct", "transistor_linearity_pct", "gain_error_pct")
    return {corner: printed(out / "spec" / "model" / corner / "command.log", names) for corner in CORNERS}


def offset_samples(out, bench):
    """The offset of each mismatch sample of an offset bench, in ps, in sample order."""
    return list(waveform.sample_figures(out / "spec" / bench, "offset_ps", DatasheetError).values())


def spread(values, corners=CORNERS):
    """Minimum, value at tt and maximum of a row over the corners it was measured at."""
    found = [values[corner] for corner in corners if corner in values]
    if not found:
        raise DatasheetError("a row has no figure at any corner")
    return min(found), values.get("tt", math.nan), max(found)


# Tables

def number(value, digits=3):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return ""
    return f"{value:.{digits}g}" if abs(value) < 1000 else f"{value:.0f}"


def list_table(title, heads, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [heads] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def read_limits(configurations):
    """Limit text of every row of the configurations and the files they include: row -> text."""
    limits = {}
    for path in configurations:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        if "include" in table:
            limits.update(read_limits([ROOT / table["include"]]))
        for row in table.get("spec", []):
            limits[row["name"]] = results_table.limit_text(row)
    return limits


def characteristics(values, stage1, model, run, limits):
    """Rows of the electrical characteristics: parameter, condition, min, typ, max, unit, limit, source."""
    rows = []

    def add(parameter, condition, figures, unit, source, digits=3, row=None):
        low, typical, high = figures
        rows.append([parameter, condition, number(low, digits), number(typical, digits), number(high, digits),
                     unit, limits.get(row, "") if row else "", source])

    add("Time gain", "best fit over ±20 ps, 250 MS/s", spread(values["gain"]), "", SOURCE, row="gain")
    add("Time gain, model", "the same 17 inputs", spread({c: m["model_gain"] for c, m in model.items()}), "",
        "Python model on the block runs' τ and T_off")
    add("Model against transistors", "gain", spread(values["model_gain"]), "%", "model and transistors",
        row="model_gain")
    add("Deviation from the best-fit line", "±20 ps, share of full-scale output", spread(values["linearity"]),
        "%", SOURCE, row="linearity")
    add("Input-referred offset", "sigma of 30 mismatch samples", (None, values["offset"]["tt"], None), "ps", SOURCE,
        row="offset")
    add("Offset of stage 1 alone", "sigma of 30 mismatch samples", (None, stage1["offset"]["tt"], None), "ps",
        "transistors, stage 1 extracted, loaded by stage 2")
    add("Systematic offset", "no mismatch", spread(values["systematic_offset"]), "ps", SOURCE, 2,
        row="systematic_offset")
    add("Wake-up time", "EN rising 1 ns before the CLK edge that samples it", spread(values["wakeup"]), "ns", SOURCE,
        row="wakeup")
    add("Supply power", "250 MS/s", (None, values["power"]["tt"], None), "mW", SOURCE, row="power")
    add("Input-referred jitter", "rms, estimate from .noise", spread(values["jitter"]), "ps", SOURCE, 2, row="jitter")
    add("Supply current asleep", "125 °C", spread(values["leakage"], ("ss_hot", "ff_hot")), "µA", SOURCE, 2,
        row="leakage")
    return list_table(f"Electrical characteristics (typical at tt; {run})",
                      ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "From"], rows)


def per_corner(values, model, run):
    rows = []
    for label, figures, digits in (
            ("Time gain, transistors", values["gain"], 4),
            ("Time gain, model", {c: m["model_gain"] for c, m in model.items()}, 4),
            ("Model against transistors (%)", values["model_gain"], 3),
            ("Deviation, transistors (% of full scale)", values["linearity"], 3),
            ("Deviation, model (% of full scale)", {c: m["model_deviation_pct"] for c, m in model.items()}, 3),
            ("Wake-up (ns)", values["wakeup"], 4),
            ("Systematic offset (ps)", values["systematic_offset"], 3),
            ("Jitter, estimate (ps rms)", values["jitter"], 3)):
        rows.append([label] + [number(figures.get(corner), digits) for corner in CORNERS])
    return list_table(f"Figures at each corner ({run})", ["Figure"] + list(CORNERS), rows)


def logic_table(values, run):
    names = (("logic_bench", "Failed checks of the self-checking bench", ""),
             ("logic_reset", "Unknown outputs after reset", ""),
             ("flow_routing", "Violations after detailed routing", ""),
             ("setup_slack_slow", "Setup slack, slow corner", "ns"),
             ("hold_slack_slow", "Hold slack, slow corner", "ns"),
             ("setup_slack_fast", "Setup slack, fast corner", "ns"),
             ("hold_slack_fast", "Hold slack, fast corner", "ns"))
    rows = [[label, number(values[name]["tt"], 3), unit] for name, label, unit in names if name in values]
    if not rows:
        return ""
    return list_table(f"Sequencer (RTL in Icarus, stock OpenROAD flow on sky130hd; {run})",
                      ["Figure", "Value", "Unit"], rows)


def sequencer(values, arguments):
    """The sequencer's table, from the sign-off run or else from the runs named for it."""
    if any(name in values for name in ("logic_bench", "flow_routing")) or not arguments.sequencer:
        return logic_table(values, arguments.run)
    if not arguments.sequencer_run:
        raise DatasheetError("--sequencer needs --sequencer-run to name its runs")
    found = {}
    for folder in arguments.sequencer:
        found.update(read_values(pathlib.Path(folder)))
    return logic_table(found, arguments.sequencer_run)


# Plots

def plot_gain(values, model, path, run):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.0, 4.6), sharex=True)
    places = range(len(CORNERS))
    upper.plot(places, [values["gain"][c] for c in CORNERS], "o-", label="transistors")
    upper.plot(places, [model[c]["model_gain"] for c in CORNERS], "s--", label="model")
    upper.axhspan(12, 20, color="green", alpha=0.08)
    upper.set_title("transistors: stage 1 extracted, stage 2 schematic", fontsize=8)
    upper.set_ylabel("time gain")
    upper.legend(fontsize=8)
    upper.grid(True, alpha=0.3)
    lower.plot(places, [values["linearity"][c] for c in CORNERS], "o-", label="transistors")
    lower.plot(places, [model[c]["model_deviation_pct"] for c in CORNERS], "s--", label="model")
    lower.axhline(10, color="red", linewidth=0.8)
    lower.set_ylabel("deviation (% of FS)")
    lower.set_xticks(list(places), CORNERS)
    lower.grid(True, alpha=0.3)
    figure.text(0.01, 0.005, f"generated by {GENERATOR} from the {run}", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Software": GENERATOR})
    plt.close(figure)


def plot_offset(samples, stage1_samples, path, run):
    figure, axis = plt.subplots(figsize=(5.0, 2.8))
    bins = [x / 2 for x in range(-12, 13)]
    axis.hist(samples, bins=bins, alpha=0.7, label="whole amplifier")
    axis.hist(stage1_samples, bins=bins, alpha=0.5, label="stage 1 alone")
    axis.set_xlabel("input-referred offset (ps), 30 fixed-seed mismatch samples at tt")
    axis.set_ylabel("samples")
    axis.set_title("transistors, stage 1 extracted, stage 2 schematic", fontsize=8)
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.text(0.01, 0.005, f"generated by {GENERATOR} from the {run}", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Software": GENERATOR})
    plt.close(figure)


def plot_wakeup(out, corner, wakeup_ns, path, run):
    data = waveform.read(out / "spec" / "wakeup" / corner / "wakeup.dat", DatasheetError,
                         columns=("v(in_p)", "v(out_p)", "v(out_n)", "v(en)"))
    time = data["time"] * 1e9
    figure, axis = plt.subplots(figsize=(6.0, 2.8))
    axis.plot(time, data["v(en)"] + 6, label="EN")
    axis.plot(time, data["v(in_p)"] + 4, label="IN_P")
    axis.plot(time, data["v(out_p)"] + 2, label="OUT_P")
    axis.plot(time, data["v(out_n)"], label="OUT_N")
    enable = waveform.crossings(data["time"], data["v(en)"], 0.5 * max(data["v(en)"]), True)
    if len(enable):
        axis.axvline((enable[0] * 1e9) + wakeup_ns, color="gray", linestyle=":", linewidth=1)
    axis.set_xlabel(f"time (ns), {corner}; dotted: wake-up time after EN")
    axis.set_yticks([])
    axis.set_title("transistors, stage 1 extracted, stage 2 schematic", fontsize=8)
    axis.legend(fontsize=7, loc="lower right", ncol=4)
    figure.text(0.01, 0.005, f"generated by {GENERATOR} from the {run}", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Software": GENERATOR})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "signoff" / "tda"), help="sign-off run of signoff/tda.toml")
    parser.add_argument("--stage1", default=str(ROOT / "build" / "signoff" / "tda_stage1"),
                        help="sign-off run of signoff/tda_stage1.toml")
    parser.add_argument("--run", required=True, help="name of the run, for every table and plot (a commit's CI run)")
    parser.add_argument("--sequencer", nargs="*", default=[],
                        help="signoff sim runs of the logic and flow benches, when the sign-off run has none")
    parser.add_argument("--sequencer-run", help="name of those runs")
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)
    out, stage1_out, doc = pathlib.Path(arguments.out), pathlib.Path(arguments.stage1), pathlib.Path(arguments.doc)

    try:
        values = read_values(out)
        stage1 = read_values(stage1_out)
        model = model_figures(out)
        samples = offset_samples(out, "offset")
        stage1_samples = offset_samples(stage1_out, "stage1_offset")
        limits = read_limits([ROOT / "signoff" / "tda.toml", ROOT / "signoff" / "tda_stage1.toml"])
        text = (f".. Generated by {GENERATOR} from the {arguments.run}; do not edit.\n\n"
                + characteristics(values, stage1, model, arguments.run, limits) + "\n"
                + per_corner(values, model, arguments.run) + "\n"
                + sequencer(values, arguments))
        (doc / "datasheet_tables.rst").write_text(text)
        plot_gain(values, model, doc / "datasheet_gain.png", arguments.run)
        plot_offset(samples, stage1_samples, doc / "datasheet_offset.png", arguments.run)
        slowest = max(CORNERS, key=lambda corner: values["wakeup"][corner])
        plot_wakeup(out, slowest, values["wakeup"][slowest], doc / "datasheet_wakeup.png", arguments.run)
    except (DatasheetError, KeyError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    progress(f"wrote {doc / 'datasheet_tables.rst'} and the plots datasheet_gain, datasheet_offset and "
             f"datasheet_wakeup in {doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
