# ==========================================================================
# design.py : design point reading and checks
# ==========================================================================

import json
import tomllib
from pathlib import Path

DESIGN    = Path("design/led_pixel.toml")
RZ_DESIGN = Path("design/rz_pixel.toml")

PIXEL_DEVICES = ("t1", "t2", "t3", "t4", "t7", "t5", "t6", "ccomp", "rc", "ccl", "cn")
BIAS_DEVICES  = ("rep1", "rep2", "mn_ref", "mn_out", "mn_casc", "mp_casc",
                 "dec_source", "dec_casc", "dec_iref", "shift_input", "shift_core", "shift_load",
                 "shift_inv_p", "shift_inv_n", "gate_source", "gate_casc", "hold_source",
                 "hold_casc")
BOOST_DEVICES    = ("t1b", "switch", "shift_n", "shift_p")
RZ_BIAS_DEVICES  = ("boost_rep", "boost_sink", "boost_gate", "boost_hold", "boost_dec")


class DesignError(Exception):
    pass


def _device(section, name, copies):
    entry = section.get(name)
    if not isinstance(entry, dict):
        raise DesignError(f"design point has no device {name}")
    keys = ("model", "w", "l", "nf") + (("copies",) if copies else ())
    for key in keys:
        if key not in entry:
            raise DesignError(f"device {name} has no {key}")
    if not isinstance(entry["model"], str) or not entry["model"].startswith("sky130_fd_pr__"):
        raise DesignError(f"device {name} has no kit model: {entry['model']!r}")
    for key in ("w", "l"):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise DesignError(f"device {name}: {key} must be a positive number, not {value!r}")
    for key in ("nf",) + (("copies",) if copies else ()):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise DesignError(f"device {name}: {key} must be a whole number of at least 1, not {value!r}")
    return entry


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no design point at {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"design point {path} is not TOML: {error}") from error


def load(path=DESIGN):
    data = _read(path)
    pixel = data.get("pixel")
    bias = data.get("bias")
    if not isinstance(pixel, dict) or not isinstance(bias, dict):
        raise DesignError(f"design point {path} needs [pixel] and [bias]")
    for name in PIXEL_DEVICES:
        _device(pixel, name, copies=False)
    for name in BIAS_DEVICES:
        _device(bias, name, copies=True)
    cell = pixel.get("logic", {}).get("cell", "")
    if not cell.startswith("sky130_fd_sc_hd__a21o_"):
        raise DesignError(f"pixel logic must be a sky130_fd_sc_hd__a21o cell, not {cell!r}")
    iref = bias.get("iref_ua")
    if isinstance(iref, bool) or not isinstance(iref, (int, float)) or iref <= 0:
        raise DesignError(f"bias iref_ua must be a positive number, not {iref!r}")
    return data


def load_rz(path=RZ_DESIGN, base=DESIGN):
    # the pixel's point, with the cell's own devices beside it and its
    # entries in [pixel] taking the place of the pixel's
    point = load(base)
    data = _read(path)
    own_pixel = data.get("pixel", {})
    boost = data.get("boost")
    bias = data.get("bias")
    if not isinstance(boost, dict) or not isinstance(bias, dict):
        raise DesignError(f"design point {path} needs [boost] and [bias]")
    for name in own_pixel:
        if name not in PIXEL_DEVICES:
            raise DesignError(f"{path}: the pixel has no device {name}")
        _device(own_pixel, name, copies=False)
    for name in BOOST_DEVICES:
        _device(boost, name, copies=False)
    for name in RZ_BIAS_DEVICES:
        _device(bias, name, copies=True)
    cell = data.get("logic", {}).get("cell", "")
    if not cell.startswith("sky130_fd_sc_hd__a211o_"):
        raise DesignError(f"rz_pixel logic must be a sky130_fd_sc_hd__a211o cell, not {cell!r}")
    return {"pixel": point["pixel"] | own_pixel, "bias": point["bias"] | bias,
            "boost": boost, "logic": data["logic"]}


def generated_record(path, generator, error, missing):
    """A JSON record that names its generator. `error` is the exception
    class to raise and `missing` the message for an absent file."""
    path = Path(path)
    if not path.is_file():
        raise error(missing)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise error(f"{path} is not JSON: {problem}") from problem
    if not isinstance(data, dict) or data.get("generated_by") != generator:
        raise error(f"{path} was not written by {generator}")
    return data

