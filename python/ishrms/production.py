# ---------------------------------------------------------------------------
# production.py : trim codes for a file of tester readings
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

from ishrms import trim


# ---------------------------------------------------------------------------
# Reading file
# ---------------------------------------------------------------------------

HEADER      = ("die", "r0_a", "r16_a", "r14_a")
READINGS    = ("r0", "r16", "r14")
SEPARATOR   = re.compile(r"[,\s]+")
DIE_NAME    = re.compile(r"^[A-Za-z0-9][A-Za-z0-9_.:/-]*$")

STATUS_TRIMMED  = "trimmed"
STATUS_RANGE    = "out_of_range"
STATUS_CLIPPED  = "clipped"
STATUS_ERROR    = "error"


@dataclass(frozen=True)
class Problem:
    line:    int
    die:     str | None
    message: str

    def __str__(self):
        if not self.line:
            return self.message
        where = f"line {self.line}" + (f", die {self.die}" if self.die else "")
        return f"{where}: {self.message}"


@dataclass(frozen=True)
class Die:
    line:     int
    name:     str
    readings: tuple


@dataclass(frozen=True)
class Result:
    line:         int
    die:          str
    code:         str
    pedestal_lsb: float | None
    gain_db:      float | None
    two_code:     str
    status:       str


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def parse(text):
    dies, problems = [], []
    lines = text.splitlines()

    # Blank lines after the last entry are an editor's, not a lost record
    last = len(lines)
    while last and not lines[last - 1].strip():
        last -= 1

    header_allowed = True
    for number, line in enumerate(lines[:last], 1):
        stripped = line.strip()
        if stripped.startswith("#"):
            continue
        if not stripped:
            problems.append(Problem(number, None, "empty line between entries"))
            continue
        fields = [field for field in SEPARATOR.split(stripped) if field]

        if header_allowed and fields[0].lower() == HEADER[0]:
            header_allowed = False
            if tuple(field.lower() for field in fields) != HEADER:
                problems.append(Problem(number, None, f"header must read '{' '.join(HEADER)}'"))
            continue
        header_allowed = False

        name = fields[0]
        if _is_number(name):
            problems.append(Problem(number, None, "die identifier missing, the line starts with a number"))
            continue
        if not DIE_NAME.match(name):
            problems.append(Problem(number, None, f"die identifier '{name}' has characters other than "
                                                  "letters, digits and _ . : / -"))
            continue
        if len(fields) != 1 + len(READINGS):
            problems.append(Problem(number, name, f"{len(READINGS)} readings needed after the die, "
                                                  f"found {len(fields) - 1}"))
            dies.append(Die(number, name, None))
            continue

        values = []
        for label, field in zip(READINGS, fields[1:]):
            if not _is_number(field):
                problems.append(Problem(number, name, f"{label} = '{field}' is not a number"))
                break
            values.append(float(field))
        dies.append(Die(number, name, tuple(values) if len(values) == len(READINGS) else None))

    if not dies and not problems:
        problems.append(Problem(0, None, "no die readings"))
    return dies, problems


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

def _word(result):
    if result.method == "below_range":
        return STATUS_CLIPPED, "clipped"
    needed = math.floor(trim.CODE_ZERO + result.epsilon_lsb + 0.5)
    if needed < 0:
        return STATUS_RANGE, "below"
    if needed > trim.CODE_MAX:
        return STATUS_RANGE, "above"
    return STATUS_TRIMMED, str(result.code)


def trim_die(r0, r16, r14):
    main = trim.solve(r0, r16, r14)
    status, code = _word(main)
    try:
        _, two_code = _word(trim.solve_two(r0, r14))
    except ValueError:
        two_code = "none"
    return status, code, main.epsilon_lsb, main.gain_db, two_code


def trim_file(text):
    dies, problems = parse(text)

    # Every line of a repeated die is refused, since no line can be told right
    lines_of = {}
    for die in dies:
        lines_of.setdefault(die.name, []).append(die.line)

    results = []
    for die in dies:
        failed = die.readings is None
        if len(lines_of[die.name]) > 1:
            others = ", ".join(str(line) for line in lines_of[die.name] if line != die.line)
            problems.append(Problem(die.line, die.name, f"die repeated on line {others}"))
            failed = True
        if not failed:
            try:
                status, code, pedestal, gain, two_code = trim_die(*die.readings)
            except ValueError as error:
                problems.append(Problem(die.line, die.name, str(error)))
                failed = True
        if failed:
            results.append(Result(die.line, die.name, "none", None, None, "none", STATUS_ERROR))
        else:
            results.append(Result(die.line, die.name, code, pedestal, gain, two_code, status))

    problems.sort(key=lambda problem: problem.line)
    return results, problems


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

COLUMNS = ("die", "code", "pedestal_lsb", "gain_db", "two_reading_code", "status")


def _figure(value, digits):
    return "none" if value is None else f"{value:+.{digits}f}"


def table(results):
    rows = [COLUMNS]
    for item in results:
        rows.append((item.die, item.code, _figure(item.pedestal_lsb, 3), _figure(item.gain_db, 3),
                     item.two_code, item.status))
    widths = [max(len(row[column]) for row in rows) for column in range(len(COLUMNS))]
    lines = []
    for row in rows:
        cells = [row[0].ljust(widths[0])] + [cell.rjust(width) for cell, width in zip(row[1:-1], widths[1:-1])]
        lines.append("  ".join(cells + [row[-1]]))
    return "\n".join(lines) + "\n"


def exit_status(results, problems):
    if problems:
        return 2
    if any(item.status != STATUS_TRIMMED for item in results):
        return 1
    return 0
