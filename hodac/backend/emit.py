import argparse
import os
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from hodac.backend.params import DEVICE_KEYS, ParamsError, load_params

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "design" / "integrator1"
TEMPLATES = DESIGN / "templates"
SCHEMATICS = ("ota.sym", "ota.sch", "dac_unit.sym", "dac_unit.sch", "dac_slice.sym", "dac_slice.sch", "integrator1.sch")
DECKS = ("benches/common.inc", "benches/current.sp", "benches/settling.sp", "benches/sndr.sp")
VIEWS = SCHEMATICS + DECKS
VALUE_SECTIONS = ("operating", "capacitors", "load", "loop")
WHOLE_ATTRIBUTES = ("ng", "m")

# The slices are drawn one by one, so the count in the drawing must match the params file
DRAWN_COUNTS = {"integrator1.sch": ("dac_slice.sym", "capacitors.sampling_units")}

# XSCHEM TEMPLATES
EXPRESSION = re.compile(r'(\w+)="tcleval\(([^"]*)\)"')
LENGTH = re.compile(r"\[set (p_\w+)\]u")
NUMBER = re.compile(r"\$(p_\w+)")
INSTANCE = re.compile(r"^C \{([^}]*)\} \S+ \S+ \S+ \S+ \{(.*)\}\s*$")
INSTANCE_NAME = re.compile(r"(?:^|\s)name=(\S+)")
COORDINATE = r"(-?\d+(?:\.\d+)?)"
PLACED = re.compile(rf"^[CT] \{{[^}}]*\}} {COORDINATE} {COORDINATE} ")
SPANNED = re.compile(rf"^(?:[LB] \d+|N) {COORDINATE} {COORDINATE} {COORDINATE} {COORDINATE} ")

# DECK TEMPLATES
PLACEHOLDER = re.compile(r"@\{([\w.]+)\}")
PARAM_LINE = re.compile(r"^(\.param\s+\w+\s*=\s*)@\{([\w.]+)\}\s*$")
COMMENT_COLUMN = 40
SUFFIXES = ((Decimal("1e9"), "g"), (Decimal("1e6"), "meg"), (Decimal("1e3"), "k"), (Decimal("1e-3"), "m"),
            (Decimal("1e-6"), "u"), (Decimal("1e-9"), "n"), (Decimal("1e-12"), "p"), (Decimal("1e-15"), "f"))


class EmitError(ValueError):
    pass


@dataclass
class Value:
    number: float
    label: str  # section.key or device.name.field
    used: bool = False


@dataclass
class Emission:
    texts: dict
    # view -> instance -> attribute -> label, for the checks of the netlist
    sizes: dict = field(default_factory=dict)


