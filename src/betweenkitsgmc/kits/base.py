"""The Kit interface."""
from __future__ import annotations

import os
from dataclasses import dataclass, field


class KitError(ValueError):
    """A kit name, device kind or rule that the kit does not have."""


@dataclass
class Kit:
    name: str                 # the project's kit name, also the build folder name
    signoff_kit: str          # the kit name that signoff knows
    devices: dict             # generic kind -> kit device (subckt) name
    vdd: float                # nominal supply, V
    vcm: float                # signal common mode, V
    ground: str = "vss"       # the one net that taps the substrate
    length_unit: str = "um"   # unit of w and l on a device line
    model_lib: str = ""       # ngspice library file, under PDK_ROOT
    model_corner: dict = field(default_factory=dict)  # corner name -> .lib section
    corner_models: dict = field(default_factory=dict) # corner name -> model lines, process with R and C
    spiceinit: list = field(default_factory=list)      # lines of .spiceinit for ngspice
    layers: dict = field(default_factory=dict)         # role -> (GDS layer, datatype)
    rules: dict = field(default_factory=dict)          # kit rule name -> value in nm (nm2 for areas)
    min_finger_w_nm: int = 0                           # narrowest finger that the kit's models take
    place_pitch_nm: int = 0                            # placement grid x pitch (contacted poly pitch)
    row_pitch_nm: int = 0                              # placement grid y pitch
    track: dict = field(default_factory=dict)          # metal -> (width, space) of a routing track, nm
    cox_f_per_um2: float = 0.0                         # gate capacitance per area of the nmos, F/um2
    inner_device: str = "{path}"                       # ngspice's name of a device's transistor
    mismatch_off: str = ""                             # the model line that turns mismatch off
    mismatch_on: str = ""                              # and the one that turns it on
    rpoly_tc_model: str = ""                           # model file whose tc1, tc2 ngspice applies to rpoly

    def rule(self, name: str) -> int:
        try:
            return self.rules[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no rule '{name}'") from None

    def layer(self, role: str) -> tuple:
        try:
            return self.layers[role]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer role '{role}'") from None
    min_width: dict = field(default_factory=dict)      # kind -> least W per finger (mos) or body width, um
    tie_pins: dict = field(default_factory=dict)       # kind -> device pins after the generic ones, tied to `ground`

    def device(self, kind: str) -> str:
        try:
            return self.devices[kind]
        except KeyError:
            raise KitError(f"kit {self.name} has no device kind '{kind}' "
                           f"(it has {', '.join(sorted(self.devices))})") from None

    def pdk_path(self, rel: str) -> str:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        return os.path.join(root, rel)

