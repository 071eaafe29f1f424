#!/usr/bin/env python3
"""Datasheet of the channel from sign-off runs and the recorded tables: see `make datasheet`."""
import argparse
import json
import os
import re
import sys
import tomllib

import crossing_table
import iset_arg
import mismatch_stats
import run_record

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) +=  *([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
MIXED = "every analog block extracted"
LOADED = "core schematic with its extracted wire loads, other blocks extracted"
CORE_ALONE = "extracted core, other blocks schematic"
BENCH_SOURCES = {
    "channel_hi": MIXED, "channel_lo": MIXED, "compliance": MIXED, "offset": MIXED,
    "offset_comp": MIXED, "powerup": MIXED, "loop_hi": LOADED, "loop_lo": LOADED,
    "loop_az": LOADED, "az_noise": LOADED, "hbridge_order": MIXED,
    "seq": "RTL and model", "flow": "routed sequencer",
    "model": "model and " + MIXED, "model_fit": "model, fitted from block runs (" + LOADED + ")",
    "rules": "drawn blocks' layouts (GDS)", "offset_raw": LOADED,
    "budget_hi": LOADED, "seq_cosim": "RTL with the kit's buffers",
    "array_together": "four channels on one bias_gen, " + MIXED,
    "array_crosstalk": "four channels on one bias_gen, " + MIXED,
    "seq4": "RTL and four models", "flow4": "routed four-channel sequencer",
}
SHORT_US = 1000     # the product's short after every pulse (SHORT_CYC, checked by the seq bench)


class DatasheetError(Exception):
    """An input that cannot give the datasheet's figures."""


def read_figures(run_dir):
    """{(bench, where): {name: value}} from the `name = number` lines of each run's logs."""
    spec = os.path.join(run_dir, "spec")
    if not os.path.isdir(spec):
        raise DatasheetError(f"{run_dir}: no spec folder (not a signoff run)")
    figures = {}
    for bench in sorted(os.listdir(spec)):
        bench_dir = os.path.join(spec, bench)
        if not os.path.isdir(bench_dir):
            continue
        for where in sorted(os.listdir(bench_dir)):
            found = {}
            for log in ("run.log", "post.log", "command.log"):
                path = os.path.join(bench_dir, where, log)
                if os.path.isfile(path):
                    with open(path, errors="replace") as f:
                        for line in f:
                            m = FIGURE_LINE.match(line.strip())
                            if m:
                                found[m.group(1)] = float(m.group(2))
            if found:
                figures[(bench, where)] = found
    if not figures:
        raise DatasheetError(f"{run_dir}: no figures in any run log")
    return figures


def pick(figures, bench, name, corner, samples=False):
    """Values of one figure at one corner, over its temperatures, and over its
    mismatch samples where asked (else from the runs without mismatch)."""
    kinds = "temp|vdd|iset|sample" if samples else "temp|vdd|iset"
    values = [found[name] for (b, where), found in figures.items()
              if b == bench and name in found
              and re.fullmatch(re.escape(corner) + rf"(_({kinds})_[^_]+)*", where)]
    if not values:
        raise DatasheetError(f"no figure {bench}.{name} at {corner}")
    return values


def worst(values, how):
    if how == "sigma":
        try:
            return mismatch_stats.stats(values)[1]
        except mismatch_stats.StatsError as e:
            raise DatasheetError(f"sigma: {e}") from None
    return {"max": max(values), "min": min(values), "absmax": max(values, key=abs)}[how]


def block_cells(config):
    """The drawn cells that a block configuration lists."""
    try:
        with open(config, "rb") as f:
            return tomllib.load(f)["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as e:
        raise DatasheetError(f"{config}: no [library] cells ({e})") from None


def row_source(config, bench, cell=None):
    """Where a row's figure comes from: the channel's benches by name, a block's from the cell
    that its row names, or else from its configuration's cells."""
    if os.path.basename(config) in ("jasmine.toml", "array.toml"):
        if bench not in BENCH_SOURCES:
            raise DatasheetError(f"no source known for bench {bench}")
        return BENCH_SOURCES[bench]
    cells = cell or ", ".join(block_cells(config))
    if bench == "rules":
        return f"{cells} layout (GDS)"
    if os.path.basename(config) == "core.toml":
        return CORE_ALONE
    return f"extracted {cells}"


def rows_table(config, run_dir):
    """The rows of a configuration, worst at each corner, with their source."""
    rows = crossing_table.read_rows(config)
    values = crossing_table.read_values(os.path.join(run_dir, "spec", "values.csv"))
    table = crossing_table.table(rows, values).splitlines()
    table[0] += " source |"
    table[1] += "---|"
    for i, line in enumerate(table[2:], 2):
        row = rows[line.split("|")[1].strip()]
        table[i] += f" {row_source(config, row['figure'].split('.')[0], row.get('cell'))} |"
    return "\n".join(table)


def block_config(run_dir):
    """signoff/NAME.toml of the run folder build/signoff/NAME."""
    return os.path.join("signoff", os.path.basename(os.path.normpath(run_dir)) + ".toml")


def pictures(block_runs, root="."):
    """doc/CELL_layout.png of every drawn cell, each of which must be there."""
    found = []
    for run in block_runs:
        for cell in block_cells(os.path.join(root, block_config(run))):
            name = f"{cell}_layout.png"
            if not os.path.isfile(os.path.join(root, "doc", name)):
                raise DatasheetError(f"doc/{name} is missing: run `make layout-png` first")
            found.append((cell, name))
    return found


def blocks_text(block_runs):
    """The drawn blocks: their cells' areas and verdicts, then each configuration's rows."""
    lines = ["| block | configuration | cell | area (um2) | verdict |", "|---|---|---|---|---|"]
    sections = []
    for run in block_runs:
        config = block_config(run)
        with open(os.path.join(run, "report.json")) as f:
            report = json.load(f)
        name = os.path.basename(os.path.normpath(run))
        for cell in block_cells(config):
            area = report["figures"][f"{cell}.area_um2"]
            lines.append(f"| {name} | {config} | {cell} | {area:.0f} | {report['verdict']} |")
        sections.append(f"### {name}\n\n{rows_table(config, run)}")
    return "\n".join(lines) + "\n\n" + "\n\n".join(sections)


def md_table(text, heading):
    """The first Markdown table under a heading, as a list of rows of cells."""
    lines = text.splitlines()
    try:
        start = next(i for i, ln in enumerate(lines) if ln.strip() == heading)
    except StopIteration:
        raise DatasheetError(f"no heading {heading!r}") from None
    rows = []
    for line in lines[start + 1:]:
        if line.startswith("#"):
            break
        if line.startswith("|"):
            rows.append([c.strip() for c in line.strip().strip("|").split("|")])
        elif rows:
            break
    if len(rows) < 3:
        raise DatasheetError(f"no table under {heading!r}")
    return rows[0], rows[2:]


def figure_table(figures, entries):
    lines = ["| figure | unit | " + " | ".join(CORNERS) + " | source |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for about, bench, name, unit, how, *source in entries:
        samples = how in ("sigma", "absmax")
        cells = [f"{worst(pick(figures, bench, name, c, samples), how):.5g}" for c in CORNERS]
        lines.append(f"| {about} ({bench}.{name}) | {unit} | " + " | ".join(cells)
                     + f" | {source[0] if source else BENCH_SOURCES[bench]} |")
    return "\n".join(lines)


def pulse_rate(figures):
    """Highest pulse rate (Hz) from the states' measured lengths and the product's short."""
    names = ("start_lat_us", "az_us", "prec_us", "cath_us", "gap_us", "prea_us", "anod_us")
    period = sum(pick(figures, "seq_cosim", n, "tt")[0] for n in names) + SHORT_US
    return 1e6 / period, period


EXTRA = [
    ("Delivered current, cathodic", "channel_hi", "i_cath_ua", "uA", "max"),
    ("Delivered current, anodic", "channel_hi", "i_anod_ua", "uA", "max"),
    ("Interphase interval at the electrode", "channel_hi", "interphase_us", "us", "max"),
    ("Largest electrode current in the interphase", "channel_hi", "gap_i_max_ua", "uA", "max"),
    ("Quiescent supply current, delivered current excluded", "channel_hi", "iq_ua", "uA", "max"),
    ("Pre-phases' supply charge, not delivered", "channel_hi", "qpre_nc", "nC", "max"),
    ("Start-up charge, cathodic phase", "channel_hi", "qstart_cath_nc", "nC", "max"),
    ("Start-up charge, anodic phase", "channel_hi", "qstart_anod_nc", "nC", "max"),
    ("Input error at the end of a phase, worse end", "offset", "vos_res_uv", "uV", "max",
     CORE_ALONE + " (signoff/core.toml)"),
    ("Input error at the compliance point, worse temperature", "offset_comp", "vos_res_uv", "uV",
     "max"),
    ("Input offset with auto-zero never run, worst of 10 samples", "offset_raw", "vos_raw_uv",
     "uV", "absmax"),
    ("Input offset with auto-zero never run, sigma of 10 samples", "offset_raw", "vos_raw_uv",
     "uV", "sigma"),
    ("Noise sampled onto Ch, at the input (estimate from .noise)", "az_noise", "vn_in_uv",
     "uV rms", "max"),
    ("Model against transistors, high-range current, worse phase", "model", "agree_pct",
     "% of FS", "max"),
    ("Model against transistors, low-range current at ISET 1 uA, worse phase", "model",
     "agree_lo_pct", "% of FS", "max"),
    ("Hold droop over 1 ms", "model", "droop_uv_1ms", "uV", "max", "model"),
]


def linearity_points(run_dir):
    """{range: [(ISET in uA, err_pct)]} of the channel runs at several ISETs
    (channel_hi for hi, channel_lo for lo), sorted by ISET."""
    points = {"hi": [], "lo": []}
    for (bench, where), found in read_figures(run_dir).items():
        m = re.fullmatch(r"tt_iset_(\S+)", where)
        if bench not in ("channel_hi", "channel_lo") or not m or "err_pct" not in found:
            continue
        try:
            iset = iset_arg.parse(m.group(1))
        except ValueError as e:
            raise DatasheetError(f"{run_dir}: run {bench}/{where}: {e}") from None
        points[bench[-2:]].append((iset * 1e6, found["err_pct"]))
    for name, found in points.items():
        if len(found) < 2:
            raise DatasheetError(f"{run_dir}: {len(found)} channel_{name} runs at tt "
                                 "with an ISET of their own, not two or more")
    return {name: sorted(found) for name, found in points.items()}


def plots(channel_run, values_csv, model_doc, folder, linearity_run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import jasmine_measure

    def save(fig, ax, xlabel, ylabel, name, legend=8, columns=1):
        ax.set_xlabel(xlabel)
        ax.set_ylabel(ylabel)
        ax.legend(fontsize=legend, ncol=columns)
        fig.tight_layout()
        fig.savefig(os.path.join(folder, name))
        plt.close(fig)

    # one pulse at the three corners
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=80)
    for corner, color in zip(CORNERS, ("k", "b", "r")):
        data = os.path.join(channel_run, "spec", "channel_hi", corner, "channel.dat")
        try:
            w = jasmine_measure.read_wrdata(data)
        except jasmine_measure.MeasureError as e:
            raise DatasheetError(f"{data}: {e}") from None
        t = w["time"] * 1e6
        top.plot(t, w["ie"] * 1e3, color, lw=0.8, label=corner)
        bottom.plot(t, w["e1"], color, lw=0.8)
        bottom.plot(t, w["e2"], color, lw=0.8, ls="--")
    top.set_ylabel("electrode current (mA)")
    top.legend(loc="upper right", fontsize=8)
    bottom.set_ylabel("E1 solid, E2 dashed (V)")
    bottom.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(os.path.join(folder, "pulse.png"))
    plt.close(fig)

    # residual offset under mismatch
    samples = {c: [] for c in CORNERS}
    for row, corner, value in crossing_table.read_values(values_csv):
        if row == "offset_residual" and corner in samples:
            samples[corner].append(value)
    fig, ax = plt.subplots(figsize=(6, 3), dpi=80)
    ax.hist([samples[c] for c in CORNERS], bins=10, label=list(CORNERS))
    save(fig, ax, "residual offset at a phase end (uV), extracted core", "samples",
         "offset_mismatch.png")

    # linearity and droop from the model's records
    with open(model_doc) as f:
        text = f.read()
    # each range on its own axes: the model's lines at the three corners and
    # the transistors' points at tt, every block extracted
    measured = linearity_points(linearity_run)
    fig, axes = plt.subplots(1, 2, sharey=True, figsize=(7, 3), dpi=80)
    for ax, (name, heading) in zip(axes, (
            ("hi", "### Linearity, high range (R2hi, 1 mA at 10 uA)"),
            ("lo", "### Linearity, low range (R2lo, 100 uA at 10 uA)"))):
        header, rows = md_table(text, heading)
        for corner, color in zip(CORNERS, ("k", "b", "r")):
            k = header.index(f"{corner} err (%)")
            ax.plot([float(r[0]) for r in rows], [float(r[k]) for r in rows], color,
                    lw=1, label=f"model {corner}")
        ax.plot(*zip(*measured[name]), "ko", ms=4, label="transistors tt")
        ax.set_title(f"{name} range", fontsize=9)
        ax.set_xlabel("ISET (uA)")
        ax.legend(fontsize=7)
    axes[0].set_ylabel("error (%), worse phase")
    fig.tight_layout()
    fig.savefig(os.path.join(folder, "linearity.png"))
    plt.close(fig)

    header, rows = md_table(text, "### Offset with the auto-zero run once")
    fig, ax = plt.subplots(figsize=(6, 3), dpi=80)
    for corner, color in zip(CORNERS, ("k", "b", "r")):
        k = header.index(f"{corner} offset (uV)")
        ax.plot([float(r[0]) for r in rows], [float(r[k]) for r in rows], color, label=corner)
    save(fig, ax, "time since the hold (ms)", "input offset (uV), model", "droop.png")


def recorded(path):
    """A recorded table's text without its first line, which names its run."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise DatasheetError(f"{path}: {e.strerror}") from None
    if len(lines) < 3 or not lines[0].startswith("Generated by"):
        raise DatasheetError(f"{path}: not a recorded table")
    return lines[0], "\n".join(lines[1:]).strip()


RECORDED = {"doc/crossings_table.md": "make crossings", "doc/mismatch.md": "make mismatch-record"}
MODEL_RECORDS = ("doc/model.md", "make model-records")


def check_recorded(root="."):
    """The recorded tables and the model's records, each with the line that names its run."""
    for path, target in RECORDED.items():
        if not os.path.isfile(os.path.join(root, path)):
            raise DatasheetError(f"{path} is missing: run `{target}` first")
        recorded(os.path.join(root, path))
    path, target = MODEL_RECORDS
    try:
        with open(os.path.join(root, path)) as f:
            text = f.read()
    except OSError:
        raise DatasheetError(f"{path} is missing: run `{target}` first") from None
    if f"Generated by `{target}`" not in text:
        raise DatasheetError(f"{path} has no records: run `{target}` first")


def check_inputs(runs):
    """The commit of the sign-off runs, once they and the recorded tables are in place."""
    folders = {os.path.dirname(os.path.normpath(run)) for run in runs}
    if len(folders) != 1:
        raise DatasheetError(f"the runs {', '.join(runs)} are not in one folder")
    commit = run_record.check(folders.pop(), [os.path.basename(os.path.normpath(r)) for r in runs])
    check_recorded()
    return commit


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet of jasmine-stim")
    parser.add_argument("--check", action="store_true",
                        help="only check the runs' record and the recorded tables")
    parser.add_argument("--out")
    parser.add_argument("--plots", help="folder for the PNG plots")
    parser.add_argument("channel_run", help="signoff run folder of signoff/jasmine.toml")
    parser.add_argument("--array", required=True, help="signoff run folder of signoff/array.toml")
    parser.add_argument("block_runs", nargs="+",
                        help="signoff run folders of the drawn blocks' configurations")
    parser.add_argument("--extra", action="append", default=[],
                        help="signoff sim folders of the benches that have no row")
    parser.add_argument("--linearity",
                        help="signoff sim folder of channel_hi and channel_lo at tt and several ISETs")
    args = parser.parse_args(argv[1:])
    if not args.check and not (args.out and args.plots and args.linearity):
        parser.error("--out, --plots and --linearity are needed unless --check is given")
    try:
        commit = check_inputs([args.channel_run, args.array] + args.block_runs)
        layouts = pictures(args.block_runs)
        if args.check:
            print(f"datasheet: the runs of commit {commit} and the recorded tables are in place")
            return 0
        figures = read_figures(args.channel_run)
        for extra in args.block_runs + args.extra:
            figures.update(read_figures(extra))
        rate, period = pulse_rate(figures)
        crossing_run, crossings = recorded("doc/crossings_table.md")
        mismatch_run, mismatch = recorded("doc/mismatch.md")
        text = DATASHEET.format(
            commit=commit,
            configs=", ".join(block_config(r) for r in args.block_runs),
            rows=rows_table("signoff/jasmine.toml", args.channel_run),
            array_rows=rows_table("signoff/array.toml", args.array),
            blocks=blocks_text(args.block_runs),
            extra=figure_table(figures, EXTRA),
            rate=rate, period=period,
            crossing_run=crossing_run, crossings=crossings,
            mismatch_run=mismatch_run, mismatch=mismatch,
            layouts="\n\n".join(f"![{cell} layout]({name})" for cell, name in layouts))
        plots(args.channel_run, os.path.join(args.channel_run, "spec", "values.csv"),
              "doc/model.md", args.plots, args.linearity)
    except (DatasheetError, run_record.RecordError, crossing_table.TableError, OSError, KeyError,
            ValueError) as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    with open(args.out, "w") as f:
        f.write(text)
    return 0


DATASHEET = """# jasmine-stim datasheet

Generated by `make datasheet` (tools/datasheet.py) from `signoff run` on
signoff/jasmine.toml, on signoff/array.toml and on the drawn blocks'
configurations ({configs}) at
commit {commit}, and from the recorded tables that each section names. Each
figure gives its source: extracted layouts, a schematic, or the real-number
model.

The channel delivers I = ISET * R1/R2 (R1 = 20 kOhm, R2 = 200 Ohm or 2 kOhm)
from VDD 3.0-3.6 V over -40 to 85 C. The driving DAC's output impedance at the
iset pin must be at least 1 GOhm.

## Specification rows

The worst value at each corner, over its temperatures and mismatch samples.

{rows}

## Four channels on one bias

Four channels (cells/array4.sp) share one bias_gen and one IBIAS, with VDD
fed through 1 Ohm, each channel driven by its own sequencer. These rows run
at tt; `make array-record` runs them at the three corners and under
mismatch (doc/array_record.md).

{array_rows}

## Drawn blocks

Each block passes DRC, LVS and extraction in its own configuration, with its
own rows.

{blocks}

## Further figures

Runs without mismatch, except where a figure names its samples.

{extra}

The highest pulse rate is {rate:.0f} Hz: one pulse with its start latency lasts
{period:.1f} us including the fixed 1 ms short (seq_cosim's measured state
lengths at tt, the sequencer in co-simulation with the kit's buffers, and the
product's 1000-cycle short). The figures of offset_raw and seq_cosim, benches
with no row, come from `signoff sim` runs that `make datasheet` makes itself.

![one pulse at the three corners](pulse.png)

![residual offset under mismatch](offset_mismatch.png)

## Linearity and hold

The lines are the model's records at the three corners; the points are
channel_hi and channel_lo at tt with every block extracted, at ISET 1, 2, 5
and 10 uA (`signoff sim` runs that `make datasheet` makes itself).

![linearity](linearity.png)

![offset after one auto-zero](droop.png)

The tables behind these plots are in [model.md](model.md).

## Crossings of the corners

{crossing_run}

{crossings}

## Mismatch, 100 samples

{mismatch_run}

{mismatch}

## Layouts

{layouts}
"""

if __name__ == "__main__":
    sys.exit(main(sys.argv))
