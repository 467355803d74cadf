from pathlib import Path

import numpy as np

from simmer import MeasurementError


class RawFileError(MeasurementError):
    pass


class Plot:
    def __init__(self, source, title, name, is_complex, vectors):
        self.source = source
        self.title = title
        self.name = name
        self.is_complex = is_complex
        self._vectors = vectors

    @property
    def names(self):
        return list(self._vectors)

    @property
    def points(self):
        return len(next(iter(self._vectors.values())))

    def __contains__(self, name):
        return name.lower() in self._vectors

    def vector(self, name):
        try:
            return self._vectors[name.lower()]
        except KeyError:
            raise RawFileError(f"{self.source}: plot '{self.name}' has no vector {name}") from None


SINGLE_FIELDS = ("title", "date", "plotname", "flags", "no. variables", "no. points", "dimensions")
REPEATED_FIELDS = ("command", "option")


def read(path):
    path = Path(path)
    return parse(path.read_bytes(), str(path))


def load(path, names, plot_name=None):
    """The named vectors from the one plot that holds them all."""
    plots = read(path)
    if plot_name is not None:
        plots = [plot for plot in plots if plot.name.lower().startswith(plot_name.lower())]
        if not plots:
            raise RawFileError(f"{path}: no plot named '{plot_name}'")

    holding = [plot for plot in plots if all(name in plot for name in names)]
    if not holding:
        best = max(plots, key=lambda plot: sum(name in plot for name in names))
        missing = ", ".join(name for name in names if name not in best)
        raise RawFileError(f"{path}: missing vector {missing}")
    if len(holding) > 1:
        listed = ", ".join(f"'{plot.name}'" for plot in holding)
        raise RawFileError(f"{path}: several plots hold the vectors ({listed})")
    return {name: holding[0].vector(name) for name in names}


def parse(content, source="<raw>"):
    text = content.decode("latin-1")
    plots = []
    position = 0
    while True:
        plot, position = _parse_plot(content, text, position, source, len(plots) + 1)
        plots.append(plot)
        if position == len(content):
            return plots


def _parse_plot(content, text, position, source, number):
    where = f"{source}: plot {number}"
    if not text.startswith("Title:", position):
        raise RawFileError(f"{where}: expected 'Title:' at byte {position}")

    # header fields
    fields = {}
    variables = None
    while True:
        line, position = _next_line(text, position, where)
        key, separator, value = line.partition(":")
        key = key.strip().lower()
        if not separator:
            raise RawFileError(f"{where}: garbled header line '{line[:60]}'")
        if key in SINGLE_FIELDS:
            if key in fields:
                raise RawFileError(f"{where}: header line '{key}' given twice")
            fields[key] = value.strip()
        elif key in REPEATED_FIELDS:
            continue
        elif key == "variables":
            if variables is not None:
                raise RawFileError(f"{where}: variables listed twice")
            count = _count(fields, "no. variables", where, least=1)
            first = value.strip()
            variables, position = _parse_variables(text, position, first, count, where)
        elif key in ("binary", "values"):
            if value.strip():
                raise RawFileError(f"{where}: garbled '{key}:' line")
            binary = key == "binary"
            break
        else:
            raise RawFileError(f"{where}: unknown header line '{line[:60]}'")

    # header consistency
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise RawFileError(f"{where}: header has no '{key}' line")
    if variables is None:
        raise RawFileError(f"{where}: header lists no variables")
    points = _count(fields, "no. points", where, least=1)
    is_complex = _parse_flags(fields["flags"], where)
    if "dimensions" in fields:
        dimensions = _parse_dimensions(fields["dimensions"], where)
        if int(np.prod(dimensions)) != points:
            raise RawFileError(f"{where}: dimensions {fields['dimensions']} do not make {points} points")
    for name, dimensions in variables:
        if dimensions is not None and int(np.prod(dimensions)) != points:
            raise RawFileError(f"{where}: vector {name} is shorter than the plot's {points} points")

    # point values
    width = len(variables)
    if binary:
        data, position = _parse_binary(content, position, points, width, is_complex, where)
    else:
        data, position = _parse_ascii(text, position, points, width, is_complex, where)
    if position < len(content) and not text.startswith("Title:", position):
        raise RawFileError(f"{where}: {len(content) - position} bytes after the declared {points} points")

    # ngspice leaves the scale's imaginary part uninitialised in complex plots
    # (values such as 4.7e-310), so only its real part is kept
    columns = [data[:, 0].real.copy() if is_complex else data[:, 0]]
    columns += [data[:, index] for index in range(1, width)]

    vectors = {}
    for (name, _), column in zip(variables, columns):
        if not np.all(np.isfinite(column)):
            bad = int(np.flatnonzero(~np.isfinite(column))[0])
            raise RawFileError(f"{where}: vector {name} is not finite at point {bad}")
        key = name.lower()
        if key in vectors and not np.array_equal(vectors[key], column):
            raise RawFileError(f"{where}: two different vectors are named {name}")
        vectors[key] = column

    return Plot(source, fields.get("title", ""), fields["plotname"], is_complex, vectors), position


