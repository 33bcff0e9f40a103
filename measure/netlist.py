# ----------------------------------------------------------------------------
# netlist.py   reading SPICE subcircuits
# ----------------------------------------------------------------------------
import re


def logical_lines(text):
    """The lines of a SPICE text with every + continuation joined to its line."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(lines, cell, error):
    """(start, end, ports) of the one .subckt cell in logical lines; error is raised otherwise."""
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"(?i)\s*\.subckt\s+{re.escape(cell)}(\s|$)", line)]
    if len(starts) != 1:
        raise error(f"the netlist holds {len(starts)} definitions of .subckt {cell}, not one")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines))
                if re.match(r"(?i)\s*\.ends\b", lines[index])), None)
    if end is None:
        raise error(f".subckt {cell} has no .ends")
    ports = {word.lower() for word in lines[start].split()[2:] if "=" not in word}
    return start, end, ports
