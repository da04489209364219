# ---------------------------------------------------------------------------
# kit.py : ASAP7 paths, cell names and corners
# ---------------------------------------------------------------------------
import os
from dataclasses import dataclass
from pathlib import Path

KITS = ("asap7",)
FLAVOURS = ("R", "L", "SL")
VT_OF_FLAVOUR = {"R": "RVT", "L": "LVT", "SL": "SLVT"}


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    model_card: Path
    kit_lib: Path


def _root(variable):
    value = os.environ.get(variable)
    if not value:
        raise KitError(f"{variable} is not set; the ASAP7 kit cannot be found")
    return Path(value)


def check_kit(kit):
    if kit not in KITS:
        raise KitError(f"unknown kit '{kit}': this tool knows {', '.join(KITS)}")


def netlist_path(flavour="R", kit="asap7"):
    check_kit(kit)
    if flavour not in FLAVOURS:
        raise KitError(f"unknown flavour '{flavour}': the kit has {', '.join(FLAVOURS)}")
    return _root("PDK_ROOT") / "asap7" / "netlist" / f"asap7sc7p5t_28_{flavour}.sp"


def osdi_path(kit="asap7"):
    check_kit(kit)
    return _root("PDK_ROOT") / "asap7" / "models" / "osdi" / "bsimcmg.osdi"


def lef_path(flavour="R", kit="asap7"):
    check_kit(kit)
    return _root("FLOW_HOME") / "platforms" / "asap7" / "lef" / f"asap7sc7p5t_28_{flavour}_1x_220121a.lef"


def corner(name, flavour="R", kit="asap7", family="SEQ"):
    check_kit(kit)
    key = name.lower()
    if key not in ("tt", "ss", "ff"):
        raise KitError(f"unknown corner '{name}': the kit ships tt, ss and ff")
    card = _root("PDK_ROOT") / "asap7" / "models" / "ngspice" / f"7nm_{key.upper()}.pm"
    lib = (_root("FLOW_HOME") / "platforms" / "asap7" / "lib" / "NLDM"
           / f"asap7sc7p5t_{family}_{VT_OF_FLAVOUR[flavour]}_{key.upper()}_nldm_220123.lib")
    return Corner(key, key, card, lib)


def full_cell_name(name, flavour="R"):
    # DFFHQNx1 and DFFHQNx1_ASAP7_75t_R name the same cell
    if "_ASAP7_75t_" in name:
        return name
    return f"{name}_ASAP7_75t_{flavour}"


def short_cell_name(name):
    return name.split("_ASAP7_75t_")[0]


def flavour_of(name, default="R"):
    if "_ASAP7_75t_" in name:
        return name.split("_ASAP7_75t_")[1]
    return default


def cell_area(cell, flavour="R", kit="asap7"):
    # area is a layout figure, taken from the kit's LEF SIZE line
    path = lef_path(flavour, kit)
    inside = False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == ["MACRO", cell]:
                inside = True
            elif inside and words[:1] == ["SIZE"]:
                return round(float(words[1]) * float(words[3]), 6)
            elif inside and words[:1] == ["END"] and words[1:2] == [cell]:
                break
    raise KitError(f"{cell}: no SIZE in {path}")
