"""A cell's hand-kept source, cells/NAME.toml."""

import tomllib

from tunedgatecells.expr import InputError

SOURCE_FIELDS = (("expression", str), ("style", str), ("drive", int), ("generator", str), ("kit_cell", str))


def read_source(path):
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise InputError(f"{path} is missing, give an expression and --style to create it") from None
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"{path} is not valid TOML: {error}") from None
    for key, kind in SOURCE_FIELDS:
        value = data.get(key)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise InputError(f"{path}: {key} is missing or not a {kind.__name__}")
    return data
