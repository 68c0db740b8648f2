# crowbar-pad model parameter files

import dataclasses
import math
import tomllib
import types
import typing
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent / "parameters"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")

# each model bench leaves its part here in its run folder
PART = "parameters.toml"

# TOML has no null, and the model's networks take None for VSS
GROUND = "VSS"


class ParameterError(ValueError):
    pass


# dataclasses to tables and back

def to_table(value):
    """A dataclass as a dict of its fields, each field in turn, so that a
    field added to a class is written with no change here. A field that is
    None is left out and takes its default when read."""
    if dataclasses.is_dataclass(value) and not isinstance(value, type):
        return {field.name: to_table(getattr(value, field.name)) for field in dataclasses.fields(value)
                if getattr(value, field.name) is not None}
    if isinstance(value, dict):
        return {str(key): to_table(item) for key, item in value.items() if item is not None}
    if isinstance(value, np.ndarray):
        return to_table(value.tolist())
    if isinstance(value, (list, tuple)):
        return [GROUND if item is None else to_table(item) for item in value]
    if isinstance(value, (bool, str)):
        return value
    if isinstance(value, (int, np.integer)):
        return int(value)
    if isinstance(value, (float, np.floating)):
        if not math.isfinite(value):
            raise ParameterError(f"a parameter is {value}, not a finite number")
        return float(value)
    raise ParameterError(f"a parameter of type {type(value).__name__} can't be written")


def from_table(kind, table, where):
    """An instance of the dataclass kind from a table, field by field."""
    if not isinstance(table, dict):
        raise ParameterError(f"{where}: is not a table of {kind.__name__}'s fields")
    hints = typing.get_type_hints(kind)
    fields = dataclasses.fields(kind)
    unknown = sorted(set(table) - {field.name for field in fields})
    if unknown:
        raise ParameterError(f"{where}: {kind.__name__} has no field {', '.join(unknown)}")
    values = {}
    for field in fields:
        if field.name in table:
            values[field.name] = decode(hints.get(field.name, field.type), table[field.name], f"{where}.{field.name}")
        elif field.default is dataclasses.MISSING and field.default_factory is dataclasses.MISSING:
            raise ParameterError(f"{where}: {kind.__name__}'s field {field.name} is missing")
    return kind(**values)


def decode(hint, value, where):
    origin = typing.get_origin(hint)

    # an optional field takes what is not None
    if origin in (typing.Union, types.UnionType):
        options = [option for option in typing.get_args(hint) if option is not type(None)]
        if len(options) == 1:
            return decode(options[0], value, where)
        return value
    if dataclasses.is_dataclass(hint):
        return from_table(hint, value, where)
    if hint is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{where}: '{value}' is not a finite number")
        return float(value)
    if hint is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise ParameterError(f"{where}: '{value}' is not a whole number")
        return value
    if hint is str or hint is bool:
        if not isinstance(value, hint):
            raise ParameterError(f"{where}: '{value}' is not a {hint.__name__}")
        return value
    if hint is np.ndarray:
        try:
            array = np.array(value, dtype=float)
        except (TypeError, ValueError):
            raise ParameterError(f"{where}: is not an array of numbers") from None
        if not np.all(np.isfinite(array)):
            raise ParameterError(f"{where}: holds a value that is not a finite number")
        return array
    if origin is list:
        if not isinstance(value, list):
            raise ParameterError(f"{where}: is not a list")
        (item_hint,) = typing.get_args(hint)
        return [decode(item_hint, item, f"{where}[{index}]") for index, item in enumerate(value)]
    if origin is tuple and typing.get_args(hint) and Ellipsis not in typing.get_args(hint):
        item_hints = typing.get_args(hint)
        if not isinstance(value, list) or len(value) != len(item_hints):
            raise ParameterError(f"{where}: is not a list of {len(item_hints)}")
        return tuple(decode(item_hint, item, f"{where}[{index}]")
                     for index, (item_hint, item) in enumerate(zip(item_hints, value)))
    if hint is tuple or origin is tuple:
        if not isinstance(value, list):
            raise ParameterError(f"{where}: is not a list")
        return tuple(ground(item) for item in value)
    return value


def ground(value):
    """A list read back as a tuple, with GROUND as None."""
    if isinstance(value, list):
        return tuple(ground(item) for item in value)
    return None if value == GROUND else value


# writing

def toml_value(value, where):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(value)
    if isinstance(value, str):
        if any(character in value for character in '"\\\n'):
            raise ParameterError(f"{where}: '{value}' can't be written as a plain TOML string")
        return f'"{value}"'
    if isinstance(value, list):
        if any(isinstance(item, dict) for item in value):
            raise ParameterError(f"{where}: a list mixes tables with values")
        return "[" + ", ".join(toml_value(item, where) for item in value) + "]"
    raise ParameterError(f"{where}: a {type(value).__name__} can't be written")


def toml_lines(table, path=()):
    """Plain keys first, then each sub-table and each list of tables."""
    lines = []
    plain = {key: value for key, value in table.items()
             if not isinstance(value, dict) and not (isinstance(value, list) and value
                                                     and all(isinstance(item, dict) for item in value))}
    for key, value in plain.items():
        lines.append(f"{key} = {toml_value(value, '.'.join(path + (key,)))}")
    for key, value in table.items():
        if key in plain:
            continue
        name = ".".join(path + (key,))
        if isinstance(value, dict):
            inner = toml_lines(value, path + (key,))

            # a table of tables alone needs no header of its own
            if inner and inner[0] == "":
                lines += inner
            else:
                lines += ["", f"[{name}]"] + inner
        else:
            for item in value:
                lines += ["", f"[[{name}]]"] + toml_lines(item, path + (key,))
    return lines


def write_toml(path, table, title):
    text = f"# {title}\n\n" + "\n".join(toml_lines(table)).lstrip("\n") + "\n"
    Path(path).write_text(text)


# reading

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file; make model writes it")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not a parameter file ({error})") from None


# the benches' parts

def write_part(folder, corner, vdd_v, temp_c, sections):
    """One bench's fitted parameters, a table for each named section, with
    the corner they were fitted at, into its run folder."""
    path = Path(folder) / PART
    table = {"corner": {"name": corner, "vdd_v": float(vdd_v), "temp_c": float(temp_c)}}
    table.update({name: to_table(values) for name, values in sections.items()})
    write_toml(path, table, f"{' and '.join(sections)} parameters fitted at {corner} by a model bench, "
                            "gathered by make model")
    return path
