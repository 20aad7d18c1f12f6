"""Each configuration's view file selects its own top cell in the shared benches."""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SHARED_DECKS = ["ac", "noise", "sp", "kick", "startup", "blocker"]
TOP = {"lna": 0, "lna_core": 0, "lna_hpf": 1}


def view_value(config):
    includes = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())["spice"]["include"]
    values = [re.findall(r"^\.param view_hpf = (\d+)$", (ROOT / path).read_text(), re.M)
              for path in includes]
    found = [int(value) for value in sum(values, [])]
    assert len(found) == 1, f"{config}: view_hpf set {len(found)} times"
    return found[0]


@pytest.mark.parametrize("config", sorted(TOP))
def test_configuration_selects_its_top_cell(config):
    assert view_value(config) == TOP[config]


@pytest.mark.parametrize("deck", SHARED_DECKS)
def test_shared_deck_has_no_default_top_cell(deck):
    text = (ROOT / "benches" / f"{deck}.sp").read_text()
    block = re.search(r"^\.if \(view_hpf == 1\)\n(.*?)^\.endif$", text, re.M | re.S)
    assert block, f"{deck}: no view selection"
    lines = block.group(1).splitlines()
    assert lines[0].split()[-1] == "lna_hpf"
    assert lines[1] == ".elseif (view_hpf == 0)" and lines[2].split()[-1] == "lna"
    assert len(lines) == 3, f"{deck}: the selection has a default branch"
