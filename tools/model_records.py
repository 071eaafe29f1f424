#!/usr/bin/env python3
"""Records of the real-number model, too long for the transistors: linearity
over ISET on both ranges, the offset with the auto-zero run once, and the hold
droop over 1 ms, at each corner whose fitted parameters a model bench run
left.

    python3 tools/model_records.py RUN_DIR DOC

RUN_DIR is the --out folder of `signoff sim signoff/jasmine.toml model
--corner ...`; the tables replace what follows the line '## Records' in DOC.
"""
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
ISETS_UA = (1, 2, 3, 4, 5, 6, 7, 8, 9, 10)
HOLD_PERIOD_US = 100_000
HOLD_PULSES = 11
HOLD_STEP_NS = 1000
MARK = "## Records"
LIMITS = ROOT / "signoff" / "jasmine.limits.toml"


class RecordError(Exception):
    """A run that gives no record."""


def parameters(path):
    lines = Path(path).read_text().splitlines()
    header = [ln for ln in lines if ln.startswith("#")]
    values = [ln.split() for ln in lines if ln.strip() and not ln.startswith("#")]
    return header, {name: value for name, value in values}


def write_params(values, path, **changes):
    merged = dict(values)
    merged.update({k: repr(v) for k, v in changes.items()})
    Path(path).write_text("".join(f"{k} {v}\n" for k, v in merged.items()))


def supplies(path=LIMITS):
    """VDD of each corner, as signoff runs the model bench there."""
    try:
        with open(path, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read the corners of {path}: {error}") from None
    vdd = {c.get("name"): c.get("vdd") for c in corners}
    missing = [c for c in CORNERS if not isinstance(vdd.get(c), (int, float))]
    if missing:
        raise RecordError(f"{path}: no vdd of corner {', '.join(missing)}")
    return {c: float(vdd[c]) for c in CORNERS}


def build(work, top, sources, **overrides):
    vvp = Path(work) / f"{top}_{'_'.join(f'{k}{v}' for k, v in overrides.items())}.vvp"
    command = ["iverilog", "-g2012", "-o", str(vvp)]
    command += [f"-P{top}.{k}={v}" for k, v in overrides.items()]
    result = subprocess.run(command + [str(ROOT / s) for s in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"iverilog {top}: {result.stderr}")
    return vvp


def re_figures(text):
    return [(m.group(1), float(m.group(2))) for m in
            re.finditer(r"^(\w+) = (\S+)$", text, re.M)]


def simulate(vvp, *plusargs):
    result = subprocess.run(["vvp", "-n", str(vvp), *plusargs], capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"vvp {vvp.name} {' '.join(plusargs)}:\n{result.stdout}{result.stderr}")
    return re_figures(result.stdout)


def pulses(figures, first):
    """Figures grouped by pulse, each group opened by the name `first`."""
    groups = []
    for name, value in figures:
        if name == first or not groups:
            groups.append({})
        groups[-1][name] = value
    return groups


def bench_figures(path):
    """A model or channel run's figures, as the model bench left them."""
    names = ("i_cath_ua", "i_anod_ua", "imbalance_pct")
    try:
        got = dict(re_figures(path.read_text()))
    except OSError as e:
        raise RecordError(f"cannot read {path}: {e.strerror}") from None
    missing = [n for n in names if n not in got]
    if missing:
        raise RecordError(f"{path}: no figure {', '.join(missing)}")
    return got


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run_dir, doc = Path(argv[1]), Path(argv[2])
    vdd = supplies()
    runs, agreement = {}, {}
    for corner in CORNERS:
        found = list(run_dir.glob(f"spec/model/{corner}*/params_{corner}.txt"))
        if len(found) != 1:
            raise RecordError(f"{run_dir}: no single parameter file of corner {corner}")
        runs[corner] = found[0], *parameters(found[0])
        for name, deck in model_bench.CHANNEL_DECKS.items():
            model = bench_figures(found[0].parent / f"model_{name}.log")
            transistor = bench_figures(found[0].parent / f"{deck}_figures.log")
            full_scale = model_bench.full_scale(model_bench.deck_setting(deck)[0])
            agreement[corner, name] = (model, transistor,
                                       model_bench.agreement(model, transistor, full_scale))

    with tempfile.TemporaryDirectory() as work:
        pulse_sources = ("rtl/jasmine_seq.sv", "model/jasmine_channel.sv", "model/jasmine_pulse_tb.sv")
        pulse_vvp = {hi: build(work, "jasmine_pulse_tb", pulse_sources, RANGE_HI=hi) for hi in (1, 0)}
        record_vvp = build(work, "jasmine_record_tb",
                           ("model/jasmine_channel.sv", "model/jasmine_record_tb.sv"))
        linearity, hold, droop = {}, {}, {}
        for corner, (fitted, _, values) in runs.items():
            supply = f"+vdd={vdd[corner]:g}"
            for hi in (1, 0):
                for iset in ISETS_UA:
                    got = pulses(simulate(pulse_vvp[hi], f"+params={fitted}", f"+iset={iset}e-6",
                                          supply), "i_cath_ua")
                    if len(got) != 1 or "err_pct" not in got[0]:
                        raise RecordError(f"{corner} ISET {iset} uA: no single pulse")
                    linearity[corner, hi, iset] = got[0]
            droop[corner] = linearity[corner, 1, 10]["droop_uv_1ms"]
            params = Path(work) / f"{corner}_hold.txt"
            write_params(values, params, step_ns=HOLD_STEP_NS)
            got = pulses(simulate(record_vvp, f"+params={params}", "+iset=10e-6", supply,
                                  f"+period_us={HOLD_PERIOD_US}", f"+pulses={HOLD_PULSES}"),
                         "since_hold_us")
            if len(got) != HOLD_PULSES or any("vos_end_uv" not in g for g in got):
                raise RecordError(f"{corner}: {len(got)} of {HOLD_PULSES} pulses with the auto-zero off")
            hold[corner] = got

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    out = [MARK, "",
           f"Generated by `make model-records` (tools/model_records.py) at commit {commit}, "
           "from the model with the parameter files that the model bench fitted at each corner. "
           "Every figure here is the model's, except the transistors' currents and imbalance in "
           "the agreement table, which channel_hi and channel_lo gave on the extracted core in "
           "the same bench runs. "
           "The parameter files' headers read:", ""]
    out += [f"- {c}: {runs[c][1][0].lstrip('# ')}" for c in CORNERS]
    out += ["", "### Agreement", "",
            "The model bench's own runs: each phase's current of the model beside that of the "
            "transistor channel, on the high range at ISET 10 uA (channel_hi) and the low range "
            "at ISET 1 uA (channel_lo), the agreement (the larger difference of the two phases, "
            "in % of the range's full scale, agree_pct and agree_lo_pct) and the charge "
            "imbalance of each.", ""]
    rows = []
    for (corner, name), (m, t, agree) in agreement.items():
        rows.append([corner, name, f"{m['i_cath_ua']:.6g}", f"{m['i_anod_ua']:.6g}",
                     f"{t['i_cath_ua']:.6g}", f"{t['i_anod_ua']:.6g}", f"{agree:.4f}",
                     f"{m['imbalance_pct']:.4f}", f"{t['imbalance_pct']:.4f}"])
    out.append(table(["corner", "range", "model cathodic (uA)", "model anodic (uA)",
                      "transistors cathodic (uA)", "transistors anodic (uA)", "agreement (%)",
                      "model imbalance (%)", "transistors imbalance (%)"], rows))
    for hi, name in ((1, "high range (R2hi, 1 mA at 10 uA)"), (0, "low range (R2lo, 100 uA at 10 uA)")):
        out += ["", f"### Linearity, {name}", "",
                "Delivered current of the cathodic phase and the error of the worse phase "
                "against ISET * R1/R2, one pulse at each ISET.", ""]
        rows = []
        for iset in ISETS_UA:
            row = [f"{iset}"]
            for c in CORNERS:
                f = linearity[c, hi, iset]
                row += [f"{f['i_cath_ua']:.3f}", f"{f['err_pct']:.4f}"]
            rows.append(row)
        head = ["ISET (uA)"] + [x for c in CORNERS for x in (f"{c} I (uA)", f"{c} err (%)")]
        out.append(table(head, rows))
    out += ["", "### Offset with the auto-zero run once", "",
            f"One auto-zero, then a pulse every {HOLD_PERIOD_US / 1000:g} ms with azs held low "
            f"(tb model/jasmine_record_tb.sv, step {HOLD_STEP_NS} ns). The offset is the "
            "model's input offset at each pulse's end, the error that of the worse phase "
            "on the high range at ISET 10 uA.", ""]
    rows = []
    for k in range(HOLD_PULSES):
        row = [f"{hold['tt'][k]['since_hold_us'] / 1000:.3f}"]
        for c in CORNERS:
            row += [f"{hold[c][k]['vos_end_uv']:.3f}", f"{hold[c][k]['err_pct']:.4f}"]
        rows.append(row)
    head = ["since hold (ms)"] + [x for c in CORNERS for x in (f"{c} offset (uV)", f"{c} err (%)")]
    out.append(table(head, rows))
    out += ["", "### Hold droop over 1 ms", "",
            "The held correction's drift at the input over 1 ms, from the fitted droop.", ""]
    out.append(table(["corner", "droop (uV in 1 ms)"], [[c, f"{droop[c]:.4g}"] for c in CORNERS]))

    text = doc.read_text()
    if MARK not in text:
        raise RecordError(f"{doc}: no line '{MARK}'")
    doc.write_text(text[:text.index(MARK)] + "\n".join(out) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (RecordError, model_bench.BenchError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
