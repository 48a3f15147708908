"""Datasheet plots and row table from a sign-off run (make datasheet).

Reads the run folders that `signoff run signoff/quosix.toml` left under build/signoff/quosix
(and build/signoff/core for the core's own row) and writes into doc/:
- hr3_model.png: HR3 against fLO from the model at each corner (1st percentile, median),
  with the transistor receiver's fixed-seed samples and nominal runs at 1 GHz marked;
- gain.png: conversion gain against fLO, model (nominal blocks) and transistors, at tt;
- nf.png: the noise factor's parts at each corner (estimate);
- datasheet_rows.rst: every row with its limit, worst figure, where, source and command;
- datasheet_budget.rst: the model's error budget at every corner;
- datasheet_stripes.rst: hr3_model with every LO driver device as one instance, from the
  model runs that `make stripes` left under build/stripes.
"""

import csv
import os
import sys
import tomllib

import matplotlib

from quosix import measure
from quosix.measure import MeasureError

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ss_hot": "tab:red", "ff_cold": "tab:green"}


class DatasheetError(Exception):
    pass


def read_printed(path):
    """`name = value` lines of a command's log (lines starting with # are notes)."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file (run make test first)")
    try:
        return measure.read_params(path)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None


def read_curves(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file (run make test first)")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise DatasheetError(f"{path}: empty")
    return {key: [float(row[key]) for row in rows] for key in rows[0]}


def read_values(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file (run make test first)")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def run_folder(spec, bench, corner, suffix=""):
    folder = os.path.join(spec, bench, corner + suffix)
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: no such run folder")
    return folder


def finish(figure, axes, path, ylabel, title, xlabel="fLO (GHz)", grid="both"):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(True, axis=grid, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_hr3(spec, values, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for corner in CORNERS:
        curves = read_curves(os.path.join(run_folder(spec, "model", corner), "model_curves.csv"))
        axes.plot(curves["flo_ghz"], curves["hr3_p1_db"], "-", color=COLOURS[corner],
                  label=f"{corner}, 1st percentile")
        axes.plot(curves["flo_ghz"], curves["hr3_median_db"], "--", color=COLOURS[corner], linewidth=0.8)
    samples = [row for row in values if row["row"] == "hr3"]
    axes.plot([1.0] * len(samples), [float(row["value"]) for row in samples], "kx",
              label="transistors, fixed-seed samples, 1 GHz")
    axes.axhline(40, color="k", linewidth=0.8)
    finish(figure, axes, path, "HR3 (dB)", "HR3 of the worst output: model, 1,000 samples (dashed: median)")


def plot_gain(spec, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    curves = read_curves(os.path.join(run_folder(spec, "model", "tt"), "model_curves.csv"))
    axes.plot(curves["flo_ghz"], curves["gain_nominal_db"], "-", label="model, blocks of the tt model run")
    points = []
    for flo in (0.5e9, 1e9, 1.5e9):
        figures = read_printed(os.path.join(run_folder(spec, "agreement", "tt", f"_flo_{flo:.1f}"), "command.log"))
        points.append((flo / 1e9, min(figures[f"gain_{o}_transistor_db"] for o in ("out1", "out2", "out3")),
                       min(figures[f"gain_{o}_model_db"] for o in ("out1", "out2", "out3"))))
    axes.plot([p[0] for p in points], [p[1] for p in points], "ko", label="transistor receiver (agreement runs)")
    axes.plot([p[0] for p in points], [p[2] for p in points], "k+", label="model, nominal blocks (agreement runs)")
    axes.axhline(25, color="k", linewidth=0.8)
    finish(figure, axes, path, "conversion gain (dB)", "Conversion gain of the worst output at tt")


NF_PARTS = ("source", "lna_return", "lna_cg", "lna_cs", "lna_other", "switches", "other", "baseband")


def plot_nf(spec, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    width = 0.8 / len(CORNERS)
    for index, corner in enumerate(CORNERS):
        figures = read_printed(os.path.join(run_folder(spec, "nf", corner), "command.log"))
        parts = [figures.get(f"nf_{name}_factor", 0.0) for name in NF_PARTS]
        axes.bar([k + index * width for k in range(len(NF_PARTS))], parts, width, color=COLOURS[corner],
                 label=f"{corner}: NF {figures['nf_est_db']:.2f} dB")
    axes.set_xticks([k + 0.4 - width / 2 for k in range(len(NF_PARTS))])
    axes.set_xticklabels([name.replace("_", " ") for name in NF_PARTS], fontsize=7)
    finish(figure, axes, path, "part of the noise factor",
           "Noise factor by part, DSB at 4 MHz (estimate: .noise, static LO, folded)", xlabel="", grid="y")


def load_rows(config):
    """The [[spec]] rows of a configuration and of the files it includes (one or a list)."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    included = data.get("include", [])
    rows = []
    for path in [included] if isinstance(included, str) else included:
        rows += load_rows(path)
    return rows + data.get("spec", [])


SOURCES = {
    "model": "model, on blocks of extracted core and schematic driver, BB1 and SUM",
    "lodrv": "schematic driver, extracted LO line as load",
    "core": "extracted core alone",
}


