# ------------------------------------------------------------------------------
# facts.py : library facts from facts.toml for Python scripts
# ------------------------------------------------------------------------------

import os
import tomllib

PATH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "facts.toml")

KEYS = {
    "supplies": None,
    "bodies": {"VPB", "VNB"},
    "kit": {"tech_lef", "layer_map"},
    "taps": {"tap_distance_um", "latchup_um"},
}


class FactsError(Exception):
    pass


def read(path=PATH):
    try:
        with open(path, "rb") as handle:
            facts = tomllib.load(handle)
    except OSError as error:
        raise FactsError(f"{path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise FactsError(f"{path}: facts: {error}") from error
    if set(facts) != set(KEYS):
        raise FactsError(f"{path}: facts: keys {sorted(facts)}, expected {sorted(KEYS)}")
    for section, keys in KEYS.items():
        if keys is not None and set(facts[section]) != keys:
            raise FactsError(f"{path}: facts: [{section}] holds {sorted(facts[section])}, expected {sorted(keys)}")
    return facts


def kit_file(key, path=PATH):
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise FactsError("PDK_ROOT is not set")
    found = os.path.join(root, read(path)["kit"][key])
    if not os.path.isfile(found):
        raise FactsError(f"missing kit file {found}")
    return found
