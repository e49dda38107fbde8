# ---------------------------------------------------------------------------
# test_stability.py : phase margin arithmetic of the stability bench
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))

import stability  # noqa: E402

FREQUENCY = np.logspace(3, 11, 321)
BIAS_FREQ = np.logspace(-1, 10, 441)
NODES     = ("k", "a", "rk", "ra", "iav", "a8")
BIAS      = ("g1", "vbg", "gr", "rref")
LOOP_NAMES = ("squarer", "replica", "rooter", "bandgap", "reference")


# ---------------------------------------------------------------------------
# Two-pole loop between two nodes
# ---------------------------------------------------------------------------

def two_pole(gain, pole1, pole2, frequency=FREQUENCY):
    """Impedance matrix of y11 = g1 (1 + s/w1), y22 = g2 (1 + s/w2), y12 = gf, y21 = -gr."""
    s = 2j * math.pi * frequency
    g1, g2, forward = 2e-6, 1.5e-3, 1e-3
    feedback = gain * g1 * g2 / forward
    y11 = g1 * (1 + s / (2 * math.pi * pole1))
    y22 = g2 * (1 + s / (2 * math.pi * pole2))
    y12 = feedback
    y21 = -forward
    det = y11 * y22 - y12 * y21
    return y22 / det, -y21 / det, -y12 / det, y11 / det


def closed_form(gain, pole1, pole2):
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1**2 + 1 / pole2**2
    crossover = math.sqrt((-b + math.sqrt(b * b + 4 * a * (gain**2 - 1))) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / pole1) + math.atan(crossover / pole2))
    return crossover, margin


LOW  = (500.0, 1e5, 3e7)
HIGH = (500.0, 1e5, 2e8)


@pytest.mark.parametrize("loop", [LOW, HIGH])
def test_two_pole_margin(loop):
    ratio = stability.return_ratio(*two_pole(*loop))
    crossover, margin = stability.least_margin(FREQUENCY, ratio)
    expected_crossover, expected_margin = closed_form(*loop)
    assert crossover == pytest.approx(expected_crossover, rel=5e-3)
    assert margin == pytest.approx(expected_margin, abs=0.05)


def test_known_margins_differ():
    assert closed_form(*LOW)[1] == pytest.approx(42.10, abs=0.01)
    assert closed_form(*HIGH)[1] == pytest.approx(76.46, abs=0.01)


def test_node_order_gives_same_ratio():
    z11, z21, z12, z22 = two_pole(*LOW)
    assert np.allclose(stability.return_ratio(z11, z21, z12, z22),
                       stability.return_ratio(z22, z12, z21, z11), rtol=1e-12)


# ---------------------------------------------------------------------------
# Several crossings, worst picked in both orders
# ---------------------------------------------------------------------------

def shaped_ratio(phases):
    x = np.log10(FREQUENCY)
    level = np.interp(x, [3, 4, 5, 6], np.log([10, 0.5, 2, 0.1]))
    phase = np.interp(x, [3, 3.3, 4.8, 5.0, 11], phases)
    return np.exp(level) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases, margins", [
    ([-5, -110, -110, -140, -140], [70, 70, 40]),
    ([-5, -140, -140, -110, -110], [40, 40, 70]),
])
def test_every_crossing_and_least(phases, margins):
    found = stability.crossings(FREQUENCY, shaped_ratio(phases))
    assert [margin for _, margin in found] == pytest.approx(margins, abs=1e-6)
    assert stability.least_margin(FREQUENCY, shaped_ratio(phases))[1] == pytest.approx(40, abs=1e-6)


@pytest.mark.parametrize("values", [(31.0, 62.0), (62.0, 31.0)])
def test_least_over_loops(values):
    items = [stability.Margin(name, 0.0, 1e-4, 1e9, value) for name, value in zip(("squarer", "rooter"), values)]
    assert stability.least(items).margin_deg == 31.0


# ---------------------------------------------------------------------------
# Loops that cannot be judged
# ---------------------------------------------------------------------------

def test_positive_feedback_raises():
    ratio = -stability.return_ratio(*two_pole(*LOW))
    with pytest.raises(ValueError, match="not negative feedback"):
        stability.crossings(FREQUENCY, ratio)


def test_sweep_ending_above_unity_raises():
    ratio = stability.return_ratio(*two_pole(*LOW))
    with pytest.raises(ValueError, match="ends before the crossover"):
        stability.crossings(FREQUENCY[:150], ratio[:150])


def test_gain_below_one_everywhere_has_no_crossover():
    ratio = stability.return_ratio(*two_pole(0.5, 1e5, 3e7))
    assert stability.crossings(FREQUENCY, ratio) == []
    assert stability.least_margin(FREQUENCY, ratio) is None


def test_gain_rising_above_one_later_raises():
    ratio = stability.return_ratio(*two_pole(*LOW))
    ratio[:3] = 0.5 * ratio[:3] / np.abs(ratio[:3])
    with pytest.raises(ValueError, match="not above one"):
        stability.crossings(FREQUENCY, ratio)


def test_non_finite_ratio_raises():
    ratio = stability.return_ratio(*two_pole(*LOW))
    ratio[40] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        stability.crossings(FREQUENCY, ratio)


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------

def write_sweep(path, columns, frequency=FREQUENCY, nodes=NODES):
    names = [f"{node}_{part}" for node in nodes for part in ("re", "im")]
    rows = [" frequency " + " ".join(names)]
    for index, value in enumerate(frequency):
        fields = [value]
        for node in nodes:
            fields += [columns[node][index].real, columns[node][index].imag] if node in columns else [0.0, 0.0]
        rows.append(" ".join(f"{field:.10e}" for field in fields))
    path.write_text("\n".join(rows) + "\n")


