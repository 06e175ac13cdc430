"""Rule table and template of the row, read from tech/rules.toml."""

import math
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLE = ROOT / "tech" / "rules.toml"
GRID = 0.005

TEMPLATE_KEYS = {
    "site": str, "site_width": float, "tracks": int, "track_pitch": float, "height": float,
    "rail_width": float, "rail_li_width": float, "pin_x_offset": float, "pin_x_pitch": float,
    "pin_y_pitch": float, "pin_width": float, "nwell_edge": float, "implant_edge": float,
    "lvtn_edge": float, "nwell_overhang": float, "implant_overhang": float,
    "met3_pitch": float, "met4_pitch": float, "met5_pitch": float, "tap_pitch_sites": int,
    "met4_strap_width": float, "met4_strap_pitch": float, "met5_strap_width": float, "met5_strap_pitch": float,
}
LAYER_NAMES = (
    "nwell", "nwell_label", "nwell_pin", "pwell_label", "pwell_pin", "diff", "tap", "poly", "licon1",
    "li1", "li1_label", "li1_pin", "mcon", "met1", "met1_label", "met1_pin", "via", "met2", "met2_label", "met2_pin",
    "via2", "met3", "met3_label", "met3_pin", "via3", "met4", "met4_label", "met4_pin", "via4", "met5", "met5_label",
    "met5_pin", "nsdm", "psdm", "lvtn", "npc", "standardc", "prboundary",
)
RULE_NAMES = (
    "nfet.width", "pfet.width", "nfet.length", "pfet.length", "pfet_lvt.length",
    "nwell.width", "nwell.enclosure.pdiff", "nwell.spacing.ndiff", "nwell.enclosure.ntap", "nwell.spacing.ptap",
    "diff.width", "diff.spacing", "tap.area",
    "poly.width", "poly.spacing", "poly.spacing.diff", "poly.extension.diff", "poly.endcap",
    "licon.size", "licon.spacing", "licon.enclosure.diff", "licon.enclosure.diff.end", "licon.enclosure.tap.end",
    "licon.enclosure.poly", "licon.enclosure.poly.end", "licon.spacing.gate", "licon.poly.spacing.diff",
    "licon.poly.spacing.pdiff", "npc.enclosure.licon", "npc.spacing.licon.diff", "npc.width", "npc.spacing",
    "li.width", "li.spacing", "li.enclosure.licon.end", "li.area",
    "mcon.size", "mcon.spacing", "met1.width", "met1.spacing", "met1.enclosure.mcon", "met1.enclosure.mcon.end",
    "met1.area", "via.size", "via.spacing", "met1.enclosure.via", "met1.enclosure.via.end",
    "met2.width", "met2.spacing", "met2.enclosure.via", "met2.enclosure.via.end", "met2.area", "met3.width", "met3.spacing", "met4.width", "met4.spacing",
    "met5.width", "met5.spacing", "implant.width", "implant.spacing", "implant.enclosure.diff",
    "lvtn.width", "lvtn.spacing", "lvtn.enclosure.gate", "lvtn.spacing.gate", "latchup.tap_distance",
)
HARDENING_KEYS = ("pair_spacing",)
DEVICE_MODELS = {
    "nfet": ("sky130_fd_pr__nfet_01v8_lvt",),
    "pfet": ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"),
}
# storage cells choose their devices by their own rule, within the limits of the plain kind
DEVICE_KINDS = {"nfet": "nfet", "pfet": "pfet", "storage_nfet": "nfet", "storage_pfet": "pfet"}


class RuleError(ValueError):
    pass


