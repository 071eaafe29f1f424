#!/usr/bin/env python3
"""The model bench: block runs at the corner, the fit, the real-number model
and the transistor channel beside it.

    python3 tools/model_bench.py [--model-only]

runs as signoff's command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR
and the corner's SIGNOFF_* set) and prints `name = number` lines. With
--model-only it stops after the model's pulses, before the transistor
channels, and prints the model's figures alone. Any
simulation or parse that fails ends it with a message and a non-zero exit.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import iset_arg  # noqa: E402
import model_fit  # noqa: E402
import run_record  # noqa: E402

# Block runs and the view of the core that each simulates
BLOCK_DECKS = {"model_blocks": "core's children as schematics",
               "model_offset": "extracted core, controls through the level shifters",
               "loop_hi": "core's children as schematics"}
CHANNEL_DECKS = {"hi": "channel_hi", "lo": "channel_lo"}
MODEL_FILES = ("rtl/jasmine_seq.sv", "model/jasmine_channel.sv",
               "model/jasmine_pulse_tb.sv")
FULL_SCALE_ISET = 10e-6
R1_NOM, R2HI_NOM, R2LO_NOM = 20e3, 200.0, 2e3
STDCELL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class BenchError(Exception):
    """A run or a parse that gives no figure."""


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set (run through signoff sim)")
    return value


def subckt_names(text):
    return {m.group(1).lower() for m in
            re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}


def flatten(path, replaced, seen=()):
    """The deck's lines with project includes inlined and the subcircuits
    that signoff's netlist supplies left out."""
    path = Path(path)
    if path in seen:
        raise BenchError(f"{path}: included from itself")
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        raise BenchError(f"cannot read {path}: {e.strerror}") from None
    out = []
    skipping = None
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if skipping:
            if head == ".ends":
                skipping = None
            continue
        if head == ".subckt" and len(words) > 1 and words[1].lower() in replaced:
            skipping = words[1].lower()
            continue
        if head == ".include" and len(words) > 1:
            target = os.path.expandvars(words[1].strip("'\""))
            if "$" in target:
                raise BenchError(f"{path}: cannot resolve {words[1]}")
            local = path.parent / target
            project = ROOT / target
            if Path(target).is_absolute():
                out.append(f".include {target}")
            elif local.is_file():
                out.extend(flatten(local, replaced, seen + (path,)))
            elif project.is_file():
                out.extend(flatten(project, replaced, seen + (path,)))
            else:
                raise BenchError(f"{path}: include {target} not found")
            continue
        if head == ".end":
            continue
        out.append(line)
    return out


def write_deck(name, deck, work, header, netlist, vvp):
    replaced = subckt_names(Path(netlist).read_text())
    body = flatten(ROOT / "benches" / f"{deck}.sp", replaced)
    title, body = body[0], body[1:]
    text = [title, Path(header).read_text().rstrip(), f".include {netlist}"]
    # The channel's sequencer drives kit buffers, which the netlist of these cells lacks
    if any("sg13g2_buf_1" in line for line in body) and "sg13g2_buf_1" not in replaced \
            and not any(STDCELL in line for line in body):
        text.append(f".include {os.path.expandvars(STDCELL)}")

    # ngspice lowercases d_cosim's sim_args, so the sequencer's build is named
    # relative to the folder where ngspice runs, in lower case
    build = os.path.relpath(vvp, work)
    if build != build.lower() or build.startswith(".."):
        raise BenchError(f"{vvp}: the sequencer's build must lie in {work} under a lower-case name")
    text += [line.replace("$ROOT/build/rtl/jasmine_seq_bench.vvp", build) for line in body]
    if any("$ROOT" in line for line in text):
        raise BenchError(f"{deck}: a $ROOT path other than the sequencer's build")
    text.append(".end")
    path = work / f"{name}.sp"
    path.write_text("\n".join(text) + "\n")
    return path


# ngspice runs on after these, with the sequencer frozen
LOG_ERRORS = (r"^\s*Error\b", r"simulation\(s\) aborted", r"Transient op failed",
              r"doAnalyses: TRAN:  Timestep too small", r"Unable to open input file",
              r"mismatched XSPICE/co-simulator input counts")


def check_log(name, text, log):
    for pattern in LOG_ERRORS:
        found = re.search(pattern, text, re.I | re.M)
        if found:
            raise BenchError(f"{name}: ngspice reports '{found.group(0).strip()}'; see {log}")


def ngspice(name, deck, work):
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=work,
                              stdout=handle, stderr=subprocess.STDOUT).returncode
    if code != 0:
        raise BenchError(f"{name}: ngspice exit {code}; see {log}")
    check_log(name, log.read_text(errors="replace"), log)
    return log


def figures(path, names):
    values = model_fit.read_figures([path], names)
    missing = [n for n in names if n not in values]
    if missing:
        raise BenchError(f"{path.name}: no figure {', '.join(missing)}")
    return {n: values[n] for n in names}


def source():
    """The run's words for the parameter file's header."""
    words = f"signoff sim signoff/jasmine.toml model --corner {os.environ['SIGNOFF_CORNER']}"
    try:
        commit, changes = run_record.checkout(ROOT)
        words += f", commit {commit}{' with changes' if changes else ''}"
    except run_record.RecordError:
        words += ", outside a git checkout"
    return words


