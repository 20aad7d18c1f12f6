"""Shared ngspice runner of the tests."""

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


def run_ngspice(deck, folder):
    """Run a deck in batch mode in folder, where its raw files go."""
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not installed; these tests need it"
    proc = subprocess.run([exe, "-b", str(deck)], cwd=folder,
                          capture_output=True, text=True, timeout=60)
    output = proc.stdout + proc.stderr
    assert proc.returncode == 0, output
    assert "rror" not in output, output


@pytest.fixture(scope="session")
def rc_sample(tmp_path_factory):
    """rc_sample.raw as ngspice writes it from tests/cases/rc_sample.sp."""
    folder = tmp_path_factory.mktemp("rc_sample")
    run_ngspice(CASES / "rc_sample.sp", folder)
    return folder / "rc_sample.raw"
