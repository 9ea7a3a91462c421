import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "design" / "modulator.spice"


class DeckError(Exception):
    pass


def deck_parameter(text, name):
    """The value that a deck's own .param lines give a parameter, which they must set once, as a plain number."""
    values = [found[1] for line in text.splitlines() if re.match(r"^\s*\.param\b", line, re.I)
              for found in re.finditer(rf"(?<![\w.]){re.escape(name)}\s*=\s*(\S+)", line)]
    if len(values) != 1:
        raise DeckError(f"the deck sets {name} {len(values)} times, not once")
    try:
        return float(values[0])
    except ValueError:
        raise DeckError(f"{name} = {values[0]} is not a plain number") from None


def logical_lines(text):
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit_span(lines, name):
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(name)}\s", line, re.I)), None)
    if start is None:
        raise DeckError(f"the netlist has no .subckt {name}")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise DeckError(f".subckt {name} has no .ends")
    return start, end


def top_cell(path=TOP):
    lines = logical_lines(Path(path).read_text())
    start, end = subcircuit_span(lines, "modulator")
    return "\n".join(lines[start:end + 1])


def corner_parameters(header):
    """The header's .param lines. ngspice keeps the last definition of a parameter, so these must follow a
    bench's own (.param vdd=1.2) for the deck to run at the corner's supply."""
    lines = [line for line in logical_lines(Path(header).read_text()) if re.match(r"\s*\.param\b", line, re.I)]
    if not any(re.search(r"\bvdd\s*=", line) for line in lines):
        raise DeckError(f"{header} sets no vdd")
    return "\n".join(lines)
