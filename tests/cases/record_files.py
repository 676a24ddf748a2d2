"""Records in ngspice's wrdata form, for the cases of the benches' posts."""


def write_record(path, columns):
    """Columns the way ngspice wrdata writes them with wr_singlescale and wr_vecnames."""
    names = list(columns)
    lines = [" " + "".join(f"{name:<16} " for name in names)]
    for row in zip(*columns.values()):
        lines.append("".join(f" {value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path