def write_folder(folder, loops, bias=1e-4):
    (folder / "bias").write_text(f"{bias:.6e}\n")
    for index, point in enumerate(stability.POINTS):
        iin = point * bias
        (folder / f"point{index}").write_text(f"{iin:.8e} {1.2e-4 + iin:.8e} 2.9e-05 2.6e-05 1.2e-05 9e-07\n")
        for loop in stability.LOOPS:
            bias_loop = loop.sweep == stability.BIAS_SWEEP
            frequency, nodes = (BIAS_FREQ, BIAS) if bias_loop else (FREQUENCY, NODES)
            z11, z21, z12, z22 = two_pole(*loops[loop.name], frequency=frequency)
            first, second = loop.nodes
            write_sweep(folder / f"{loop.probes[0]}{index}", {first: z11, second: z21}, frequency, nodes)
            write_sweep(folder / f"{loop.probes[1]}{index}", {first: z12, second: z22}, frequency, nodes)


@pytest.mark.parametrize("worst", ["squarer", "rooter", "bandgap", "reference"])
def test_folder_least_loop(tmp_path, worst):
    loops = {name: HIGH for name in LOOP_NAMES}
    loops[worst] = LOW
    write_folder(tmp_path, loops)
    found, below = stability.margins(tmp_path)
    least = stability.least(found)
    assert least.loop == worst
    assert least.margin_deg == pytest.approx(closed_form(*LOW)[1], abs=0.05)
    assert len(found) == len(stability.LOOPS) * len(stability.POINTS)
    assert below == []


def test_folder_loop_below_unity_listed_apart(tmp_path):
    loops = {name: HIGH for name in LOOP_NAMES}
    loops.update(replica=LOW, rooter=(0.5, 1e5, 3e7))
    write_folder(tmp_path, loops)
    found, below = stability.margins(tmp_path)
    assert stability.least(found).loop == "replica"
    assert {item.loop for item in found} == {"squarer", "replica", "bandgap", "reference"}
    assert [item[0] for item in below] == ["rooter"] * len(stability.POINTS)
    assert below[0][3] == pytest.approx(0.5, rel=1e-3)


def test_missing_sweep_raises(tmp_path):
    write_folder(tmp_path, {name: HIGH for name in LOOP_NAMES})
    (tmp_path / "ipa82").unlink()
    with pytest.raises(ValueError, match="ipa82"):
        stability.margins(tmp_path)


def test_garbled_sweep_raises(tmp_path):
    write_folder(tmp_path, {name: HIGH for name in LOOP_NAMES})
    path = tmp_path / "ipk1"
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="non-numeric"):
        stability.margins(tmp_path)


def test_short_sweep_raises(tmp_path):
    z11, z21, _, _ = two_pole(*HIGH)
    write_sweep(tmp_path / "ipk0", {"k": z11[:300], "a": z21[:300]}, FREQUENCY[:300])
    with pytest.raises(ValueError, match="300 frequencies, expected 321"):
        stability.read_sweep(tmp_path / "ipk0", ("k", "a"))


def test_injection_not_taken_up_raises(tmp_path):
    write_folder(tmp_path, {name: HIGH for name in LOOP_NAMES})
    (tmp_path / "point4").write_text("7.5e-05 1.2e-04 2.9e-05 2.6e-05 1.2e-05 9e-07\n")
    with pytest.raises(ValueError, match="point 4: Q1 moved"):
        stability.read_points(tmp_path)


def test_point_off_the_list_raises(tmp_path):
    write_folder(tmp_path, {name: HIGH for name in LOOP_NAMES})
    (tmp_path / "point3").write_text("6.0e-05 1.8e-04 2.9e-05 2.6e-05 1.2e-05 9e-07\n")
    with pytest.raises(ValueError, match="point 3: I_IN 6e-05 A is none of"):
        stability.read_points(tmp_path)


def test_point_measured_twice_raises(tmp_path):
    write_folder(tmp_path, {name: HIGH for name in LOOP_NAMES})
    (tmp_path / "point4").write_text("5.3e-05 1.73e-04 2.9e-05 2.6e-05 1.2e-05 9e-07\n")
    with pytest.raises(ValueError, match="0.53 I_B measured twice"):
        stability.read_points(tmp_path)


def test_points_in_walk_order(tmp_path):
    write_folder(tmp_path, {name: HIGH for name in LOOP_NAMES})
    first = (tmp_path / "point0").read_text()
    (tmp_path / "point0").write_text((tmp_path / "point2").read_text())
    (tmp_path / "point2").write_text(first)
    _, points = stability.read_points(tmp_path)
    assert [points[index]["target"] for index in range(5)] == [0.0, -0.5, -0.75, 0.53, 0.75]


def test_missing_bias_raises(tmp_path):
    with pytest.raises(ValueError, match="bias: missing"):
        stability.read_points(tmp_path)


def test_bias_sweep_has_its_own_range(tmp_path):
    z11, z21, _, _ = two_pole(*HIGH, frequency=BIAS_FREQ)
    write_sweep(tmp_path / "ipg10", {"g1": z11, "vbg": z21}, BIAS_FREQ, BIAS)
    frequency, _ = stability.read_sweep(tmp_path / "ipg10", ("g1", "vbg"), stability.BIAS_SWEEP)
    assert len(frequency) == stability.BIAS_SWEEP.count == 441
    with pytest.raises(ValueError, match="441 frequencies, expected 321"):
        stability.read_sweep(tmp_path / "ipg10", ("g1", "vbg"))


def test_missing_bias_sweep_raises(tmp_path):
    write_folder(tmp_path, {name: HIGH for name in LOOP_NAMES})
    (tmp_path / "iprf3").unlink()
    with pytest.raises(ValueError, match="iprf3"):
        stability.margins(tmp_path)
