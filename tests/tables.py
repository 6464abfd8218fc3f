import numpy as np


def write_table(path, columns):
    """Write columns the way ngspice wrdata does: complex vectors take two columns under one name."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = [" " + " ".join(f"{name:<15}" for name in names).rstrip()]
    for row in np.column_stack(data):
        lines.append(" " + " ".join(f"{value:15.8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path
