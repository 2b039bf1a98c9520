"""SkyWater SKY130 at 1.8 V."""
from __future__ import annotations

from .base import Kit

KIT = Kit(
    name="sky130",
    signoff_kit="sky130",
    devices={
        "nmos": "sky130_fd_pr__nfet_01v8",
        "pmos": "sky130_fd_pr__pfet_01v8",
        "pmos_lvt": "sky130_fd_pr__pfet_01v8_lvt",
        "mim": "sky130_fd_pr__cap_mim_m3_1",
        "rpoly": "sky130_fd_pr__res_xhigh_po",
    },
    vdd=1.8,
    vcm=0.9,
    ground="vss",
    length_unit="um",
    model_lib="sky130A/libs.tech/combined/sky130.lib.spice",
    model_corner={"tt": "tt", "ss_high": "ss", "ff_low": "ff"},
    spiceinit=["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"],
    min_width={"nmos": 0.42, "pmos": 0.42, "pmos_lvt": 0.42, "rpoly": 0.35},
    tie_pins={"rpoly": ("sub",)},     # res_xhigh_po has pins r0 r1 sub
)


def _corner_models(process: str, rc: str) -> list:
    """Model lines of one corner: the process of the fets with the resistors and capacitors
    pushed the same way, as the kit's combined library composes them."""
    base = "$PDK_ROOT/sky130A/libs.tech/combined"
    rescap = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high",
              "low": "res_low__cap_low"}[rc]
    lines = [f".param {k}=0" for k in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {k}=1" for k in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {base}/continuous/parameters_fet_{process}.spice",
              f".include {base}/continuous/parameters_res_{rc}.spice",
              f".include {base}/continuous/parameters_cap_{rc}.spice"]
    lines += [f".include {base}/continuous/models_{m}.spice"
              for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {base}/corners/{process}.spice",
              f".include {base}/corners/{process}/specialized_cells.spice",
              f".include {base}/rescap/{rescap}.spice", f".include {base}/rescap/{rescap}__lin.spice"]
    return lines


KIT.corner_models = {"tt": _corner_models("tt", "nom"), "ss_high": _corner_models("ss", "high"),
                     "ff_low": _corner_models("ff", "low")}
KIT.cox_f_per_um2 = 8.33e-15       # gate oxide of nfet_01v8 (toxe 4.148 nm)
KIT.inner_device = "m.{path}.m{model}"   # the kit's fets are subcircuits around one BSIM4 model
KIT.mismatch_off, KIT.mismatch_on = ".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"
# The combined library's res_xhigh_po body carries tc1 and tc2 that ngspice 45 does not apply;
# the kit's ngspice library applies these.
KIT.rpoly_tc_model = "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po__base.model.spice"

# Layer table: role -> (GDS layer, datatype). From the kit's KLayout layer map (sky130A.map).
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "lvtn": (125, 44),
    "li_pin": (67, 16), "li_label": (67, 5),
    "m1_pin": (68, 16), "m1_label": (68, 5), "m2_pin": (69, 16), "m2_label": (69, 5),
    "m3_pin": (70, 16), "m3_label": (70, 5), "m4_pin": (71, 16), "m4_label": (71, 5),
    "boundary": (235, 4),
    "polyres": (66, 13), "urpm": (79, 20),
}

