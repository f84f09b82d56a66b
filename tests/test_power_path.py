import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "circuits" / "vieko.sp"
# Decks that copy the converter's power path to simulate it without the rest
COPIES = ("model/fit_packet.sp", "model/fit_quiescent.sp", "benches/losses.sp")
INSTANCE = re.compile(r"^(x\w+)\s+.*?\s(level_shifter|nonoverlap|power_stage|cparasitic)\b(.*)$",
                      re.IGNORECASE | re.MULTILINE)


def sizes(path):
    found = {}
    for name, cell, params in INSTANCE.findall(Path(path).read_text()):
        if name.lower() in found:
            raise AssertionError(f"{path}: {name} twice")
        found[name.lower()] = (cell.lower(), params.split("$")[0].split())
    return found


def test_known_sizes_are_read():
    found = sizes(TOP)
    assert found["xls1"] == ("level_shifter", ["wpo=48u", "wno=24u", "wpb=32u", "wnb=24u"])
    assert found["xwg1"] == ("cparasitic", ["c=100f"])


@pytest.mark.parametrize("copy", COPIES)
def test_copied_power_path_keeps_the_converter_sizes(copy):
    top = sizes(TOP)
    found = sizes(ROOT / copy)
    shared = [name for name in found if name in top]
    assert {"xnov", "xls1", "xls3", "xls4", "xps"} <= set(shared)
    for name in shared:
        assert found[name] == top[name], f"{copy}: {name} is {found[name]}, the converter has {top[name]}"
