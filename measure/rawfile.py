import re
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def vector_key(name):
    key = name.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", key)
    if match:
        return match.group(1).strip()
    match = re.fullmatch(r"i\((.+)\)", key)
    if match:
        return match.group(1).strip() + "#branch"
    return key


class Raw:
    def __init__(self, title, plotname, flags, names, types, data):
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.names = names
        self.types = types
        self.data = data
        self.keys = {vector_key(name): index for index, name in enumerate(names)}

    def __contains__(self, name):
        return vector_key(name) in self.keys

    def __getitem__(self, name):
        key = vector_key(name)
        if key not in self.keys:
            raise KeyError(f"no vector {name} in raw file (has {', '.join(self.names)})")
        return self.data[self.keys[key]]

    def find(self, pattern):
        return [name for name in self.names if pattern in name.lower()]

    @property
    def points(self):
        return self.data.shape[1]


def read_raw(path, plot=0):
    plots = read_plots(path)
    if plot >= len(plots):
        raise RawError(f"{path}: has {len(plots)} plots, plot {plot} asked for")
    return plots[plot]


def read_plots(path):
    try:
        content = Path(path).read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read raw file ({error.strerror})") from error
    if not content.strip():
        raise RawError(f"{path}: empty raw file")

    plots = []
    position = 0
    while position < len(content):
        plot, position = parse_plot(content, position, path)
        plots.append(plot)
        while position < len(content) and content[position:position + 1].isspace():
            position += 1
    return plots


def parse_plot(content, position, path):
    header = {}
    names = []
    types = []
    in_variables = False
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends without Values: or Binary:")
        line = content[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        if line in ("Values:", "Binary:"):
            break
        if in_variables and line[:1] in ("\t", " ") and line.strip():
            fields = line.split()
            if len(fields) < 3 or fields[0] != str(len(names)):
                raise RawError(f"{path}: garbled variable line {line!r}")
            names.append(fields[1])
            types.append(fields[2])
            continue
        key, colon, value = line.partition(":")
        if not colon or not key.strip():
            raise RawError(f"{path}: garbled header line {line!r}")
        header[key.strip().lower()] = value.strip()
        in_variables = key.strip().lower() == "variables"

    try:
        variables = int(header["no. variables"])
        points = int(header["no. points"])
    except KeyError as error:
        raise RawError(f"{path}: header has no {error.args[0]!r} line") from error
    except ValueError as error:
        raise RawError(f"{path}: garbled count in header ({error})") from error
    if len(names) != variables:
        raise RawError(f"{path}: header lists {len(names)} of {variables} variables")

    flags = header.get("flags", "real").lower().split()
    complex_data = "complex" in flags
    if line == "Binary:":
        data, position = parse_binary(content, position, variables, points, complex_data, path)
    else:
        data, position = parse_ascii(content, position, variables, points, complex_data, path)
    raw = Raw(header.get("title", ""), header.get("plotname", ""), flags, names, types, data)
    return raw, position


def parse_binary(content, position, variables, points, complex_data, path):
    width = 2 if complex_data else 1
    size = points * variables * width * 8
    available = (len(content) - position) // (variables * width * 8)
    if available < points:
        raise RawError(f"{path}: truncated, {available} of {points} points")
    values = np.frombuffer(content, dtype="<f8", count=points * variables * width, offset=position)
    if complex_data:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, variables).T.copy(), position + size


def parse_ascii(content, position, variables, points, complex_data, path):
    end = content.find(b"\nTitle:", position)
    end = len(content) if end < 0 else end + 1
    tokens = content[position:end].decode("latin-1").split()

    record = variables + 1
    if len(tokens) < points * record:
        raise RawError(f"{path}: truncated, {len(tokens) // record} of {points} points")
    if len(tokens) > points * record:
        raise RawError(f"{path}: {len(tokens) - points * record} values beyond {points} points")

    table = np.array(tokens, dtype=object).reshape(points, record)
    if points and not np.array_equal(table[:, 0], np.arange(points).astype(str)):
        raise RawError(f"{path}: garbled point numbers in values")
    texts = table[:, 1:].ravel()
    try:
        if complex_data:
            pairs = np.array([text.split(",") for text in texts], dtype=float)
            if pairs.shape != (len(texts), 2):
                raise ValueError("not a complex pair")
            numbers = pairs[:, 0] + 1j * pairs[:, 1]
        else:
            numbers = texts.astype(float)
    except ValueError as error:
        bad = next(text for text in texts if not is_number(text, complex_data))
        raise RawError(f"{path}: garbled value {bad!r} in values") from error
    data = numbers.reshape(points, variables).T.copy()
    return data, end


def is_number(text, complex_data):
    parts = text.split(",")
    if len(parts) != (2 if complex_data else 1):
        return False
    try:
        [float(part) for part in parts]
    except ValueError:
        return False
    return True


def write_raw(path, vectors, binary=True, title="synthetic", plotname="Transient Analysis"):
    names = list(vectors)
    data = np.array([np.asarray(vectors[name]) for name in names])
    complex_data = np.iscomplexobj(data)
    points = data.shape[1]

    lines = [f"Title: {title}", f"Plotname: {plotname}",
             f"Flags: {'complex' if complex_data else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "current" if vector_key(name).endswith("#branch") else "voltage"
        if index == 0:
            kind = vector_key(name)
        lines.append(f"\t{index}\t{name}\t{kind}")

    if binary:
        lines.append("Binary:")
        values = data.T
        if complex_data:
            values = np.stack([values.real, values.imag], axis=-1)
        body = values.astype("<f8").tobytes()
    else:
        lines.append("Values:")
        rows = []
        for point in range(points):
            for variable in range(len(names)):
                value = data[variable, point]
                text = f"{value.real:.15e},{value.imag:.15e}" if complex_data else f"{value:.15e}"
                rows.append(f" {point}\t{text}" if variable == 0 else f"\t{text}")
            rows.append("")
        body = ("\n".join(rows) + "\n").encode()
    Path(path).write_bytes(("\n".join(lines) + "\n").encode() + body)
