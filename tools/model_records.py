"""Long records on the Verilog-A model, outside CI."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from tutti.datafile import NUMBER, DataError, read_table
from tutti.measure import MeasureError, integrate_noise, thd_percent, tone_amplitude
from tutti.model_bench import PARAMETERS
from tutti.post import NOISE_BAND, PILOT_FREQ, THD_FREQ

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/tutti.toml"
OSDI = "build/model/tutti_biquad.osdi"
OUT = "build/records"
CORNERS = ("tt", "ss_cold", "ff_hot")

# Two simulations at a time, each on one thread
WORKERS = 2

INPUT_DC = 2.5e-6

# code pin high level, equal to the model's vsel, on the pin of the untrimmed code 64
SELECT_LEVEL = 1.8

# THD record
THD_AMPLITUDES = tuple(float(value) for value in np.geomspace(0.1e-6, 2.4e-6, 14))
SPEC_AMPLITUDE = 0.99e-6  # 0.7 uA rms, as the thd bench
THD_LEVELS = (1.0, 2.0)
THD_DOC = "doc/model_thd.md"
THD_PNG = "doc/model_thd.png"

# Pilot record
PILOT_AMPLITUDE = 0.3e-6
PILOT_SETTLE = 1e-3
PILOT_WINDOW = 1e-3
PILOT_WINDOWS = 20
PILOT_MAX_STEP = 50e-9
NOISE_STEP = 0.2e-6
NOISE_SEED = 150
PILOT_DOC = "doc/model_pilot.md"
PILOT_PNG = "doc/model_pilot.png"


class RecordError(RuntimeError):
    """A run of a record failed or left no usable result."""


class SignoffRun(NamedTuple):
    command: list
    figures: dict
    rows: list
    folder: Path


class Spread(NamedTuple):
    mean: float
    std_pct: float
    worst_pct: float
    std_db: float
    worst_db: float


# signoff sim

# signoff sim shows at most 30 figures of a run and ends its line with "and N more"
SHORTENED = re.compile(r"^(?P<part>.*) and (?P<count>[1-9]\d*) more$")
LOGGED_FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*) = (?P<value>\S+)$")


def parse_signoff(bench, corner, returncode, stdout, stderr):
    """Figures and row verdicts that `signoff sim` printed for one bench at one corner.

    The third value is how many figures signoff left off its line, which the run's own log holds.
    """
    problems = []
    figures = None
    hidden = 0
    rows = []
    lead = f"{bench} {corner}: "

    for line in stdout.splitlines():
        text = line.strip()
        if not text or text.startswith("Not a sign-off."):
            continue
        if text.startswith(lead) and figures is None:
            figures = {}
            parts = text[len(lead):].split(", ")
            if match := SHORTENED.fullmatch(parts[-1]):
                parts[-1], hidden = match["part"], int(match["count"])
            for part in parts:
                name, equals, value = part.partition("=")
                if not equals or not name.isidentifier() or not NUMBER.fullmatch(value):
                    problems.append(f"unreadable figure '{part}'")
                    continue
                figures[name] = float(value)
        elif text.startswith("row ") and ", " in text:
            name, verdict = text[4:].split(", ", 1)
            rows.append((name, verdict))
        else:
            problems.append(f"unparsed line '{text}'")

    if figures is None:
        problems.append(f"no figures for {bench} at {corner}")
    if stderr.strip():
        problems.append(f"stderr: {' '.join(stderr.split())}")
    missed = any(not verdict.startswith("met") for _, verdict in rows)
    if returncode not in (0, 1) or (returncode == 1 and not missed):
        problems.append(f"exit status {returncode}")
    if problems:
        raise RecordError(f"signoff sim {bench} --corner {corner}: {'; '.join(problems)}")
    return figures, rows, hidden


def logged_figures(path, shown, hidden):
    """Every figure of a run from its log, which must agree with the ones signoff showed."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path.name}: cannot be read ({error.strerror})") from None

    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LOGGED_FIGURE.fullmatch(line.strip())
        if not match or not NUMBER.fullmatch(match["value"]):
            raise RecordError(f"{path.name}: line {number} is not 'name = number': {line.strip()}")
        if match["name"] in figures:
            raise RecordError(f"{path.name}: {match['name']} printed twice")
        figures[match["name"]] = float(match["value"])

    if len(figures) != len(shown) + hidden:
        raise RecordError(f"{path.name}: {len(figures)} figures, signoff showed {len(shown)} and {hidden} more")
    for name, value in shown.items():
        # signoff rounds to five significant digits
        if name not in figures or not math.isclose(figures[name], value, rel_tol=1e-4, abs_tol=1e-12):
            raise RecordError(f"{path.name}: {name} disagrees with signoff's {value:g}")
    return figures


