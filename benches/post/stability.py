# ---------------------------------------------------------------------------
# stability.py : phase margin of the local loops
# ---------------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from ishrms import wrdata  # noqa: E402
from readings import read_numbers, run_folder  # noqa: E402

POINTS              = (-0.75, -0.5, 0.0, 0.53, 0.75)
START_PHASE_DEG     = 30.0
INJECTION_TOLERANCE = 0.02


@dataclass(frozen=True)
class Sweep:
    start_hz: float
    stop_hz: float
    per_decade: int

    @property
    def count(self):
        return int(round(math.log10(self.stop_hz / self.start_hz) * self.per_decade)) + 1


CHAIN_SWEEP = Sweep(1e3, 1e11, 40)
BIAS_SWEEP  = Sweep(0.1, 1e10, 40)


@dataclass(frozen=True)
class Loop:
    name: str
    probes: tuple
    nodes: tuple
    device: str
    sweep: Sweep


@dataclass(frozen=True)
class Margin:
    loop: str
    point: float
    current: float
    crossover_hz: float
    margin_deg: float


LOOPS = (
    Loop("squarer",   ("ipk", "ipa"),    ("k", "a"),    "q1",  CHAIN_SWEEP),
    Loop("replica",   ("iprk", "ipra"),  ("rk", "ra"),  "qr1", CHAIN_SWEEP),
    Loop("rooter",    ("ipiav", "ipa8"), ("iav", "a8"), "qc8", CHAIN_SWEEP),
    Loop("bandgap",   ("ipg1", "ipbg"),  ("g1", "vbg"), "ibg", BIAS_SWEEP),
    Loop("reference", ("ipgr", "iprf"),  ("gr", "rref"), "ir", BIAS_SWEEP),
)

POINT_FIELDS = ("iin", "q1", "qr1", "qc8", "ir", "ibg")


# ---------------------------------------------------------------------------
# Loop arithmetic
# ---------------------------------------------------------------------------

def return_ratio(z11, z21, z12, z22):
    """Return ratio of the loop between two nodes from their 2x2 impedance matrix.

    Column j holds the node voltages for a unit current into node j. The
    ratio is -y12 y21 / (y11 y22) of the admittance matrix, which in terms
    of Z is -z12 z21 / (z11 z22), positive at low frequency for negative
    feedback.
    """
    return -np.asarray(z12) * np.asarray(z21) / (np.asarray(z11) * np.asarray(z22))


