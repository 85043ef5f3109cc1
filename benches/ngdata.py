"""Reader for tables that ngspice writes with wrdata (wr_singlescale, wr_vecnames)."""

import math


class DataError(Exception):
    pass


def read_wrdata(path):
    """Return {name: list}, with complex columns (a name given twice in a row) joined."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")

    header = lines[0]
    groups = []
    index = 0
    while index < len(header):
        if index + 1 < len(header) and header[index + 1] == header[index]:
            groups.append((header[index], index, True))
            index += 2
        else:
            groups.append((header[index], index, False))
            index += 1
    names = [name for name, _, _ in groups]
    if len(set(names)) != len(names):
        raise DataError(f"{path}: a column name repeats: {' '.join(header)}")

    table = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise DataError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise DataError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: a field is not finite")
        for name, start, is_complex in groups:
            if is_complex:
                table[name].append(complex(values[start], values[start + 1]))
            else:
                table[name].append(values[start])
    return table


def column(table, name, path=""):
    if name not in table:
        raise DataError(f"{path}: no column {name}")
    return table[name]