def project_name(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


def plain(value, label):
    """The value as %g, which is also how params.tcl gives it to the layout."""
    text = f"{value:g}"
    if float(text) != value:
        raise EmitError(f"{label} = {value!r} has more digits than the views and params.tcl carry ({text})")
    return text


def whole(value, label):
    if value != int(value):
        raise EmitError(f"{label} = {value!r} must be a whole number")
    return str(int(value))


def spice_value(value, label):
    text = plain(value, label)
    number = Decimal(text)
    if Decimal("1e-3") <= number < Decimal("1e3"):
        return text
    scale, suffix = next(((scale, suffix) for scale, suffix in SUFFIXES if number >= scale), SUFFIXES[-1])
    return f"{(number / scale).normalize():f}{suffix}"


# PARAMS
def read_values(params_path):
    """Every value of the params file by label and by its params.tcl name."""
    params, devices = load_params(params_path)
    data = tomllib.loads(Path(params_path).read_text())
    by_label = {}
    for section in VALUE_SECTIONS:
        for key in data.get(section, {}):
            by_label[f"{section}.{key}"] = Value(params[key], f"{section}.{key}")
    for name, device in devices.items():
        for key in DEVICE_KEYS:
            by_label[f"device.{name}.{key}"] = Value(device[key], f"device.{name}.{key}")

    by_tcl = {}
    for label, value in by_label.items():
        parts = label.split(".")
        tcl = "p_" + ("_".join(parts[1:]) if parts[0] == "device" else parts[1])
        if tcl in by_tcl:
            raise EmitError(f"{params_path}: {by_tcl[tcl].label} and {label} are both {tcl} in the templates")
        by_tcl[tcl] = value
    return by_label, by_tcl, devices


def missing_name(tcl, devices):
    for key in DEVICE_KEYS:
        name = tcl[2:].removesuffix(f"_{key}")
        if tcl.endswith(f"_{key}") and name not in devices:
            return f"device.{name}"
    return f"a value {tcl[2:]}"


# SCHEMATICS AND SYMBOLS
def schematic_text(text, view, by_tcl, devices, params_name, template_name):
    lines = text.split("\n")
    sizes = {}
    for index, line in enumerate(lines):
        if "tcleval" not in line:
            continue
        instance = INSTANCE.match(line)
        name = INSTANCE_NAME.search(instance[2]) if instance else None
        if not name:
            raise EmitError(f"{template_name}:{index + 1}: a tcleval expression outside an instance with a name")
        where = f"{template_name}:{index + 1}: {name[1]}"

        def substitute(match):
            attribute, expression = match[1], match[2]
            found = LENGTH.fullmatch(expression) or NUMBER.fullmatch(expression)
            if not found:
                raise EmitError(f"{where}: {attribute}: tcleval({expression}) is not of the form "
                                f"[set p_NAME]u or $p_NAME")
            tcl = found[1]
            if tcl not in by_tcl:
                raise EmitError(f"{where}: {attribute} needs {tcl}, and {params_name} has no {missing_name(tcl, devices)}")
            value = by_tcl[tcl]
            value.used = True
            sizes.setdefault(name[1], {})[attribute] = value.label
            if attribute in WHOLE_ATTRIBUTES:
                return f"{attribute}={whole(value.number, value.label)}"
            return f"{attribute}={plain(value.number, value.label)}{'u' if found.re is LENGTH else ''}"

        lines[index] = EXPRESSION.sub(substitute, line)
        if "tcleval" in lines[index]:
            raise EmitError(f"{where}: a tcleval expression that is not an attribute value")

    header = next((index for index, line in enumerate(lines) if line.startswith("E {")), None)
    if header is None or not lines[header].endswith("}"):
        raise EmitError(f"{template_name}: no single-line E {{}} block, so the note has no place")
    xs, ys = [], []
    for line in lines:
        found = PLACED.match(line) or SPANNED.match(line)
        if found:
            numbers = [float(number) for number in found.groups()]
            xs += numbers[0::2]
            ys += numbers[1::2]
    if not xs:
        raise EmitError(f"{template_name}: the template draws nothing")
    note = f"generated by hodac emit from {params_name} and {template_name}, do not edit"
    if view.endswith(".sym"):
        # hidden on every instance, shown when the symbol itself is opened
        placed = f"T {{{note}}} {min(xs):g} {min(ys) - 30:g} 0 0 0.15 0.15 {{hide=instance}}"
    else:
        placed = f"T {{{note}}} {min(xs):g} {min(ys) - 60:g} 0 0 0.3 0.3 {{}}"
    lines.insert(header + 1, placed)
    return "\n".join(lines), sizes


def check_drawn_count(text, view, by_label, template_name, params_name):
    symbol, label = DRAWN_COUNTS[view]
    drawn = sum(1 for line in text.split("\n") if line.startswith(f"C {{{symbol}}} "))
    value = by_label.get(label)
    if value is None:
        raise EmitError(f"{params_name}: {label}: missing")
    value.used = True
    if value.number != drawn:
        raise EmitError(f"{params_name}: {label} is {value.number:g}, and {template_name} draws {drawn} "
                        f"{symbol} instances, so the template must be redrawn")


# BENCH DECKS
def deck_value(label, by_label, where, params_name):
    if label not in by_label:
        raise EmitError(f"{where}: @{{{label}}}: {params_name} has no {label}")
    value = by_label[label]
    value.used = True
    section, *_, key = label.split(".")
    if section == "device":
        return whole(value.number, label) if key == "ng" else plain(value.number, label) + "u"
    if (section == "capacitors" and key.endswith("_units")) or (section == "loop" and key in ("levels", "osr")):
        return whole(value.number, label)
    return spice_value(value.number, label)


def deck_text(text, view, by_label, params_name, template_name):
    lines = text.split("\n")
    for index, line in enumerate(lines):
        where = f"{template_name}:{index + 1}"
        found = PARAM_LINE.match(line)
        if found:
            assigned = found[1] + deck_value(found[2], by_label, where, params_name)
            lines[index] = f"{assigned:<{COMMENT_COLUMN}} $ {found[2]}"
        else:
            lines[index] = PLACEHOLDER.sub(lambda match: deck_value(match[1], by_label, where, params_name), line)
        if "@{" in lines[index]:
            raise EmitError(f"{where}: a placeholder that is not of the form @{{section.key}}")

    # A deck's first line is its title, and an included file has none
    note = f"* generated by hodac emit from {params_name} and {template_name}, do not edit"
    lines.insert(0 if view.endswith(".inc") else 1, note)
    return "\n".join(lines)


# EMISSION
def render(params_path, templates=TEMPLATES):
    """Every view's text for a params file. Every check runs here, before anything is written."""
    templates = Path(templates)
    by_label, by_tcl, devices = read_values(params_path)
    params_name = project_name(params_path)
    emission = Emission({})
    for view in VIEWS:
        template = templates / view
        template_name = project_name(template)
        try:
            text = template.read_text()
        except FileNotFoundError:
            raise EmitError(f"{template_name}: no such template") from None
        if view in DECKS:
            emission.texts[view] = deck_text(text, view, by_label, params_name, template_name)
            continue
        if view in DRAWN_COUNTS:
            check_drawn_count(text, view, by_label, template_name, params_name)
        emission.texts[view], emission.sizes[view] = schematic_text(text, view, by_tcl, devices, params_name,
                                                                    template_name)

    unused = [name for name in devices if not any(by_label[f"device.{name}.{key}"].used for key in DEVICE_KEYS)]
    if unused:
        raise EmitError(f"{params_name}: device.{unused[0]} is drawn in no template")
    return emission


def write_views(out, texts):
    """Each file goes to a temporary name beside it first, and every rename waits for the last write."""
    out = Path(out)
    staged = []
    try:
        for view, text in texts.items():
            target = out / view
            # an unchanged view keeps its time stamp, so make does not netlist again
            if target.is_file() and target.read_bytes() == text.encode():
                continue
            target.parent.mkdir(parents=True, exist_ok=True)
            handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=f".{target.name}.", suffix=".tmp")
            staged.append((Path(temporary), target))
            with os.fdopen(handle, "w", encoding="utf-8", newline="") as stream:
                stream.write(text)
            os.chmod(temporary, 0o644)
        for temporary, target in staged:
            os.replace(temporary, target)
    except BaseException:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
        raise
    return [target for _, target in staged]


def emit(params_path, out=DESIGN, templates=TEMPLATES):
    emission = render(params_path, templates)
    return write_views(out, emission.texts)


# COMMAND
def add_arguments(parser):
    parser.add_argument("params", help="params file, such as design/integrator1/params.toml")
    parser.add_argument("--out", default=str(DESIGN), help="folder of the views, default design/integrator1")


def run(args):
    written = emit(args.params, args.out)
    print(f"written: {len(written)} of {len(VIEWS)} views from {args.params} to {args.out}, the others unchanged")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hodac.backend.emit",
                                     description="integrator1's schematics, symbols and bench decks from a params file")
    add_arguments(parser)
    args = parser.parse_args(argv)
    try:
        return run(args)
    except (EmitError, ParamsError, OSError) as error:
        print(f"hodac emit: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
