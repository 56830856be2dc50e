"""Reader of ngspice binary raw files (real transient data)."""

from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


def read(path):
    """{vector name: numpy array} of the last plot in an ngspice binary raw file."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"raw file {path} is missing")
    data = path.read_bytes()
    plots, position = {}, 0
    while position < len(data):
        plot, position = _plot(data, position, path)
        plots = plot
    if not plots:
        raise RawFileError(f"{path} holds no plot")
    return plots


def _plot(data, position, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before its data")
        line = data[position:end].decode("latin-1")
        position = end + 1
        if line.startswith("Binary:"):
            break
        if line.startswith("Values:"):
            raise RawFileError(f"{path}: ASCII raw files are not read; write with filetype=binary")
        if line.startswith("Variables:"):
            count = int(header.get("No. Variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise RawFileError(f"{path}: garbled variable line {words}")
                names.append(words[1].lower())
            continue
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()

    if "complex" in header.get("Flags", ""):
        raise RawFileError(f"{path}: complex data is not read")
    try:
        variables, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header without counts") from error
    if len(names) != variables or variables == 0:
        raise RawFileError(f"{path}: {len(names)} names for {variables} variables")
    size = variables * points * 8
    if position + size > len(data):
        raise RawFileError(f"{path}: {points} points announced, file cut short")
    values = np.frombuffer(data, dtype="<f8", count=variables * points, offset=position).reshape(points, variables)
    return {name: values[:, index].copy() for index, name in enumerate(names)}, position + size
