# ============================================================================
# kit.py    process kit lookup, corners and ngspice model headers
# ============================================================================

import os
import re
from dataclasses import dataclass
from pathlib import Path

from nilwatt import NilwattError
from nilwatt.files import read_text

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES  = ("typ", "low", "high")


class KitError(NilwattError):
    pass


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str   = "typ"
    cap:     str   = "typ"
    params:  tuple = ()

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise KitError(f"corner {self.name}: process {self.process!r} is not one of {', '.join(PROCESSES)}")
        for part in ("res", "cap"):
            if getattr(self, part) not in PASSIVES:
                raise KitError(f"corner {self.name}: {part} {getattr(self, part)!r} is not one of {', '.join(PASSIVES)}")
        if (self.res == "typ") != (self.cap == "typ"):
            raise KitError(f"corner {self.name}: the kit moves res and cap together, so give both as low or high")

# ----------------------------------------------------------------------------
# Kits
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def models(self) -> Path:
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    def model_lines(self, process: str, res: str = "typ", cap: str = "typ") -> list[str]:
        """Lines that load the device models of one corner."""
        # Write the section out rather than call it with .lib: ngspice then
        # loads it in a fraction of a second instead of several seconds, and
        # the passive corner can be swapped in, since the kit pairs its high
        # and low passives with typical devices only.
        lines = list(_section(self.models, process))
        if res == "typ" and cap == "typ":
            return lines
        text = "\n".join(lines)
        if "parameters_res_nom" not in text or "res_typical__cap_typical" not in text:
            raise KitError(f"section {process} of {self.models} names no nominal passive corner to replace")
        text = text.replace("parameters_res_nom", f"parameters_res_{res}")
        text = text.replace("parameters_cap_nom", f"parameters_cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
        lines = text.split("\n")
        for line in lines:
            if line.startswith(".include ") and not Path(line.split(None, 1)[1]).is_file():
                raise KitError(f"the kit has no {line.split(None, 1)[1]} for res {res} and cap {cap}")
        return lines

    def header(self, corner: Corner) -> list[str]:
        """Models, seed and temperature of one corner, for the top of a deck."""
        return [*self.model_lines(corner.process, corner.res, corner.cap),
                ".option seed=1",
                f".temp {corner.temp:g}"]


def load(name: str) -> Kit:
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / name
    if not re.fullmatch(r"\w[\w.-]*", name) or not root.is_dir():
        raise KitError(f"kit {name!r} is not under PDK_ROOT ({pdk_root})")
    kit = Kit(name, root)
    if not kit.models.is_file():
        raise KitError(f"kit {name} has no model library {kit.models}")
    return kit


# ----------------------------------------------------------------------------
# Model library sections
# ----------------------------------------------------------------------------

def _section(path: Path, name: str):
    """Cards of one library section with whole paths and nested sections written out."""
    text = read_text(path, KitError)
    found = re.search(rf"^\.lib\s+{re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M | re.I)
    if not found:
        raise KitError(f"{path} has no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if not words or not line.startswith("."):
            continue
        if words[0].lower() == ".lib" and len(words) == 3:
            yield from _section(path.parent / words[1], words[2])
        elif words[0].lower() in (".include", ".inc"):
            yield f".include {path.parent / words[1]}"
        else:
            yield line.strip()
