# ----------------------------------------------------------------------
# params.py  model parameters of one corner, checked on load
# ----------------------------------------------------------------------
import math
import tomllib
from pathlib import Path

POSITIVE, ANY = "positive", "any"

# ---- node equations of the OTA ----------------------------------------
OTA = {
    "gm1":       POSITIVE,   # input pair into V1, S
    "tau1":      ANY,        # fold cascode pole in that path, s
    "gmf1":      POSITIVE,   # feed-forward pair into V2
    "tauf":      ANY,
    "gm2":       POSITIVE,   # V1 into V2 through the PMOS mirror
    "tau2":      ANY,
    "gmc1":      POSITIVE,   # buffer 1, vc into V1
    "gmc1_gate": POSITIVE,   # buffer 1, its gate into V1
    "tauc1":     ANY,
    "gmc2":      POSITIVE,   # buffer 2, vc into V2
    "gmc2_gate": POSITIVE,
    "tauc2":     ANY,
    "gmc_gate":  POSITIVE,   # both buffers, their gate into vc
    "gmn":       POSITIVE,   # output NMOS, V2 into out
    "gmp":       POSITIVE,   # output PMOS, pgate into out
    "g1":        POSITIVE,
    "g2":        POSITIVE,
    "gvc":       POSITIVE,
    "gbg":       POSITIVE,
    "gpg":       POSITIVE,
    "gout":      POSITIVE,
    "gd":        POSITIVE,
    "c1":        POSITIVE,   # F
    "c2":        POSITIVE,
    "cvc":       ANY,        # remainder at vc; lagging currents of inner nodes can make it negative
    "cgs":       POSITIVE,   # buffer gates to vc
    "cbg":       POSITIVE,
    "cpg":       POSITIVE,
    "cout":      POSITIVE,
    "cd":        POSITIVE,
    "cc":        POSITIVE,   # Miller capacitor, vc to out
    "cb":        POSITIVE,   # class-AB coupling, V2 to pgate
    "co2":       POSITIVE,   # damping capacitor, V2 to damp
    "cload":     POSITIVE,
}

# ---- supply paths: current from vdd into each node, per volt ----------
SUPPLY = {f"{kind}_{node}": ANY for node in ("v1", "v2", "vc", "bg", "pg", "out") for kind in ("g", "c")}

# ---- input-referred noise, trim and operating point ------------------
NOISE = {"white": POSITIVE, "flicker_corner": POSITIVE}
TRIM = {"unit": POSITIVE, "offset_code64": ANY, "open_time": POSITIVE}
OPERATING = {"vdd": POSITIVE, "temp": ANY}

SCHEMA = {"ota": OTA, "supply": SUPPLY, "noise": NOISE, "trim": TRIM, "operating": OPERATING}


class ParameterError(ValueError):
    pass


def check(table, source="parameters"):
    """The tables of SCHEMA as floats, or ParameterError naming the file and key."""
    checked = {}
    for section, keys in SCHEMA.items():
        found = table.get(section)
        if not isinstance(found, dict):
            raise ParameterError(f"{source}: section [{section}] is missing")
        for key in found:
            if key not in keys:
                raise ParameterError(f"{source}: [{section}] {key} is not a parameter of the model")
        values = {}
        for key, sign in keys.items():
            if key not in found:
                raise ParameterError(f"{source}: [{section}] {key} is missing")
            value = found[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{source}: [{section}] {key} = {value!r} is not a finite number")
            if sign == POSITIVE and value <= 0:
                raise ParameterError(f"{source}: [{section}] {key} = {value!r} must be positive")
            values[key] = float(value)
        checked[section] = values
    for section in table:
        if section not in SCHEMA and section != "corner":
            raise ParameterError(f"{source}: section [{section}] is not part of the model")
    return checked


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: parameter file is missing")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not a readable TOML file ({error})") from None
    return check(table, str(path))


def dump(parameters, corner, header=""):
    """TOML text of checked parameters, with the corner's name."""
    check(parameters, "parameters to write")
    lines = [f"# {line}" for line in header.splitlines()]
    lines += ["", "[corner]", f'name = "{corner}"']
    for section, keys in SCHEMA.items():
        lines += ["", f"[{section}]"]
        width = max(len(key) for key in keys)
        lines += [f"{key:<{width}} = {parameters[section][key]:.6e}" for key in keys]
    return "\n".join(lines) + "\n"
