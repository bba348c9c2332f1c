"""Compare our rule values with the kit's own rule-value files."""

import json
import os
import re
from pathlib import Path

DRC = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks")
VALUES = DRC / "sg13g2_tech_default.json"
EXTRA = DRC / "sg13g2_maximal.drc"
AREAS = {"M1.d", "Mn.d"}


class KitRuleError(RuntimeError):
    pass


def kit_files(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitRuleError("PDK_ROOT is not set")
    return Path(root) / VALUES, Path(root) / EXTRA


def load_values(path):
    """Rule values in um (um2 for areas) keyed by rule name, as Act.a."""
    path = Path(path)
    if not path.is_file():
        raise KitRuleError(f"{path}: kit rule-value file is missing")
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise KitRuleError(f"{path}: not a rule-value file ({error})") from error
    if not isinstance(table, dict) or not table:
        raise KitRuleError(f"{path}: drc_rules is empty or not a table")
    # a few rules carry text ("No value"); they stand as None
    values = {}
    for key, value in table.items():
        number = isinstance(value, (int, float)) and not isinstance(value, bool)
        values[key.replace("_", ".", 1)] = float(value) if number else None
    return values


def load_extra(path):
    """Values of the rules that only the extra deck checks, from its messages."""
    path = Path(path)
    if not path.is_file():
        raise KitRuleError(f"{path}: kit extra rule deck is missing")
    values = {}
    for name, text in re.findall(r'output\("([^"]+)", "([^"]*)"\)', path.read_text()):
        found = re.search(r"=\s*([0-9.]+)\s*$", text)
        if found:
            values[name] = float(found.group(1))
    if not values:
        raise KitRuleError(f"{path}: no rule values found")
    return values


def compare(rules, values, extra):
    """Problems with our rule table, one line each; empty when all agree."""
    problems = []
    for name, ours in sorted(rules.items()):
        if name in values:
            kit = values[name]
        elif name in extra:
            kit = extra[name]
        else:
            problems.append(f"{name}: the kit has no such rule")
            continue
        if kit is None:
            problems.append(f"{name}: the kit gives no number")
            continue
        scale = 1e6 if name in AREAS else 1e3
        if round(kit * scale) != ours:
            problems.append(f"{name}: ours {ours}, the kit's {kit:g} um{'2' if name in AREAS else ''}")
    return problems


def check(rules, pdk_root=None):
    values_path, extra_path = kit_files(pdk_root)
    return compare(rules, load_values(values_path), load_extra(extra_path))
