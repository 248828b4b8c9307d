import hashlib
from dataclasses import dataclass
from pathlib import Path

import yaml

GRID = 0.005

# vertical Metal2 tracks of the platform and of the technology LEF, and the Via1 pad across a track (V1.a + 2 V1.c)
# and along it (V1.a + 2 V1.c1)
METAL2_PITCHES = (0.42, 0.48)
VIA1_PAD = 0.21
VIA1_PAD_LENGTH = 0.29
KEYS = {
    "site": {"name", "width"}, "track_pitch": None, "tracks": None, "height": None,
    "rails": {"width"}, "ties": {"strip", "contact_offset", "contact_pitch"},
    "nmos_band": None, "pmos_band": None,
    "nwell": {"edge", "past_top", "past_side"},
    "psd": {"edge", "below_top", "vss_strip", "past_side", "vss_past_side"},
    "thick_gate_ox": {"past_side", "past_rail"}, "digibnd": {"past_side", "past_rail"},
    "pins": {"min_width_x", "min_height_y", "edge_clearance"}, "tap": {"cell", "pitch"}, "rings": {"nmos_max", "pmos_max"},
}


class TemplateError(ValueError):
    pass


@dataclass(frozen=True)
class Template:
    site_name: str
    site_width: float
    track_pitch: float
    tracks: int
    height: float
    rail_width: float
    tie_strip: float
    contact_offset: float
    contact_pitch: float
    nmos_band: tuple
    pmos_band: tuple
    nwell_edge: float
    nwell_past_top: float
    nwell_past_side: float
    psd_edge: float
    psd_below_top: float
    psd_vss_strip: float
    psd_past_side: float
    psd_vss_past_side: float
    tgo_past_side: float
    tgo_past_rail: float
    digibnd_past_side: float
    digibnd_past_rail: float
    pin_min_width: float
    pin_min_height: float
    pin_edge_clearance: float
    tap_cell: str
    tap_pitch: float
    ring_nmos_max: float
    ring_pmos_max: float
    path: Path = None
    digest: str = ""

    @property
    def root(self):
        """The project folder, which holds template.yaml."""
        return self.path.parent

    def check_width(self, name, width):
        """A cell must fit between two taps placed at the tap pitch."""
        room = self.tap_pitch - self.site_width
        if width > room + 1e-9:
            raise TemplateError(f"{name} is {width:g} um wide, over the {room:g} um between taps {self.tap_pitch:g} um apart")

    def contacts(self, width):
        """x centres of the rail contacts inside a cell of this width."""
        count = int((width - self.contact_offset) / self.contact_pitch + 1e-9) + 1 if width > self.contact_offset else 0
        return [round(self.contact_offset + self.contact_pitch * k, 3) for k in range(count)]


def _get(data, path):
    node = data
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise TemplateError(f"template: missing key '{path}'")
        node = node[key]
    return node


def _number(data, path, positive=True):
    value = _get(data, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TemplateError(f"template: '{path}' must be a number, not {value!r}")
    if positive and value <= 0:
        raise TemplateError(f"template: '{path}' must be positive, not {value}")
    return float(value)


def _band(data, path):
    value = _get(data, path)
    if not (isinstance(value, list) and len(value) == 2
            and all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value) and value[0] < value[1]):
        raise TemplateError(f"template: '{path}' must be [low, high] in um, not {value!r}")
    return (float(value[0]), float(value[1]))


def _on_grid(name, value):
    if abs(value / GRID - round(value / GRID)) > 1e-6:
        raise TemplateError(f"template: '{name}' = {value} is off the {GRID} um grid")


def _unknown(data):
    for key, value in data.items():
        if key not in KEYS:
            raise TemplateError(f"template: unknown key '{key}'")
        if KEYS[key] and isinstance(value, dict):
            for inner in value:
                if inner not in KEYS[key]:
                    raise TemplateError(f"template: unknown key '{key}.{inner}'")