def run_signoff(bench, corner, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
               "--out", str(out.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures, rows, hidden = parse_signoff(bench, corner, done.returncode, done.stdout, done.stderr)
    folder = out / "spec" / bench / corner
    if hidden:
        figures = logged_figures(folder / "command.log", figures, hidden)
    return SignoffRun(command, figures, rows, folder)


def signoff_figure(run, name):
    if name not in run.figures:
        raise RecordError(f"signoff sim {run.command[3]} printed no figure {name}")
    return run.figures[name]


def read_parameters(path):
    """Model parameters from the model bench's `name value` lines, every one exactly once."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"{path.name}: cannot be read ({error.strerror})") from None

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or not NUMBER.fullmatch(fields[1]):
            raise DataError(f"{path.name}: line {number} is not 'name value': '{line.strip()}'")
        name, value = fields[0], float(fields[1])
        if name not in PARAMETERS:
            raise DataError(f"{path.name}: line {number} names no model parameter ('{name}')")
        if name in values:
            raise DataError(f"{path.name}: {name} appears twice")
        values[name] = value

    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise DataError(f"{path.name}: no value for {', '.join(missing)}")
    return values


# ngspice decks on the model

DECK = """* tutti-pilot model, {title}
.include {header}
.include {root}/benches/supply.inc
.include {root}/benches/loads.inc
{options}
* photodiode
{sources}
CPD vpd iin 2p
RPD vpd iin 10Meg
{extra}
VCODE on 0 {select}
NBQ iin vpd ilp ibp vss 0 0 0 0 0 0 on tutti_model
.model tutti_model tutti_biquad {parameters}

.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""

SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"

# Log lines that make a run's results worthless
LOG_FAILURE_STARTS = ("error", "fatal")
LOG_FAILURE_MARKS = ("simulation(s) aborted", "timestep too small", "no such command", "unable to open")


def deck_text(title, header, parameters, sources, analysis, options="", extra=""):
    return DECK.format(
        title=title, header=header, root=ROOT, options=options, sources=sources, extra=extra,
        select=SELECT_LEVEL, osdi=ROOT / OSDI, analysis=analysis,
        parameters=" ".join(f"{name}={parameters[name]:.9e}" for name in PARAMETERS),
    )


def run_ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT)
    failed = [line.strip()[:160] for line in log.read_text(errors="replace").splitlines()
              if line.strip().lower().startswith(LOG_FAILURE_STARTS)
              or any(mark in line.lower() for mark in LOG_FAILURE_MARKS)]
    if done.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit status {done.returncode}"
        raise RecordError(f"ngspice {folder.name}/{name}.sp: {reason}")


def photodiode(amplitude, frequency):
    return f"IPD vpd iin DC {INPUT_DC:.6e} SIN({INPUT_DC:.6e} {amplitude:.6e} {frequency:g})"


def model_thd(folder, header, parameters, index, amplitude):
    name = f"thd_{index:02d}"
    analysis = (f"save i(vilp)\ntran 0.5u 1.3m 0 0.5u\nlet ilp = i(vilp)\nwrdata {name}.dat ilp")
    text = deck_text(f"LP THD at {amplitude * 1e6:.4g} uA peak", header, parameters,
                     photodiode(amplitude, THD_FREQ), analysis,
                     options=".options reltol=1e-4 abstol=1e-13")
    run_ngspice(folder, name, text)
    data = read_table(folder / f"{name}.dat", ["time", "ilp"], min_rows=2)
    thd = thd_percent(data["time"], data["ilp"], THD_FREQ)
    if not thd > 0:
        raise RecordError(f"{name}.dat: THD is exactly {thd:g}, the model makes no harmonics")
    return thd


def model_noise(folder, header, parameters):
    """Input-referred noise of the model's LP output over the noise band, and its op output current."""
    analysis = ("op\nlet ilp = i(vilp)\nwrdata model_op.dat ilp\n"
                "noise v(nlp) ipd dec 20 500 300k\nsetplot noise1\nlet inoise = inoise_spectrum\n"
                "wrdata model_noise.dat inoise")
    text = deck_text("input-referred noise of the LP output", header, parameters,
                     f"IPD vpd iin DC {INPUT_DC:.6e} AC 1", analysis,
                     extra="* LP ammeter current as a voltage for .noise, 1 V/A\nHLP nlp 0 VILP 1\n")
    run_ngspice(folder, "model_noise", text)
    ilp = float(read_table(folder / "model_op.dat", ["ilp"], rows=1)["ilp"][0])
    check_operating_point(ilp)
    data = read_table(folder / "model_noise.dat", ["frequency", "inoise"], min_rows=10)
    return integrate_noise(data["frequency"], data["inoise"], *NOISE_BAND), ilp


def check_operating_point(ilp):
    # The specification's LP DC gain window, 0 +/- 0.5 dB, tells a wrong operating point from a right one.
    if not ilp > 0 or abs(20.0 * math.log10(ilp / INPUT_DC)) > 0.5:
        raise RecordError(f"model operating point: ilp = {ilp * 1e6:.4g} uA at {INPUT_DC * 1e6:g} uA in, "
                          f"outside 0 +/- 0.5 dB of LP DC gain")


# THD measurements

def amplitude_at_thd(amplitudes, thd, level):
    """Amplitude where THD first rises through level, interpolated on log scales, or None if it never does."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    thd = np.asarray(thd, dtype=float)
    if amplitudes.ndim != 1 or len(amplitudes) < 2:
        raise MeasureError("THD sweep needs at least two amplitudes")
    if thd.shape != amplitudes.shape:
        raise MeasureError("THD sweep columns differ in length")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(thd))):
        raise MeasureError("THD sweep holds a value that is not finite")
    if np.any(amplitudes <= 0) or np.any(thd <= 0):
        raise MeasureError("THD sweep holds an amplitude or THD at or below zero")
    if np.any(np.diff(amplitudes) <= 0):
        raise MeasureError("THD sweep amplitudes are not strictly increasing")
    if thd[0] >= level:
        raise MeasureError(f"THD is already {thd[0]:.4g}% at the smallest amplitude, not below {level:g}%")

    above = np.flatnonzero(thd >= level)
    if len(above) == 0:
        return None
    index = int(above[0])
    x = np.log(amplitudes[index - 1:index + 1])
    y = np.log(thd[index - 1:index + 1])
    share = (math.log(level) - y[0]) / (y[1] - y[0])
    return float(math.exp(x[0] + share * (x[1] - x[0])))


def dynamic_range_db(amplitude_peak, noise_rms):
    if not (amplitude_peak > 0 and noise_rms > 0):
        raise MeasureError("dynamic range needs a positive amplitude and noise")
    return 20.0 * math.log10(amplitude_peak / math.sqrt(2.0) / noise_rms)


# Pilot measurements

def density_at(f, density, frequency):
    """A noise density interpolated on log scales at one frequency inside the sweep."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.ndim != 1 or len(f) < 2 or density.shape != f.shape:
        raise MeasureError("noise sweep needs two equal columns of at least two points")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("noise sweep frequencies are not positive and strictly increasing")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise MeasureError("noise density at or below zero or not finite")
    if not f[0] <= frequency <= f[-1]:
        raise MeasureError(f"noise sweep {f[0]:.4g} to {f[-1]:.4g} Hz does not contain {frequency:.4g} Hz")
    return float(np.exp(np.interp(np.log(frequency), np.log(f), np.log(density))))


def noise_samples(density, step, count, seed, frequency):
    """Seeded samples for a PWL current whose density at frequency is density (A/sqrt(Hz), one-sided).

    Straight lines between independent samples give a one-sided density of
    2 sigma^2 step sinc(f step)^4, so sigma is set for the wanted level at frequency.
    """
    if not (density > 0 and step > 0 and count >= 2):
        raise MeasureError("noise samples need a positive density and step, and two samples")
    sigma = density / (np.sinc(frequency * step) ** 2 * math.sqrt(2.0 * step))
    return sigma * np.random.default_rng(seed).standard_normal(count)


def pwl_edge(step, frequency, drop_db):
    """Frequency above which the PWL density lies more than drop_db under its level at frequency."""
    reference = np.sinc(frequency * step) ** 4
    grid = np.linspace(frequency, 1.0 / step, 200001)
    below = np.flatnonzero(10.0 * np.log10(np.sinc(grid * step) ** 4 / reference) < -drop_db)
    if len(below) == 0:
        raise MeasureError(f"PWL density never falls {drop_db:g} dB below its level")
    return float(grid[below[0]])


def window_tones(t, y, frequency, start, window, count, points_per_period=128):
    """Tone amplitude at frequency in each of count windows from start, each a whole number of periods."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    periods = window * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"window of {window * 1e6:.4g} us is not a whole number of periods")
    periods = int(round(periods))
    if t.ndim != 1 or len(t) < 2 or y.shape != t.shape:
        raise MeasureError("record needs two equal columns of at least two points")
    if np.any(np.diff(t) < 0):
        raise MeasureError("record time runs backwards")
    end = start + count * window
    if t[0] > start or t[-1] < end * (1.0 - 1e-12):
        raise MeasureError(f"record {t[0] * 1e3:.4g} to {t[-1] * 1e3:.4g} ms does not cover "
                           f"{start * 1e3:.4g} to {end * 1e3:.4g} ms")

    samples = periods * points_per_period
    tones = []
    for k in range(count):
        grid = start + k * window + np.arange(samples + 1) * (window / samples)
        grid[-1] = min(grid[-1], t[-1])
        tones.append(tone_amplitude(grid, np.interp(grid, t, y), frequency, periods=periods,
                                    min_periods=periods, points_per_period=points_per_period))
    return np.array(tones)


def spread(tones):
    tones = np.asarray(tones, dtype=float)
    if len(tones) < 2:
        raise MeasureError("spread needs at least two windows")
    if not (np.all(np.isfinite(tones)) and np.all(tones > 0)):
        raise MeasureError("recovered tone at or below zero or not finite")
    mean = float(np.mean(tones))
    ratio = tones / mean
    level_db = 20.0 * np.log10(ratio)
    return Spread(mean, float(100.0 * np.std(ratio, ddof=1)), float(100.0 * np.max(np.abs(ratio - 1.0))),
                  float(np.std(level_db, ddof=1)), float(np.max(np.abs(level_db))))


# Running both records

def parallel(jobs):
    """Run (key, function, args) jobs two at a time; each result is a value or the error it raised."""
    def attempt(function, args):
        try:
            return function(*args), None
        except (RecordError, DataError, MeasureError, OSError) as error:
            return None, str(error)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [(key, pool.submit(attempt, function, args)) for key, function, args in jobs]
        return {key: future.result() for key, future in futures}


def fresh_folder(name):
    folder = ROOT / OUT / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def check_tools():
    missing = [tool for tool in ("signoff", "ngspice") if not shutil.which(tool)]
    if missing:
        raise RecordError(f"{' and '.join(missing)} not on PATH")
    if not (ROOT / OSDI).is_file():
        raise RecordError(f"{OSDI} is missing (make model)")


def signoff_runs(folder, corners, benches):
    jobs = [((corner, bench), run_signoff, (bench, corner, folder / corner / bench))
            for corner in corners for bench in benches]
    return parallel(jobs)


def model_inputs(model_run):
    parameters = read_parameters(model_run.folder / "model_parameters.txt")
    header = model_run.folder / "header.spice"
    if not header.is_file():
        raise RecordError(f"model bench left no header.spice in {model_run.folder}")
    return parameters, header


def thd_record(corners):
    folder = fresh_folder("model_thd")
    check_tools()
    runs = signoff_runs(folder, corners, ("model", "thd", "noise"))

    amplitudes = sorted(set(THD_AMPLITUDES) | {SPEC_AMPLITUDE})
    results = {}
    jobs = []
    for corner in corners:
        result = {"runs": {bench: runs[(corner, bench)] for bench in ("model", "thd", "noise")}, "errors": []}
        results[corner] = result
        model_run, error = result["runs"]["model"]
        if error:
            result["errors"].append(error)
            continue
        try:
            parameters, header = model_inputs(model_run)
        except (RecordError, DataError) as error:
            result["errors"].append(str(error))
            continue
        decks = folder / corner / "decks"
        jobs += [((corner, index), model_thd, (decks, header, parameters, index, amplitude))
                 for index, amplitude in enumerate(amplitudes)]
        jobs.append(((corner, "noise"), model_noise, (decks, header, parameters)))
    done = parallel(jobs)

    for corner, result in results.items():
        for bench in ("thd", "noise"):
            if result["runs"][bench][1]:
                result["errors"].append(result["runs"][bench][1])
        if result["runs"]["model"][1] or (corner, "noise") not in done:
            continue
        sweep = [done[(corner, index)] for index in range(len(amplitudes))]
        result["errors"] += [error for _, error in sweep if error]
        if all(error is None for _, error in sweep):
            result["thd"] = [value for value, _ in sweep]
            result["spec_thd"] = result["thd"][amplitudes.index(SPEC_AMPLITUDE)]
            try:
                for level in THD_LEVELS:
                    result[f"at_{level:g}"] = amplitude_at_thd(amplitudes, result["thd"], level)
            except MeasureError as error:
                result["errors"].append(f"THD sweep: {error}")
        noise, error = done[(corner, "noise")]
        if error:
            result["errors"].append(error)
        else:
            result["model_noise"], result["model_ilp"] = noise

    write_thd_doc(results, amplitudes)
    plot_thd(results, amplitudes)
    return 0 if all(not result["errors"] for result in results.values()) else 1


def pilot_deck(folder, header, parameters, density, quiet):
    name = "pilot_quiet" if quiet else "pilot"
    stop = PILOT_SETTLE + PILOT_WINDOWS * PILOT_WINDOW
    sources = photodiode(PILOT_AMPLITUDE, PILOT_FREQ)
    if not quiet:
        count = int(round(stop / NOISE_STEP)) + 1
        values = noise_samples(density, NOISE_STEP, count, NOISE_SEED, PILOT_FREQ)
        pairs = [f"{k * NOISE_STEP:.7e} {value:.6e}" for k, value in enumerate(values)]
        lines = ["* input current noise, seeded PWL", "INOISE vpd iin PWL("]
        lines += ["+ " + " ".join(pairs[k:k + 4]) for k in range(0, len(pairs), 4)]
        lines.append("+ )")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "input_noise.inc").write_text("\n".join(lines) + "\n")
        sources += "\n.include input_noise.inc"
    analysis = (f"save i(vibp)\ntran {PILOT_MAX_STEP:g} {stop:g} 0 {PILOT_MAX_STEP:g}\n"
                f"let ibp = i(vibp)\nwrdata {name}.dat ibp")
    title = "pilot tone record" + ("" if quiet else " with input noise")
    text = deck_text(title, header, parameters, sources, analysis, options=".options reltol=1e-4 abstol=1e-13")
    run_ngspice(folder, name, text)
    data = read_table(folder / f"{name}.dat", ["time", "ibp"], min_rows=2)
    return window_tones(data["time"], data["ibp"], PILOT_FREQ, PILOT_SETTLE, PILOT_WINDOW, PILOT_WINDOWS)


def pilot_record(corners):
    folder = fresh_folder("model_pilot")
    check_tools()
    runs = signoff_runs(folder, corners, ("model", "noise"))

    results = {}
    jobs = []
    for corner in corners:
        result = {"runs": {bench: runs[(corner, bench)] for bench in ("model", "noise")}, "errors": []}
        results[corner] = result
        failed = [error for _, error in result["runs"].values() if error]
        if failed:
            result["errors"] += failed
            continue
        try:
            parameters, header = model_inputs(result["runs"]["model"][0])
            noise_run = result["runs"]["noise"][0]
            data = read_table(noise_run.folder / "noise.dat", ["frequency", "inoise"], min_rows=10)
            result["density"] = density_at(data["frequency"], data["inoise"], PILOT_FREQ)
            result["in_noise"] = signoff_figure(noise_run, "in_noise_na") * 1e-9
        except (RecordError, DataError, MeasureError) as error:
            result["errors"].append(str(error))
            continue
        decks = folder / corner / "decks"
        for quiet in (False, True):
            jobs.append(((corner, quiet), pilot_deck, (decks, header, parameters, result["density"], quiet)))
    done = parallel(jobs)

    for corner, result in results.items():
        for quiet, key in ((False, "noisy"), (True, "quiet")):
            if (corner, quiet) not in done:
                continue
            tones, error = done[(corner, quiet)]
            if error:
                result["errors"].append(error)
                continue
            try:
                result[key] = (tones, spread(tones))
            except MeasureError as error:
                result["errors"].append(f"{'quiet' if quiet else 'noisy'} record: {error}")

    write_pilot_doc(results)
    plot_pilot(results)
    return 0 if all(not result["errors"] for result in results.values()) else 1


# Documents

def _cell(text):
    return str(text).replace("|", "\\|")


def _commands(results):
    lines = ["```"]
    for result in results.values():
        for run, _ in result["runs"].values():
            if run:
                lines.append(" ".join(run.command))
    lines.append("```")
    return lines


def _failures(results):
    lines = []
    for corner, result in results.items():
        lines += [f"- {corner}: {_cell(error)}" for error in result["errors"]]
    return lines


def _model_row(result):
    run, error = result["runs"]["model"]
    if error:
        return "model bench failed"
    verdicts = "; ".join(f"{name} {verdict}" for name, verdict in run.rows) or "no row printed"
    return verdicts


def _point(result, level):
    key = f"at_{level:g}"
    if key not in result:
        return "no sweep"
    if result[key] is None:
        return f"not reached within {max(THD_AMPLITUDES) * 1e6:.2g} uA peak"
    return f"{result[key] * 1e6:.3g} uA peak ({result[key] / math.sqrt(2.0) * 1e6:.3g} rms)"


def _range(result, level, noise):
    key = f"at_{level:g}"
    if key not in result or noise is None:
        return "no figure"
    if result[key] is None:
        return f"above {dynamic_range_db(max(THD_AMPLITUDES), noise):.1f}"
    return f"{dynamic_range_db(result[key], noise):.1f}"


def _transistor_figure(result, bench, name):
    run, error = result["runs"][bench]
    if error or name not in run.figures:
        return None
    return run.figures[name]


def thd_remarks(results):
    """Sentences on the figures of the results table that the table alone does not say."""
    remarks = []
    spec = {corner: result["spec_thd"] for corner, result in results.items() if "spec_thd" in result}
    if spec:
        worst = max(spec, key=spec.get)
        limits = [f"{level:g}%" for level in THD_LEVELS if spec[worst] > level]
        verdict = (f"above the specification's {' and '.join(limits)}" if limits
                   else f"within the specification's 2% limit and its 1% stretch")
        remarks.append(f"At 0.7 uA rms the model's THD is highest at {worst} ({spec[worst]:.3g}%), {verdict}. "
                       "The rows themselves are judged on the transistors' thd bench.")
    ratios = {}
    for corner, result in results.items():
        transistors = _transistor_figure(result, "noise", "in_noise_na")
        if transistors and "model_noise" in result:
            ratios[corner] = result["model_noise"] * 1e9 / transistors
    if ratios:
        parts = _joined([f"{ratio:.2f} at {corner}" for corner, ratio in ratios.items()])
        remarks.append(f"The ratio of the model's input-referred noise to the transistors' is {parts}.")
        if max(ratios.values()) > 1.0:
            remarks.append("The model carries independent noise sources at X1 and X2, fitted to short-circuit "
                           "currents, so noise that reaches both nodes from one source (the bias lines) counts in "
                           "full, where in the transistors part of it cancels at the LP output.")
        remarks.append("The noise row is judged on the transistors, and their noise gives the design's dynamic range.")
    return [" ".join(remarks)] if remarks else []


def _joined(parts):
    return parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]


def write_thd_doc(results, amplitudes):
    corners = list(results)
    lines = [
        "# THD of the Verilog-A model against amplitude",
        "",
        "Generated by `make model-thd` (tools/model_records.py), which overwrites this file and doc/model_thd.png.",
        "",
        "At each corner the model bench of signoff/tutti.toml fits the Verilog-A model to block runs of the "
        "extracted core, and the model then runs in ngspice with the thd bench's photodiode and loads: "
        f"a 10 kHz tone on {INPUT_DC * 1e6:g} uA DC, {len(amplitudes)} amplitudes from "
        f"{min(amplitudes) * 1e6:g} to {max(amplitudes) * 1e6:g} uA peak ({len(THD_AMPLITUDES)} log spaced, "
        f"plus the thd bench's "
        f"{SPEC_AMPLITUDE * 1e6:g} uA peak, which is 0.7 uA rms), and the LP THD of harmonics 2 to 10 over the "
        "last 10 periods of a 1.3 ms record. "
        "The transistors' THD and input-referred noise are the thd and noise benches of the same configuration "
        "at the same corner, on the extracted core with the bias and decoder as schematic. "
        "The model's own noise comes from .noise on the model deck, referred to the input through the LP output "
        "as the noise bench does, over the same 1 to 150 kHz band. "
        "The dynamic range is the rms input at the THD level over that noise. "
        "Where the THD level is not reached within the sweep, the range is given as a bound at the largest "
        "amplitude.",
        "",
        "## Results",
        "",
        "| Corner | THD at 0.7 uA rms, model (%) | THD at 0.7 uA rms, transistors (%) | 1% THD point | 2% THD point "
        "| Noise, transistors (nA rms) | Noise, model (nA rms) | DR at 1%, transistor noise (dB) "
        "| DR at 2%, transistor noise (dB) | DR at 1%, model noise (dB) | DR at 2%, model noise (dB) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        result = results[corner]
        spec_thd = f"{result['spec_thd']:.3g}" if "spec_thd" in result else "no figure"
        transistor_thd = _transistor_figure(result, "thd", "lp_thd_pct")
        transistor_noise = _transistor_figure(result, "noise", "in_noise_na")
        noise_t = transistor_noise * 1e-9 if transistor_noise is not None else None
        noise_m = result.get("model_noise")
        lines.append(
            f"| {corner} | {spec_thd} | {'no figure' if transistor_thd is None else f'{transistor_thd:.3g}'} "
            f"| {_point(result, 1.0)} | {_point(result, 2.0)} "
            f"| {'no figure' if noise_t is None else f'{transistor_noise:.3g}'} "
            f"| {'no figure' if noise_m is None else f'{noise_m * 1e9:.3g}'} "
            f"| {_range(result, 1.0, noise_t)} | {_range(result, 2.0, noise_t)} "
            f"| {_range(result, 1.0, noise_m)} | {_range(result, 2.0, noise_m)} |")

    lines += [""] + thd_remarks(results)
    lines += ["", "## Sweep", "", "| Amplitude (uA peak) | Amplitude (uA rms) | "
              + " | ".join(f"THD at {corner} (%)" for corner in corners) + " |",
              "|---|---|" + "---|" * len(corners)]
    for index, amplitude in enumerate(amplitudes):
        cells = [f"{results[corner]['thd'][index]:.4g}" if "thd" in results[corner] else "no figure"
                 for corner in corners]
        lines.append(f"| {amplitude * 1e6:.3g} | {amplitude / math.sqrt(2.0) * 1e6:.3g} | {' | '.join(cells)} |")

    lines += ["", "## Model fit", ""]
    lines += ["The model bench's own row at each corner, which compares the fitted model with the transistors "
              "on LP cutoff:", ""]
    lines += [f"- {corner}: {_cell(_model_row(results[corner]))}" for corner in corners]
    operating = [f"{corner} {results[corner]['model_ilp'] * 1e6:.4g} uA" for corner in corners
                 if "model_ilp" in results[corner]]
    if operating:
        lines += ["", f"The model's operating point gives ilp of {', '.join(operating)} at {INPUT_DC * 1e6:g} uA in."]

    failures = _failures(results)
    lines += ["", "## Failures", ""]
    lines += failures if failures else ["Every run of this record finished and gave its figures."]
    lines += ["", "## Runs", "", "The sign-off runs, each in its own folder under build/records/model_thd/:", ""]
    lines += _commands(results)
    lines += ["", "The model decks are in build/records/model_thd/CORNER/decks/ and run "
              f"build/model/tutti_biquad.osdi from model/tutti_biquad.va, one ngspice thread each."]
    (ROOT / THD_DOC).write_text("\n".join(lines) + "\n")


def plot_thd(results, amplitudes):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for corner, result in results.items():
        if "thd" in result:
            line, = axis.loglog(np.array(amplitudes) * 1e6, result["thd"], marker="o", markersize=3,
                                label=f"model, {corner}")
            transistor = _transistor_figure(result, "thd", "lp_thd_pct")
            if transistor is not None:
                axis.plot([SPEC_AMPLITUDE * 1e6], [transistor], marker="x", markersize=7, linestyle="none",
                          color=line.get_color())
    for level in THD_LEVELS:
        axis.axhline(level, color="grey", linewidth=0.6, linestyle="--")
    axis.plot([], [], marker="x", linestyle="none", color="black", label="transistors, 0.7 uA rms")
    low, high = axis.get_ylim()
    axis.set_ylim(low, max(high, 3.0 * max(THD_LEVELS)))
    axis.set_xlabel("input amplitude (uA peak), 10 kHz on 2.5 uA")
    axis.set_ylabel("LP THD (%)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="upper left", fontsize=7)
    axis.set_title("LP THD of the Verilog-A model", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / THD_PNG)
    plt.close(figure)


def write_pilot_doc(results):
    corners = list(results)
    stop = PILOT_SETTLE + PILOT_WINDOWS * PILOT_WINDOW
    flat_1db = pwl_edge(NOISE_STEP, PILOT_FREQ, 1.0)
    flat_3db = pwl_edge(NOISE_STEP, PILOT_FREQ, 3.0)
    lines = [
        "# Pilot tone on the Verilog-A model under input noise",
        "",
        "Generated by `make model-pilot` (tools/model_records.py), which overwrites this file and "
        "doc/model_pilot.png.",
        "",
        "At each corner the model bench of signoff/tutti.toml fits the Verilog-A model to block runs of the "
        "extracted core, and the model then runs a long transient in ngspice with the pilot bench's photodiode "
        f"and loads: a {PILOT_FREQ / 1e3:g} kHz tone of {PILOT_AMPLITUDE * 1e6:g} uA peak on {INPUT_DC * 1e6:g} uA "
        f"DC for {stop * 1e3:g} ms. "
        "The model's own noise sources are silent in a transient, so the noise enters as a second current "
        "source beside the photodiode. "
        "It is a PWL of independent Gaussian samples from numpy's default_rng with the fixed seed "
        f"{NOISE_SEED}, one every {NOISE_STEP * 1e6:g} us. "
        "Every corner takes the same seed, so the windows follow one pattern whose size scales with the density. "
        "Its density at the pilot frequency is the transistors' input-referred density there, read from "
        "noise.dat of the noise bench at the same corner (referred through the LP output, extracted core). "
        "Straight lines between the samples shape the density by sinc^4, so it stays within 1 dB of that level "
        f"up to {flat_1db / 1e3:.0f} kHz and within 3 dB up to {flat_3db / 1e3:.0f} kHz. "
        f"The first {PILOT_SETTLE * 1e3:g} ms is left for settling. "
        f"The BP output (ibp) is then cut into {PILOT_WINDOWS} windows of {PILOT_WINDOW * 1e3:g} ms "
        f"({PILOT_WINDOW * PILOT_FREQ:g} periods each), and the tone is recovered in each by one DFT bin at "
        "the pilot frequency. "
        "The same record without the noise source gives the noiseless tone and the numerical floor of the "
        "method. The expected standard deviation is the density over the square root of the window, relative "
        "to the input tone.",
        "",
        "## Results",
        "",
        "| Corner | Noise density at 150 kHz, transistors (pA/sqrt(Hz)) | Mean BP tone (uA peak) | BP gain (dB) "
        "| Standard deviation (%) | Standard deviation (dB) | Worst deviation (%) | Worst deviation (dB) "
        "| Expected standard deviation (%) | Noiseless tone (uA peak) | Noiseless worst deviation (%) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        result = results[corner]
        density = f"{result['density'] * 1e12:.3g}" if "density" in result else "no figure"
        if "noisy" in result:
            _, noisy = result["noisy"]
            cells = [f"{noisy.mean * 1e6:.4g}", f"{20 * math.log10(noisy.mean / PILOT_AMPLITUDE):.3f}",
                     f"{noisy.std_pct:.3g}", f"{noisy.std_db:.3g}", f"{noisy.worst_pct:.3g}",
                     f"{noisy.worst_db:.3g}"]
        else:
            cells = ["record failed"] + ["no figure"] * 5
        expected = (f"{100.0 * result['density'] / math.sqrt(PILOT_WINDOW) / PILOT_AMPLITUDE:.3g}"
                    if "density" in result else "no figure")
        if "quiet" in result:
            _, quiet = result["quiet"]
            floor = [f"{quiet.mean * 1e6:.4g}", f"{quiet.worst_pct:.2g}"]
        else:
            floor = ["record failed", "no figure"]
        lines.append(f"| {corner} | {density} | {' | '.join(cells)} | {expected} | {' | '.join(floor)} |")

    lines += ["", "## Windows", "", "| Window (ms) | "
              + " | ".join(f"BP tone at {corner} (uA peak)" for corner in corners) + " |",
              "|---|" + "---|" * len(corners)]
    for k in range(PILOT_WINDOWS):
        begin = PILOT_SETTLE + k * PILOT_WINDOW
        cells = [f"{results[corner]['noisy'][0][k] * 1e6:.5g}" if "noisy" in results[corner] else "no figure"
                 for corner in corners]
        lines.append(f"| {begin * 1e3:g} to {(begin + PILOT_WINDOW) * 1e3:g} | {' | '.join(cells)} |")

    lines += ["", "## Model fit", "", "The model bench's own row at each corner:", ""]
    lines += [f"- {corner}: {_cell(_model_row(results[corner]))}" for corner in corners]
    in_band = [f"{corner} {results[corner]['in_noise'] * 1e9:.3g} nA" for corner in corners
               if "in_noise" in results[corner]]
    if in_band:
        lines += ["", "For reference, the noise bench's integrated input noise from 1 to 150 kHz is "
                  f"{', '.join(in_band)} rms."]

    failures = _failures(results)
    lines += ["", "## Failures", ""]
    lines += failures if failures else ["Every run of this record finished and gave its figures."]
    lines += ["", "## Runs", "", "The sign-off runs, each in its own folder under build/records/model_pilot/:", ""]
    lines += _commands(results)
    lines += ["", "The model decks (pilot.sp with input_noise.inc, and pilot_quiet.sp) are in "
              "build/records/model_pilot/CORNER/decks/ and run build/model/tutti_biquad.osdi from "
              f"model/tutti_biquad.va, one ngspice thread each, with a largest time step of "
              f"{PILOT_MAX_STEP * 1e9:g} ns."]
    (ROOT / PILOT_DOC).write_text("\n".join(lines) + "\n")


def plot_pilot(results):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    middles = PILOT_SETTLE + (np.arange(PILOT_WINDOWS) + 0.5) * PILOT_WINDOW
    for corner, result in results.items():
        if "noisy" in result:
            tones, summary = result["noisy"]
            axis.plot(middles * 1e3, 100.0 * (tones / summary.mean - 1.0), marker="o", markersize=3,
                      label=corner)
    axis.set_xlabel("window centre (ms)")
    axis.set_ylabel("BP tone against its mean (%)")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right", fontsize=7)
    axis.set_title(f"150 kHz pilot tone in {PILOT_WINDOW * 1e3:g} ms windows, model with input noise",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / PILOT_PNG)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records on the Verilog-A model.")
    parser.add_argument("record", choices=("thd", "pilot"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]

    try:
        status = thd_record(corners) if args.record == "thd" else pilot_record(corners)
    except RecordError as error:
        print(f"model-{args.record}: {error}", file=sys.stderr)
        return 1
    document = THD_DOC if args.record == "thd" else PILOT_DOC
    print(f"model-{args.record}: wrote {document}" + ("" if status == 0 else ", with failures"))
    return status


if __name__ == "__main__":
    sys.exit(main())
