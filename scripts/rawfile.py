"""Reader for ngspice's binary raw files of a real transient or operating point."""
import numpy as np


class RawError(Exception):
    pass


def read(path):
    """{vector name in lower case: values} of the first plot in the file."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"can't read {path}: {error.strerror}")
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no 'Binary:' section, so not a binary raw file")
    header = data[:marker].decode("latin-1").split("\n")
    fields, names, listing = {}, [], False
    for line in header:
        if listing and line.startswith("\t"):
            words = line.split()
            if len(words) < 3:
                raise RawError(f"{path}: a garbled variable line: {line!r}")
            names.append(words[1].lower())
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
            listing = key.strip().lower() == "variables"
    if "complex" in fields.get("flags", ""):
        raise RawError(f"{path}: complex data; only real plots are read here")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: the header has no variable or point count")
    if count != len(names):
        raise RawError(f"{path}: {count} variables declared, {len(names)} listed")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len("Binary:\n"))
    if body.size < count * points:
        raise RawError(f"{path}: {body.size // max(count, 1)} of {points} points present")
    table = body[:count * points].reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}
