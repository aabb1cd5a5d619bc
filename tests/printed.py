"""Figures printed by a tool"""


def figures(output):
    """The name = value lines of a tool's output, as numbers."""
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values