def run(command, work, what):
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{what} failed (exit {result.returncode}):\n"
                         f"{result.stdout}{result.stderr}")
    return result.stdout


def deck_setting(deck):
    """(range_hi, ISET in A) from the deck's .param line."""
    path = ROOT / "benches" / f"{deck}.sp"
    try:
        text = path.read_text()
    except OSError as e:
        raise BenchError(f"cannot read {path}: {e.strerror}") from None
    setting = {}
    for line in re.findall(r"^\.param\b(.*)$", text, re.I | re.M):
        setting.update((k.lower(), v) for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", line))
    if setting.get("rhi") not in ("0", "1") or "iset" not in setting:
        raise BenchError(f"{path}: no .param rhi=0|1 and iset=")
    try:
        return int(setting["rhi"]), iset_arg.parse(setting["iset"])
    except ValueError as e:
        raise BenchError(f"{path}: {e}") from None


def full_scale(range_hi):
    """The range's full-scale current (A): 10 uA * R1 / R2."""
    return FULL_SCALE_ISET * R1_NOM / (R2HI_NOM if range_hi else R2LO_NOM)


def agreement(model, transistor, scale):
    """The larger over the two phases of |I_model - I_transistor| in % of the
    full-scale current scale (A). Both give a phase's current as the mean of
    |ie|, so that the two currents of a phase carry the same sign and their
    difference is signed."""
    difference = []
    for phase in ("i_cath_ua", "i_anod_ua"):
        for side in (model, transistor):
            if phase not in side or not side[phase] > 0:
                raise BenchError(f"no positive {phase} to compare")
        difference.append(abs(model[phase] - transistor[phase]))
    return max(difference) * 1e-6 / scale * 100


def main(argv):
    if argv not in ([], ["--model-only"]):
        raise BenchError(f"unknown arguments {' '.join(argv)}: use --model-only or none")
    model_only = argv == ["--model-only"]
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    work = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))

    # Sequencer for the transistor channel, bench build of the short
    vvp = work / "jasmine_seq_bench.vvp"
    run(["iverilog", "-g2012", "-P", "jasmine_seq.SHORT_CYC=20", "-o", str(vvp),
         str(ROOT / "rtl/jasmine_seq.sv")], work, "iverilog (sequencer)")

    # Block runs and the fit
    logs = [ngspice(deck, write_deck(deck, deck, work, header, netlist, vvp), work)
            for deck in BLOCK_DECKS]
    params = work / f"params_{corner}.txt"
    params.write_text(model_fit.fit(model_fit.read_figures(logs), corner=corner, vdd=vdd,
                                    runs=[f"{p.stem} ({BLOCK_DECKS[p.stem]})" for p in logs],
                                    source=source()))

    # Model and transistors on each range
    printed = {}
    for name, deck in CHANNEL_DECKS.items():
        range_hi, iset = deck_setting(deck)
        model = model_pulse(work, name, params, range_hi, iset, vdd)
        prefix = "" if name == "hi" else f"{name}_"
        printed.update({f"{prefix}{k}": v for k, v in model.items()})
        if model_only:
            continue
        transistor = channel_pulse(work, deck, header, netlist, vvp)
        printed.update({f"transistor_{prefix}{k}": v for k, v in transistor.items()})
        printed[f"agree_{prefix}pct"] = agreement(model, transistor, full_scale(range_hi))

    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    if not all(math.isfinite(v) for v in printed.values()):
        raise BenchError("a figure is not finite")


def model_pulse(work, name, params, range_hi, iset, vdd):
    """One pulse of the sequencer into the model: the model's figures."""
    model_vvp = work / f"jasmine_pulse_{name}.vvp"
    run(["iverilog", "-g2012", "-P", f"jasmine_pulse_tb.RANGE_HI={range_hi}", "-o",
         str(model_vvp)] + [str(ROOT / f) for f in MODEL_FILES], work, "iverilog (model)")
    out = run(["vvp", "-n", str(model_vvp), f"+params={params}", f"+iset={iset:g}",
               f"+vdd={vdd:g}"], work, f"model run ({name})")
    log = work / f"model_{name}.log"
    log.write_text(out)
    return figures(log, ("i_cath_ua", "i_anod_ua", "err_pct", "imbalance_pct", "droop_uv_1ms"))


def channel_pulse(work, deck, header, netlist, vvp):
    """One pulse of the transistor channel: its figures."""
    data = work / "channel.dat"
    data.unlink(missing_ok=True)
    ngspice(deck, write_deck(deck, deck, work, header, netlist, vvp), work)
    if not data.is_file():
        raise BenchError(f"{deck}: ngspice wrote no channel.dat")
    kept = data.rename(work / f"{deck}.dat")
    measured = run([sys.executable, str(ROOT / "tools/jasmine_measure.py"), "channel",
                    str(kept)], work, f"jasmine_measure ({deck})")
    log = work / f"{deck}_figures.log"
    log.write_text(measured)
    return figures(log, ("err_pct", "i_cath_ua", "i_anod_ua", "imbalance_pct"))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, model_fit.FitError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
