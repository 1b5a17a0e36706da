from pathlib import Path

import yaml

from esguard.errors import InputError


def read_yaml(path, what):
    """The parsed contents of a YAML file; a missing, binary or malformed file is an InputError."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: {what} not found")
    try:
        return yaml.safe_load(path.read_text())
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a UTF-8 text file") from None
    except yaml.YAMLError as err:
        raise InputError(f"{path}: not valid YAML ({str(err).splitlines()[0]})") from None


def validate(data, schema, where, check):
    """Checks a mapping against a schema of nested mappings, each leaf judged by check(value, kind, where)."""
    at = f"{where}: " if where else ""
    if not isinstance(data, dict):
        raise InputError(f"{at}expected a mapping")
    unknown = sorted(set(data) - set(schema), key=str)
    if unknown:
        raise InputError(f"{at}unknown key {unknown[0]!r}")
    missing = sorted(set(schema) - set(data))
    if missing:
        raise InputError(f"{at}missing key {missing[0]!r}")
    out = {}
    for key, kind in schema.items():
        here = f"{where}.{key}" if where else key
        if isinstance(kind, dict):
            out[key] = validate(data[key], kind, here, check)
        else:
            out[key] = check(data[key], kind, here)
    return out
