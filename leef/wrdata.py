"""Reader for ngspice wrdata tables (set wr_singlescale, set wr_vecnames)."""

import numpy as np

SCALES = ("frequency", "time")


class DataError(ValueError):
    """A data file that is missing, garbled or lacks what was asked for."""


class Table:
    """One wrdata file: a scale and named real or complex vectors over it."""

    def __init__(self, path, scale_name, scale, vectors):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.vectors = vectors

    def _get(self, name):
        if name not in self.vectors:
            found = ", ".join(self.vectors) or "none"
            raise DataError(f"{self.path}: no vector '{name}' (found: {found})")
        return self.vectors[name]

    def real(self, name):
        values = self._get(name)
        if np.iscomplexobj(values):
            raise DataError(f"{self.path}: vector '{name}' is complex, expected real")
        return values

    def complex(self, name):
        values = self._get(name)
        if not np.iscomplexobj(values):
            raise DataError(f"{self.path}: vector '{name}' has one column, expected real and imaginary")
        return values


def _column_groups(path, names):
    # Complex vectors take two adjacent columns under the same name.
    groups = []
    for index, name in enumerate(names):
        if groups and groups[-1][0] == name:
            groups[-1][1].append(index)
        else:
            groups.append((name, [index]))
    seen = set()
    for name, columns in groups:
        if name in seen:
            if name == names[0]:
                raise DataError(f"{path}: scale '{name}' repeated (written without set wr_singlescale?)")
            raise DataError(f"{path}: vector '{name}' appears twice")
        if len(columns) > 2:
            raise DataError(f"{path}: {len(columns)} adjacent columns named '{name}'")
        seen.add(name)
    return groups


def read_wrdata(path, min_rows=3):
    """Read a wrdata file into a Table, or raise DataError with a one-line reason."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, 1) if line.strip()]
    except FileNotFoundError:
        raise DataError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise DataError(f"{path}: is a directory") from None
    except UnicodeDecodeError:
        raise DataError(f"{path}: not a text file") from None
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None

    if not lines:
        raise DataError(f"{path}: empty file")
    _, names = lines[0]
    if names[0] not in SCALES:
        raise DataError(f"{path}: first column is '{names[0]}', expected frequency or time "
                        "(written without set wr_vecnames?)")
    groups = _column_groups(path, names)

    # numbers
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise DataError(f"{path}, line {number}: {len(fields)} columns, the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise DataError(f"{path}, line {number}: '{bad}' is not a number") from None
        if not np.all(np.isfinite(rows[-1])):
            raise DataError(f"{path}, line {number}: NaN or infinite value")
    if len(rows) < min_rows:
        raise DataError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")
    data = np.array(rows)

    # scale
    scale_name, scale_columns = groups[0]
    scale = data[:, scale_columns[0]]
    if len(scale_columns) == 2 and np.any(data[:, scale_columns[1]] != 0):
        raise DataError(f"{path}: {scale_name} has a non-zero imaginary part")
    step = np.diff(scale)
    if np.any(step < 0) or (scale_name == "frequency" and np.any(step == 0)):
        row = int(np.argmax(step < 0 if scale_name == "time" else step <= 0)) + 2
        raise DataError(f"{path}: {scale_name} does not increase at data row {row}")

    # Repeated time points are dropped, keeping the later row, so that splines
    # and interpolation see a strictly increasing scale.
    keep = np.append(step > 0, True)
    vectors = {}
    for name, columns in groups[1:]:
        if len(columns) == 2:
            vectors[name] = data[keep, columns[0]] + 1j * data[keep, columns[1]]
        else:
            vectors[name] = data[keep, columns[0]]
    return Table(path, scale_name, scale[keep], vectors)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
