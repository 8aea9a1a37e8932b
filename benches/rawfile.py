"""ngspice ASCII raw files."""

from pathlib import Path


class RawError(Exception):
    pass


def read_ascii(path):
    """Vectors of a real ASCII raw file, as {name: [values]}."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}") from None
    header = {}
    position = 0
    while position < len(lines) and not lines[position].startswith("Variables:"):
        key, _, value = lines[position].partition(":")
        header[key.strip().lower()] = value.strip()
        position += 1
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path} has no variable or point count") from None
    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path} holds complex data")

    names = []
    for line in lines[position + 1:position + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise RawError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    position += 1 + count
    if position >= len(lines) or not lines[position].startswith("Values:"):
        raise RawError(f"{path} has no values after its {count} variables")

    numbers = [field for line in lines[position + 1:] for field in line.split()]
    expected = points * (count + 1)
    if len(numbers) != expected:
        raise RawError(f"{path} holds {len(numbers)} fields, not {expected}")
    vectors = {name: [] for name in names}
    try:
        for point in range(points):
            block = numbers[point * (count + 1):(point + 1) * (count + 1)]
            if int(block[0]) != point:
                raise RawError(f"{path}: point {block[0]} where {point} was expected")
            for name, value in zip(names, block[1:]):
                vectors[name].append(float(value))
    except ValueError as error:
        raise RawError(f"{path}: {error}") from None
    return vectors
