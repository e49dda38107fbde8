# ---------------------------------------------------------------------------
# model.py : Verilog-A model parameters from block runs
# ---------------------------------------------------------------------------

import math
from dataclasses import asdict, dataclass

import numpy as np

BOLTZMANN_EV  = 8.617333262e-5
CODE_ZERO     = 32
NEWTON_STEPS  = 12
PHASE_POINTS  = 512

# Worst misfit that each fit may leave, in dB of the output reading
PAIR_LIMIT_DB     = 0.05
SQUARER_LIMIT_DB  = 0.05
ROOTER_LIMIT_DB   = 0.05

# Averager currents below this are taken as clipped and left out of the fits
CLIPPED_A         = 250e-9

# The averager's output and the rooter only ever carry a mean square, at most
# 28 uA at full scale, so their fits stop a little above it. The squarer sees
# the peaks and is fitted over the whole sweep.
MEAN_RANGE_A      = 32e-6
MIRROR_LIMIT_DB   = 0.05


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    ib:          float
    lsb:         float
    residual:    float
    scale:       float
    floor:       float
    gain:        float
    quartic:     float
    gm:          float
    compression: float
    c_av:        float

    def card(self, name, preset=0.0):
        values = dict(asdict(self), preset=preset)
        return f".model {name} ishrms_model " + " ".join(f"{key}={value:.10g}" for key, value in values.items())

    @property
    def keep_alive(self):
        return self.floor**2 / (self.scale**2 * self.ib)


def thermal_voltage(temp_c):
    return BOLTZMANN_EV * (temp_c + 273.15)


def _finite(name, values):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise FitError(f"{name}: empty or not finite")
    return array


# ---------------------------------------------------------------------------
# Input pair
# ---------------------------------------------------------------------------

def pair_ratio(u, compression):
    """I_IN/I_B of the degenerated pair for the normalised drive u, as the model solves it."""
    u = np.asarray(u, dtype=float)
    t = u.copy()
    for _ in range(NEWTON_STEPS):
        tanh = np.tanh(t)
        t = t - ((1 - compression) * tanh + compression * t - u) / ((1 - compression) * (1 - tanh * tanh) + compression)
    return np.tanh(t)


def _phases():
    return 2 * math.pi * (np.arange(PHASE_POINTS) + 0.5) / PHASE_POINTS


def pair_moments(amplitude, gm, compression, ib):
    """Mean of I_IN^2 and of I_IN^4 over a sine of the given peak drive per side."""
    ratio = pair_ratio(gm * 2 * amplitude * np.sin(_phases()) / ib, compression)
    return ib**2 * float(np.mean(ratio**2)), ib**4 * float(np.mean(ratio**4))


def pair_rms(amplitude, gm, compression, ib):
    return math.sqrt(pair_moments(amplitude, gm, compression, ib)[0])


def fit_pair(amplitudes, rms, ib):
    """Transconductance and compression from the RMS input current at several drives."""
    amplitudes = _finite("drive", amplitudes)
    rms = _finite("RMS(I_IN)", rms)
    if amplitudes.shape != rms.shape or len(set(np.round(amplitudes, 12))) < 3:
        raise FitError("the pair fit needs at least three distinct drives, one RMS current each")
    if np.any(amplitudes <= 0) or np.any(rms <= 0) or ib <= 0:
        raise FitError("drives, currents and I_B must be positive")

    # Gauss-Newton on log RMS in ln(gm) and the compression
    smallest = int(np.argmin(amplitudes))
    guess = np.array([math.log(rms[smallest] * math.sqrt(2) / (2 * amplitudes[smallest])), 0.2])

    def misfit(values):
        gm, compression = math.exp(values[0]), values[1]
        return np.array([math.log(pair_rms(a, gm, compression, ib)) for a in amplitudes]) - np.log(rms)

    converged = False
    for _ in range(60):
        residual = misfit(guess)
        jacobian = np.empty((len(amplitudes), 2))
        for column, delta in enumerate((1e-6, 1e-6)):
            shifted = guess.copy()
            shifted[column] += delta
            jacobian[:, column] = (misfit(shifted) - residual) / delta
        step = np.linalg.lstsq(jacobian, -residual, rcond=None)[0]
        guess = guess + step
        guess[1] = min(max(guess[1], 1e-4), 0.95)
        if np.max(np.abs(step)) < 1e-10:
            converged = True
            break

    worst = 20 * float(np.max(np.abs(misfit(guess)))) / math.log(10)
    if worst > PAIR_LIMIT_DB:
        raise FitError(f"the pair fit misses a drive by {worst:.3f} dB")
    if not converged:
        raise FitError("the pair fit did not converge")
    return math.exp(guess[0]), float(guess[1]), worst