def row_table(values, rows, config, path):
    lines = [".. Generated by `make datasheet` (quosix/datasheet.py) from the tables of the last",
             "   sign-off run under build/signoff/; do not edit by hand.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit", "     - Worst",
             "     - Where", "     - Source", "     - Command"]
    for row in rows:
        found = [entry for entry in values if entry["row"] == row["name"]]
        bench = row["figure"].split(".")[0]
        if "min" in row:
            limit, pick = f"at least {row['min']:g}", min
        else:
            limit, pick = f"at most {row['max']:g}", max
        unit = row.get("unit", "")
        if found:
            worst = pick(found, key=lambda entry: float(entry["value"]))
            figure, where = f"{float(worst['value']):.4g} {unit}", worst["where"]
            corner = where.split()[0].split(",")[0]
            options = f" --samples {row['samples']}" if "samples" in row else ""
            options += "".join(f" --at {word}" for word in where.split()[1:] if "=" in word)
            command = f"``signoff sim {config} {bench} --corner {corner}{options}``"
        else:
            figure, where, command = "not measured", "", f"``signoff run {config}``"
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines += [f"   * - {name}: {row.get('about', '')}", f"     - {limit} {unit}", f"     - {figure}",
                  f"     - {where}", f"     - {SOURCES.get(bench, 'extracted core, schematic other blocks')}",
                  f"     - {command}"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


BUDGET = (("hr3_p1_db", "all together"), ("budget_turn_off_db", "turn-off timing"),
          ("budget_turn_on_db", "turn-on timing"), ("budget_paths_db", "paths' own errors"),
          ("budget_lna_db", "LNA pair"), ("budget_bb1_db", "BB1"), ("budget_sum_db", "SUM"))


def budget_table(spec, path):
    """The model's error budget: HR3 at the 1st percentile with each source alone, at the
    frequency where the whole population is worst, at every corner."""
    lines = [".. Generated by `make datasheet` (quosix/datasheet.py) from the model bench's logs of the",
             "   last sign-off run under build/signoff/; do not edit by hand.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Error source"]
    figures = {}
    for corner in CORNERS:
        figures[corner] = read_printed(os.path.join(run_folder(spec, "model", corner), "command.log"))
        lines.append(f"     - {corner}, {figures[corner]['hr3_p1_flo_ghz']:g} GHz")
    for key, label in BUDGET:
        lines.append(f"   * - {label}")
        lines += [f"     - {figures[corner][key]:.1f} dB" for corner in CORNERS]
    for key, label in (("share_third", "share of the gap at 3 fLO"), ("weight_third", "turn-on weight at 3 fLO")):
        lines.append(f"   * - {label}")
        lines += [f"     - {figures[corner][key]:.2f}" for corner in CORNERS]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def stripes_table(spec, stripes, path):
    """hr3_model and the turn-off sigma as designed and with every LO driver device written
    as one instance (make stripes), at every corner."""
    lines = [".. Generated by `make datasheet` (quosix/datasheet.py) from the model bench's logs of the",
             "   last sign-off run and of `make stripes`; do not edit by hand.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - hr3_model, stripe groups",
             "     - hr3_model, one instance each", "     - Turn-off sigma, stripe groups",
             "     - Turn-off sigma, one instance each"]
    for corner in CORNERS:
        designed = read_printed(os.path.join(run_folder(spec, "model", corner), "command.log"))
        merged = read_printed(os.path.join(run_folder(stripes, "model", corner), "command.log"))
        lines += [f"   * - {corner}", f"     - {designed['hr3_p1_db']:.1f} dB", f"     - {merged['hr3_p1_db']:.1f} dB",
                  f"     - {designed['turnoff_sigma_ps']:.3f} ps", f"     - {merged['turnoff_sigma_ps']:.3f} ps"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m quosix.datasheet BUILD_SIGNOFF STRIPES_SPEC DOC", file=sys.stderr)
        return 2
    build, stripes, doc = argv[1], argv[2], argv[3]
    try:
        spec = os.path.join(build, "quosix", "spec")
        values = read_values(os.path.join(spec, "values.csv"))
        plot_hr3(spec, values, os.path.join(doc, "hr3_model.png"))
        plot_gain(spec, os.path.join(doc, "gain.png"))
        plot_nf(spec, os.path.join(doc, "nf.png"))
        budget_table(spec, os.path.join(doc, "datasheet_budget.rst"))
        stripes_table(spec, stripes, os.path.join(doc, "datasheet_stripes.rst"))
        rows = load_rows("signoff/quosix.toml")
        core_values = read_values(os.path.join(build, "core", "spec", "values.csv"))
        row_table(values, rows, "signoff/quosix.toml", os.path.join(doc, "datasheet_rows.rst"))
        row_table(core_values, load_rows("signoff/core.toml"), "signoff/core.toml",
                  os.path.join(doc, "datasheet_core_rows.rst"))
    except (DatasheetError, OSError, KeyError, ValueError) as error:
        print(f"datasheet error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
