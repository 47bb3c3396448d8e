# Process kit discovery and netlist preparation

import hashlib
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
CORNERS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}

# Kit Liberty of each written corner that the kit ships
KIT_LIBERTY = {
    ("tt", 1.20, 25.0): "sg13g2_stdcell_typ_1p20V_25C.lib",
    ("tt", 1.50, 25.0): "sg13g2_stdcell_typ_1p50V_25C.lib",
    ("ss", 1.08, 125.0): "sg13g2_stdcell_slow_1p08V_125C.lib",
    ("ss", 1.35, 125.0): "sg13g2_stdcell_slow_1p35V_125C.lib",
    ("ff", 1.32, -40.0): "sg13g2_stdcell_fast_1p32V_m40C.lib",
    ("ff", 1.65, -40.0): "sg13g2_stdcell_fast_1p65V_m40C.lib",
}


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    root: Path

    @property
    def name(self):
        return KIT_NAME

    @property
    def models(self):
        return self.root / "libs.tech/ngspice/models/cornerMOSlv.lib"

    @property
    def spiceinit(self):
        return self.root / "libs.tech/ngspice/.spiceinit"

    @property
    def osdi(self):
        return sorted((self.root / "libs.tech/ngspice/osdi").glob("*.osdi"))

    @property
    def netlist(self):
        return self.root / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

    @property
    def cell_list(self):
        return self.root / "libs.ref/sg13g2_stdcell/doc/sg13g2_stdcell.celllist"

    @property
    def liberty_folder(self):
        return self.root / "libs.ref/sg13g2_stdcell/lib"

    def liberty_for(self, process, vdd=None, temp=None):
        """Kit Liberty of a process corner: the matching condition, else the typical one."""
        for (corner, kit_vdd, kit_temp), name in KIT_LIBERTY.items():
            if corner == process and (vdd is None or abs(kit_vdd - vdd) < 1e-6) and (
                    temp is None or abs(kit_temp - temp) < 1e-6):
                return self.liberty_folder / name
        first = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
                 "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
        if process not in first:
            raise KitError(f"unknown process corner {process!r}; the kit has {', '.join(CORNERS)}")
        return self.liberty_folder / first[process]

    def cells(self):
        return [line.strip() for line in self.cell_list.read_text().splitlines() if line.strip()]

    def check_cells(self, names):
        listed = set(self.cells())
        text = self.netlist.read_text()
        for name in names:
            if name not in listed:
                raise KitError(f"cell {name} is not in the kit's cell list {self.cell_list}")
            if not re.search(rf"^\.subckt\s+{re.escape(name)}\s", text, re.M | re.I):
                raise KitError(f"cell {name} has no subcircuit in the kit netlist {self.netlist}")


def find_kit(pdk_root=None, pdk=None):
    """Locate the kit from $PDK_ROOT; the kit name must be the one this release supports."""
    name = pdk if pdk is not None else KIT_NAME
    if name != KIT_NAME:
        raise KitError(f"kit {name!r} is not supported; this release characterises {KIT_NAME} only")
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    kit = Kit(Path(root) / name)
    for path in (kit.models, kit.spiceinit, kit.netlist, kit.cell_list):
        if not path.is_file():
            raise KitError(f"kit file {path} is missing")
    if not kit.osdi:
        raise KitError(f"no OSDI models under {kit.root / 'libs.tech/ngspice/osdi'}")
    return kit


def subcircuit(kit, cell):
    """Text and port list of one cell's subcircuit in the kit netlist."""
    kit.check_cells([cell])
    lines = kit.netlist.read_text().splitlines()
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            break
    for end in range(start, len(lines)):
        if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
            break
    else:
        raise KitError(f"subcircuit {cell} has no .ends in {kit.netlist}")
    body = lines[start:end + 1]
    ports = lines[start].split()[2:]
    return "\n".join(body) + "\n", ports


def prepare_netlist(kit, cell, folder):
    """Write the cell's subcircuit from the kit netlist to FOLDER/CELL.sp."""
    text, ports = subcircuit(kit, cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.sp"
    header = f"* {cell}, taken from the kit netlist {kit.netlist.name} by mocorr.kit\n"
    path.write_text(header + text)
    return path, ports


def ngspice_version():
    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    except FileNotFoundError as error:
        raise KitError("ngspice is not on PATH") from error
    match = re.search(r"ngspice-\S+", out)
    if not match:
        raise KitError(f"ngspice -v printed no version: {out[:200]!r}")
    return match.group(0)


def file_digest(paths):
    digest = hashlib.sha256()
    for path in paths:
        digest.update(str(Path(path).name).encode())
        digest.update(Path(path).read_bytes())
    return digest.hexdigest()
