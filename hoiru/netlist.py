"""Reading SPICE netlists: the logical lines of a netlist text."""


class NetlistError(Exception):
    pass


def logical_lines(text):
    """The lines of a netlist with continuations joined, and comments (whole lines that start
    with *, and the rest of a line after ;) and blank lines left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines
