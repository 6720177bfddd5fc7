import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import libparse

LIBRARY = "sky130_fd_sc_hd"

# Shipped Liberty and model section for each corner we characterise
CORNERS = {
    "tt": {"liberty": "sky130_fd_sc_hd__tt_025C_1v80.lib", "section": "tt"},
}

DEVICES = {
    "sky130_fd_pr__nfet_01v8": {"polarity": 1, "short": "nfet_01v8"},
    "sky130_fd_pr__pfet_01v8": {"polarity": -1, "short": "pfet_01v8"},
    "sky130_fd_pr__pfet_01v8_hvt": {"polarity": -1, "short": "pfet_01v8_hvt"},
}

FET_FILES = ("parameters_fet_", "parameters_res_", "parameters_cap_", "models_global.spice", "models_fet.spice")


class KitError(Exception):
    pass


@dataclass
class Header:
    source: str
    time_unit: float            # seconds
    capacitance_unit: float     # farads
    voltage_unit: float         # volts
    leakage_power_unit: float   # watts
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    input_threshold_rise: float     # fractions of the swing
    input_threshold_fall: float
    output_threshold_rise: float
    output_threshold_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float
    operating_conditions: str
    voltage_maps: dict
    driver_model: str
    group: object = None         # the parsed library group, cells left out


UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15,
         "v": 1.0, "mv": 1e-3, "w": 1.0, "mw": 1e-3, "uw": 1e-6, "nw": 1e-9, "pw": 1e-12,
         "f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15}


