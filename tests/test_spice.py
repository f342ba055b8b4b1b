import pytest

from dpa_measure import spice
from dpa_measure.wrdata import BadData


def test_a_deck_that_runs_gives_its_output(tmp_path):
    output = spice.run(tmp_path, "divider", "divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 3k\n.control\nop\n"
                                            "print v(b)\n.endc\n.end\n", timeout=60)
    assert "v(b) = 1.500000e+00" in output


def test_a_deck_with_an_error_fails(tmp_path):
    with pytest.raises(BadData):
        spice.run(tmp_path, "broken", "broken\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n", timeout=60)


def test_model_card_in_parameter_order():
    values = {name: float(number) for number, name in enumerate(spice.MODEL_NAMES)}
    lines = spice.model_card(values).splitlines()
    assert lines[0] == ".model dpa_amp_fit dpa_amp"
    assert lines[1] == "+ gain_db=0" and lines[-1] == f"+ feedthrough_ff={len(spice.MODEL_NAMES) - 1}"
    del values["pole_q"]
    with pytest.raises(KeyError):
        spice.model_card(values)


def test_model_card_with_fewer_names_keeps_the_rest_out():
    values = {name: 1.0 for name in spice.MODEL_NAMES if not name.startswith("compression_")}
    names = tuple(values)
    card = spice.model_card(values, names)
    assert "compression" not in card
    assert card.count("\n+ ") == len(names)
    with pytest.raises(KeyError):
        spice.model_card(values)


def test_surroundings_drive_en_high_unless_told():
    assert "ven en 0 {vddl}" in spice.MODEL_SURROUNDINGS.splitlines()
    low = spice.model_surroundings("ven en 0 0").splitlines()
    assert "ven en 0 0" in low and "ven en 0 {vddl}" not in low
    assert low[-1].startswith("nmodel ") and low[-1].split()[6] == "en"
