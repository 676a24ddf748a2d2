"""The benches' Python scripts as modules, and records in ngspice's wrdata form, for the cases."""
import importlib.util
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[2] / "benches"


def load(script, name=None):
    """A script of benches/ loaded as a module, under its own name unless one is given."""
    name = name or Path(script).stem
    spec = importlib.util.spec_from_file_location(name, BENCHES / script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_record(path, columns):
    """Columns the way ngspice wrdata writes them with wr_singlescale and wr_vecnames."""
    names = list(columns)
    lines = [" " + "".join(f"{name:<16} " for name in names)]
    for row in zip(*columns.values()):
        lines.append("".join(f" {value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path