# ---------------------------------------------------------------------------
# Squarer with averager, and rooter
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class SquareLaw:
    square:     float
    quartic:    float
    intercepts: dict
    worst_db:   float
    points:     int


def fit_square_law(codes, currents, outputs):
    """I_SQ = A I^2 + C I^4 + B(code) with odd terms, from DC input currents.

    Odd terms are fitted and dropped, because they average out over a sine.
    Points where the averager is clipped are left out.
    """
    codes = np.asarray(codes, dtype=int)
    currents = _finite("I_IN", currents)
    outputs = _finite("I_SQ", outputs)
    if not (codes.shape == currents.shape == outputs.shape):
        raise FitError("codes, currents and outputs differ in length")
    kept = outputs > CLIPPED_A
    codes, currents, outputs = codes[kept], currents[kept], outputs[kept]
    distinct = sorted(set(codes.tolist()))
    if CODE_ZERO not in distinct or len(distinct) < 2:
        raise FitError(f"unclipped points at code {CODE_ZERO} and one other code are needed, found codes {distinct}")
    if len(outputs) < 6 + len(distinct) or np.ptp(currents) <= 0:
        raise FitError(f"{len(outputs)} unclipped points are too few for the square law")

    # Currents are normalised to their largest, so that the columns are of one size
    span = float(np.max(np.abs(currents)))
    unit = currents / span
    columns = [unit**2, unit**4, unit, unit**3] + [(codes == code).astype(float) for code in distinct]
    matrix = np.stack(columns, axis=1)
    weights = 1 / outputs
    solution, *_ = np.linalg.lstsq(matrix * weights[:, None], outputs * weights, rcond=None)
    fitted = matrix @ solution
    solution[:4] = solution[:4] / np.array([span**2, span**4, span, span**3])
    if np.any(fitted <= 0):
        raise FitError("the square law goes negative inside the data")
    worst = 10 * float(np.max(np.abs(np.log10(fitted / outputs))))
    if worst > SQUARER_LIMIT_DB:
        raise FitError(f"the square law misses a point by {worst:.3f} dB of output")
    if solution[0] <= 0:
        raise FitError(f"the square term {solution[0]:.4g} is not positive")
    intercepts = {code: float(value) for code, value in zip(distinct, solution[4:])}
    return SquareLaw(float(solution[0]), float(solution[1]), intercepts, worst, len(outputs))


def fit_mirror(squared, averaged):
    """Ratio of the averager's output to its input at DC, over the range of means."""
    squared = _finite("I_SQ", squared)
    averaged = _finite("I_AV", averaged)
    if squared.shape != averaged.shape:
        raise FitError("I_SQ and I_AV differ in length")
    kept = (squared > CLIPPED_A) & (squared <= MEAN_RANGE_A)
    if np.count_nonzero(kept) < 3:
        raise FitError(f"{np.count_nonzero(kept)} averager points in range, three needed")
    ratios = averaged[kept] / squared[kept]
    if np.any(ratios <= 0):
        raise FitError("the averager's output is off at a point where its input is not")
    ratio = float(np.exp(np.mean(np.log(ratios))))
    worst = 10 * float(np.max(np.abs(np.log10(ratios / ratio))))
    if worst > MIRROR_LIMIT_DB:
        raise FitError(f"the averager's ratio strays by {worst:.3f} dB of output")
    return ratio, worst


def fit_rooter(averaged, outputs, floor, ib):
    """Scale of I_OUT = scale sqrt(I_B (I_AV + keep-alive)), with floor^2 = scale^2 I_B keep-alive."""
    averaged = _finite("I_AV", averaged)
    outputs = _finite("I_OUT", outputs)
    if averaged.shape != outputs.shape:
        raise FitError("I_AV and I_OUT differ in length")
    if not (math.isfinite(floor) and floor > 0):
        raise FitError(f"floor {floor} is not a positive current")
    kept = (averaged > CLIPPED_A) & (averaged <= MEAN_RANGE_A)
    averaged, outputs = averaged[kept], outputs[kept]
    if len(averaged) < 3:
        raise FitError(f"{len(averaged)} unclipped rooter points, three needed")
    if np.any(outputs <= floor):
        raise FitError("an unclipped output lies at or below the floor")

    x = ib * averaged
    y = outputs**2 - floor**2
    weights = 1 / outputs**4
    square = float(np.sum(weights * x * y) / np.sum(weights * x * x))
    if square <= 0:
        raise FitError("the rooter's scale is not positive")
    scale = math.sqrt(square)
    fitted = np.sqrt(square * x + floor**2)
    worst = 20 * float(np.max(np.abs(np.log10(fitted / outputs))))
    if worst > ROOTER_LIMIT_DB:
        raise FitError(f"the rooter fit misses a point by {worst:.3f} dB")
    return scale, worst


