"""Test path setup"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Make the bench and model modules importable
for folder in ("bench", "model"):
    path = str(ROOT / folder)
    if path not in sys.path:
        sys.path.insert(0, path)


def pytest_configure(config):
    # Name every test as it runs
    config.option.verbose = max(config.option.verbose, 1)
