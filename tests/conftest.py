"""Test path setup"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Make the bench scripts and the model package importable
# The root goes first, so that the model package wins over bench/model.py.
for folder in (ROOT / "bench", ROOT):
    path = str(folder)
    if path in sys.path:
        sys.path.remove(path)
    sys.path.insert(0, path)


def pytest_configure(config):
    # Name every test as it runs
    config.option.verbose = max(config.option.verbose, 1)