def load(path):
    path = Path(path).resolve()
    try:
        raw = path.read_bytes()
    except FileNotFoundError:
        raise TemplateError(f"template: {path} not found") from None
    except OSError as error:
        raise TemplateError(f"template: cannot read {path}: {error.strerror}") from None
    try:
        data = yaml.safe_load(raw)
    except yaml.YAMLError as error:
        raise TemplateError(f"template: {path} is not valid YAML: {' '.join(str(error).split())}") from None
    if not isinstance(data, dict):
        raise TemplateError(f"template: {path} holds no mapping")
    _unknown(data)

    tracks = _get(data, "tracks")
    if isinstance(tracks, bool) or not isinstance(tracks, int) or tracks <= 0:
        raise TemplateError(f"template: 'tracks' must be a whole number, not {tracks!r}")
    name = _get(data, "site.name")
    if not isinstance(name, str) or not name.isidentifier():
        raise TemplateError(f"template: 'site.name' must be a plain name, not {name!r}")
    tap_cell = _get(data, "tap.cell")
    if not isinstance(tap_cell, str) or not tap_cell:
        raise TemplateError(f"template: 'tap.cell' must name a cell, not {tap_cell!r}")

    found = Template(
        site_name=name,
        site_width=_number(data, "site.width"),
        track_pitch=_number(data, "track_pitch"),
        tracks=tracks,
        height=_number(data, "height"),
        rail_width=_number(data, "rails.width"),
        tie_strip=_number(data, "ties.strip"),
        contact_offset=_number(data, "ties.contact_offset"),
        contact_pitch=_number(data, "ties.contact_pitch"),
        nmos_band=_band(data, "nmos_band"),
        pmos_band=_band(data, "pmos_band"),
        nwell_edge=_number(data, "nwell.edge"),
        nwell_past_top=_number(data, "nwell.past_top"),
        nwell_past_side=_number(data, "nwell.past_side"),
        psd_edge=_number(data, "psd.edge"),
        psd_below_top=_number(data, "psd.below_top"),
        psd_vss_strip=_number(data, "psd.vss_strip"),
        psd_past_side=_number(data, "psd.past_side"),
        psd_vss_past_side=_number(data, "psd.vss_past_side"),
        tgo_past_side=_number(data, "thick_gate_ox.past_side"),
        tgo_past_rail=_number(data, "thick_gate_ox.past_rail"),
        digibnd_past_side=_number(data, "digibnd.past_side"),
        digibnd_past_rail=_number(data, "digibnd.past_rail"),
        pin_min_width=_number(data, "pins.min_width_x"),
        pin_min_height=_number(data, "pins.min_height_y"),
        pin_edge_clearance=_number(data, "pins.edge_clearance"),
        tap_cell=tap_cell,
        tap_pitch=_number(data, "tap.pitch"),
        ring_nmos_max=_number(data, "rings.nmos_max"),
        ring_pmos_max=_number(data, "rings.pmos_max"),
        path=path,
        digest=hashlib.sha256(raw).hexdigest(),
    )

    if abs(found.height - found.tracks * found.track_pitch) > 1e-6:
        raise TemplateError(f"template: height {found.height} um is not {found.tracks} tracks of {found.track_pitch} um "
                            f"({found.tracks * found.track_pitch:.3f} um)")
    for key, value in vars(found).items():
        if isinstance(value, float):
            _on_grid(key, value)
    low, high = found.nmos_band[1], found.pmos_band[0]
    if not (0 < found.nmos_band[0] and low < found.nwell_edge < high and found.pmos_band[1] < found.height):
        raise TemplateError("template: the bands must run NMOS, NWell edge, PMOS from the VSS rail up")

    # every shape of a cell must lie inside DigiBnd
    overhangs = {"nwell.past_side": found.nwell_past_side, "psd.past_side": found.psd_past_side,
                 "psd.vss_past_side": found.psd_vss_past_side, "thick_gate_ox.past_side": found.tgo_past_side}
    for key, value in overhangs.items():
        if value > found.digibnd_past_side + 1e-9:
            raise TemplateError(f"template: '{key}' = {value} reaches past DigiBnd ({found.digibnd_past_side} past the side)")
    vertical = {"nwell.past_top": found.nwell_past_top, "thick_gate_ox.past_rail": found.tgo_past_rail,
                "rails.width / 2": found.rail_width / 2, "ties.strip / 2": found.tie_strip / 2}
    for key, value in vertical.items():
        if value > found.digibnd_past_rail + 1e-9:
            raise TemplateError(f"template: '{key}' = {value} reaches past DigiBnd ({found.digibnd_past_rail} past the rail)")
    least = max(METAL2_PITCHES) + VIA1_PAD
    if found.pin_min_width < least - 1e-9:
        raise TemplateError(f"template: 'pins.min_width_x' = {found.pin_min_width} lets a pin fall between Metal2 tracks; "
                            f"it must be at least {least:.2f} um")
    if found.pin_min_height < VIA1_PAD_LENGTH - 1e-9:
        raise TemplateError(f"template: 'pins.min_height_y' = {found.pin_min_height} leaves no room for a Via1 pad along "
                            f"a Metal2 track; it must be at least {VIA1_PAD_LENGTH:.2f} um")
    return found
