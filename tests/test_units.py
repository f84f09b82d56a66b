import pytest

from vieko.units import spice_number


@pytest.mark.parametrize("text, value", [("3m", 3e-3), ("0.5m", 5e-4), ("4mA", 4e-3), ("2.4", 2.4),
                                         ("1meg", 1e6), ("100u", 1e-4), ("1e-3", 1e-3)])
def test_suffixes(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "m", "3x", "three", "3 m"])
def test_garbled(text):
    with pytest.raises(ValueError):
        spice_number(text)
