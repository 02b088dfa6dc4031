import sys
from pathlib import Path

import pytest

FAKE_NGSPICE = Path(__file__).resolve().parent / "cases" / "fake_ngspice.py"


@pytest.fixture
def fake_ngspice(tmp_path):
    # Run the fake under this interpreter, whichever python3 comes first on PATH.
    wrapper = tmp_path / "ngspice"
    wrapper.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{FAKE_NGSPICE}" "$@"\n')
    wrapper.chmod(0o755)
    return wrapper
