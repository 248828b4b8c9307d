from pathlib import Path

import pytest

from crivet.template import TemplateError, load

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def library():
    return load(ROOT / "template.yaml")


def test_library_template():
    template = library()
    assert template.tracks == 17
    assert template.height == pytest.approx(7.14)
    assert template.site_name == "CrivetSite"
    assert template.pin_min_width == pytest.approx(0.69)
    assert template.root == ROOT


def test_twenty_tracks_load():
    assert load(CASES / "template_twenty_tracks.yaml").tracks == 20


@pytest.mark.parametrize("case, words", [
    ("template_missing_key.yaml", "missing key 'nwell.past_top'"),
    ("template_garbled.yaml", "'rails.width' must be a number"),
    ("template_off_track.yaml", "is not 17 tracks of 0.42 um"),
    ("template_fraction_tracks.yaml", "'tracks' must be a whole number"),
    ("template_not_yaml.yaml", "not valid YAML"),
    ("template_unknown_key.yaml", "unknown key 'rails.layer'"),
    ("template_narrow_pins.yaml", "'pins.min_width_x' = 0.685 lets a pin fall between Metal2 tracks"),
    ("template_short_pins.yaml", "'pins.min_height_y' = 0.285 leaves no room for a Via1 pad"),
    ("template_nwell_past_digibnd.yaml", "'nwell.past_side' = 0.275 reaches past DigiBnd"),
    ("template_oxide_past_digibnd.yaml", "'thick_gate_ox.past_rail' = 0.425 reaches past DigiBnd"),
    ("no_such_template.yaml", "not found"),
])
def test_bad_template_fails(case, words):
    with pytest.raises(TemplateError, match=words.replace("(", r"\(").replace(".", r"\.")):
        load(CASES / case)


def test_template_digest_follows_the_text(tmp_path):
    copy = tmp_path / "template.yaml"
    copy.write_text((ROOT / "template.yaml").read_text() + "\n# a comment\n")
    assert load(copy).digest != library().digest
    assert load(copy).height == library().height


def test_cell_width_against_tap_pitch():
    template = library()
    room = template.tap_pitch - template.site_width
    template.check_width("inside", room)
    with pytest.raises(TemplateError, match="between taps"):
        template.check_width("past", room + 0.005)


def test_rail_contacts_on_site_grid():
    template = library()
    assert template.contacts(0.48) == [0.24]
    assert template.contacts(2.4) == [0.24, 0.72, 1.2, 1.68, 2.16]
