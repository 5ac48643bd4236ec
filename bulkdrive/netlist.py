import os
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .errors import BulkdriveError


@dataclass
class Instance:
    name: str
    nets: tuple
    model: str
    parameters: dict = field(default_factory=dict)

    def line(self):
        if "m" in self.parameters or "mult" in self.parameters:
            raise BulkdriveError(f"{self.name}: repeat the instance instead of giving m")
        values = " ".join(f"{key}={format_number(value)}" for key, value in self.parameters.items())
        return " ".join(["X" + self.name, *self.nets, self.model, values]).rstrip()


@dataclass
class Subckt:
    name: str
    ports: tuple
    instances: list

    def text(self):
        lines = [f"* {self.name}, written by bulkdrive.netlist", f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [instance.line() for instance in self.instances]
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)


def format_number(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def write_atomic(path, data):
    """Write a file whole or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "wb" if isinstance(data, bytes) else "w") as stream:
            stream.write(data)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise
