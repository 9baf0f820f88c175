# ---------------------------------------------------------------------------
# sized.py  reader of the op-amp sizing record
# ---------------------------------------------------------------------------

import json
import re
from pathlib import Path

from erisc.design import DesignError, _check_device, positive

OPAMP_DEVICES = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8",
                 "MP1", "MP2", "MP3", "MP4", "MN1", "MN2", "MN3", "MIN", "MIP")

RECORD_KEYS    = ("generator", "design_file", "synth_file", "lut", "finger_w_um", "ibias_na", "groups", "opamps")
TEXT_KEYS      = ("generator", "design_file", "synth_file", "lut")
BIAS_ENDS      = ("low", "nominal", "high")
GROUP_KEYS     = ("name", "cell", "members", "load_pf", "load_opamp", "beta_min", "beta_opamp",
                  "integrating_pf", "cc", "devices", "noise", "predicted", "binding")
CC_KEYS        = ("w", "l", "pf")
MEMBER_KEYS    = ("beta", "white_gain", "flicker_gain", "folded_uv")
PREDICTED_KEYS = ("gain_db", "gbw_khz", "pm_deg", "settle_us", "wake_us", "swing_mv", "idd_ua",
                  "idd_ua_high", "idd_ratio", "noise_uv", "folded_uv", "offset_sigma_mv")
GROUPS_MAX     = 2


# ---------------------------------------------------------------------------
# pieces
# ---------------------------------------------------------------------------

# Keys beyond the schema are left alone, because the sizer may add its own
# working figures. Every key of the schema must be present.
def _keys(value, where, keys):
    if not isinstance(value, dict):
        raise DesignError(f"{where}: expected an object, got {value!r}")
    for key in keys:
        if key not in value:
            raise DesignError(f"{where}: missing key '{key}'")
    return value


def _text(value, where):
    if not isinstance(value, str) or not value:
        raise DesignError(f"{where}: expected a non-empty string, got {value!r}")
    return value


def _numbers(table, where, keys):
    _keys(table, where, keys)
    return {key: positive(table[key], f"{where}.{key}") for key in keys}


def _group(entry, where):
    _keys(entry, where, GROUP_KEYS)
    name = entry["name"]
    if not isinstance(name, str) or not re.fullmatch(r"[a-z]+", name):
        raise DesignError(f"{where}.name: {name!r} is not a name of lower-case letters")
    if entry["cell"] != f"miller_ota_{name}":
        raise DesignError(f"{where}.cell: {entry['cell']!r} is not miller_ota_{name}")

    members = entry["members"]
    if not isinstance(members, list) or not members:
        raise DesignError(f"{where}.members: expected a list of op-amp names, got {members!r}")
    for index, member in enumerate(members):
        _text(member, f"{where}.members[{index}]")
    if len(set(members)) != len(members):
        raise DesignError(f"{where}.members: an op-amp is named twice in {members}")

    group = {"name": name, "cell": entry["cell"], "members": list(members)}
    for key in ("load_pf", "beta_min", "integrating_pf"):
        group[key] = positive(entry[key], f"{where}.{key}")
    if group["beta_min"] > 1:
        raise DesignError(f"{where}.beta_min: {group['beta_min']!r} is above 1")
    for key in ("load_opamp", "beta_opamp"):
        if entry[key] not in members:
            raise DesignError(f"{where}.{key}: {entry[key]!r} is not a member of group {name}")
        group[key] = entry[key]

    group["cc"] = _numbers(entry["cc"], f"{where}.cc", CC_KEYS)
    devices = _keys(entry["devices"], f"{where}.devices", OPAMP_DEVICES)
    group["devices"] = {device: _check_device(device, devices[device], f"{where}.devices")
                        for device in OPAMP_DEVICES}

    noise = _keys(entry["noise"], f"{where}.noise", ("budget_uv", "members"))
    figures = _keys(noise["members"], f"{where}.noise.members", members)
    strays = sorted(set(figures) - set(members))
    if strays:
        raise DesignError(f"{where}.noise.members: {strays[0]!r} is not a member of group {name}")
    group["noise"] = {
        "budget_uv": positive(noise["budget_uv"], f"{where}.noise.budget_uv"),
        "members": {member: _numbers(figures[member], f"{where}.noise.members.{member}", MEMBER_KEYS)
                    for member in members},
    }
    for member, figure in group["noise"]["members"].items():
        if figure["beta"] > 1:
            raise DesignError(f"{where}.noise.members.{member}.beta: {figure['beta']!r} is above 1")

    group["predicted"] = _numbers(entry["predicted"], f"{where}.predicted", PREDICTED_KEYS)
    group["binding"] = _text(entry["binding"], f"{where}.binding")
    return group


# ---------------------------------------------------------------------------
# record
# ---------------------------------------------------------------------------

def load(path, opamps=None):
    """Read and check a sizing record; return a plain dict.

    With opamps given (the op-amp names of the synthesis record), the groups
    must hold exactly those op-amps.
    """
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no sizing record (run 'erisc size' first)")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not a readable sizing record ({error})") from None

    where = "sizing record"
    _keys(data, where, RECORD_KEYS)
    record = {key: _text(data[key], f"{where}.{key}") for key in TEXT_KEYS}
    if "note" in data:
        record["note"] = _text(data["note"], f"{where}.note")
    record["finger_w_um"] = positive(data["finger_w_um"], f"{where}.finger_w_um")
    record["ibias_na"] = _numbers(data["ibias_na"], f"{where}.ibias_na", BIAS_ENDS)
    bias = record["ibias_na"]
    if not bias["low"] <= bias["nominal"] <= bias["high"]:
        raise DesignError(f"{where}.ibias_na: low {bias['low']:g}, nominal {bias['nominal']:g} and "
                          f"high {bias['high']:g} nA are not in order")

    # groups
    entries = data["groups"]
    if not isinstance(entries, list) or not 1 <= len(entries) <= GROUPS_MAX:
        raise DesignError(f"{where}.groups: expected a list of 1 to {GROUPS_MAX} groups, got {entries!r}")
    groups = []
    for index, entry in enumerate(entries):
        group = _group(entry, f"{where}.groups[{index}]")
        for other in groups:
            if other["name"] == group["name"]:
                raise DesignError(f"{where}.groups[{index}].name: group {group['name']} is named twice")
            shared = [member for member in group["members"] if member in other["members"]]
            if shared:
                raise DesignError(f"{where}.groups[{index}].members: {shared[0]} is also a member of "
                                  f"group {other['name']}")
        groups.append(group)
    record["groups"] = groups

    # op-amp map
    owner = {member: group["name"] for group in groups for member in group["members"]}
    mapping = data["opamps"]
    if not isinstance(mapping, dict):
        raise DesignError(f"{where}.opamps: expected an object, got {mapping!r}")
    for member, name in owner.items():
        if member not in mapping:
            raise DesignError(f"{where}.opamps: missing key '{member}'")
        if mapping[member] != name:
            raise DesignError(f"{where}.opamps.{member}: {mapping[member]!r}, but group {name} holds it")
    strays = sorted(set(mapping) - set(owner))
    if strays:
        raise DesignError(f"{where}.opamps.{strays[0]}: in no group")
    record["opamps"] = dict(owner)

    if opamps is not None:
        missing = sorted(set(opamps) - set(owner))
        if missing:
            raise DesignError(f"{where}.groups: op-amp {missing[0]} of the synthesis record is in no group")
        unknown = sorted(set(owner) - set(opamps))
        if unknown:
            raise DesignError(f"{where}.groups: {unknown[0]} is not an op-amp of the synthesis record")
    return record
