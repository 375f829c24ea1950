import dataclasses
import os
from pathlib import Path


class UnknownName(LookupError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    model: str
    width: float
    length: float

    def instance(self, name, drain, gate, source, body):
        return f"x{name} {drain} {gate} {source} {body} {self.model} w={self.width:g} l={self.length:g}"


@dataclasses.dataclass(frozen=True)
class Flavour:
    name: str
    n: Device
    p: Device

    def device(self, polarity):
        return {"n": self.n, "p": self.p}[polarity]


@dataclasses.dataclass(frozen=True)
class Kit:
    name: str
    nominal_vdd: float
    processes: tuple
    default_process: str
    flavours: dict
    # The flavours whose chains set beta. Flavours added later, such as hv devices, leave it where it is.
    base_flavours: tuple
    model_library: str
    spiceinit: tuple
    # Effective FO4 stage capacitance. It only sizes transient windows from the
    # measured drive current; no published figure depends on it.
    window_capacitance: float

    def flavour(self, name):
        if name not in self.flavours:
            raise UnknownName(f"kit {self.name} has no flavour {name!r}; it has {', '.join(self.flavours)}")
        return self.flavours[name]

    def check_process(self, process):
        if process not in self.processes:
            raise UnknownName(f"kit {self.name} has no process {process!r}; it has {', '.join(self.processes)}")
        return process

    def model_lines(self, process):
        """The deck lines that load the models. Under signoff the corner's header is used, and must be of this process."""
        self.check_process(process)
        header = os.environ.get("SIGNOFF_HEADER")
        if header:
            told = os.environ.get("SIGNOFF_PROCESS", "")
            if told != process:
                raise UnknownName(f"signoff runs process {told!r}, so its header can't serve process {process!r}")
            return [f".include {header}"]
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise UnknownName("PDK_ROOT is not set, so the kit's models can't be found")
        library = Path(root) / self.model_library
        if not library.is_file():
            raise UnknownName(f"kit {self.name}: no model library at {library}")
        return [f".lib {library} {process}"]


# SKY130
_SKY130_N = "sky130_fd_pr__nfet_01v8"
_SKY130_P = "sky130_fd_pr__pfet_01v8"

KITS = {
    "sky130": Kit(
        name="sky130",
        nominal_vdd=1.8,
        processes=("tt", "ss", "ff", "sf", "fs"),
        default_process="tt",
        flavours={
            "svt": Flavour("svt", Device(_SKY130_N, 0.65, 0.15), Device(_SKY130_P, 1.0, 0.15)),
            "lvt": Flavour("lvt", Device(_SKY130_N + "_lvt", 0.65, 0.15), Device(_SKY130_P + "_lvt", 1.0, 0.35)),
            # The kit has no n-channel hvt device, so the n side repeats svt as the hd cells do.
            "hvt": Flavour("hvt", Device(_SKY130_N, 0.65, 0.15), Device(_SKY130_P + "_hvt", 1.0, 0.15)),
        },
        base_flavours=("svt", "lvt", "hvt"),
        model_library="sky130A/libs.tech/combined/sky130.lib.spice",
        spiceinit=("set ngbehavior=hsa", "set ng_nomodcheck"),
        window_capacitance=10e-15,
    ),
}


def kit(name):
    if name not in KITS:
        raise UnknownName(f"unknown kit {name!r}; this machine's kits are {', '.join(KITS)}")
    return KITS[name]
