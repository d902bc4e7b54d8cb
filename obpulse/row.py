import tomllib
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
PATH = REPO / "tech" / "row.toml"

# every key of the template and what it must hold
KINDS = {
    ("row", "site"): "text",
    ("row", "site_class"): "text",
    ("row", "site_symmetry"): "text",
    ("row", "height"): "size",
    ("row", "site_width"): "size",
    ("row", "tracks"): "count",
    ("row", "track_pitch_x"): "size",
    ("row", "track_pitch_y"): "size",
    ("row", "track_offset_x"): "length",
    ("row", "track_offset_y"): "length",
    ("rails", "layer"): "layer",
    ("rails", "width"): "size",
    ("rails", "vss_y"): "length",
    ("rails", "vdd_y"): "length",
    ("nwell", "layer"): "layer",
    ("nwell", "bottom"): "length",
    ("nwell", "top"): "length",
    ("nwell", "overhang"): "length",
    ("psd", "layer"): "layer",
    ("psd", "pmos_bottom"): "length",
    ("psd", "pmos_top"): "length",
    ("psd", "tap_bottom"): "length",
    ("psd", "tap_top"): "length",
    ("psd", "overhang"): "length",
    ("taps", "activ_layer"): "layer",
    ("taps", "contact_layer"): "layer",
    ("taps", "activ_height"): "size",
    ("taps", "contact_size"): "size",
    ("taps", "contact_pitch"): "size",
    ("taps", "contact_offset"): "length",
    ("boundary", "layer"): "layer",
    ("pins", "layer"): "layer",
    ("pins", "text_layer"): "layer",
    ("pins", "grid_x"): "size",
    ("pins", "grid_y"): "size",
}

WANTED = {
    "text": "a non-empty string",
    "size": "a positive number in um",
    "length": "a number in um",
    "count": "a whole number",
    "layer": "[layer, datatype]",
}


class TemplateError(ValueError):
    pass


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def fits(value, kind):
    if kind == "text":
        return isinstance(value, str) and bool(value)
    if kind == "size":
        return _is_number(value) and value > 0
    if kind == "length":
        return _is_number(value)
    if kind == "count":
        return isinstance(value, int) and not isinstance(value, bool) and value > 0
    if kind == "layer":
        return (isinstance(value, list) and len(value) == 2
                and all(isinstance(item, int) and not isinstance(item, bool) and item >= 0 for item in value))
    raise ValueError(f"unknown template kind {kind}")


def load(path=PATH):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TemplateError(f"template {path} not found") from None
    except (IsADirectoryError, PermissionError, UnicodeDecodeError) as error:
        raise TemplateError(f"template {path} cannot be read: {error}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"template {path} is not valid toml: {error}") from None
    for (section, key), kind in KINDS.items():
        table = data.get(section)
        if not isinstance(table, dict) or key not in table:
            raise TemplateError(f"template {path}: {section}.{key} is missing")
        if not fits(table[key], kind):
            raise TemplateError(f"template {path}: {section}.{key} must be {WANTED[kind]}, "
                                f"not {table[key]!r}")
    return data
