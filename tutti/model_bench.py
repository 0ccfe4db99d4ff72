"""Model bench: fit the Verilog-A model to block runs of the core, compare LP cutoff and BP Q."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tutti.datafile import DataError
from tutti.measure import MeasureError, bandpass_q, cutoff_3db, integrate_noise
from tutti.model_fit import admittances, fit_law, fit_noise, loop_noise_shares, thermal_voltage
from tutti.post import NOISE_BAND, PostError, Run, check_bias_resistor_voltage

INPUT_CURRENT = 2.5e-6
LAW5_SWEEP = (0.25e-6, 5.0e-6, 0.125e-6)
LAW1_SPAN = 0.4
LAW1_STEPS = 20
CONDUCTANCE_FREQ = 1e3

# Capacitances are read near the cutoff. The bias lines reach the core through low-passes, and below
# their corner the lines follow X1 through the gates on them, which adds to C1.
CAPACITANCE_FREQ = 100e3
NOISE_TOP_FREQ = 100e3
LOOP_NOISE_TOP_FREQ = 300e3
PHOTODIODE_C = 2e-12
PHOTODIODE_G = 1e-7

MODEL_SOURCE = "model/tutti_biquad.va"
PLACEHOLDER = re.compile(r"@[A-Z0-9]+@")

# model parameters, in the order of the Verilog-A source
PARAMETERS = [
    "is1", "vt1", "n1", "g1", "c1",
    "k", "is5", "vt5", "n5", "iq", "g2", "c2", "cff", "tau5",
    "v1q", "v2q", "ioff",
    "sw1", "kf1", "sw2", "kf2", "swf",
]


class BenchError(RuntimeError):
    """A simulation or a compile step failed."""


class Bench:
    def __init__(self, root, directory, header, netlist, temperature):
        self.root = Path(root).resolve()
        self.directory = Path(directory).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.temperature = temperature
        self.run = Run(self.directory, temperature)

    @classmethod
    def from_environment(cls):
        run = Run.from_environment()
        files = {}
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            value = os.environ.get(name)
            if not value:
                raise PostError(f"{name} is not set")
            if not Path(value).is_file():
                raise PostError(f"{name} {value} is not a file")
            files[name] = value
        return cls(Path.cwd(), run.directory, files["SIGNOFF_HEADER"], files["SIGNOFF_NETLIST"],
                   run.temperature)

    # decks

    def _fill(self, name, values):
        source = self.root / "model" / name
        text = source.read_text()
        fixed = {"ROOT": str(self.root), "HEADER": str(self.header), "NETLIST": str(self.netlist)}
        for key, value in {**fixed, **values}.items():
            text = text.replace(f"@{key}@", value)
        left = PLACEHOLDER.search(text)
        if left:
            raise BenchError(f"{name}: placeholder {left.group(0)} left unfilled")
        (self.directory / name).write_text(text)

    def simulate(self, deck, **values):
        self._fill("core.inc", {})
        self._fill(f"{deck}.sp", values)
        log = self.directory / f"{deck}.log"
        with log.open("w") as stream:
            result = subprocess.run(
                ["ngspice", "-b", f"{deck}.sp"],
                cwd=self.directory,
                stdout=stream,
                stderr=subprocess.STDOUT,
            )
        text = log.read_text()
        failed = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal"))]
        if result.returncode != 0 or failed:
            reason = failed[0] if failed else f"exit status {result.returncode}"
            raise BenchError(f"ngspice {deck}.sp: {reason}")

    def compile_model(self):
        output = self.directory / "tutti_biquad.osdi"
        result = subprocess.run(
            ["openvaf", "--target_cpu", "generic", "-o", str(output), str(self.root / MODEL_SOURCE)],
            capture_output=True,
            text=True,
        )
        if result.returncode != 0 or not output.is_file():
            raise BenchError(f"openvaf {MODEL_SOURCE}: {result.stderr.strip() or 'no output'}")
        return output

    def table(self, filename, columns, **limits):
        return self.run.table(filename, columns, **limits)


def _amps(value):
    return f"{value:.6e}"


def response(table):
    """LP cutoff and BP Q of one ac run, from its frequency, lp and bp columns."""
    f = table["frequency"]
    return cutoff_3db(f, table["lp"]), bandpass_q(f, table["bp"])


def error_pct(model, transistors):
    """Signed error of a model figure in percent of the transistors' figure."""
    if not (math.isfinite(model) and math.isfinite(transistors) and model > 0 and transistors > 0):
        raise MeasureError(f"model {model:.4g} and transistors {transistors:.4g} are not both positive")
    return 100.0 * (model / transistors - 1.0)


