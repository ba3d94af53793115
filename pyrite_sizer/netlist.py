"""Design files, the schematic netlists rendered from them, and a reader for those netlists.

A design file holds the device sizes of each cell in um. Every template under templates/ whose
cell tables all appear in the design is rendered into cells/NAME.spice. The reader parses such a
netlist back into subcircuits, so tests and benches can compare the drawn sizes with the design.
"""

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import jinja2.nodes

from . import kit

DEVICE_KEYS = ("type", "w", "l", "ng")
TEMPLATE_SUFFIX = ".spice.j2"

# slack for sizes that sit exactly on a limit after a division
SLACK = 1e-9


class DesignError(Exception):
    pass


class SpiceError(Exception):
    pass


@dataclass
class Design:
    path: Path
    label: str
    kit: str
    cells: dict
    data: dict

    def __getitem__(self, key):
        return self.data[key]

    def get(self, key, default=None):
        return self.data.get(key, default)


# design files

def _is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _check_device(where: str, device) -> None:
    if not isinstance(device, dict):
        raise DesignError(f"{where} must be a table {{type, w, l, ng}}")
    missing = [key for key in DEVICE_KEYS if key not in device]
    if missing:
        raise DesignError(f"{where} lacks " + ", ".join(missing))
    unknown = sorted(set(device) - set(DEVICE_KEYS))
    if unknown:
        raise DesignError(f"{where} has unknown keys " + ", ".join(unknown))

    if device["type"] not in kit.DEVICES:
        raise DesignError(f"{where} has type {device['type']!r}, not nmos or pmos")
    for key in ("w", "l"):
        if not _is_number(device[key]):
            raise DesignError(f"{where} has {key} = {device[key]!r}, not a number in um")
        if device[key] <= 0:
            raise DesignError(f"{where} has a non-positive size {key} = {device[key]}")
    if not isinstance(device["ng"], int) or isinstance(device["ng"], bool):
        raise DesignError(f"{where} has ng = {device['ng']!r}, not a whole number")
    if device["ng"] <= 0:
        raise DesignError(f"{where} has a non-positive size ng = {device['ng']}")

    finger = device["w"] / device["ng"]
    if finger < kit.MIN_FINGER_WIDTH - SLACK:
        raise DesignError(
            f"{where} has a finger width w/ng of {finger:g} um, under the {kit.MIN_FINGER_WIDTH} um minimum")
    if device["l"] < kit.MIN_LENGTH - SLACK:
        raise DesignError(f"{where} has a length of {device['l']:g} um, under the {kit.MIN_LENGTH} um minimum")


def _label(path: Path, root: Path) -> str:
    try:
        return path.resolve().relative_to(root.resolve()).as_posix()
    except ValueError:
        return path.as_posix()


def load_design(path, root=None) -> Design:
    path = Path(path)
    root = Path(root) if root is not None else Path.cwd()
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DesignError(f"{path}: design file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: cannot read the design file ({error})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None

    if "kit" not in data:
        raise DesignError(f'{path}: no kit given (kit = "{kit.NAME}")')
    try:
        kit.check_name(data["kit"])
    except kit.KitError as error:
        raise DesignError(f"{path}: {error}") from None

    cells = data.get("cell")
    if not isinstance(cells, dict) or not cells:
        raise DesignError(f"{path}: no [cell.NAME] tables of devices")
    for cell_name, devices in cells.items():
        if not isinstance(devices, dict) or not devices:
            raise DesignError(f"{path}: cell {cell_name} holds no devices")
        for device_name, device in devices.items():
            _check_device(f"{path}: device {cell_name}.{device_name}", device)

    # [chain]: a device drawn as that many equal segments in series
    chains = data.get("chain", {})
    if not isinstance(chains, dict):
        raise DesignError(f"{path}: [chain] must be a table of device names and segment counts")
    known = {device_name for devices in cells.values() for device_name in devices}
    for device_name, count in chains.items():
        if device_name not in known:
            raise DesignError(f"{path}: [chain] names {device_name}, which no cell holds")
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise DesignError(f"{path}: [chain] {device_name} = {count!r}, not a count of one or more segments")

    return Design(path=path, label=_label(path, root), kit=data["kit"], cells=cells, data=data)


# rendering

def um(value) -> str:
    return f"{value:g}u"


def environment(templates_dir) -> jinja2.Environment:
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(templates_dir)),
        keep_trailing_newline=True,
        undefined=jinja2.StrictUndefined,
    )


def cells_read(env: jinja2.Environment, template_name: str) -> set[str]:
    source = env.loader.get_source(env, template_name)[0]
    try:
        tree = env.parse(source)
    except jinja2.TemplateSyntaxError as error:
        raise DesignError(f"templates/{template_name}:{error.lineno}: {error.message}") from None
    names = set()
    for node in tree.find_all((jinja2.nodes.Getattr, jinja2.nodes.Getitem)):
        if not (isinstance(node.node, jinja2.nodes.Name) and node.node.name == "cell"):
            continue
        if isinstance(node, jinja2.nodes.Getattr):
            names.add(node.attr)
        elif isinstance(node.arg, jinja2.nodes.Const):
            names.add(node.arg.value)
    return names


def templates_of(design: Design, templates_dir) -> list[str]:
    env = environment(templates_dir)
    owned = []
    for path in sorted(Path(templates_dir).glob("*" + TEMPLATE_SUFFIX)):
        wanted = cells_read(env, path.name)
        if wanted and wanted <= set(design.cells):
            owned.append(path.name)
    return owned


