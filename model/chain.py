"""The receiver chain as equations: input network, square-law detector, tanh limiter stages, noise.

Voltages are in volts, currents in amperes, times in seconds and frequencies in hertz. The model
sees the detector output as V(detn) - V(detp), the limiter output as V(o3p) - V(o3n), and the input
as the differential peak EMF of the 100 ohm source.
"""
import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CARRIER_HZ = 50e9


class ModelError(Exception):
    pass


def thermal_voltage(temp_k):
    return BOLTZMANN * temp_k / CHARGE


def q_function(x):
    """Tail probability of the unit normal beyond x."""
    return 0.5 * math.erfc(x / math.sqrt(2))


# Input network

@dataclass
class InputNetwork:
    """Base amplitude over the source EMF, a second-order band-pass around f0."""
    peak: float
    f0: float
    quality: float

    def ratio(self, freq):
        detune = self.quality * (freq / self.f0 - self.f0 / freq)
        return self.peak / np.sqrt(1 + detune ** 2)


def fit_input(freq, ratio):
    freq, ratio = np.asarray(freq, float), np.asarray(ratio, float)
    if len(freq) < 5 or np.any(ratio <= 0):
        raise ModelError("the input network's sweep has too few points or a ratio that is not positive")
    best = None
    for f0 in np.linspace(freq[0] * 0.6, freq[-1] * 1.4, 161):
        for quality in np.geomspace(0.05, 20, 161):
            shape = 1 / np.sqrt(1 + (quality * (freq / f0 - f0 / freq)) ** 2)
            peak = float(np.dot(shape, ratio) / np.dot(shape, shape))
            error = float(np.sum((peak * shape - ratio) ** 2))
            if best is None or error < best[0]:
                best = (error, InputNetwork(peak, f0, quality))
    return best[1]


# Detector

@dataclass
class Detector:
    """Push-push pair with its dummy, I_0 a branch, into the load R_L with the node's pole tau."""
    load_ohm: float
    i0: float
    zeta: float
    temp_k: float
    tau: float = 0.0

    def level(self, base_peak):
        """Detector output for a differential base amplitude (peak).

        Each of the pair's two halves sees half the differential amplitude, and its mean current
        grows by I_0 (I0(x) - 1), x = V_b / (2 zeta V_T), I0 the modified Bessel function. For small
        x this is R_L I_0 V_b^2 / (8 zeta^2 V_T^2)."""
        x = np.asarray(base_peak, float) / (2 * self.zeta * thermal_voltage(self.temp_k))
        return 2 * self.load_ohm * self.i0 * (np.i0(x) - 1)

    def square_law(self, base_peak):
        base_peak = np.asarray(base_peak, float)
        return self.load_ohm * self.i0 * base_peak ** 2 / (8 * self.zeta ** 2 * thermal_voltage(self.temp_k) ** 2)

    def slope(self, base_peak):
        """d(level)/d(V_b), which sets how much base noise the carrier mixes down."""
        step = 1e-6
        return float((self.level(base_peak + step) - self.level(max(base_peak - step, 0.0))) / (2 * step)) \
            if base_peak > step else float(self.level(2 * step) / (2 * step))


def fit_zeta(detector, base_peaks, levels):
    """zeta that fits the detector's levels best in relative terms, the rest of it held."""
    base_peaks, levels = np.asarray(base_peaks, float), np.asarray(levels, float)
    if np.any(levels <= 0):
        raise ModelError("a detector level under a carrier is not above the quiet level")

    def error(zeta):
        trial = Detector(detector.load_ohm, detector.i0, zeta, detector.temp_k, detector.tau)
        return float(np.sum((trial.level(base_peaks) / levels - 1) ** 2))

    low, high = 0.3, 4.0
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        a, b = high - golden * (high - low), low + golden * (high - low)
        if error(a) < error(b):
            high = b
        else:
            low = a
    zeta = (low + high) / 2
    if not 0.31 < zeta < 3.99:
        raise ModelError(f"the detector's zeta ran to the edge of its range ({zeta:.3g})")
    return Detector(detector.load_ohm, detector.i0, zeta, detector.temp_k, detector.tau)


# Limiter

