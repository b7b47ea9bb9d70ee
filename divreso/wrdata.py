# =============================================================================
# wrdata.py  ngspice wrdata reader
# =============================================================================

from pathlib import Path

import numpy as np

from divreso import MeasurementError


def read_wrdata(path, columns=()):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set.

    Returns a dict from vector name to array. A name that appears twice in a
    row is a complex vector (real and imaginary columns, as ngspice writes AC
    data). Every name in columns must be present.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    lines = text.splitlines()
    header_index = next((i for i, line in enumerate(lines) if line.strip()),
                        None)
    if header_index is None:
        raise MeasurementError(f"{path}: file is empty")
    names = lines[header_index].split()
    if _is_number(names[0]):
        raise MeasurementError(
            f"{path}: first line holds numbers, not vector names "
            "(wr_vecnames was not set)")

    table = _parse_rows(path, lines, header_index, names)
    data = _assemble(path, names, table)

    missing = [name for name in columns if name not in data]
    if missing:
        raise MeasurementError(
            f"{path}: missing column {', '.join(missing)} "
            f"(header has {' '.join(names)})")
    return data


# -----------------------------------------------------------------------------
# Parsing
# -----------------------------------------------------------------------------

def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _parse_rows(path, lines, header_index, names):
    body = lines[header_index + 1:]
    while body and not body[-1].strip():
        body.pop()

    # fast path first, line by line only to name a fault
    if all(line.strip() for line in body):
        try:
            values = np.array(" ".join(body).split(), dtype=float)
        except ValueError:
            values = None
        if values is not None and values.size == len(body) * len(names):
            table = values.reshape(len(body), len(names))
            if np.all(np.isfinite(table)) and len(body) >= 2:
                return table

    rows = []
    for number, line in enumerate(body, start=header_index + 2):
        fields = line.split()
        if not fields:
            raise MeasurementError(
                f"{path}, line {number}: blank line inside the data; "
                "write one plot per file")
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}, line {number}: {len(fields)} values, the header "
                f"names {len(names)} columns")
        row = []
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasurementError(
                    f"{path}, line {number}: non-numeric value '{field}' in "
                    f"column {name}") from None
            if not np.isfinite(value):
                raise MeasurementError(
                    f"{path}, line {number}: value '{field}' in column {name}")
            row.append(value)
        rows.append(row)

    if len(rows) < 2:
        raise MeasurementError(
            f"{path}: {len(rows)} data rows, at least 2 are needed")
    return np.array(rows)


def _assemble(path, names, table):
    data = {}
    index = 0
    while index < len(names):
        name = names[index]
        if name in data:
            raise MeasurementError(f"{path}: column {name} appears twice")
        if index + 1 < len(names) and names[index + 1] == name:
            data[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            data[name] = table[:, index]
            index += 1
    return data
