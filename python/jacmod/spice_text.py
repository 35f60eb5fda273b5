"""Reading SPICE netlists as text."""


def joined_lines(text):
    """Lines of a netlist with continuations joined, blank and comment lines left out."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines
