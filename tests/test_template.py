from pathlib import Path

import pytest

from crivet.template import TemplateError, load

CASES = Path(__file__).parent / "cases"


def test_library_template():
    template = load()
    assert template.tracks == 19
    assert template.height == pytest.approx(7.98)
    assert template.site_name == "CrivetSite"


def test_twenty_tracks_load():
    assert load(CASES / "template_twenty_tracks.yaml").tracks == 20


@pytest.mark.parametrize("case, words", [
    ("template_missing_key.yaml", "missing key 'nwell.past_top'"),
    ("template_garbled.yaml", "'rails.width' must be a number"),
    ("template_off_track.yaml", "is not 19 tracks of 0.42 um"),
    ("template_fraction_tracks.yaml", "'tracks' must be a whole number"),
    ("template_not_yaml.yaml", "not valid YAML"),
    ("no_such_template.yaml", "not found"),
])
def test_bad_template_fails(case, words):
    with pytest.raises(TemplateError, match=words.replace("(", r"\(").replace(".", r"\.")):
        load(CASES / case)


def test_cell_width_against_tap_pitch():
    template = load()
    room = template.tap_pitch - template.site_width
    template.check_width("inside", room)
    with pytest.raises(TemplateError, match="between taps"):
        template.check_width("past", room + 0.005)


def test_rail_contacts_on_site_grid():
    template = load()
    assert template.contacts(0.48) == [0.24]
    assert template.contacts(2.4) == [0.24, 0.72, 1.2, 1.68, 2.16]
