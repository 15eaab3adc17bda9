"""Writer for ngspice-style raw files, for synthetic test inputs."""

import numpy as np


def plot_bytes(plotname, vectors, kinds=None, ascii=False, title="synthetic"):
    """One plot as raw-file bytes; vectors maps names to arrays, scale first."""
    names = list(vectors)
    data = [np.asarray(vectors[name]) for name in names]
    is_complex = any(np.iscomplexobj(values) for values in data)
    points = data[0].size
    kinds = kinds or {}
    lines = [
        f"Title: {title}",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\t{kinds.get(name, 'voltage')}")
    header = "\n".join(lines) + "\n"

    if ascii:
        body = ["Values:"]
        for point in range(points):
            fields = []
            for values in data:
                value = values[point]
                if is_complex:
                    fields.append(f"{complex(value).real:.15e},{complex(value).imag:.15e}")
                else:
                    fields.append(f"{float(value):.15e}")
            body.append(f" {point}\t" + "\n\t".join(fields))
            body.append("")
        blob = (header + "\n".join(body) + "\n").encode()
    else:
        stack = np.array(data, dtype=complex if is_complex else float).T
        if is_complex:
            stack = np.stack([stack.real, stack.imag], axis=-1)
        blob = (header + "Binary:\n").encode() + stack.astype("<f8").tobytes()
    return blob


def write_raw(path, plotname, vectors, **options):
    blob = plot_bytes(plotname, vectors, **options)
    with open(path, "wb") as handle:
        handle.write(blob)
    return blob
