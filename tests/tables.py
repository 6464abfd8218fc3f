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


def write_raw(path, names, rows, flags="real"):
    """Write an ASCII rawfile the way ngspice does with filetype=ascii: tab-separated names, one value a line."""
    lines = ["Title: test deck", "Date: Thu Jan  1 00:00:00  1970", "Command: ngspice-45",
             "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage-density'}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path
