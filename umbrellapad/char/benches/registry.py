"""The bench registry: each bench module registers its bench class here by name
(kept apart from the package's __init__, which imports the bench modules, so
that no module imports another in a circle)."""

BENCHES = {}


def register(b):
    BENCHES[b.name] = b
    return b