def render(design: Design, template_name: str, templates_dir) -> str:
    env = environment(templates_dir)
    try:
        template = env.get_template(template_name)
        text = template.render(cell=design.cells, data=design.data, design=design.label, um=um)
    except jinja2.TemplateSyntaxError as error:
        raise DesignError(f"templates/{template_name}:{error.lineno}: {error.message}") from None
    except jinja2.UndefinedError as error:
        raise DesignError(f"templates/{template_name}: {error} in {design.label}") from None

    # a rendering the reader cannot parse is never written
    parse_spice(text, f"rendering of templates/{template_name}")
    return text


def render_design(design: Design, out_dir="cells", templates_dir="templates") -> list[Path]:
    names = templates_of(design, templates_dir)
    if not names:
        raise DesignError(f"{design.label}: no template in {templates_dir} reads its cells")

    texts = {name: render(design, name, templates_dir) for name in names}
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        target = out_dir / (name[: -len(TEMPLATE_SUFFIX)] + ".spice")
        target.write_bytes(text.encode("utf-8"))
        written.append(target)
    return written


# netlist reader

@dataclass
class Device:
    name: str
    nets: list[str]
    model: str
    w: float
    l: float
    ng: int
    m: int


@dataclass
class Instance:
    name: str
    nets: list[str]
    subcircuit: str


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)


NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")
SCALE_TO_UM = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
DEVICE_PARAMS = ("w", "l", "ng", "m")
MODELS = set(kit.DEVICES.values())


def _length(text: str):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE_TO_UM:
        return None
    return round(float(match.group(1)) * SCALE_TO_UM[match.group(2).lower()], 9)


def _count(text: str):
    return int(text) if re.fullmatch(r"\d+", text) and int(text) > 0 else None


def _logical_lines(text: str):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise SpiceError(f"{number}: continuation line with nothing to continue")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return lines


def _device(where: str, name: str, positional: list[str], params: list[str]) -> Device:
    model = positional[-1]
    nets = positional[:-1]
    if len(nets) != 4:
        raise SpiceError(f"{where}: {name} has {len(nets)} nets, a MOS device has 4 (d g s b)")
    values = {}
    for token in params:
        key, _, text = token.partition("=")
        key = key.lower()
        if key not in DEVICE_PARAMS:
            raise SpiceError(f"{where}: {name} has an unknown parameter {token!r}")
        if key in values:
            raise SpiceError(f"{where}: {name} gives {key} twice")
        value = _length(text) if key in ("w", "l") else _count(text)
        if value is None:
            raise SpiceError(f"{where}: {name} has an unparsed value {token!r}")
        values[key] = value
    for key in ("w", "l"):
        if key not in values:
            raise SpiceError(f"{where}: {name} lacks {key}")
    return Device(name, nets, model, values["w"], values["l"], values.get("ng", 1), values.get("m", 1))


def parse_spice(text: str, source: str = "<netlist>") -> dict[str, Subcircuit]:
    try:
        lines = _logical_lines(text)
    except SpiceError as error:
        raise SpiceError(f"{source}:{error}") from None

    subcircuits: dict[str, Subcircuit] = {}
    where_used: list[tuple[str, Instance]] = []
    current = None
    for number, line in lines:
        where = f"{source}:{number}"
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        head = tokens[0].lower()

        if head == ".subckt":
            if current is not None:
                raise SpiceError(f"{where}: .subckt inside .subckt {current.name}")
            if len(tokens) < 2 or any("=" in token for token in tokens):
                raise SpiceError(f"{where}: cannot parse {line!r}")
            if tokens[1] in subcircuits:
                raise SpiceError(f"{where}: subcircuit {tokens[1]} defined twice")
            current = Subcircuit(tokens[1], tokens[2:])
            subcircuits[current.name] = current
        elif head == ".ends":
            if current is None:
                raise SpiceError(f"{where}: .ends without .subckt")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != current.name):
                raise SpiceError(f"{where}: cannot parse {line!r} closing {current.name}")
            current = None
        elif head.startswith("x") and current is not None:
            positional = [token for token in tokens[1:] if "=" not in token]
            params = [token for token in tokens[1:] if "=" in token]
            if len(positional) < 2 or tokens[1 : 1 + len(positional)] != positional:
                raise SpiceError(f"{where}: cannot parse {line!r}")
            if positional[-1] in MODELS:
                current.devices.append(_device(where, tokens[0], positional, params))
            elif params:
                raise SpiceError(f"{where}: {tokens[0]} has parameters but {positional[-1]} is no kit device")
            else:
                instance = Instance(tokens[0], positional[:-1], positional[-1])
                current.instances.append(instance)
                where_used.append((where, instance))
        else:
            raise SpiceError(f"{where}: cannot parse {line!r}")

    if current is not None:
        raise SpiceError(f"{source}: subcircuit {current.name} has no .ends")
    if not subcircuits:
        raise SpiceError(f"{source}: no subcircuit")
    for where, instance in where_used:
        target = subcircuits.get(instance.subcircuit)
        if target is None:
            raise SpiceError(f"{where}: {instance.name} calls an undefined subcircuit {instance.subcircuit}")
        if len(target.ports) != len(instance.nets):
            raise SpiceError(
                f"{where}: {instance.name} has {len(instance.nets)} nets, {target.name} has {len(target.ports)} ports")
    return subcircuits


def read_spice(path) -> dict[str, Subcircuit]:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise SpiceError(f"{path}: netlist not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"{path}: cannot read the netlist ({error})") from None
    return parse_spice(text, str(path))
