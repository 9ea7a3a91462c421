import numpy as np


def write(path, columns):
    """A wrdata-style table: a header of names, then one row a sample."""
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.12e")
    return path