def crossings(frequency, ratio):
    """Every unity crossing of |ratio| as (frequency, phase margin in degrees)."""
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if frequency.shape != ratio.shape or frequency.size < 3:
        raise ValueError("frequency and ratio must be equal vectors of 3 points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(ratio))):
        raise ValueError("non-finite frequency or return ratio")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency must be positive and rising")

    magnitude = np.abs(ratio)
    if np.any(magnitude == 0):
        raise ValueError("return ratio is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    # A loop starved of current, such as the rooter's with Q6 off at zero
    # input, stays below unity gain at every frequency and has no crossover.
    if np.all(magnitude < 1):
        return []
    if magnitude[0] <= 1:
        raise ValueError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is not above one")
    if abs(phase[0]) > START_PHASE_DEG:
        raise ValueError(f"phase {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, the loop is not negative feedback there")
    if magnitude[-1] >= 1:
        raise ValueError(f"loop gain {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz, the sweep ends before the crossover")

    # Interpolation in log frequency and log magnitude
    level = np.log(magnitude)
    above = level >= 0
    found = []
    for j in np.flatnonzero(above[:-1] != above[1:]):
        fraction = level[j] / (level[j] - level[j + 1])
        crossover = frequency[j] * (frequency[j + 1] / frequency[j]) ** fraction
        margin = 180.0 + phase[j] + fraction * (phase[j + 1] - phase[j])
        found.append((float(crossover), float(margin)))
    return found


def least_margin(frequency, ratio):
    """(crossover, margin) of the least margin, or None where the gain stays below one."""
    found = crossings(frequency, ratio)
    return min(found, key=lambda item: item[1]) if found else None


def least(margins):
    if not margins:
        raise ValueError("no margins to compare")
    return min(margins, key=lambda item: item.margin_deg)


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------

def read_sweep(path, nodes, sweep=CHAIN_SWEEP):
    names = [f"{node}_{part}" for node in nodes for part in ("re", "im")]
    data = wrdata.read(path, names)
    frequency = data["frequency"]
    if len(frequency) != sweep.count:
        raise ValueError(f"{path}: {len(frequency)} frequencies, expected {sweep.count}")
    if not (math.isclose(frequency[0], sweep.start_hz, rel_tol=1e-6)
            and math.isclose(frequency[-1], sweep.stop_hz, rel_tol=1e-6)):
        raise ValueError(f"{path}: sweep from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return frequency, {node: data[f"{node}_re"] + 1j * data[f"{node}_im"] for node in nodes}


def loop_ratio(folder, loop, index):
    first, second = loop.probes
    frequency, column1 = read_sweep(folder / f"{first}{index}", loop.nodes, loop.sweep)
    other, column2 = read_sweep(folder / f"{second}{index}", loop.nodes, loop.sweep)
    if not np.array_equal(frequency, other):
        raise ValueError(f"{loop.name} point {index}: the two sweeps differ in frequency")
    node1, node2 = loop.nodes
    return frequency, return_ratio(column1[node1], column1[node2], column2[node1], column2[node2])


def read_points(folder):
    """Measured points by file index, each matched to its entry in POINTS."""
    (bias,) = read_numbers(folder / "bias", 1)
    if bias <= 0:
        raise ValueError(f"bias current {bias} is not positive")
    points = {}
    for index in range(len(POINTS)):
        point = dict(zip(POINT_FIELDS, read_numbers(folder / f"point{index}", len(POINT_FIELDS))))
        matches = [target for target in POINTS
                   if math.isclose(point["iin"], target * bias, rel_tol=1e-4, abs_tol=1e-12)]
        if len(matches) != 1:
            raise ValueError(f"point {index}: I_IN {point['iin']:.4g} A is none of {POINTS} I_B")
        if matches[0] in [item["target"] for item in points.values()]:
            raise ValueError(f"point {index}: I_IN {matches[0]} I_B measured twice")
        points[index] = dict(point, target=matches[0])

    # Q1 must take up the DC input
    zero = next(point for point in points.values() if point["target"] == 0.0)
    for index, point in points.items():
        shift = point["q1"] - zero["q1"]
        if abs(shift - point["iin"]) > INJECTION_TOLERANCE * bias:
            raise ValueError(f"point {index}: Q1 moved by {shift:.4g} A for I_IN {point['iin']:.4g} A")
    return bias, points


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def margins(folder):
    _, points = read_points(folder)
    order = sorted(points, key=lambda index: points[index]["target"])
    found, below = [], []
    for loop in LOOPS:
        for index in order:
            frequency, ratio = loop_ratio(folder, loop, index)
            least_found = least_margin(frequency, ratio)
            point = points[index]
            if least_found is None:
                below.append((loop.name, point["target"], point[loop.device], float(np.max(np.abs(ratio)))))
                continue
            found.append(Margin(loop.name, point["target"], point[loop.device], *least_found))
    return found, below


def main():
    found, below = margins(run_folder())
    print("# return ratio -z12 z21 / (z11 z22) of each loop's node pair, from unit current injections")
    print("# at both nodes, linearised at DC input points. Not a broken-loop probe and not a second-order estimate.")
    for name, point, current, peak in below:
        print(f"# {name:9s} I_IN {point:+.2f} I_B   loop device {current * 1e6:7.2f} uA"
              f"   no crossover, gain at most {peak:.3g}")
    for item in found:
        print(f"# {item.loop:9s} I_IN {item.point:+.2f} I_B   loop device {item.current * 1e6:7.2f} uA"
              f"   crossover {item.crossover_hz / 1e6:9.2f} MHz   margin {item.margin_deg:6.2f} deg")
    for loop in LOOPS:
        worst = least([item for item in found if item.loop == loop.name])
        print(f"# {loop.name:9s} least margin {worst.margin_deg:6.2f} deg at I_IN {worst.point:+.2f} I_B")
    print(f"phase_margin_deg = {least(found).margin_deg:.2f}")


if __name__ == "__main__":
    main()
