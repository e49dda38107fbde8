# ---------------------------------------------------------------------------
# pedestal.py : nominal die's pedestal in LSB of its own trim
# ---------------------------------------------------------------------------

from readings import read_numbers, run_folder

CODE_ZERO  = 32
HOLD_MATCH = 1e-3

folder = run_folder()
try:
    hold, averager_ms, target_ms = read_numbers(folder / "hold", 3)
    points = [read_numbers(folder / f"point{step}", 7) for step in range(3)]
except ValueError as error:
    raise SystemExit(f"pedestal: {error}") from None

if abs(averager_ms / target_ms - 1) > HOLD_MATCH:
    raise SystemExit(f"pedestal: Q6 carries {averager_ms:.4g} A at the hold, not {target_ms:.4g} A")

(code, squarer, keep_alive, q5, qr5, ro, q5c), middle, zero = points
if round(middle[0]) != CODE_ZERO or round(zero[0]) != 0:
    raise SystemExit(f"pedestal: codes {middle[0]:g} and {zero[0]:g} where {CODE_ZERO} and 0 were set")

# Code 0 adds 32 LSB to code 32
lsb = (zero[1] - middle[1]) / CODE_ZERO
if lsb <= 0:
    raise SystemExit(f"pedestal: code 0 adds {(zero[1] - middle[1]) * 1e9:.2f} nA to code 32")

total = squarer + keep_alive
print(f"# AV held at {hold:.4f} V, where Q6 carries {averager_ms * 1e6:.4f} uA")
print(f"# code {code:.0f}: squarer {squarer * 1e9:+.2f} nA, keep-alive {keep_alive * 1e9:.2f} nA, "
      f"trim LSB {lsb * 1e9:.2f} nA")
print(f"# Q5 {q5 * 1e6:.3f} uA at {q5c:.4f} V against four times QR5 {4 * qr5 * 1e6:.3f} uA at {ro:.4f} V")
print(f"lsb = {total / lsb:.4f}")