# ---------------------------------------------------------------------------
# Averager time constant
# ---------------------------------------------------------------------------

def fit_pole(frequencies, response, guess):
    """Time constant of H0/(1 + j w tau) from an AC response around the guessed pole."""
    frequencies = _finite("frequency", frequencies)
    response = np.asarray(response, dtype=complex)
    if response.shape != frequencies.shape or not np.all(np.isfinite(response)) or np.any(response == 0):
        raise FitError("the AC response is missing, not finite or zero")
    if not (math.isfinite(guess) and guess > 0):
        raise FitError(f"time constant guess {guess} is not positive")
    pole = 1 / (2 * math.pi * guess)
    band = (frequencies >= 0.05 * pole) & (frequencies <= 1.0 * pole)
    if np.count_nonzero(band) < 4:
        raise FitError("fewer than four AC points lie around the averager's pole")

    omega = 2 * math.pi * frequencies[band]
    matrix = np.stack([np.ones_like(omega), 1j * omega], axis=1)
    (constant, slope), *_ = np.linalg.lstsq(matrix, 1 / response[band], rcond=None)
    tau = float((slope / constant).real)
    if not (0.2 * guess < tau < 5 * guess):
        raise FitError(f"time constant {tau:.4g} s lies far from the expected {guess:.4g} s")
    return tau


def averaging_capacitance(taus, currents, temp_c):
    """C_AV of tau = C_AV V_T / I_AV at each level, with their mean and spread."""
    taus = _finite("tau", taus)
    currents = _finite("I_AV", currents)
    if taus.shape != currents.shape or np.any(taus <= 0) or np.any(currents <= 0):
        raise FitError("time constants and currents must be positive and paired")
    values = taus * currents / thermal_voltage(temp_c)
    return float(np.mean(values)), float(np.ptp(values) / np.mean(values)), values


# ---------------------------------------------------------------------------
# Parameters and operating points of the model
# ---------------------------------------------------------------------------

def parameters(ib, gm, compression, law, mirror, scale, floor, c_av):
    """Model parameters, with the squarer's terms referred to the averager's output."""
    lsb = mirror * (law.intercepts[0] - law.intercepts[CODE_ZERO]) / CODE_ZERO if 0 in law.intercepts else None
    if lsb is None or not lsb > 0:
        raise FitError("code 0 must add a positive 32 LSB to code 32")
    keep = floor**2 / (scale**2 * ib)
    residual = (mirror * law.intercepts[CODE_ZERO] + keep) / lsb
    return Parameters(ib=ib, lsb=lsb, residual=residual, scale=scale, floor=floor,
                      gain=mirror * law.square * ib, quartic=mirror * law.quartic * ib**3,
                      gm=gm, compression=compression, c_av=c_av)


def mean_square_current(model, amplitude, code):
    """Mean current into the model's averager for a sine of the given peak drive per side."""
    second, fourth = pair_moments(amplitude, model.gm, model.compression, model.ib)
    return (model.gain * second / model.ib + model.quartic * fourth / model.ib**3
            + model.lsb * (model.residual + CODE_ZERO - code) - model.keep_alive)


def reading(model, amplitude, code):
    """Settled output of the model with the ripple neglected."""
    diode = max(mean_square_current(model, amplitude, code), 0.0)
    return model.scale * math.sqrt(model.ib * (diode + model.keep_alive))


def worst_difference_db(model_readings, transistor_readings):
    model_readings = _finite("model readings", model_readings)
    transistor_readings = _finite("transistor readings", transistor_readings)
    if model_readings.shape != transistor_readings.shape:
        raise FitError("model and transistor readings differ in number")
    if np.any(model_readings <= 0) or np.any(transistor_readings <= 0):
        raise FitError("a reading is not positive")
    differences = 20 * np.log10(model_readings / transistor_readings)
    return float(np.max(np.abs(differences))), differences
