#!/usr/bin/env python3
"""Command bench of the chain model: runs the block analyses at the corner, fits the model and prints its figures."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

import acrun  # noqa: E402
import noisemeas  # noqa: E402
from model import chain  # noqa: E402
from model.tables import TableError, read_table, read_figures  # noqa: E402

DECKS = {"ac": ROOT / "benches" / "model_ac.sp", "tran": ROOT / "benches" / "model_tran.sp"}
NOISE_DECK = ROOT / "benches" / "noise.sp"
NOISE_FIGURES = ["noise_det_lim_mv", "noise_det_avg_mv", "noise_det_all_mv", "noise_lim_mv", "noise_lim_avg_mv",
                 "det_density_nv", "lim_bw_ghz", "avg_bw_mhz", "lim_gain", "det_ohm", "load_expected_mv",
                 "offset_noise_na"]
TARGET_BER = 1e-12
AFE = ROOT / "spice" / "naktu_afe.spice"
RAMP_FROM = 3e-9
FAILED = re.compile(r"(?m)^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small|failed!$")


class BenchError(Exception):
    pass


def core_units(netlist, collector, base):
    """Instance names of the npn13G2 units in naktu_core with the given collector and base."""
    names, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "naktu_core"
        elif words[0].startswith(".ends"):
            inside = False
        elif inside and words[0].startswith("x") and "npn13g2" in words and words[1:3] == [collector, base]:
            names.append(words[0])
    if not names:
        raise BenchError(f"no npn13G2 unit from {collector} with its base on {base} in naktu_core")
    return names


def compose(source, header, netlist, path, seeds=()):
    """A run deck: the corner's header, the cells, the AFE wiring, the wake's nodesets and the bench deck's body."""
    body = source.read_text().splitlines()
    title, lines = body[0], body[1:]
    lines = [line for line in lines if not re.match(r"\s*\.include\s+\$ROOT/spice/naktu_afe\.spice", line, re.I)]
    units = core_units(netlist, "colp", "bp")
    probe = " + ".join(f"@q.xafe.xcore.{name}.qnpn13g2[ic]" for name in units)
    at = next(index for index, line in enumerate(lines) if line.strip().lower() == "op")
    lines[at + 1:at + 1] = [f"let i0_branch = {probe}", "echo \"i0_branch = $&i0_branch\""]
    path.write_text("\n".join([title, f".include {header}", f".include {netlist}", f".include {AFE}", *seeds, *lines])
                    + "\n")
    return path


def wake_seeds(folder):
    """The corner's header and cells, and the nodesets that a transient wake of the receiver gives."""
    try:
        header, netlist = acrun.corner_files()
        return header, netlist, acrun.wake_seeds(folder, header, netlist)
    except acrun.BenchError as error:
        raise BenchError(str(error))


def run_deck(source, folder, name, corner):
    """Compose and run one deck in the folder; its log is NAME.log."""
    header, netlist, seeds = corner
    path = compose(source, header, netlist, folder / f"{name}.sp", seeds)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if done.returncode != 0 or FAILED.search(text):
        raise BenchError(f"ngspice failed on {path.name}; see {log_path.name}")
    return text


def simulate(folder, corner):
    for deck, source in DECKS.items():
        run_deck(source, folder, f"model_{deck}", corner)


