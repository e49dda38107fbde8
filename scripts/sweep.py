#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sweep.py : model transfer over 20 dB at each corner
# ---------------------------------------------------------------------------

import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from ishrms import model                                  # noqa: E402
from ishrms.bench import BenchError, simulate              # noqa: E402
from ishrms.model_runs import (compile_model, model_deck,  # noqa: E402
                               model_reading)

CORNERS     = ("tt", "slow_cold", "fast_hot")
LEVELS_DB   = tuple(range(0, 21))
LAW_DB      = 1.0
RANGE_DB    = 14
JOBS        = 2

CARD   = re.compile(r"^# (\.model \S+ ishrms_model .*)$", re.MULTILINE)
LEAVES = re.compile(r"^# corner \S+: (.*)$", re.MULTILINE)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
TEMP   = re.compile(r"^\.temp\s+(\S+)", re.MULTILINE | re.IGNORECASE)


# ---------------------------------------------------------------------------
# Fitted parameters from the model bench
# ---------------------------------------------------------------------------

def run_fits(config, folder, corners):
    """The model bench at each corner, from the project's root, into folder (relative to it)."""
    command = ["signoff", "sim", str(config), "model", "--corner", ",".join(corners),
               "--out", str(folder), "-j", str(JOBS)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    (ROOT / folder / "sim.log").write_text(run.stdout + run.stderr)
    return " ".join(command)


def fitted_corner(folder, corner):
    """Parameters, drive, code, temperature and leaves of one corner's model bench run."""
    run = folder / "spec" / "model" / corner
    log = run / "command.log"
    if not log.is_file():
        raise BenchError(f"{log}: missing")
    text = log.read_text(errors="replace")
    cards = CARD.findall(text)
    if len(cards) != 1:
        raise BenchError(f"{log}: {len(cards)} model cards, one expected")
    values = dict(field.split("=", 1) for field in cards[0].split()[3:])
    try:
        fitted = model.Parameters(**{name: float(values[name]) for name in model.Parameters.__dataclass_fields__})
    except (KeyError, ValueError) as error:
        raise BenchError(f"{log}: model card unreadable ({error})") from None

    figures = {name: value for name, value in FIGURE.findall(text)}
    for name in ("agreement_db", "full_scale_v", "trim_code"):
        if name not in figures:
            raise BenchError(f"{log}: no figure {name}, so the bench did not finish")
    header = run / "header.spice"
    temps = TEMP.findall(header.read_text()) if header.is_file() else []
    if len(temps) != 1:
        raise BenchError(f"{header}: no single .temp line")
    leaves = LEAVES.findall(text)
    return {"fitted": fitted, "full_scale": float(figures["full_scale_v"]), "code": float(figures["trim_code"]),
            "agreement": float(figures["agreement_db"]), "temp": float(temps[0]), "header": header,
            "leaves": leaves[0] if leaves else "not stated"}


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

def model_point(folder, osdi, corner, setting, below):
    fitted = setting["fitted"]
    drive = setting["full_scale"] * 10 ** (-below / 20)
    preset = max(model.mean_square_current(fitted, drive, setting["code"]), 0.0)
    run = folder / corner / f"model{below}"
    simulate(run, model_deck(setting["header"], osdi, fitted, preset, drive))
    value = model_reading(run, fitted, setting["temp"])
    return value, model.pair_rms(drive, fitted.gm, fitted.compression, fitted.ib)


def sweep_rows(folder, osdi, settings, failures):
    jobs = {}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        for corner in settings:
            for below in LEVELS_DB:
                jobs[(corner, below)] = pool.submit(model_point, folder, osdi, corner, settings[corner], below)
    rows = []
    for corner in CORNERS:
        if corner in failures:
            rows += [{"corner": corner, "below_db": below, "model_db": "", "error_db": "",
                      "status": f"failed: {failures[corner]}"} for below in LEVELS_DB]
            continue
        results = {}
        for below in LEVELS_DB:
            try:
                results[below] = jobs[(corner, below)].result()
            except (BenchError, ValueError, OSError) as error:
                results[below] = error
        full = results[0] if not isinstance(results[0], Exception) else None
        for below in LEVELS_DB:
            result = results[below]
            if isinstance(result, Exception):
                rows.append({"corner": corner, "below_db": below, "model_db": "", "error_db": "",
                             "status": f"failed: {result}"})
                continue
            reading, ideal = result
            error = 20 * math.log10(reading / ideal)
            rows.append({"corner": corner, "below_db": below,
                         "model_db": f"{20 * math.log10(reading / full[0]):.4f}" if full else "",
                         "error_db": f"{error:.4f}", "status": "ok"})
    return rows


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def git(*arguments):
    run = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return run.stdout.strip() if run.returncode == 0 else None


def write_csv(path, rows):
    # No banner, because the datasheet reads the file as plain CSV. The
    # record beside it names the run.
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["corner", "below_db", "model_db", "error_db", "status"])
        writer.writeheader()
        writer.writerows(rows)


