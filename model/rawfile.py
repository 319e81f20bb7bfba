"""Reader for ngspice raw files, binary or ASCII, real or complex."""

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise RawError(f"{path}: empty raw file")

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            if count < 1:
                raise RawError(f"{path}: no variables declared")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list is cut short")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: bad variable line {fields}")
                names.append(fields[1])
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            binary = line.startswith("Binary:")
            break
        if ":" not in line:
            raise RawError(f"{path}: unparsed header line {line!r}")
        key, value = line.split(":", 1)
        header[key.strip().lower()] = value.strip()

    try:
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no point count in the header")
    if not names:
        raise RawError(f"{path}: no variable list")
    complex_data = "complex" in header.get("flags", "").lower()
    width = 2 if complex_data else 1
    count = len(names)

    if binary:
        expected = points * count * width * 8
        body = data[position:]
        if len(body) < expected:
            raise RawError(f"{path}: truncated, {len(body)} of {expected} data bytes")
        values = np.frombuffer(body[:expected], dtype="<f8")
    else:
        tokens = data[position:].decode("latin-1").split()
        numbers = []
        index = 0
        try:
            for point in range(points):
                # a lost or extra token shows up as a wrong point index
                if int(tokens[index]) != point:
                    raise RawError(f"{path}: point {point} is misnumbered in the ASCII data")
                index += 1
                for _ in range(count):
                    field = tokens[index]
                    index += 1
                    if complex_data:
                        real, imag = field.split(",")
                        numbers.extend([float(real), float(imag)])
                    else:
                        numbers.append(float(field))
        except RawError:
            raise
        except (IndexError, ValueError):
            raise RawError(f"{path}: truncated or garbled ASCII data")
        values = np.array(numbers)

    values = values.reshape(points, count * width)
    if complex_data:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: data holds NaN or infinity")
    return {name.lower(): values[:, column] for column, name in enumerate(names)}
