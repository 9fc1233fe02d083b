#!/usr/bin/env python3
"""Link with residual offset: the model's jitter and bit-error ratio for each offset seed of a signoff run.

For each corner it rebuilds the chain from the model bench's printed parameters and takes each
offset sample's residual and one level from its run log. A miss is allowed only while the pending
list holds link_with_residual.
"""
import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import chain  # noqa: E402
from model.tables import TableError, read_figures  # noqa: E402

JITTER_MAX_PS = 100
LOG10_BER_MAX = -6
PENDING_KEY = "link_with_residual"
PARAMETERS = ["base_ratio_50g", "detector_i0_ua", "detector_load_ohm", "detector_zeta", "detector_tau_ps", "temp_k",
              "stage1_gain", "stage1_swing_mv", "stage1_tau_ps", "stage2_gain", "stage2_swing_mv", "stage2_tau_ps",
              "stage3_gain", "stage3_swing_mv", "stage3_tau_ps", "threshold_step_mv", "noise_zero_mv",
              "base_noise_nv_rthz", "mixing_bandwidth_ghz"]


def chain_from_figures(figures):
    detector = chain.Detector(figures["detector_load_ohm"], figures["detector_i0_ua"] * 1e-6, figures["detector_zeta"],
                              figures["temp_k"], figures["detector_tau_ps"] * 1e-12)
    stages = [chain.Stage(figures[f"stage{k}_gain"], figures[f"stage{k}_swing_mv"] * 1e-3,
                          tau=figures[f"stage{k}_tau_ps"] * 1e-12) for k in (1, 2, 3)]
    noise = chain.Noise(figures["noise_zero_mv"] * 1e-3, (figures["base_noise_nv_rthz"] * 1e-9) ** 2,
                        figures["mixing_bandwidth_ghz"] * 1e9)
    network = chain.InputNetwork(figures["base_ratio_50g"], chain.CARRIER_HZ, 1.0)
    return chain.Chain(network, detector, chain.Limiter(stages), noise, figures["threshold_step_mv"] * 1e-3, 0.0)


def read_log(path, names):
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")
    return read_figures(text, names)


def predict(run_folder, corners):
    rows = []
    for corner in corners:
        model = chain_from_figures(read_log(run_folder / "model" / corner / "command.log", PARAMETERS))
        samples = sorted(run_folder.glob(f"offset/{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
        if len(samples) != 20:
            raise TableError(f"{len(samples)} offset samples at {corner}, not 20")
        seeds = [read_log(folder / "run.log", ["residual_signed_mv", "one_level_mv"]) for folder in samples]
        residuals = [seed["residual_signed_mv"] * 1e-3 for seed in seeds]
        levels = [seed["one_level_mv"] * 1e-3 for seed in seeds]
        jitters = chain.edge_jitter(model, 30e-3, residuals, level=levels)
        for folder, residual, level, jitter in zip(samples, residuals, levels, jitters):
            ber = model.level_bit_error_ratio(level, residual)
            rows.append((corner, folder.name.rsplit("_", 1)[1], residual, level, jitter, ber))
    return rows


def listed(pending):
    try:
        return any(line.split()[:1] == [PENDING_KEY] for line in Path(pending).read_text().splitlines())
    except OSError:
        return False


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_folder", help="a signoff run's spec folder, holding model/ and offset/")
    parser.add_argument("--corners", default="slow,fast")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    args = parser.parse_args(argv)
    try:
        rows = predict(Path(args.spec_folder), args.corners.split(","))
    except (TableError, chain.ModelError, KeyError) as error:
        print(f"link with residual: {error}", file=sys.stderr)
        return 1
    print("corner  seed  residual_mv  one_level_mv  jitter_ps  log10_ber")
    misses = 0
    for corner, seed, residual, level, jitter, ber in rows:
        log_ber = math.log10(max(ber, 1e-300))
        miss = jitter * 1e12 > JITTER_MAX_PS or log_ber > LOG10_BER_MAX
        misses += miss
        print(f"{corner:6s} {seed:>5s} {residual * 1e3:12.3f} {level * 1e3:13.3f} {jitter * 1e12:10.1f} {log_ber:10.2f}"
              + ("  over" if miss else ""))
    worst_jitter = max(row[4] for row in rows) * 1e12
    worst_ber = max(math.log10(max(row[5], 1e-300)) for row in rows)
    print(f"link_with_residual: worst jitter {worst_jitter:.1f} ps (limit {JITTER_MAX_PS}), worst log10 BER "
          f"{worst_ber:.2f} (limit {LOG10_BER_MAX}), {misses} of {len(rows)} seeds over")
    if misses and listed(args.pending):
        print(f"link_with_residual: a listed miss ({PENDING_KEY} in signoff/pending)")
        return 0
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
