import dataclasses
import os
import re
from pathlib import Path


class UnknownName(LookupError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    model: str
    width: float
    length: float
    # The instance letter. OSDI devices take N, and a kit's subcircuit wrappers take x.
    prefix: str = "x"
    # A FinFET is sized by its fins. Its width only enters the constant-current threshold.
    fins: int = 0

    def instance(self, name, drain, gate, source, body):
        size = f"l={self.length:g} nfin={self.fins}" if self.fins else f"w={self.width:g} l={self.length:g}"
        return f"{self.prefix}{name} {drain} {gate} {source} {body} {self.model} {size}"


@dataclasses.dataclass(frozen=True)
class Flavour:
    name: str
    n: Device
    p: Device
    # A flavour of other devices, such as the hv ones, has its own nominal supply and stage capacitance. None takes
    # the kit's.
    nominal_vdd: float = None
    window_capacitance: float = None
    # {process: (model file under PDK_ROOT, .lib section)} loaded after the kit's, where the devices lie in a file
    # of their own
    models: dict = None

    def device(self, polarity):
        return {"n": self.n, "p": self.p}[polarity]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise UnknownName("PDK_ROOT is not set, so the kit's models can't be found")
    return Path(root)


@dataclasses.dataclass(frozen=True)
class Kit:
    name: str
    nominal_vdd: float
    # {process: (model file under PDK_ROOT, .lib section or None for an .include)}
    models: dict
    default_process: str
    flavours: dict
    # The flavours whose chains set beta. Flavours added later, such as hv devices, leave it where it is.
    base_flavours: tuple
    # Effective FO4 stage capacitance. It only sizes transient windows from the
    # measured drive current; no published figure depends on it.
    window_capacitance: float
    spiceinit: tuple = ()
    # The kit's own .spiceinit under PDK_ROOT, copied in after the lines above.
    spiceinit_file: str = ""
    environment: dict = dataclasses.field(default_factory=dict)

    @property
    def processes(self):
        return tuple(self.models)

    def flavour(self, name):
        if name not in self.flavours:
            raise UnknownName(f"kit {self.name} has no flavour {name!r}; it has {', '.join(self.flavours)}")
        return self.flavours[name]

    def check_process(self, process):
        if process not in self.models:
            raise UnknownName(f"kit {self.name} has no process {process!r}; it has {', '.join(self.models)}")
        return process

    def model_lines(self, process, flavour=None):
        """The deck lines that load the models, with a flavour's own file where it has one. Under signoff the corner's
        header is used, and must be of this process."""
        self.check_process(process)
        header = os.environ.get("SIGNOFF_HEADER")
        if header:
            told = os.environ.get("SIGNOFF_PROCESS", "")
            if told != process:
                raise UnknownName(f"signoff runs process {told!r}, so its header can't serve process {process!r}")
            return [f".include {header}"]
        lines = []
        own = self.flavour(flavour).models if flavour else None
        for name, section in (self.models[process], *([own[process]] if own else [])):
            library = pdk_root() / name
            if not library.is_file():
                raise UnknownName(f"kit {self.name}: no model file at {library}")
            lines.append(f".lib {library} {section}" if section else f".include {library}")
        return lines

    def sampled(self, process):
        """The flavours whose tables are sampled at a process: the base ones, and the others at the typical process,
        the only one at which they are fitted."""
        others = tuple(name for name in self.flavours if name not in self.base_flavours)
        return self.base_flavours + (others if process == self.default_process else ())

    def nominal(self, flavour):
        """The nominal supply of a flavour."""
        found = self.flavour(flavour).nominal_vdd
        return self.nominal_vdd if found is None else found

    def stage_capacitance(self, flavour):
        """The FO4 stage capacitance that sizes a flavour's transient windows."""
        found = self.flavour(flavour).window_capacitance
        return self.window_capacitance if found is None else found

    def spiceinit_lines(self):
        lines = list(self.spiceinit)
        if self.spiceinit_file:
            path = pdk_root() / self.spiceinit_file
            if not path.is_file():
                raise UnknownName(f"kit {self.name}: no .spiceinit at {path}")
            lines += path.read_text().rstrip("\n").split("\n")
        return tuple(lines)


# SKY130
_SKY130_N = "sky130_fd_pr__nfet_01v8"
_SKY130_P = "sky130_fd_pr__pfet_01v8"
_SKY130_MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
_SKY130_HV = "sky130_fd_pr__{}fet_g5v0d10v5"

# ASAP7
# The kit's cells give each fin device W = 81 nm beside nfin, and the constant-current threshold reads W/L from it.
_ASAP7_WIDTH = 81e-9
_ASAP7_LENGTH = 20e-9


# IHP
_IHP_PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def _asap7(name, suffix):
    return Flavour(name, Device(f"nmos_{suffix}", _ASAP7_WIDTH, _ASAP7_LENGTH, "N", 3),
                   Device(f"pmos_{suffix}", _ASAP7_WIDTH, _ASAP7_LENGTH, "N", 3))


KITS = {
    "sky130": Kit(
        name="sky130",
        nominal_vdd=1.8,
        models={process: (_SKY130_MODELS, process) for process in ("tt", "ss", "ff", "sf", "fs")},
        default_process="tt",
        flavours={
            "svt": Flavour("svt", Device(_SKY130_N, 0.65, 0.15), Device(_SKY130_P, 1.0, 0.15)),
            "lvt": Flavour("lvt", Device(_SKY130_N + "_lvt", 0.65, 0.15), Device(_SKY130_P + "_lvt", 1.0, 0.35)),
            # The kit has no n-channel hvt device, so the n side repeats svt as the hd cells do.
            "hvt": Flavour("hvt", Device(_SKY130_N, 0.65, 0.15), Device(_SKY130_P + "_hvt", 1.0, 0.15)),
            # Thick-oxide 5 V devices at 3.3 V nominal, with twice the kit's window capacitance as a margin for their
            # larger stage
            "hv": Flavour("hv", Device(_SKY130_HV.format("n"), 0.75, 0.5), Device(_SKY130_HV.format("p"), 1.5, 0.5),
                          nominal_vdd=3.3, window_capacitance=20e-15),
        },
        base_flavours=("svt", "lvt", "hvt"),
        window_capacitance=10e-15,
        spiceinit=("set ngbehavior=hsa", "set ng_nomodcheck"),
    ),
    "asap7": Kit(
        name="asap7",
        nominal_vdd=0.7,
        models={process: (f"asap7/models/ngspice/7nm_{process.upper()}.pm", None) for process in ("tt", "ff", "ss")},
        default_process="tt",
        flavours={"R": _asap7("R", "rvt"), "L": _asap7("L", "lvt"), "SL": _asap7("SL", "slvt")},
        base_flavours=("R", "L", "SL"),
        window_capacitance=1.3e-15,
        spiceinit=("osdi '$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi'",),
    ),
    "ihp-sg13g2": Kit(
        name="ihp-sg13g2",
        nominal_vdd=1.2,
        models={process: ("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib", f"mos_{process}") for process in _IHP_PROCESSES},
        default_process="tt",
        flavours={"lv": Flavour("lv", Device("sg13_lv_nmos", 0.74e-6, 0.13e-6), Device("sg13_lv_pmos", 1.12e-6, 0.13e-6)),
                  # The kit's cornerMOShv sections, at 3.3 V nominal
                  "hv": Flavour("hv", Device("sg13_hv_nmos", 0.6e-6, 0.45e-6), Device("sg13_hv_pmos", 1.2e-6, 0.45e-6),
                                nominal_vdd=3.3, window_capacitance=34e-15,
                                models={process: ("ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib", f"mos_{process}")
                                        for process in _IHP_PROCESSES})},
        base_flavours=("lv",),
        window_capacitance=17e-15,
        spiceinit_file="ihp-sg13g2/libs.tech/ngspice/.spiceinit",
        environment={"PDK": "ihp-sg13g2"},
    ),
}


def kit(name):
    if name not in KITS:
        raise UnknownName(f"unknown kit {name!r}; this machine's kits are {', '.join(KITS)}")
    return KITS[name]


# CELL LIBRARIES
@dataclasses.dataclass(frozen=True)
class CellViews:
    """Where the shipped views of a kit's cell library lie, and what its Liberty differs in. Paths hold $PDK_ROOT or
    $FLOW_HOME, {flavour} and {vt} where each threshold flavour has its own file, and {corner} where each shipped
    corner has its own Liberty."""
    name: str
    kit: str
    liberty: str
    # The corners whose Liberty the kit ships, the typical one first
    shipped: tuple
    lef: str
    # The kit's SPICE netlists. Empty where the cells are extracted from their layout.
    netlist: str
    # {cell name suffix: the Liberty's name of its threshold flavour}, empty for one set of files
    flavours: dict
    power_ports: tuple
    ground_ports: tuple
    # The units of the shipped Liberty, which the written one keeps
    time_unit: str
    capacitive_load_unit: tuple
    leakage_power_unit: str

    def flavour(self, cell):
        if not self.flavours:
            return None
        for suffix in sorted(self.flavours, key=len, reverse=True):
            if cell.endswith(f"_{suffix}"):
                return suffix
        raise UnknownName(f"cell {cell} of {self.name} ends in none of the flavours {', '.join(self.flavours)}")

    def path(self, pattern, cell, corner=""):
        flavour = self.flavour(cell)
        filled = pattern.format(flavour=flavour, vt=self.flavours.get(flavour, ""), corner=corner)
        for variable in re.findall(r"\$(\w+)", filled):
            if not os.environ.get(variable):
                raise UnknownName(f"{variable} is not set, so the views of {self.name} can't be found")
        return Path(os.path.expandvars(filled))

    def liberty_path(self, cell, corner=None):
        """The shipped Liberty of a shipped corner, by default the typical one."""
        corner = corner or self.shipped[0]
        if corner not in self.shipped:
            raise UnknownName(f"{self.name} ships no Liberty at {corner}; it ships {', '.join(self.shipped)}")
        return self.path(self.liberty, cell, corner)

    def lef_path(self, cell):
        return self.path(self.lef, cell)

    def netlist_path(self, cell):
        if not self.netlist:
            raise UnknownName(f"{self.name} has no kit netlist; its cells are extracted from their layout")
        return self.path(self.netlist, cell)

    @property
    def rails(self):
        return (*self.power_ports, *self.ground_ports)


CELL_LIBRARIES = {
    "sky130hd": CellViews(
        name="sky130hd",
        kit="sky130",
        liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib",
        shipped=("tt_025C_1v80", "tt_100C_1v80", "ss_100C_1v40", "ss_100C_1v60", "ss_n40C_1v28", "ss_n40C_1v35",
                 "ss_n40C_1v40", "ss_n40C_1v44", "ss_n40C_1v60", "ss_n40C_1v76", "ff_100C_1v65", "ff_100C_1v95",
                 "ff_n40C_1v56", "ff_n40C_1v65", "ff_n40C_1v76", "ff_n40C_1v95"),
        lef="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
        netlist="",
        flavours={},
        power_ports=("VPWR", "VPB"),
        ground_ports=("VGND", "VNB"),
        time_unit="1ns",
        capacitive_load_unit=(1.0, "pf"),
        leakage_power_unit="1nW",
    ),
    # The hdll twins of the hd cells. Each shipped corner has its own gzipped Liberty, whose slews carry a derate of
    # 0.75 on 20 and 80 % thresholds, and one merged LEF holds every cell.
    "sky130hdll": CellViews(
        name="sky130hdll",
        kit="sky130",
        liberty="$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__{corner}.lib.gz",
        shipped=("tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95"),
        lef="$PDK_ROOT/sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef",
        netlist="",
        flavours={},
        power_ports=("VPWR", "VPB"),
        ground_ports=("VGND", "VNB"),
        time_unit="1ns",
        capacitive_load_unit=(1.0, "pf"),
        leakage_power_unit="1nW",
    ),
    # Each flavour has its own TT Liberty, LEF and netlist. XNOR2 lies in the SIMPLE Liberty.
    "asap7": CellViews(
        name="asap7",
        kit="asap7",
        liberty="$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SIMPLE_{vt}_TT_nldm_211120.lib.gz",
        # The TT files are at 0.7 V and 25 C.
        shipped=("tt_025C_0v70",),
        lef="$FLOW_HOME/platforms/asap7/lef/asap7sc7p5t_28_{flavour}_1x_220121a.lef",
        netlist="$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{flavour}.sp",
        flavours={"R": "RVT", "L": "LVT", "SL": "SLVT"},
        power_ports=("VDD",),
        ground_ports=("VSS",),
        time_unit="1ps",
        capacitive_load_unit=(1.0, "ff"),
        leakage_power_unit="1pW",
    ),
}


def cell_library(name):
    if name not in CELL_LIBRARIES:
        raise UnknownName(f"unknown cell library {name!r}; the libraries are {', '.join(CELL_LIBRARIES)}")
    return CELL_LIBRARIES[name]