def extract(bench):
    """Run the block decks and return the model parameters and the transistors' figures."""
    ut = thermal_voltage(bench.temperature)

    # operating point, MN5 law, LP and BP response
    bench.simulate("core_free", IIN=_amps(INPUT_CURRENT),
                   SWEEP5=" ".join(_amps(value) for value in LAW5_SWEEP))
    check_bias_resistor_voltage(bench.run, rows=1)
    op = bench.table("op.dat", ["v1", "v2", "ilp", "ibp"], rows=1)
    v1q, v2q = float(op["v1"][0]), float(op["v2"][0])
    ilp0, ibp0 = float(op["ilp"][0]), float(op["ibp"][0])
    if not (ilp0 > 0 and ibp0 > 0):
        raise MeasureError(f"op.dat: output currents {ilp0:.4g} and {ibp0:.4g} A are not positive")
    law5_data = bench.table("law5.dat", ["v2", "ilp"], min_rows=10)
    law5 = fit_law(law5_data["v2"], law5_data["ilp"], ut, scale=0.5, with_offset=True)
    lp = bench.table("lp.dat", ["frequency", "lp", "bp"], min_rows=10)
    fc_transistors, q_transistors = response(lp)

    # MN1 law with X2 held
    span = LAW1_SPAN * ibp0
    step = 2.0 * span / LAW1_STEPS
    sweep1 = f"{_amps(INPUT_CURRENT - span)} {_amps(INPUT_CURRENT + span + 0.5 * step)} {_amps(step)}"
    bench.simulate("core_held", IIN=_amps(INPUT_CURRENT), V2Q=f"{v2q:.6f}", SWEEP1=sweep1)
    law1_data = bench.table("law1.dat", ["v1", "ibp"], min_rows=LAW1_STEPS)
    law1 = fit_law(law1_data["v1"], law1_data["ibp"], ut)

    # small-signal terms of both nodes
    bench.simulate("core_x1", IIN=_amps(INPUT_CURRENT))
    bench.simulate("core_x2", IIN=_amps(INPUT_CURRENT))
    columns1 = ["frequency", "y11_re", "y11_im", "ybp_re", "y21_re", "y21_im"]
    columns2 = ["frequency", "y22_re", "y22_im", "y12_re", "y12_im"]
    y = admittances(bench.table("x1.dat", columns1, min_rows=10),
                    bench.table("x2.dat", columns2, min_rows=10),
                    CONDUCTANCE_FREQ, CAPACITANCE_FREQ)

    # short-circuit noise of both nodes
    bench.simulate("core_noise", IIN=_amps(INPUT_CURRENT))
    noise1 = bench.table("noise1.dat", ["frequency", "s1"], min_rows=10)
    noise2 = bench.table("noise2.dat", ["frequency", "s2"], min_rows=10)
    sw1, kf1 = fit_noise(noise1["frequency"], noise1["s1"], NOISE_TOP_FREQ)
    sw2, kf2 = fit_noise(noise2["frequency"], noise2["s2"], NOISE_TOP_FREQ)

    # MN1's law is MN3's copy. Where MN3 has more gm than the whole X1 node, the law is scaled
    # down to the node, because a negative g1 gives the model a second operating point.
    gm3 = law1.conductance(v1q, ut)
    if y.x1_total < gm3:
        law1 = law1._replace(specific_current=law1.specific_current * y.x1_total / gm3)
    gm1 = law1.conductance(v1q, ut)
    gm5_half = y.x2_to_x1
    cff = y.c_x1_to_x2
    if not gm5_half > 0:
        raise MeasureError(f"x2.dat: feedback transconductance {gm5_half:.4g} S is not positive")
    parameters = {
        "is1": law1.specific_current, "vt1": law1.threshold, "n1": law1.slope_factor,
        "g1": max(0.0, y.x1_total - gm1),
        "c1": y.c_x1 - cff,
        "k": y.x1_to_x2 / gm1,
        "is5": law5.specific_current, "vt5": law5.threshold, "n5": law5.slope_factor,
        "iq": law5.offset,
        "g2": y.x2_total,
        "c2": y.c_x2 - cff,
        "cff": cff,
        "tau5": (y.c_x2_to_x1 - cff) / gm5_half,
        "v1q": v1q, "v2q": v2q,
        "ioff": ilp0 - INPUT_CURRENT,
        "sw1": sw1, "kf1": kf1, "sw2": sw2, "kf2": kf2,
    }
    for name in ("c1", "c2", "k", "g2", "tau5"):
        if not parameters[name] >= 0:
            raise MeasureError(f"model parameter {name} = {parameters[name]:.4g} is negative")

    # The bias lines' noise reaches X1 and the feedback together and partly cancels in the loop,
    # which two independent node sources can't show, and MN5 and MPQ add noise at F that splits
    # between X1 and ilp. The node sources are scaled by the share that reaches the transistors'
    # input, white and flicker apart, and a source at F takes the rise toward the cutoff.
    bench.simulate("core_inoise", IIN=_amps(INPUT_CURRENT))
    inoise = bench.table("inoise.dat", ["frequency", "sin"], min_rows=10)
    gm5_law = 0.5 * law5.conductance(v2q, ut)

    def node_terms(f):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        x1_node = gm1 + parameters["g1"] + PHOTODIODE_G + s * (parameters["c1"] + cff + PHOTODIODE_C)
        x1_to_x2 = parameters["k"] * gm1 + s * cff
        x2_to_x1 = gm5_law / (1.0 + s * parameters["tau5"]) - s * cff
        x2_node = parameters["g2"] + s * (parameters["c2"] + cff)
        return x1_node, x1_to_x2, x2_to_x1, x2_node

    def x2_to_input(f):
        x1_node, x1_to_x2, _, _ = node_terms(f)
        return np.abs(x1_node / x1_to_x2) ** 2

    def lowpass(f):
        x1_node, x1_to_x2, x2_to_x1, x2_node = node_terms(f)
        s = 2j * math.pi * np.asarray(f, dtype=float)
        v2 = x1_to_x2 / (x1_node * x2_node + x2_to_x1 * x1_to_x2)
        return gm5_law / (1.0 + s * parameters["tau5"]) * v2

    loop_noise = loop_noise_shares(inoise["frequency"], inoise["sin"], (sw1, kf1), (sw2, kf2),
                                   x2_to_input, lowpass, LOOP_NOISE_TOP_FREQ)
    for name in ("sw1", "sw2"):
        parameters[name] *= loop_noise.white_share
    for name in ("kf1", "kf2"):
        parameters[name] *= loop_noise.flicker_share
    parameters["swf"] = loop_noise.f_white
    context = {
        "fc_transistors": fc_transistors,
        "q_transistors": q_transistors,
        "gm1": gm1,
        "gm3": gm3,
        "gm5_half_ac": gm5_half,
        "gm5_half_law": gm5_law,
        "noise_transistors": integrate_noise(inoise["frequency"], inoise["sin"], *NOISE_BAND),
        "white_share": loop_noise.white_share,
        "flicker_share": loop_noise.flicker_share,
    }
    return parameters, context