@dataclass
class Stage:
    """One limiter stage: out = swing tanh(gain (in - offset_in) / swing) + offset_out, after a pole.
    A stage that inverts has a negative gain."""
    gain: float
    swing: float
    offset_in: float = 0.0
    offset_out: float = 0.0
    tau: float = 0.0

    def transfer(self, x):
        return self.swing * np.tanh(self.gain * (np.asarray(x, float) - self.offset_in) / self.swing) + self.offset_out

    def centred(self):
        return Stage(self.gain, self.swing, 0.0, 0.0, self.tau)


def fit_stage(x, y):
    """Least squares of a tanh stage to an input-output sweep, Levenberg-Marquardt on four parameters."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 8:
        raise ModelError("a limiter stage's sweep has too few points")
    # start from the straight line through the middle fifth of the sweep, where the stage is steepest
    middle = np.abs(x - np.median(x)) <= 0.1 * (np.max(x) - np.min(x))
    if middle.sum() < 3:
        middle = np.ones_like(x, bool)
    slope, intercept = np.polyfit(x[middle], y[middle], 1)
    swing = 1.2 * np.max(np.abs(y - np.mean(y)))
    start = np.array([slope, swing, -intercept / slope if slope else 0.0, 0.0])
    if start[0] == 0 or start[1] <= 0:
        raise ModelError("a limiter stage's output does not follow its input")

    def residual(p):
        return Stage(p[0], p[1], p[2], p[3]).transfer(x) - y

    params, damping = start, 1e-3
    cost = float(np.sum(residual(params) ** 2))
    for _ in range(200):
        r = residual(params)
        jac = np.empty((len(x), 4))
        for k in range(4):
            h = 1e-6 * max(abs(params[k]), 1e-6)
            moved = params.copy()
            moved[k] += h
            jac[:, k] = (residual(moved) - r) / h
        normal = jac.T @ jac
        scale = np.diag(normal) + 1e-12 * np.max(np.diag(normal))
        step = np.linalg.lstsq(normal + damping * np.diag(scale), -jac.T @ r, rcond=None)[0]
        trial = params + step
        trial_cost = float(np.sum(residual(trial) ** 2)) if trial[1] > 0 else math.inf
        if trial_cost < cost:
            params, cost, damping = trial, trial_cost, damping / 3
            if np.max(np.abs(step) / np.maximum(np.abs(params), 1e-9)) < 1e-9:
                break
        else:
            damping *= 5
    return Stage(*params)


@dataclass
class Limiter:
    stages: list = field(default_factory=list)

    def transfer(self, x):
        for stage in self.stages:
            x = stage.transfer(x)
        return x

    def centred(self):
        return Limiter([stage.centred() for stage in self.stages])


# Noise and bit errors

@dataclass
class Noise:
    """Noise at the decision, referred to the detector output (V rms), and the base noise that the
    carrier mixes into the one level."""
    zero_rms: float
    base_density: float
    mixing_bandwidth: float

    def one_rms(self, detector, base_peak):
        mixed = detector.slope(base_peak) ** 2 * 2 * self.base_density * self.mixing_bandwidth
        return math.sqrt(self.zero_rms ** 2 + mixed)


@dataclass
class Chain:
    input: InputNetwork
    detector: Detector
    limiter: Limiter
    noise: Noise
    step: float
    quiet_detector: float

    def base_peak(self, emf, freq=CARRIER_HZ):
        return float(self.input.ratio(freq)) * emf

    def one_level(self, emf):
        return float(self.detector.level(self.base_peak(emf)))

    def conversion_gain(self, emf):
        """Limiter output change over the input EMF, from the quiet detector output."""
        quiet = self.limiter.transfer(self.quiet_detector)
        loud = self.limiter.transfer(self.quiet_detector + self.one_level(emf))
        return float((loud - quiet) / emf)

    def q_factors(self, emf, residual=0.0, step=None):
        threshold = (self.step if step is None else step) + residual
        one = self.one_level(emf)
        return threshold / self.noise.zero_rms, (one - threshold) / self.noise.one_rms(self.detector, self.base_peak(emf))

    def base_peak_for(self, level):
        """Base amplitude that gives a detector level, by bisection."""
        low, high = 0.0, 0.5
        if self.detector.level(high) < level:
            raise ModelError(f"no base amplitude below 0.5 V gives {level * 1e3:.3g} mV")
        for _ in range(100):
            middle = (low + high) / 2
            low, high = (middle, high) if self.detector.level(middle) < level else (low, middle)
        return (low + high) / 2

    def level_bit_error_ratio(self, level, residual):
        """Bit-error ratio for a given one level with the threshold moved by a signed residual."""
        sigma_one = self.noise.one_rms(self.detector, self.base_peak_for(level))
        q_zero = (self.step + residual) / self.noise.zero_rms
        q_one = (level - self.step - residual) / sigma_one
        return 0.5 * (q_function(q_zero) + q_function(q_one))

    def bit_error_ratio(self, emf, residual=0.0, step=None):
        q_zero, q_one = self.q_factors(emf, residual, step)
        return 0.5 * (q_function(q_zero) + q_function(q_one))

    def sensitivity(self, target=1e-12, residual=0.0, step=None, top=0.2):
        """Smallest EMF whose bit-error ratio is at most target, or None where no input reaches it."""
        if self.bit_error_ratio(top, residual, step) > target:
            return None
        low, high = 1e-4, top
        for _ in range(100):
            middle = math.sqrt(low * high)
            if self.bit_error_ratio(middle, residual, step) > target:
                low = middle
            else:
                high = middle
        return high


# Edges in time

def prbs7(bits=127, seed=0x7F):
    state, out = seed, []
    for _ in range(bits):
        new = ((state >> 6) ^ (state >> 5)) & 1
        out.append(state & 1)
        state = ((state << 1) | new) & 0x7F
    return np.array(out, int)


def edge_jitter(chain, emf, residuals, gbps=2.5, dt=1e-12, repeats=2, level=None):
    """Peak-to-peak spread of the limiter output's zero crossings about the bit grid, for each residual.

    The detector output follows the carrier's envelope through its node pole, the threshold is the
    step plus the residual, and each limiter stage is its pole followed by its centred tanh (the
    search has nulled the chain's own offset). A closed eye gives one bit period. level, where
    given, holds the one level for each residual in place of the one at emf."""
    pattern = np.tile(prbs7(), repeats)
    tbit = 1e-9 / gbps
    per_bit = int(round(tbit / dt))
    envelope = np.repeat(pattern, per_bit).astype(float)
    residuals = np.asarray(residuals, float)
    level = np.full_like(residuals, chain.one_level(emf)) if level is None else np.asarray(level, float)
    thresholds = chain.step + residuals
    stages = chain.limiter.centred().stages
    poles = [chain.detector.tau] + [stage.tau for stage in stages]
    if any(tau <= 0 for tau in poles):
        raise ModelError("a pole of the chain is not positive")
    decay = [math.exp(-dt / tau) for tau in poles]
    node = np.zeros_like(residuals)
    inputs = [np.full_like(residuals, -thresholds) for _ in stages]
    outputs = np.empty((len(envelope), len(residuals)))
    for index, drive in enumerate(envelope):
        node = decay[0] * node + (1 - decay[0]) * level * drive
        signal = node - thresholds
        for k, stage in enumerate(stages):
            inputs[k] = decay[k + 1] * inputs[k] + (1 - decay[k + 1]) * signal
            signal = stage.transfer(inputs[k])
        outputs[index] = signal
    time = np.arange(len(envelope)) * dt
    start = len(prbs7()) * per_bit
    edges = int(np.count_nonzero(np.diff(pattern[len(prbs7()) - 1:])))
    spreads = []
    for column in range(len(residuals)):
        out = outputs[start:, column]
        t = time[start:]
        crossing = np.nonzero(np.sign(out[1:]) != np.sign(out[:-1]))[0]
        # A threshold outside the eye leaves the output stuck, which counts as a whole bit period.
        if len(crossing) < edges / 2:
            spreads.append(tbit)
            continue
        at = t[crossing] + dt * out[crossing] / (out[crossing] - out[crossing + 1])
        phase = np.angle(np.mean(np.exp(2j * np.pi * at / tbit))) * tbit / (2 * np.pi)
        offsets = np.mod(at - phase + tbit / 2, tbit) - tbit / 2
        spreads.append(float(np.max(offsets) - np.min(offsets)))
    return spreads
