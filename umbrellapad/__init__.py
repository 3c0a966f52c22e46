"""umbrellapad: SKY130 I/O slices with edge-shaped (asymmetric) output drivers."""
import os
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class InputError(Exception):
    """Bad input: names the file and the field."""

    def __init__(self, path, field, msg):
        self.path, self.field = path, field
        super().__init__(f"{os.path.relpath(path, ROOT) if os.path.isabs(path) else path}: "
                         f"[{field}] {msg}")
        self.msg = msg

    def __reduce__(self):        # picklable across worker processes
        return (InputError, (self.path, self.field, self.msg))
