"""Reading ngspice's ASCII raw files."""


def table(text):
    """Variables (index, name, kind) and value lines of an ASCII raw file, checked for whole points."""
    lines = text.splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        start = next(index for index, line in enumerate(lines) if line.startswith("Variables:")) + 1
        values_at = next(index for index, line in enumerate(lines) if line.startswith("Values:")) + 1
    except (StopIteration, ValueError):
        raise ValueError("not an ASCII raw file") from None
    variables = [lines[start + index].split() for index in range(count)]
    body = [line for line in lines[values_at:] if line.strip()]
    if len(body) < count or len(body) % count:
        raise ValueError(f"raw file holds {len(body)} value lines for {count} variables")
    return variables, body


def last_values(text):
    """Name, kind and value of every variable at the last time point of an ASCII raw file."""
    variables, body = table(text)
    last = body[-len(variables):]
    numbers = [float(last[0].split()[-1])] + [float(line.split()[-1]) for line in last[1:]]
    return [(name, kind, value) for (_, name, kind), value in zip(variables, numbers)]


def last_point(text):
    """Node voltages at the last time point of an ASCII raw file, keyed by node name."""
    found = {}
    for name, kind, value in last_values(text):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if kind == "voltage" and "#" not in name:
            found[name] = value
    return found


def branch_names(source):
    """The names ngspice gives the branch current of a voltage source in a raw file."""
    return (f"{source}#branch", f"i({source})")


def last_current(text, source):
    """Branch current of one voltage source at the last time point; a missing source fails."""
    for name, kind, value in last_values(text):
        if kind == "current" and name.lower() in branch_names(source):
            return value
    raise ValueError(f"no branch current of {source} in the raw file")


def current_at(text, source, time):
    """Branch current of one voltage source at the last time point at or before time; a missing source fails."""
    variables, body = table(text)
    count = len(variables)
    wanted = [index for index, (_, name, _) in enumerate(variables) if name.lower() in branch_names(source)]
    if not wanted:
        raise ValueError(f"no branch current of {source} in the raw file")
    found = None
    for point in range(0, len(body), count):
        if float(body[point].split()[-1]) > time:
            break
        found = float(body[point + wanted[0]].split()[-1])
    if found is None:
        raise ValueError(f"the raw file starts after {time} s")
    return found


def columns(text):
    """Every variable of an ASCII raw file as a list of values over time, keyed by its name as written."""
    variables, body = table(text)
    count = len(variables)
    return {name: [float(body[point + index].split()[-1]) for point in range(0, len(body), count)]
            for index, (_, name, _) in enumerate(variables)}