def _next_line(text, position, where):
    end = text.find("\n", position)
    if end < 0:
        raise RawFileError(f"{where}: file ends inside the header")
    return text[position:end].rstrip("\r"), end + 1


def _count(fields, key, where, least):
    if key not in fields:
        raise RawFileError(f"{where}: header has no '{key}' line")
    try:
        value = int(fields[key])
    except ValueError:
        raise RawFileError(f"{where}: garbled '{key}' value '{fields[key]}'") from None
    if value < least:
        raise RawFileError(f"{where}: '{key}' is {value}")
    return value


def _parse_flags(value, where):
    words = value.lower().split()
    kinds = [word for word in words if word in ("real", "complex")]
    unknown = [word for word in words if word not in ("real", "complex", "padded")]
    if unknown:
        # unpadded vectors may be shorter than the plot, which the file cannot show
        raise RawFileError(f"{where}: unsupported flags '{value}'")
    if len(kinds) != 1:
        raise RawFileError(f"{where}: flags '{value}' name neither real nor complex")
    return kinds[0] == "complex"


def _parse_dimensions(value, where):
    try:
        dimensions = [int(part) for part in value.split(",")]
    except ValueError:
        raise RawFileError(f"{where}: garbled dimensions '{value}'") from None
    if not dimensions or min(dimensions) < 1:
        raise RawFileError(f"{where}: garbled dimensions '{value}'")
    return dimensions


def _parse_variables(text, position, first, count, where):
    variables = []
    for index in range(count):
        if index == 0 and first:
            line = first
        else:
            line, position = _next_line(text, position, where)
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise RawFileError(f"{where}: garbled variable line '{line.strip()[:60]}'")
        name = words[1]
        dimensions = None
        for attribute in words[3:]:
            if "=" not in attribute:
                raise RawFileError(f"{where}: garbled variable line '{line.strip()[:60]}'")
            if attribute.lower().startswith("dims="):
                dimensions = _parse_dimensions(attribute[5:], where)
        variables.append((name, dimensions))
    return variables, position


def _parse_binary(content, position, points, width, is_complex, where):
    count = points * width * (2 if is_complex else 1)
    end = position + 8 * count
    if end > len(content):
        held = (len(content) - position) // 8
        raise RawFileError(f"{where}: file ends after {held} of {count} binary values")
    values = np.frombuffer(content, dtype="<f8", count=count, offset=position)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, width), end


def _parse_ascii(text, position, points, width, is_complex, where):
    data = np.empty((points, width), dtype=complex if is_complex else float)
    length = len(text)
    for point in range(points):
        for index in range(width):
            # blank lines separate points in files written by 'write'
            while True:
                if position >= length:
                    raise RawFileError(f"{where}: file ends at point {point} of {points}")
                end = text.find("\n", position)
                if end < 0:
                    raise RawFileError(f"{where}: file ends inside a value line at point {point}")
                line = text[position:end]
                position = end + 1
                if line.strip():
                    break
            words = line.split()
            if index == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise RawFileError(f"{where}: garbled value line '{line.strip()[:60]}' at point {point}")
                word = words[1]
            else:
                if len(words) != 1:
                    raise RawFileError(f"{where}: garbled value line '{line.strip()[:60]}' at point {point}")
                word = words[0]
            data[point, index] = _parse_value(word, is_complex, where, point)

    # trailing blank lines
    while position < length:
        end = text.find("\n", position)
        end = length if end < 0 else end
        if text[position:end].strip():
            break
        position = min(end + 1, length)
    return data, position


def _parse_value(word, is_complex, where, point):
    try:
        if is_complex:
            real, imaginary = word.split(",")
            return complex(float(real), float(imaginary))
        return float(word)
    except ValueError:
        raise RawFileError(f"{where}: garbled value '{word[:40]}' at point {point}") from None
