"""Reader for ngspice ASCII raw files (set filetype=ascii; write FILE)."""
import numpy as np


def read(path):
    """{vector name: values} of the first plot in the file."""
    lines = open(path).read().split("\n")
    header = {}
    row = 0
    while not lines[row].startswith("Variables:"):
        key, _, value = lines[row].partition(":")
        header[key.strip()] = value.strip()
        row += 1
    count, points = int(header["No. Variables"]), int(header["No. Points"])
    names = [lines[row + 1 + k].split()[1] for k in range(count)]
    words = " ".join(lines[row + count + 2:]).split()
    data = np.zeros((points, count))
    position = 0
    for point in range(points):
        position += 1
        for k in range(count):
            data[point, k] = float(words[position].split(",")[0])
            position += 1
    return {name: data[:, k] for k, name in enumerate(names)}
