"""Layers and rule values of the sky130 kit, read from the kit's own set-up files.

The rules are those of SkyWater SKY130 PDK design rules, section Periphery Rules. Their
values are taken from the messages of the kit's KLayout DRC decks, which end with the
value ("poly.1a : min. poly width : 0.15um"), and from Magic's DRC section where the
KLayout decks leave a rule out. GDS layer numbers come from the GDS output style of
Magic's technology file, so a kit that is missing or changed fails at once.
"""

import os
import re
from functools import lru_cache
from pathlib import Path

DBU = 0.001
GRID = 0.005

LAYER_NAMES = {
    "dnwell": "DNWELL",
    "nwell": "NWELL",
    "diff": "DIFF",
    "tap": "TAP",
    "psdm": "PSDM",
    "nsdm": "NSDM",
    "poly": "POLY",
    "licon": "CONT",
    "npc": "NPC",
    "li": "LI",
    "mcon": "MCON",
    "m1": "MET1",
    "via": "VIA1",
    "m2": "MET2",
    "via2": "VIA2",
    "m3": "MET3",
    "via3": "VIA3",
    "m4": "MET4",
    "capm": "CAPM",
}

TEXT_NAMES = {
    "li": "LITXT",
    "m1": "MET1TXT",
    "m2": "MET2TXT",
    "m3": "MET3TXT",
    "m4": "MET4TXT",
}

PIN_NAMES = {
    "li": "LIPIN",
    "m1": "MET1PIN",
    "m2": "MET2PIN",
    "m3": "MET3PIN",
    "m4": "MET4PIN",
}

# rules the generators use; each must be found in the kit's decks
RULE_NAMES = [
    "difftap.1", "difftap.3", "difftap.8", "difftap.9", "difftap.10", "difftap.11",
    "poly.1a", "poly.2", "poly.4", "poly.5", "poly.6", "poly.7", "poly.8",
    "licon.1", "licon.2", "licon.5", "licon.5c", "licon.7", "licon.8", "licon.8a", "licon.11",
    "licon.13", "licon.14", "licon.15", "licon.9 + psdm.5a",
    "npc.1", "npc.2", "nsdm.1", "psdm.1", "n/psdm.1", "n/psdm.5a", "n/psdm.5b",
    "li.1", "li.3", "li.5", "li.6",
    "ct.1", "ct.2", "m1.4", "m1.5", "m1.1", "m1.2", "m1.6",
    "via.1a", "via.2", "via.4a", "via1.5a", "m2.1", "m2.2", "m2.4", "m2.5", "m2.6",
    "via2.1a", "via2.2", "via2.4", "via2.5", "m3.1", "m3.2", "m3.4", "m3.5", "m3.6",
    "via3.1a", "via3.2", "via3.4", "via3.5", "m4.1", "m4.2", "m4.3", "m4.4",
    "capm.1", "capm.2a", "capm.2b", "capm.3", "capm.4", "capm.5", "capm.11",
    "nwell.1", "nwell.2a", "nwell.5", "nwell.6", "nwell.7", "dnwell.1", "dnwell.2",
]


class KitError(RuntimeError):
    pass


def kit_path(kit="sky130A"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"kit {kit} is not installed under PDK_ROOT")
    return path


def _read(path):
    if not path.is_file():
        raise KitError(f"kit file missing: {path.name}")
    return path.read_text(errors="replace")


MESSAGE = re.compile(r'"\s*([A-Za-z0-9_./]+)\s*:[^"]*:\s*([0-9]*\.?[0-9]+)\s*um²?"')


def parse_rule_messages(text):
    """Rule values in um from the messages of a KLayout DRC deck; the first wins."""
    found = {}
    for name, value in MESSAGE.findall(text):
        found.setdefault(name, float(value))
    return found


def _section(text, name):
    """One top-level section of Magic's technology file, from its name to its end."""
    found = re.search(rf"^{name}[ \t]*\n(.*?)^end\b", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise KitError(f"Magic technology file has no {name} section")
    return found.group(1)


def parse_magic_rules(text):
    """Rule values in um from Magic's DRC section: the last number before the message."""
    found = {}
    statements = _section(text, "drc").replace("\\\n", " ").splitlines()
    for statement in statements:
        head, quote, message = statement.partition('"')
        rule = re.search(r"\(([A-Za-z0-9_./ +]+)\)\s*$", message.rstrip('" '))
        numbers = [word for word in head.split() if word.isdigit()]
        if quote and rule and numbers:
            found.setdefault(rule.group(1), int(numbers[-1]) / 1000)
    return found


def parse_gds_layers(text):
    """GDS (layer, datatype) of each output layer of Magic's first GDS style."""
    section = _section(text, "cifoutput")
    layers = {}
    current = None
    for line in section.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "style" and layers:
            break
        if words[0] == "layer" and len(words) >= 2:
            current = words[1]
        elif words[0] == "templayer":
            current = None
        elif words[0] == "calma" and current and len(words) >= 3:
            layers.setdefault(current, (int(words[1]), int(words[2])))
    return layers


class Tech:
    def __init__(self, kit="sky130A"):
        root = kit_path(kit)
        decks = root / "libs.tech" / "klayout" / "drc"
        rules = {}
        # the sign-off deck first, then the fuller deck for front-end rules it leaves out
        for deck in ("sky130A_mr.drc", "sky130A.lydrc"):
            for name, value in parse_rule_messages(_read(decks / deck)).items():
                rules.setdefault(name, value)
        magic = _read(root / "libs.tech" / "magic" / f"{kit}.tech")
        for name, value in parse_magic_rules(magic).items():
            rules.setdefault(name, value)
        missing = [name for name in RULE_NAMES if name not in rules]
        if missing:
            raise KitError("rules not found in the kit's DRC decks: " + ", ".join(missing))
        self.rules = rules

        gds = parse_gds_layers(magic)
        self.layers = {}
        for table, key in ((LAYER_NAMES, ""), (TEXT_NAMES, ".text"), (PIN_NAMES, ".pin")):
            for ours, magic in table.items():
                if magic not in gds:
                    raise KitError(f"layer {magic} not found in the Magic technology file")
                self.layers[ours + key] = gds[magic]

    def rule(self, name):
        return self.rules[name]

    def nm(self, name):
        """A rule value in database units (1 nm)."""
        return round(self.rules[name] / DBU)


@lru_cache(maxsize=None)
def tech(kit="sky130A"):
    return Tech(kit)