def write_plot(path, rows, stamp):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.0, 3.0), dpi=100)
    for corner in CORNERS:
        points = [(-row["below_db"], float(row["error_db"])) for row in rows
                  if row["corner"] == corner and row["error_db"] != ""]
        if points:
            axes.plot(*zip(*points), marker="o", markersize=3, label=corner)
    axes.axhspan(-LAW_DB, LAW_DB, color="0.9", zorder=0)
    axes.axvline(-RANGE_DB, color="0.5", linewidth=0.8, linestyle="--")
    axes.set_xlabel("level (dB re full scale)")
    axes.set_ylabel("error against RMS(I_IN) (dB)")
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.set_title("Model transfer, 100 MHz sine (scripts/sweep.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": f"sweep.png : generated by scripts/sweep.py, {stamp}"})


def worst(rows, corner, limit_db):
    errors = [abs(float(row["error_db"])) for row in rows
              if row["corner"] == corner and row["error_db"] != "" and row["below_db"] <= limit_db]
    failed = [row for row in rows if row["corner"] == corner and row["below_db"] <= limit_db and row["error_db"] == ""]
    if failed:
        return "failed"
    return f"{max(errors):.3f}"


def write_record(path, rows, settings, failures, command, stamp, config):
    lines = [".. ---------------------------------------------------------------------------",
             f".. sweep.rst : generated by scripts/sweep.py, {stamp}",
             ".. ---------------------------------------------------------------------------",
             "", "Model transfer sweep", "====================", "",
             "1. Run", "------", "",
             f"The figures were made by scripts/sweep.py ({stamp}). It ran ``{command}`` for the fitted",
             "parameters and then the Verilog-A model alone, in the detector's fixture, from full scale to",
             "20 dB below in 1 dB steps with a 100 MHz sine. They come from the model, with parameters fitted",
             f"by the model bench of {config} on block runs. The leaves of each fit are listed below.", ""]
    lines += ["The source of each corner's leaves is given in the following table.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Leaves"]
    for corner in CORNERS:
        lines += [f"   * - {corner}", f"     - {settings[corner]['leaves'] if corner in settings else 'fit failed'}"]

    lines += ["", "2. Fitted parameters", "--------------------", "",
              "The parameters that the model ran with are listed in the following table.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - scale", "     - residual (LSB)", "     - LSB (nA)", "     - I_B (uA)",
              "     - floor (uA)", "     - gm (uS)", "     - compression", "     - C_AV (pF)", "     - agreement (dB)"]
    for corner in CORNERS:
        if corner not in settings:
            lines += [f"   * - {corner}"] + ["     - failed"] * 9
            continue
        fitted, agreement = settings[corner]["fitted"], settings[corner]["agreement"]
        lines += [f"   * - {corner}", f"     - {fitted.scale:.4f}", f"     - {fitted.residual:+.3f}",
                  f"     - {fitted.lsb * 1e9:.2f}", f"     - {fitted.ib * 1e6:.2f}", f"     - {fitted.floor * 1e6:.3f}",
                  f"     - {fitted.gm * 1e6:.2f}", f"     - {fitted.compression:.4f}",
                  f"     - {fitted.c_av * 1e12:.2f}", f"     - {agreement:.3f}"]

    lines += ["", "3. Results", "----------", "",
              f"The largest deviation from the RMS law is given in the following table, over the "
              f"specification's {RANGE_DB} dB and over the whole 20 dB. Every point is in sweep.csv, "
              "generated by scripts/sweep.py in the same run, with status ok or failed and its reason.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", f"     - FS to -{RANGE_DB} dB (dB)", "     - FS to -20 dB (dB)"]
    for corner in CORNERS:
        lines += [f"   * - {corner}", f"     - {worst(rows, corner, RANGE_DB)}", f"     - {worst(rows, corner, 20)}"]
    for corner, reason in failures.items():
        lines += ["", f"The fit at {corner} failed: {reason}"]
    lines += ["", ".. image:: sweep.png", "   :alt: model error against the RMS law over 20 dB at each corner", ""]
    path.write_text("\n".join(lines))


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(description="Model transfer sweep over 20 dB at each corner")
    parser.add_argument("--config", default="signoff/ishrms.toml")
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--doc", default="doc/sweep")
    options = parser.parse_args(arguments)
    out, doc = ROOT / options.out, ROOT / options.doc
    out.mkdir(parents=True, exist_ok=True)
    doc.mkdir(parents=True, exist_ok=True)

    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--untracked-files=no")
    stamp = (f"run {datetime.date.today().isoformat()} at commit {commit}"
             + (" with uncommitted changes" if changed else ""))

    command = run_fits(options.config, Path(options.out) / "fit", CORNERS)
    settings, failures = {}, {}
    for corner in CORNERS:
        try:
            settings[corner] = fitted_corner(out / "fit", corner)
        except BenchError as error:
            failures[corner] = str(error)

    osdi = compile_model(out / "osdi")
    rows = sweep_rows(out / "runs", osdi, settings, failures)
    write_csv(doc / "sweep.csv", rows)
    write_plot(doc / "sweep.png", rows, stamp)
    write_record(doc / "sweep.rst", rows, settings, failures, command, stamp, options.config)
    bad = [row for row in rows if row["status"].startswith("failed")]
    print(f"sweep: {len(rows)} points, {len(bad)} failed, record in {options.doc}")
    return 1 if bad else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        sys.exit(1)
