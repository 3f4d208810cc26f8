"""Test set-up"""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# import the benches and the model from this checkout
sys.path.insert(0, str(ROOT))


@pytest.fixture
def cases():
    return pathlib.Path(__file__).resolve().parent / "cases"