def model_response(bench, parameters):
    osdi = bench.compile_model()
    text = " ".join(f"{name}={parameters[name]:.6e}" for name in PARAMETERS)
    bench.simulate("model_lp", IIN=_amps(INPUT_CURRENT), OSDI=str(osdi), PARAMS=text)
    op = bench.table("model_op.dat", ["ilp"], rows=1)
    fc, q = response(bench.table("model_lp.dat", ["frequency", "lp", "bp"], min_rows=10))
    noise = bench.table("model_inoise.dat", ["frequency", "sin"], min_rows=10)
    return fc, q, float(op["ilp"][0]), integrate_noise(noise["frequency"], noise["sin"], *NOISE_BAND)


def write_parameters(bench, parameters):
    lines = [f"{name} {parameters[name]:.9e}" for name in PARAMETERS]
    (bench.directory / "model_parameters.txt").write_text("\n".join(lines) + "\n")


def figures(bench):
    parameters, context = extract(bench)
    write_parameters(bench, parameters)
    fc_model, q_model, ilp_model, noise_model = model_response(bench, parameters)
    fc_transistors, q_transistors = context["fc_transistors"], context["q_transistors"]
    fc_error = error_pct(fc_model, fc_transistors)
    q_error = error_pct(q_model, q_transistors)
    return [
        ("fc_error_pct", abs(fc_error)),
        ("fc_error_signed_pct", fc_error),
        ("fc_transistors_khz", fc_transistors / 1e3),
        ("fc_model_khz", fc_model / 1e3),
        ("q_error_pct", abs(q_error)),
        ("q_error_signed_pct", q_error),
        ("q_transistors", q_transistors),
        ("q_model", q_model),
        ("ilp_model_ua", ilp_model * 1e6),
        ("gm1_us", context["gm1"] * 1e6),
        ("gm3_us", context["gm3"] * 1e6),
        ("gm5_half_us", context["gm5_half_ac"] * 1e6),
        ("gm5_half_law_us", context["gm5_half_law"] * 1e6),
        ("k", parameters["k"]),
        ("g1_ns", parameters["g1"] * 1e9),
        ("g2_ns", parameters["g2"] * 1e9),
        ("c1_pf", parameters["c1"] * 1e12),
        ("c2_pf", parameters["c2"] * 1e12),
        ("cff_pf", parameters["cff"] * 1e12),
        ("tau5_ns", parameters["tau5"] * 1e9),
        ("iq_ua", parameters["iq"] * 1e6),
        ("ioff_na", parameters["ioff"] * 1e9),
        ("in_noise_transistors_na", context["noise_transistors"] * 1e9),
        ("in_noise_model_na", noise_model * 1e9),
        ("noise_white_share", context["white_share"]),
        ("noise_flicker_share", context["flicker_share"]),
        ("x1_white_pa", math.sqrt(parameters["sw1"]) * 1e12),
        ("x1_flicker_corner_hz", parameters["kf1"] / parameters["sw1"]),
        ("x2_white_pa", math.sqrt(parameters["sw2"]) * 1e12),
        ("x2_flicker_corner_hz", parameters["kf2"] / parameters["sw2"]),
        ("f_white_pa", math.sqrt(parameters["swf"]) * 1e12),
    ]


def run_bench(name, compute, errors):
    """Print the figures of a command bench as signoff reads them, or its error; the exit status."""
    try:
        results = compute()
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in results:
        print(f"{figure} = {value:.6g}")
    return 0


def main():
    return run_bench("model", lambda: figures(Bench.from_environment()),
                     (BenchError, DataError, MeasureError, PostError, OSError))


if __name__ == "__main__":
    sys.exit(main())
