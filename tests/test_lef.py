# Committed abstract of the core

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "views" / "crowbar_pad_core.lef"
PIN_LAYERS = {"PAD": "TopMetal2", "VDD": "TopMetal1", "VSS": "TopMetal1", "W1": "TopMetal1", "W2": "TopMetal1",
              "GATE": "Metal5"}
RECT = re.compile(r"^\s*RECT( -?\d+\.\d+){4} ;$", re.MULTILINE)


@pytest.fixture(scope="module")
def text():
    if not LEF.is_file():
        pytest.fail(f"no abstract at {LEF}; run make lef")
    return LEF.read_text()


def test_abstract_says_it_is_generated(text):
    print("the first lines name make lef")
    assert text.startswith("# crowbar_pad_core abstract\n")
    assert "make lef" in text.splitlines()[1]


def test_abstract_has_its_size(text):
    match = re.search(r"^\s*SIZE (\d+\.\d+) BY (\d+\.\d+) ;$", text, re.MULTILINE)
    assert match, "no SIZE"
    width, height = float(match.group(1)), float(match.group(2))
    print(f"size {width} by {height} um")
    assert 180 < width < 190 and 80 < height < 86


@pytest.mark.parametrize("name", PIN_LAYERS)
def test_pin_sits_on_its_metal(text, name):
    match = re.search(rf"^  PIN {name}\n(.*?)^  END {name}$", text, re.MULTILINE | re.DOTALL)
    assert match, f"no PIN {name}"
    layers = re.findall(r"LAYER (\w+) ;", match.group(1))
    print(f"{name} on {', '.join(layers)}")
    assert layers == [PIN_LAYERS[name]]
    assert RECT.search(match.group(1)), f"PIN {name} has no rectangle"


def test_obstructions_cover_the_metals(text):
    match = re.search(r"^  OBS\n(.*?)^  END$", text, re.MULTILINE | re.DOTALL)
    assert match, "no OBS"
    layers = re.findall(r"LAYER (\w+) ;", match.group(1))
    print(f"obstructions on {', '.join(layers)}")
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        assert layer in layers
    assert RECT.search(match.group(1))
