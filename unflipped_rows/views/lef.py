"""LEF abstracts written from the drawn shapes of each cell."""

import pathlib
import re

import jinja2

TEMPLATES = pathlib.Path(__file__).resolve().parent / "templates"
CLASSES = {"core": "CORE", "welltap": "CORE WELLTAP", "spacer": "CORE SPACER"}
WELL_LAYERS = {"VPB": ("nwell", "nwell"), "VNB": ("pwell_pin", "pwell")}
SUPPLY_USES = ("POWER", "GROUND")
PIN_LAYERS = ("li1", "met1")


class ViewError(ValueError):
    pass


def _number(value, places):
    text = f"{value:.{places}f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def environment():
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True, autoescape=False)
    env.filters["um"] = lambda value: _number(value, 3)
    env.filters["area"] = lambda value: _number(value, 6)
    env.filters["rect"] = lambda box: " ".join(_number(v, 3) for v in box)
    return env


def subckt_ports(path, name):
    """Port order of the .subckt line for name, continuation lines included."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ViewError(f"{path}: {error.strerror}") from None
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise ViewError(f"{path}: no .subckt {name}")


def antenna_areas(cell):
    gate, diffusion = {}, {}
    for device in cell.devices:
        gate[device.gate_net] = gate.get(device.gate_net, 0.0) + device.width * device.length
    for island in cell.islands.values():
        near, far = island.across()
        for net, low, high in island.pieces:
            diffusion[net] = diffusion.get(net, 0.0) + (high - low) * (far - near)
    return gate, diffusion


def _outermost(boxes):
    """The boxes that no other box of the list contains, each once, in drawing order."""
    unique = list(dict.fromkeys(boxes))
    return [box for box in unique
            if not any(other != box and other[0] <= box[0] and other[1] <= box[1] and other[2] >= box[2]
                       and other[3] >= box[3] for other in unique)]


def pins_and_obstructions(cell, ports):
    missing = [port for port in ports if port not in cell.pins]
    if missing:
        raise ViewError(f"{cell.name}: ports {missing} have no pin in the layout")
    extra = sorted(set(cell.pins) - set(ports))
    if extra:
        raise ViewError(f"{cell.name}: pins {extra} are not ports of the schematic")
    gate, diffusion = antenna_areas(cell)
    pins = []
    for port in ports:
        pin = cell.pins[port]
        layers = []
        if port in WELL_LAYERS:
            drawn, lef_layer = WELL_LAYERS[port]
            boxes = [shape.box for shape in cell.shapes if shape.layer == drawn and shape.net == port]
            if not boxes:
                raise ViewError(f"{cell.name}: the well pin {port} has no {drawn} shape")
            layers.append((lef_layer, _outermost(boxes)))
        else:
            # A supply pin is its met1 rail alone, as in the kit's cells, and its li1 goes under OBS. A signal
            # pin is its net's li1 and met1, and any met2 of the net goes under OBS, so that the block's router
            # never lands on a cell's inner met2.
            supply = pin.use in SUPPLY_USES
            for layer in (("met1",) if supply else PIN_LAYERS):
                boxes = [shape.box for shape in cell.shapes if shape.layer == layer and shape.net == port]
                if boxes:
                    layers.append((layer, _outermost(boxes)))
            if not layers:
                raise ViewError(f"{cell.name}: pin {port} has no {'met1' if supply else 'li1 or met1'} shape")
        signal = pin.use not in SUPPLY_USES
        pins.append({
            "name": port, "direction": pin.direction, "use": pin.use, "layers": layers,
            "abutment": pin.use in ("POWER", "GROUND") and port not in WELL_LAYERS,
            "gate_area": gate.get(port, 0.0) if signal and pin.direction == "INPUT" else 0.0,
            "diff_area": diffusion.get(port, 0.0) if signal and pin.direction == "OUTPUT" else 0.0,
        })
    supplies = {port for port in ports if cell.pins[port].use in SUPPLY_USES}
    obstructions = []
    for layer in ("li1", "met1", "met2"):
        boxes = [shape.box for shape in cell.shapes if shape.layer == layer
                 and (shape.net not in ports or (layer != "met1" and shape.net in supplies)
                      or (layer not in PIN_LAYERS and shape.net not in supplies))]
        if boxes:
            obstructions.append((layer, _outermost(boxes)))
    return pins, obstructions


def cell_lef(cell, schematic):
    ports = subckt_ports(schematic, cell.name)
    pins, obstructions = pins_and_obstructions(cell, ports)
    shown = {"name": cell.name, "lef_class": CLASSES[cell.kind], "width": cell.width, "height": cell.height}
    return environment().get_template("cell.lef.j2").render(
        cell=shown, site=cell.rules.site, pins=pins, obstructions=obstructions)


def site_lef(rules):
    return environment().get_template("site.lef.j2").render(
        site=rules.site, width=rules.site_width, height=rules.height)