def parse_unit(text, source):
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*", text)
    if not match or match.group(2).lower() not in UNITS:
        raise KitError(f"{source}: cannot read the unit {text!r}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def device_short(device):
    if device not in DEVICES:
        raise KitError(f"unknown device {device!r}; known: {', '.join(DEVICES)}")
    return DEVICES[device]["short"]


def device_from_short(name):
    for device, info in DEVICES.items():
        if name in (device, info["short"]):
            return device
    raise KitError(f"unknown device {name!r}; known: {', '.join(DEVICES)}")


class Kit:
    def __init__(self, name="sky130A", root=None):
        self.name = name
        self.root = Path(root or os.environ.get("PDK_ROOT", "/opt/pdk")) / name
        if not self.root.is_dir():
            raise KitError(f"kit {name!r} not found: no folder {self.root}")
        self.combined = self.root / "libs.tech" / "combined"
        self.library = self.root / "libs.ref" / LIBRARY
        self.model_lib = self.combined / "sky130.lib.spice"
        self.gds = self.library / "gds" / f"{LIBRARY}.gds"
        self.lef = self.library / "lef" / f"{LIBRARY}.lef"
        self.spice = self.library / "spice" / f"{LIBRARY}.spice"
        self.magicrc = self.root / "libs.tech" / "magic" / f"{name}.magicrc"
        self._liberty_text = {}

    # PATHS
    def require(self, path):
        path = Path(path)
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
        return path

    def corner(self, corner):
        if corner not in CORNERS:
            raise KitError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
        return CORNERS[corner]

    def liberty_path(self, corner):
        return self.require(self.library / "lib" / self.corner(corner)["liberty"])

    # MODELS
    def fet_model_lines(self, corner):
        """The .param and .include lines of the corner's section that the FETs need.

        Only the FET parameter and model files are kept, which loads in a fraction of
        a second instead of the full section's several seconds.
        """
        section = self.corner(corner)["section"]
        path = self.require(self.model_lib)
        lines = path.read_text().splitlines()
        inside = False
        found = False
        kept = []
        for number, line in enumerate(lines, 1):
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".lib" and len(words) == 2 and words[1] == section:
                inside = found = True
                continue
            if words[0].lower() == ".endl" and inside:
                inside = False
                continue
            if not inside:
                continue
            if words[0].lower() == ".param":
                kept.append(line.strip())
            elif words[0].lower() == ".include":
                target = line.split(None, 1)[1].strip().strip("\"'")
                if any(Path(target).name.startswith(prefix) for prefix in FET_FILES):
                    full = (path.parent / target).resolve()
                    self.require(full)
                    kept.append(f'.include "{full}"')
        if not found:
            raise KitError(f"{path}: no section .lib {section}")
        if not any("models_fet.spice" in line for line in kept):
            raise KitError(f"{path}: section {section} includes no models_fet.spice")
        return kept

    def length_bins(self, device):
        """Lower edges of the kit's length bins for a device, in um."""
        path = self.require(self.combined / "continuous" / "models_fet.spice")
        text = path.read_text()
        start = re.search(rf"^\.subckt\s+{re.escape(device)}\s", text, re.M)
        if not start:
            raise KitError(f"{path}: no subcircuit {device}")
        end = text.find(".ends", start.end())
        body = text[start.end():end if end > 0 else len(text)]
        model = re.search(r"^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\w+)", body, re.M)
        if not model:
            raise KitError(f"{path}: no transistor line in subcircuit {device}")
        name = model.group(1)
        edges = set()
        for block in re.finditer(rf"^\.model\s+{re.escape(name)}\.\d+\s+\w+(.*?)(?=^\.model|^\.subckt|^\.ends|\Z)",
                                 text[start.start():], re.M | re.S):
            found = re.search(r"\blmin\s*=\s*([0-9.eE+-]+)", block.group(1))
            if not found:
                raise KitError(f"{path}: model {name} bin has no lmin")
            edges.add(round(float(found.group(1)) * 1e6, 4))
        if not edges:
            raise KitError(f"{path}: no bins of model {name}")
        return sorted(edges)

    def width_bins(self, device):
        """Lower edges of the kit's width bins for a device, in um."""
        path = self.require(self.combined / "continuous" / "models_fet.spice")
        text = path.read_text()
        start = re.search(rf"^\.subckt\s+{re.escape(device)}\s", text, re.M)
        if not start:
            raise KitError(f"{path}: no subcircuit {device}")
        body = text[start.end():]
        model = re.search(r"^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\w+)", body, re.M).group(1)
        edges = set()
        for block in re.finditer(rf"^\.model\s+{re.escape(model)}\.\d+\s+\w+(.*?)(?=^\.model|^\.subckt|^\.ends|\Z)",
                                 text[start.start():], re.M | re.S):
            found = re.search(r"\bwmin\s*=\s*([0-9.eE+-]+)", block.group(1))
            if found:
                edges.add(round(float(found.group(1)) * 1e6, 4))
        return sorted(edges)

    # LIBERTY
    def liberty_text(self, corner):
        if corner not in self._liberty_text:
            path = self.liberty_path(corner)
            self._liberty_text[corner] = path.read_text()
        return self._liberty_text[corner]

    def header(self, corner):
        path = self.liberty_path(corner)
        text = self.liberty_text(corner)
        first_cell = re.search(r"^\s*cell\s*\(", text, re.M)
        if not first_cell:
            raise KitError(f"{path}: no cell group")
        try:
            top = libparse.parse(text[:first_cell.start()] + "\n}\n", str(path))
        except libparse.LibertyError as error:
            raise KitError(f"garbled Liberty header: {error}") from error
        if len(top.groups) != 1 or top.groups[0].kind != "library":
            raise KitError(f"{path}: no library group")
        lib = top.groups[0]
        attributes = lib.attributes

        def number(name):
            if name not in attributes:
                raise KitError(f"{path}: header has no {name}")
            try:
                return float(attributes[name])
            except (TypeError, ValueError):
                raise KitError(f"{path}: cannot read {name} = {attributes[name]!r}")

        def fraction(name):
            return number(name) / 100.0

        if "capacitive_load_unit" not in attributes:
            raise KitError(f"{path}: header has no capacitive_load_unit")
        scale, unit = attributes["capacitive_load_unit"]
        capacitance_unit = parse_unit(f"{scale}{unit}", str(path))
        for name in ("time_unit", "voltage_unit", "leakage_power_unit"):
            if name not in attributes:
                raise KitError(f"{path}: header has no {name}")
        maps = {args[0]: float(args[1]) for kind, args in lib.complex if kind == "voltage_map"}
        return Header(
            source=str(path),
            time_unit=parse_unit(attributes["time_unit"], str(path)),
            capacitance_unit=capacitance_unit,
            voltage_unit=parse_unit(attributes["voltage_unit"], str(path)),
            leakage_power_unit=parse_unit(attributes["leakage_power_unit"], str(path)),
            nom_voltage=number("nom_voltage"),
            nom_temperature=number("nom_temperature"),
            nom_process=number("nom_process"),
            input_threshold_rise=fraction("input_threshold_pct_rise"),
            input_threshold_fall=fraction("input_threshold_pct_fall"),
            output_threshold_rise=fraction("output_threshold_pct_rise"),
            output_threshold_fall=fraction("output_threshold_pct_fall"),
            slew_lower_rise=fraction("slew_lower_threshold_pct_rise"),
            slew_upper_rise=fraction("slew_upper_threshold_pct_rise"),
            slew_lower_fall=fraction("slew_lower_threshold_pct_fall"),
            slew_upper_fall=fraction("slew_upper_threshold_pct_fall"),
            slew_derate=number("slew_derate_from_library"),
            operating_conditions=attributes.get("default_operating_conditions", ""),
            voltage_maps=maps,
            driver_model=attributes.get("driver_model", "ramp"),
            group=lib,
        )

    def cell_group(self, corner, cell):
        """The shipped Liberty group of one cell, parsed."""
        path = self.liberty_path(corner)
        text = self.liberty_text(corner)
        match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', text, re.M)
        if not match:
            raise KitError(f"{path}: no cell {cell}")
        depth = 0
        for position in range(match.end() - 1, len(text)):
            if text[position] == "{":
                depth += 1
            elif text[position] == "}":
                depth -= 1
                if depth == 0:
                    break
        else:
            raise KitError(f"{path}: cell {cell} is not closed")
        offset = text.count("\n", 0, match.start())
        try:
            top = libparse.parse("\n" * offset + text[match.start():position + 1], str(path))
        except libparse.LibertyError as error:
            raise KitError(f"garbled Liberty cell {cell}: {error}") from error
        return top.groups[0]

    # LEF
    def cell_size(self, cell):
        path = self.require(self.lef)
        text = path.read_text()
        match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
        if not match:
            raise KitError(f"{path}: no MACRO {cell}")
        size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.M)
        if not size:
            raise KitError(f"{path}: MACRO {cell} has no SIZE")
        return float(size.group(1)), float(size.group(2))

    def cell_area(self, cell):
        width, height = self.cell_size(cell)
        return width * height

    def cell_ports(self, cell):
        """Port order of the kit's SPICE subcircuit."""
        path = self.require(self.spice)
        match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*(?:\n\+.*)*)", path.read_text(), re.M | re.I)
        if not match:
            raise KitError(f"{path}: no subcircuit {cell}")
        return match.group(1).replace("\n+", " ").split()
