"""Shared ngspice runner and post-module helpers of the tests."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lnameas.model_bench import MODEL_SOURCE

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (-?[0-9.]+(e[-+][0-9]+)?)$")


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
def osdi(tmp_path_factory):
    """The behavioural model, model/lna.va, compiled by OpenVAF."""
    exe = shutil.which("openvaf")
    assert exe, "openvaf is not installed; the model cannot be compiled"
    out = tmp_path_factory.mktemp("osdi") / "lna.osdi"
    run = subprocess.run([exe, str(ROOT / MODEL_SOURCE), "-o", str(out)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0 and out.is_file(), run.stdout + run.stderr
    return out


@pytest.fixture(scope="session")
def rc_sample(tmp_path_factory):
    """rc_sample.raw as ngspice writes it from tests/cases/rc_sample.sp."""
    folder = tmp_path_factory.mktemp("rc_sample")
    run_ngspice(CASES / "rc_sample.sp", folder)
    return folder / "rc_sample.raw"


def run_module(module, bench, folder, timeout):
    """Run `python -m module bench` with SIGNOFF_DIR at folder (unset for None)."""
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", module, bench],
                          cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=timeout)


def module_figures(module, bench, folder, timeout):
    """Run a post module, check every line's form, return name -> float."""
    proc = run_module(module, bench, folder, timeout)
    assert proc.returncode == 0, proc.stderr
    result = {}
    for line in proc.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"not a 'name = number' line: {line!r}"
        result[match.group(1)] = float(match.group(2))
    return result


def assert_module_fails(module, bench, folder, message, timeout):
    """A post module run that must fail, print nothing and name its reason."""
    proc = run_module(module, bench, folder, timeout)
    assert proc.returncode != 0
    assert proc.stdout == ""
    assert re.search(message, proc.stderr), proc.stderr