def _number(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RuleError(f"{where}: {value!r} is not a number")
    return float(value)


def _on_grid(where, value):
    if abs(value / GRID - round(value / GRID)) > 1e-6:
        raise RuleError(f"{where}: {value} is off the {GRID} um manufacturing grid")


class Rules:
    def __init__(self, data, source="rules table"):
        if not isinstance(data, dict):
            raise RuleError(f"{source}: not a table")
        self.source = source
        self.template = self._read_template(data.get("template"))
        self.layers = self._read_layers(data.get("layers"))
        self.rules = self._read_rules(data.get("rule"))
        self.devices = self._read_devices(data.get("device"))
        self.hardening = self._read_hardening(data.get("hardening"))
        self._check_template()

    def __getitem__(self, name):
        try:
            return self.rules[name]["value"]
        except KeyError:
            raise RuleError(f"{self.source}: no rule named {name!r}") from None

    def __getattr__(self, name):
        template = self.__dict__.get("template", {})
        if name in template:
            return template[name]
        raise AttributeError(name)

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise RuleError(f"{self.source}: no layer named {name!r}") from None

    def _read_template(self, table):
        if not isinstance(table, dict):
            raise RuleError(f"{self.source}: missing [template]")
        template = {}
        for key, kind in TEMPLATE_KEYS.items():
            if key not in table:
                raise RuleError(f"{self.source}: template entry {key!r} is missing")
            value = table[key]
            if kind is str:
                if not isinstance(value, str) or not value:
                    raise RuleError(f"{self.source}: template entry {key!r} is not a name")
            elif kind is int:
                if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
                    raise RuleError(f"{self.source}: template entry {key!r} is not a positive count")
            else:
                value = _number(f"template.{key}", value)
                if value < 0:
                    raise RuleError(f"{self.source}: template entry {key!r} is negative")
                _on_grid(f"template.{key}", value)
            template[key] = value
        unknown = set(table) - set(TEMPLATE_KEYS)
        if unknown:
            raise RuleError(f"{self.source}: unknown template entries {sorted(unknown)}")
        return template

    def _read_layers(self, table):
        if not isinstance(table, dict):
            raise RuleError(f"{self.source}: missing [layers]")
        layers = {}
        for name in LAYER_NAMES:
            pair = table.get(name)
            if pair is None:
                raise RuleError(f"{self.source}: layer {name!r} is missing")
            if (not isinstance(pair, list) or len(pair) != 2
                    or not all(isinstance(n, int) and not isinstance(n, bool) and 0 <= n < 256 for n in pair)):
                raise RuleError(f"{self.source}: layer {name!r} is not [layer, datatype]")
            layers[name] = tuple(pair)
        return layers

    def _read_rules(self, table):
        if not isinstance(table, dict) or not table:
            raise RuleError(f"{self.source}: missing [rule] entries")
        missing = [name for name in RULE_NAMES if name not in table]
        if missing:
            raise RuleError(f"{self.source}: rule {missing[0]!r} is missing" + (f" (and {len(missing) - 1} more)" if len(missing) > 1 else ""))
        unknown = sorted(set(table) - set(RULE_NAMES))
        if unknown:
            raise RuleError(f"{self.source}: rules {unknown} are not rules the loader knows")
        rules = {}
        for name, entry in table.items():
            if not isinstance(entry, dict):
                raise RuleError(f"{self.source}: rule {name!r} is not a table")
            for key in ("value", "kit", "id"):
                if key not in entry:
                    raise RuleError(f"{self.source}: rule {name!r} has no {key!r}")
            value = _number(f"rule {name}", entry["value"])
            kit = _number(f"rule {name} kit", entry["kit"])
            bound = entry.get("bound", "min")
            if bound not in ("min", "max"):
                raise RuleError(f"{self.source}: rule {name!r} has bound {bound!r}")
            if not isinstance(entry["id"], str) or not entry["id"]:
                raise RuleError(f"{self.source}: rule {name!r} has no kit rule id")
            if value <= 0:
                raise RuleError(f"{self.source}: rule {name!r} is {value}, which is not positive")
            if bound == "min" and value < kit - 1e-9:
                raise RuleError(f"{self.source}: rule {name!r} ({entry['id']}) is {value}, under the kit's {kit}")
            if bound == "max" and value > kit + 1e-9:
                raise RuleError(f"{self.source}: rule {name!r} ({entry['id']}) is {value}, over the kit's {kit}")
            if not name.endswith(".area"):
                _on_grid(f"rule {name}", value)
            rules[name] = {"value": value, "kit": kit, "id": entry["id"], "bound": bound, "note": entry.get("note", "")}
        return rules

    def _read_devices(self, table):
        if not isinstance(table, dict):
            raise RuleError(f"{self.source}: missing [device] entries")
        unknown = sorted(set(table) - set(DEVICE_KINDS))
        if unknown:
            raise RuleError(f"{self.source}: unknown devices {unknown}")
        devices = {}
        for kind, base in DEVICE_KINDS.items():
            entry = table.get(kind)
            if not isinstance(entry, dict):
                raise RuleError(f"{self.source}: device {kind!r} is missing")
            models = DEVICE_MODELS[base]
            model = entry.get("model")
            if model not in models:
                raise RuleError(f"{self.source}: device {kind!r} model {model!r} is not one of {models}")
            length = _number(f"device.{kind}.length", entry.get("length"))
            width = _number(f"device.{kind}.width", entry.get("width"))
            least_length = self[f"{base}_lvt.length" if model.endswith("pfet_01v8_lvt") else f"{base}.length"]
            if length < least_length - 1e-9:
                raise RuleError(f"{self.source}: device {kind!r} length {length} is under {least_length}")
            if width < self[f"{base}.width"] - 1e-9:
                raise RuleError(f"{self.source}: device {kind!r} width {width} is under {self[f'{base}.width']}")
            devices[kind] = {"model": model, "length": length, "width": width}
        return devices

    def _read_hardening(self, table):
        if not isinstance(table, dict):
            raise RuleError(f"{self.source}: missing [hardening]")
        hardening = {}
        for key in HARDENING_KEYS:
            if key not in table:
                raise RuleError(f"{self.source}: hardening entry {key!r} is missing")
            value = _number(f"hardening.{key}", table[key])
            if value <= 0:
                raise RuleError(f"{self.source}: hardening entry {key!r} is {value}, which is not positive")
            _on_grid(f"hardening.{key}", value)
            hardening[key] = value
        unknown = sorted(set(table) - set(HARDENING_KEYS))
        if unknown:
            raise RuleError(f"{self.source}: unknown hardening entries {unknown}")
        return hardening

    def _check_template(self):
        t = self.template
        if abs(t["tracks"] * t["track_pitch"] - t["height"]) > 1e-9:
            raise RuleError(f"{self.source}: height {t['height']} is not {t['tracks']} tracks of {t['track_pitch']}")
        if not 0 < t["nwell_edge"] < t["height"]:
            raise RuleError(f"{self.source}: nwell edge {t['nwell_edge']} lies outside the row")
        if t["height"] + t["nwell_overhang"] - t["nwell_edge"] < self["nwell.width"]:
            raise RuleError(f"{self.source}: the n-well from {t['nwell_edge']} is narrower than nwell.width")
        if 2 * t["implant_overhang"] < self["implant.width"] - 1e-9:
            raise RuleError(f"{self.source}: implant bands of twice implant_overhang are narrower than implant.width")
        self._check_grid()
        self._check_straps()
        tap_pitch_sites(self)

    def _check_grid(self):
        t = self.template
        for metal, pitch, grid in (("li", t["pin_x_pitch"], t["pin_x_pitch"]), ("li", t["pin_y_pitch"], t["pin_y_pitch"]),
                                   ("met1", t["pin_y_pitch"], t["pin_y_pitch"]), ("met2", t["pin_x_pitch"], t["pin_x_pitch"]),
                                   ("met3", t["met3_pitch"], t["pin_y_pitch"]), ("met4", t["met4_pitch"], t["pin_x_pitch"]),
                                   ("met5", t["met5_pitch"], t["pin_y_pitch"])):
            least = self[f"{metal}.width"] + self[f"{metal}.spacing"]
            if pitch < least - 1e-9:
                raise RuleError(f"{self.source}: the {metal} pitch {pitch} is under {metal}.width + {metal}.spacing ({least:g})")
            if abs(pitch / grid - round(pitch / grid)) > 1e-6:
                raise RuleError(f"{self.source}: the {metal} pitch {pitch} is not a whole number of {grid} um pin pitches")

    def _check_straps(self):
        t = self.template
        for metal in ("met4", "met5"):
            width, pitch = t[f"{metal}_strap_width"], t[f"{metal}_strap_pitch"]
            if width < self[f"{metal}.width"] - 1e-9:
                raise RuleError(f"{self.source}: {metal}_strap_width {width} is under {metal}.width")
            if pitch / 2 - width < self[f"{metal}.spacing"] - 1e-9:
                raise RuleError(f"{self.source}: {metal} straps {width} wide at half of {pitch} are closer than {metal}.spacing")

    @property
    def diff_margin(self):
        """Least distance from a cell side to its diffusion, so abutted diffusions keep their spacing."""
        return self["diff.spacing"] / 2


def tap_pitch_sites(rules, sites=None):
    """In-row pitch of TAP in sites, held to the latch-up bound (P - w) / 2 <= latchup.tap_distance."""
    sites = rules.tap_pitch_sites if sites is None else sites
    if isinstance(sites, bool) or not isinstance(sites, int) or sites <= 1:
        raise RuleError(f"{rules.source}: a tap pitch of {sites!r} sites is not a count of sites")
    pitch, width = sites * rules.site_width, rules.site_width  # TAP is one site
    reach = (pitch - width) / 2
    if reach > rules["latchup.tap_distance"] + 1e-9:
        raise RuleError(f"{rules.source}: a tap pitch of {sites} sites ({pitch:g} um) leaves diffusion {reach:g} um "
                        f"from a tap, over latchup.tap_distance ({rules['latchup.tap_distance']:g} um)")
    # tapcell takes half the pitch and puts it on a site
    if sites % 2:
        raise RuleError(f"{rules.source}: a tap pitch of {sites} sites is odd, so tapcell cannot be given half of it")
    return sites


def track_offset(pitch):
    """Horizontal tracks sit half a pitch off the row edge, as in the kit's technology LEF."""
    return round(pitch / 2, 4)


def usable_tracks(rules):
    """The met1 tracks of one row on which a wire of met1.width clears both rails by met1.spacing."""
    pitch, half = rules.pin_y_pitch, rules["met1.width"] / 2
    low = rules.rail_width / 2 + rules["met1.spacing"] + half
    high = rules.height - low
    return [round(track_offset(pitch) + k * pitch, 4) for k in range(rules.tracks)
            if low - 1e-9 <= track_offset(pitch) + k * pitch <= high + 1e-9]


def tap_distance(rules, sites=None):
    """tapcell's -distance D: it puts taps 2 D apart in the inner rows, shifted by D from row to row."""
    return round(tap_pitch_sites(rules, sites) * rules.site_width / 2, 4)


def load(path=TABLE):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"{path}: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: {error}") from None
    return Rules(data, source=str(path.name))