# Rule values in nm, named by the kit's rule names (SkyWater periodic rules, as the kit's Magic
# tech file sky130A.tech states them in its drc section).
RULES = {
    "difftap.1": 150,     # diff/tap width
    "difftap.3": 270,     # diff/tap spacing
    "difftap.8": 180,     # nwell enclosure of p-diff
    "difftap.9": 340,     # n-diff spacing to nwell
    "difftap.10": 180,    # nwell enclosure of n-tap
    "poly.1a": 150,       # poly width (gate length)
    "poly.2": 210,        # poly spacing
    "poly.4": 75,         # poly spacing to diff
    "poly.7": 250,        # diff extension beyond poly (source/drain)
    "poly.8": 130,        # poly endcap beyond diff
    "licon.1": 170,       # licon size
    "licon.2": 170,       # licon spacing
    "licon.5a": 40,       # diff enclosure of licon
    "licon.5c": 60,       # diff enclosure of licon, one direction
    "licon.7": 120,       # tap enclosure of licon, one direction
    "licon.8": 50,        # poly enclosure of licon
    "licon.8a": 80,       # poly enclosure of licon, one direction
    "licon.11": 55,       # diff licon spacing to gate
    "licon.14": 190,      # poly licon spacing to diff
    "licon.9": 235,       # poly licon spacing to p-diff (licon.9 + psdm.5a, as Magic checks it)
    "licon.15": 100,      # npc enclosure of poly licon
    "npc.4": 90,          # npc spacing to gate
    "li.1": 170, "li.3": 170,
    "li.5": 80,           # li enclosure of licon, one direction
    "li.6": 56100,        # li area, nm2
    "ct.1": 170, "ct.2": 190,
    "m1.1": 140, "m1.2": 140, "m1.4": 30, "m1.5": 60, "m1.6": 83000,
    "via.1a": 150, "via.2": 170, "via.4a": 55, "via.5a": 85,
    "m2.1": 140, "m2.2": 140, "m2.4": 55, "m2.5": 85, "m2.6": 67600,
    "via2.1a": 200, "via2.2": 200, "via2.4": 40, "via2.4a": 85,
    "m3.1": 300, "m3.2": 300, "m3.4": 65, "m3.6": 240000,
    "via3.1": 200, "via3.2": 200, "via3.4": 60, "via3.5": 90,
    "m4.1": 300, "m4.2": 300, "m4.3": 65, "m4.4a": 240000,
    "nwell.1": 840, "nwell.2a": 1270,
    "nsd.1": 380, "nsd.2": 380, "nsd.5": 125,   # implant width, spacing, enclosure of diff/tap
    "lvtn.1a": 380, "lvtn.2": 380, "lvtn.4b": 180,   # lvtn width, spacing, enclosure of the gate
    "capm.1": 1000, "capm.2a": 840, "capm.3": 140, "capm.4": 80, "capm.5": 80,
    "capm.8": 100, "capm.11": 1340,
    "capm.2b": 1200,      # MIM bottom plate (capm grown by capm.3) to another plate or other m3
    # res_xhigh_po: head contact slot, URPM width, space and enclosure, resistor to diffusion
    "licon.1b": 190, "licon.1c": 2000, "urpm.1a": 1270, "urpm.2": 840, "rpm.3": 200,
    "poly.9": 480,
    # Space between head slots and the NPC and PSDM margins around the resistor's poly, as the
    # kit's Magic tech file draws them (350 nm is the least slot space; 520 keeps the count rule).
    "xpc.slot_space": 520, "xpc.npc": 95, "xpc.psdm": 110,
}


KIT.layers = LAYERS
KIT.rules = RULES
KIT.min_finger_w_nm = 420          # nfet_01v8 and pfet_01v8 take W >= 0.42 um per finger
KIT.rpoly_widths_nm = (350, 690, 1410, 2850, 5730)   # res_xhigh_po exists at these widths only
KIT.rpoly_min_l_nm = 500           # shortest res_xhigh_po body
# Placement: x pitch = contacted poly pitch at the shortest gate (150 + 2 * 55 + 170 nm), which
# is also the m2 track pitch; y pitch = half an m3 track, the grid of m1 straps.
KIT.place_pitch_nm = RULES["poly.1a"] + 2 * RULES["licon.11"] + RULES["licon.1"]   # 430
# Routing tracks (width, space) in nm: a track is as wide as the via pad that lands on it.
KIT.track = {
    "m1": (RULES["via.1a"] + 2 * RULES["via.4a"], RULES["m1.2"]),        # 260 + 140 = 400
    "m2": (RULES["via2.1a"] + 2 * RULES["via2.4"], 150),                 # 280 + 150 = 430
    "m3": (RULES["via2.1a"] + 2 * RULES["m3.4"] + 10, RULES["m3.2"]),    # 340 + 300 = 640
    "m4": (RULES["via3.1"] + 2 * RULES["m4.3"] + 10, RULES["m4.2"]),     # 340 + 300 = 640
}
KIT.row_pitch_nm = sum(KIT.track["m3"]) // 2                             # 320
