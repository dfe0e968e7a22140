# ---------------------------------------------------------------------------
# kit.py : IHP SG13G2 kit facts, rule values and layers
# ---------------------------------------------------------------------------

import json
import os
from pathlib import Path

KIT = "ihp-sg13g2"

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
GATE_LENGTH = 0.13

# fingers of one device, as in the widest inverter, sg13g2_inv_16
MAX_FINGERS = 16

# ---- layers (GDS layer, datatype) -----------------------------------------

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "NWell":       (31, 0),
    "prBoundary":  (189, 0),
}


class KitError(Exception):
    pass


def check_kit(name):
    if name != KIT:
        raise KitError(f"kit '{name}' is not supported; this library is drawn for {KIT} only")
    return name


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit_dir = Path(root) / KIT
    if not kit_dir.is_dir():
        raise KitError(f"{kit_dir} not found; set PDK_ROOT to the folder that holds {KIT}")
    return kit_dir


# ---- rule values ----------------------------------------------------------

RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# Rules the generator draws to, by the deck's key.
RULES_USED = (
    "grid", "Act_a", "Act_b", "Act_c", "Gat_a", "Gat_b", "Gat_c", "Gat_d",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f",
    "M1_a", "M1_b", "M1_c1", "M1_d", "M1_e",
    "pSD_a", "pSD_c", "pSD_c1", "pSD_d", "pSD_d1", "pSD_i", "pSD_j",
    "NW_a", "NW_c", "NW_d", "NW_e", "NW_f",
    "V1_a", "V1_c", "V1_c1",
)


def load_rules(path=None):
    path = Path(path) if path else pdk_root() / RULE_FILE
    try:
        data = json.loads(Path(path).read_text())
        table = data["drc_rules"]
    except FileNotFoundError:
        raise KitError(f"rule data {path} not found")
    except (json.JSONDecodeError, KeyError, TypeError) as err:
        raise KitError(f"rule data {path} cannot be read: {err}")
    rules = {}
    for key in RULES_USED:
        if key not in table:
            raise KitError(f"rule {key} missing from {path}")
        rules[key] = float(table[key])
    return rules
