"""Run a generated ngspice deck with the kit's start-up file and read back its tables."""

import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

CORNERS = {
    "tt": {"mos": "mos_tt", "hbt": "hbt_typ", "res": "res_typ", "cap": "cap_typ", "temp": 27, "vdd": 1.5, "vddl": 1.2},
    "slow": {"mos": "mos_ss", "hbt": "hbt_wcs", "res": "res_wcs", "cap": "cap_wcs", "temp": -20, "vdd": 1.43, "vddl": 1.14},
    "fast": {"mos": "mos_ff", "hbt": "hbt_bcs", "res": "res_bcs", "cap": "cap_bcs", "temp": 85, "vdd": 1.58, "vddl": 1.26},
}


class SimulationError(RuntimeError):
    pass


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (path / ".spiceinit").is_file():
        raise SimulationError(f"no ngspice start-up file under {path}")
    return path


def header(corner, mismatch=False):
    c = CORNERS[corner]
    models = kit_models() / "models"
    mos = c["mos"] + ("_mismatch" if mismatch else "")
    return "\n".join([
        f".lib {models}/cornerMOShv.lib {mos}",
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerHBT.lib {c['hbt']}",
        f".lib {models}/cornerRES.lib {c['res']}",
        f".lib {models}/cornerCAP.lib {c['cap']}",
        f".temp {c['temp']}",
        ".option seed=1",
    ])


def run_deck(text, workdir, name, timeout=600):
    """Run one deck in workdir and return its standard output; any failure raises."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    startup = (kit_models() / ".spiceinit").read_text(errors="replace")
    (workdir / ".spiceinit").write_text(startup + "\nset num_threads=1\n")
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    try:
        done = subprocess.run([ngspice, "-b", deck.name], cwd=workdir, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from exc
    log = done.stdout + done.stderr
    (workdir / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}")
    check_log(log, name)
    return log


def check_log(log, name="deck"):
    for line in log.splitlines():
        low = line.strip().lower()
        if low.startswith("error") or "fatal" in low or "no such vector" in low:
            raise SimulationError(f"{name}: {line.strip()}")
        if "failed" in low and ("meas" in low or "analysis" in low or "simulation" in low):
            raise SimulationError(f"{name}: {line.strip()}")


def parse_points(log, keys, count):
    """Read 'point key=value ...' lines; every key must be a finite number and count lines must be there."""
    rows = []
    for line in log.splitlines():
        if not line.startswith("point "):
            continue
        row = {}
        for field in line.split()[1:]:
            if "=" not in field:
                raise SimulationError(f"garbled field '{field}' in: {line}")
            key, value = field.split("=", 1)
            try:
                row[key] = float(value)
            except ValueError as exc:
                raise SimulationError(f"not a number for {key}: {line}") from exc
            if not math.isfinite(row[key]):
                raise SimulationError(f"{key} is not finite: {line}")
        missing = [k for k in keys if k not in row]
        if missing:
            raise SimulationError(f"missing {missing} in: {line}")
        rows.append(row)
    if len(rows) != count:
        raise SimulationError(f"expected {count} points, found {len(rows)}")
    return rows


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of real vectors: pairs of scale and value."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing table {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise SimulationError(f"garbled table {path}: {exc}") from exc
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise SimulationError(f"table {path} has shape {data.shape}, expected {2 * columns} columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"table {path} holds a value that is not finite")
    return data


def crossing_frequency(freq, mag):
    """First frequency where mag falls through 1, interpolated in log-log; raises when it never does."""
    freq = np.asarray(freq, float)
    mag = np.asarray(mag, float)
    if freq.shape != mag.shape or freq.size < 2:
        raise SimulationError("frequency and magnitude differ in length")
    if np.any(freq <= 0) or np.any(mag <= 0):
        raise SimulationError("frequency and magnitude must be positive")
    above = mag >= 1
    for k in range(freq.size - 1):
        if above[k] and not above[k + 1]:
            lf = np.log(freq[k:k + 2])
            lm = np.log(mag[k:k + 2])
            return float(np.exp(lf[0] + (0 - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0])))
    raise SimulationError("magnitude never falls through 1 in the sweep")


def inversion_level(gm_id, n, vt):
    """EKV inversion coefficient from gm/ID, the slope factor n and the thermal voltage."""
    g = gm_id * n * vt
    if not 0 < g <= 1.0 + 1e-9:
        raise SimulationError(f"gm/ID of {gm_id} is outside the weak-inversion bound for n = {n}")
    g = min(g, 1.0)
    return ((2 / g - 1) ** 2 - 1) / 4


def write_csv(path, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as out:
        out.write(",".join(columns) + "\n")
        for row in rows:
            out.write(",".join(f"{row[c]:.6g}" for c in columns) + "\n")
    return path


def thermal_voltage(temp_c):
    return 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19