def one_pole(freq, response):
    """Time constant of a response from its -3 dB frequency, the low-frequency end as reference."""
    ratio = response / response[0]
    below = np.nonzero(ratio < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise BenchError("a response never falls 3 dB inside the sweep")
    k = below[0]
    f3db = np.interp(1 / math.sqrt(2), [ratio[k], ratio[k - 1]], [freq[k], freq[k - 1]])
    return 1 / (2 * math.pi * f3db)


def read_runs(folder):
    """Every table and figure that the two runs left in the folder."""
    ac_log = (folder / "model_ac.log").read_text(errors="replace")
    tran_log = (folder / "model_tran.log").read_text(errors="replace")
    runs = {
        "input": read_table(folder / "model_input.txt", ["ratio"]),
        "stages": read_table(folder / "model_stages.txt", ["z_det", "h1", "h2", "h3", "hd"]),
        "noise": read_table(folder / "model_noise.txt", ["s_out"]),
        "decision_noise": read_table(folder / "model_decision_noise.txt", ["s_decision"]),
        "base_noise": read_table(folder / "model_base_noise.txt", ["s_base"]),
        "tran": read_table(folder / "model_tran.txt", ["vdet", "v1", "v2", "v3"]),
    }
    runs |= read_figures(ac_log, ["i0_branch", "temp_k", "vdet_quiet", "vdet_step"])
    stages, noise = runs["stages"], runs["noise"]
    runs["limiter_noise_mv"] = 1e3 * math.sqrt(integrate(noise["x"], noise["s_out"])) / float(stages["h3"][0])
    runs |= {f"tran_{key}": value for key, value in read_figures(
        tran_log, ["det0", "out0", "det6", "det12", "det20", "out20", "det30", "base6", "base30"]).items()}
    return runs


def integrate(freq, values):
    return float(np.trapezoid(values, freq))


def build_chain(runs):
    """The model's parameters from the block runs: each block's own sweep, never the 20 mV point."""
    temp_k = runs["temp_k"]
    input_network = chain.fit_input(runs["input"]["x"], runs["input"]["ratio"])

    stages = runs["stages"]
    freq = stages["x"]
    load = float(stages["z_det"][0])
    detector = chain.Detector(load, runs["i0_branch"], 1.0, temp_k, one_pole(freq, stages["z_det"]))
    emf = np.array([6e-3, 12e-3, 30e-3])
    levels = np.array([runs["tran_det6"], runs["tran_det12"], runs["tran_det30"]]) - runs["tran_det0"]
    detector = chain.fit_zeta(detector, input_network.ratio(chain.CARRIER_HZ) * emf, levels)

    # each stage from the ramp, input and output of the same stage, carrier off
    tran = runs["tran"]
    ramp = tran["x"] > RAMP_FROM
    if ramp.sum() < 50:
        raise BenchError("the limiter ramp left too few points")
    nodes = [tran["vdet"][ramp], tran["v1"][ramp], tran["v2"][ramp], tran["v3"][ramp]]
    gains = [np.ones_like(freq), stages["h1"], stages["h2"], stages["h3"]]
    limiter = chain.Limiter()
    for k in range(3):
        stage = chain.fit_stage(nodes[k], nodes[k + 1])
        stage.tau = one_pole(freq, gains[k + 1] / gains[k])
        limiter.stages.append(stage)

    # noise at the decision, the c2c preamplifier's output, over its low-frequency gain from the
    # detector output, and the base noise at the carrier
    decision_gain = float(stages["hd"][0])
    decision = runs["decision_noise"]
    zero_rms = math.sqrt(integrate(decision["x"], decision["s_decision"])) / decision_gain
    base = runs["base_noise"]
    base_density = float(np.interp(chain.CARRIER_HZ, base["x"], base["s_base"]))
    shape = (stages["z_det"] / load) * (stages["hd"] / decision_gain)
    mixing_bandwidth = integrate(freq, shape ** 2)
    noise_model = chain.Noise(zero_rms, base_density, mixing_bandwidth)
    return chain.Chain(input_network, detector, limiter, noise_model, runs["vdet_step"], runs["tran_det0"])


def gain_error_db(model_gain, transistor_gain):
    """Magnitude of the model's gain error in dB; gains of opposite or no sign can't be compared."""
    if model_gain <= 0 or transistor_gain <= 0:
        raise BenchError(f"a conversion gain at 20 mV is not positive (model {model_gain:.4g}, "
                         f"transistors {transistor_gain:.4g})")
    return abs(20 * math.log10(model_gain / transistor_gain))


def best_code(found):
    """The threshold code with the smallest input, the lower code on a tie."""
    if not found:
        raise BenchError("no threshold code reaches the target bit-error ratio below 200 mV")
    return min(sorted(found), key=lambda code: found[code])


def log10_ber(value):
    return math.log10(max(value, 1e-300))


def figures(model, runs, folder):
    """Figures of the model at the corner, and its curve with the transistor points beside it."""
    reference = 20e-3
    transistor_gain = (runs["tran_out20"] - runs["tran_out0"]) / reference
    model_gain = model.conversion_gain(reference)
    detector_20 = runs["tran_det20"] - runs["tran_det0"]
    out = [
        ("gain_error_db", gain_error_db(model_gain, transistor_gain)),
        ("model_gain_db", 20 * math.log10(model_gain)),
        ("transistor_gain_db", 20 * math.log10(transistor_gain)),
        ("detector_error_pct", 100 * (model.one_level(reference) / detector_20 - 1)),
        ("base_ratio_50g", float(model.input.ratio(chain.CARRIER_HZ))),
        ("input_f0_ghz", model.input.f0 / 1e9),
        ("input_q", model.input.quality),
        ("detector_i0_ua", model.detector.i0 * 1e6),
        ("detector_load_ohm", model.detector.load_ohm),
        ("detector_zeta", model.detector.zeta),
        ("detector_tau_ps", model.detector.tau * 1e12),
        ("temp_k", model.detector.temp_k),
    ]
    for k, stage in enumerate(model.limiter.stages, start=1):
        out += [(f"stage{k}_gain", stage.gain), (f"stage{k}_swing_mv", stage.swing * 1e3),
                (f"stage{k}_tau_ps", stage.tau * 1e12)]

    emf = 30e-3
    q_zero, q_one = model.q_factors(emf)
    out += [
        ("threshold_step_mv", model.step * 1e3),
        ("noise_zero_mv", model.noise.zero_rms * 1e3),
        ("noise_limiter_mv", runs["limiter_noise_mv"]),
        ("base_noise_nv_rthz", math.sqrt(model.noise.base_density) * 1e9),
        ("mixing_bandwidth_ghz", model.noise.mixing_bandwidth / 1e9),
        ("noise_one_30mv_mv", model.noise.one_rms(model.detector, model.base_peak(emf)) * 1e3),
        ("one_level_30mv_mv", model.one_level(emf) * 1e3),
        ("q_zero_30mv", q_zero),
        ("q_one_30mv", q_one),
        ("log10_ber_30mv", log10_ber(model.bit_error_ratio(emf))),
        ("log10_ber_30mv_residual_plus", log10_ber(model.bit_error_ratio(emf, 1.5e-3))),
        ("log10_ber_30mv_residual_minus", log10_ber(model.bit_error_ratio(emf, -1.5e-3))),
        ("log10_ber_floor", log10_ber(0.5 * chain.q_function(model.step / model.noise.zero_rms))),
    ]
    residuals = [0.0, 1.5e-3, -1.5e-3]
    jitter = chain.edge_jitter(model, emf, residuals)
    out += [("jitter_30mv_ps", jitter[0] * 1e12), ("jitter_residual_plus_ps", jitter[1] * 1e12),
            ("jitter_residual_minus_ps", jitter[2] * 1e12)]

    # the curve, and the transistor points: the simulated levels with the same noise
    with open(folder / "model_curve.csv", "w") as handle:
        handle.write("source,emf_mv,one_level_mv,q_zero,q_one,log10_ber\n")
        for emf_mv in np.arange(4.0, 60.5, 0.5):
            q_zero, q_one = model.q_factors(emf_mv * 1e-3)
            handle.write(f"model,{emf_mv:.1f},{model.one_level(emf_mv * 1e-3) * 1e3:.6g},{q_zero:.6g},{q_one:.6g},"
                         f"{log10_ber(model.bit_error_ratio(emf_mv * 1e-3)):.6g}\n")
        for emf_mv in (6, 12, 20, 30):
            level = runs[f"tran_det{emf_mv}"] - runs["tran_det0"]
            sigma = model.noise.one_rms(model.detector, model.base_peak(emf_mv * 1e-3))
            q_zero, q_one = model.step / model.noise.zero_rms, (level - model.step) / sigma
            ber = 0.5 * (chain.q_function(q_zero) + chain.q_function(q_one))
            handle.write(f"transistor,{emf_mv:.1f},{level * 1e3:.6g},{q_zero:.6g},{q_one:.6g},{log10_ber(ber):.6g}\n")
    return out


def sensitivity_figures(model):
    """The input for the target bit-error ratio at each threshold code the pins can set, the best one printed."""
    lsb = model.step / 4
    found = {}
    for code in range(8):
        emf = model.sensitivity(TARGET_BER, step=code * lsb)
        if emf is not None:
            found[code] = emf
    code = best_code(found)
    q_zero, q_one = model.q_factors(30e-3)
    out = [("sensitivity_mv", found[code] * 1e3), ("sensitivity_threshold_code", code),
           ("q_zero_30mv", q_zero), ("q_one_30mv", q_one),
           ("log10_ber_floor_default", log10_ber(0.5 * chain.q_function(model.step / model.noise.zero_rms)))]
    if 4 in found:
        out.append(("sensitivity_default_mv", found[4] * 1e3))
    return out


def model_bench(folder):
    simulate(folder, wake_seeds(folder))
    runs = read_runs(folder)
    model = build_chain(runs)
    return figures(model, runs, folder)


def noise_bench(folder, sensitivity_at):
    """The noise bench: .noise of the front end, its contributors, and at one corner the sensitivity."""
    corner = wake_seeds(folder)
    text = run_deck(NOISE_DECK, folder, "run", corner)
    out = list(read_figures(text, NOISE_FIGURES).items())
    try:
        out += noisemeas.measure(str(folder))
    except noisemeas.MeasureError as error:
        raise BenchError(str(error))
    if os.environ.get("SIGNOFF_CORNER") == sensitivity_at:
        simulate(folder, corner)
        model = build_chain(read_runs(folder))
        out += sensitivity_figures(model)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "noise"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--sensitivity-at", default="tt", help="corner at which the noise bench runs the model")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        found = model_bench(folder) if args.bench == "model" else noise_bench(folder, args.sensitivity_at)
    except (BenchError, TableError, chain.ModelError) as error:
        print(f"{args.bench} bench: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
