NAME = "sky130"
PDK_FOLDER = "sky130A"
GRID = 5
ISOLATION = "dnwell"

# open_pdks records the sources and tool versions the kit was built from
VERSION_FILES = (".config/nodeinfo.json",)

GENERATOR = "magic"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
GENERATOR_LIBRARY = "sky130"

# each kind: the model that schematics and extraction name, its terminal count, the
# generator that draws it, the sizes a schematic gives, fixed generator options and least sizes
DEVICES = {
    "nmos": {
        "model": "sky130_fd_pr__nfet_01v8",
        "pins": 4,
        "generator": "sky130_fd_pr__nfet_01v8",
        "sizes": ("w", "l"),
        # one finger, no own guard ring, gate contact on top only, metal1 over source and drain
        "options": {"nf": 1, "guard": 0, "topc": 1, "botc": 0, "full_metal": 1},
        "least": {"w": 0.42, "l": 0.15},
    },
    "pmos": {
        "model": "sky130_fd_pr__pfet_01v8",
        "pins": 4,
        "generator": "sky130_fd_pr__pfet_01v8",
        "sizes": ("w", "l"),
        "options": {"nf": 1, "guard": 0, "topc": 1, "botc": 0, "full_metal": 1},
        "least": {"w": 0.42, "l": 0.15},
    },
    "res": {
        "model": "sky130_fd_pr__res_xhigh_po_0p69",
        "pins": 3,
        "generator": "sky130_fd_pr__res_xhigh_po_0p69",
        "sizes": ("l",),
        "options": {"nx": 1, "guard": 0, "full_metal": 1},
        # Magic's P+ poly.1a fails the generator's own l = 0.5
        "least": {"l": 0.51},
    },
    "cap": {
        "model": "sky130_fd_pr__cap_mim_m3_1",
        "pins": 2,
        "generator": "sky130_fd_pr__cap_mim_m3_1",
        "sizes": ("w", "l"),
        "options": {"nx": 1, "ny": 1},
        "least": {"w": 2.0, "l": 2.0},
    },
}

# drawn layers (gds layer, datatype)
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "urpm": (79, 20),
}

PIN_LAYERS = {
    "li": ((67, 16), (67, 5)),
    "met1": ((68, 16), (68, 5)),
    "met2": ((69, 16), (69, 5)),
    "met3": ((70, 16), (70, 5)),
    "met4": ((71, 16), (71, 5)),
}

# metal stack from li up; each cut joins the layer below to the one above
STACK = ["li", "met1", "met2", "met3", "met4"]
CUTS = {
    ("li", "met1"): "mcon",
    ("met1", "met2"): "via1",
    ("met2", "met3"): "via2",
    ("met3", "met4"): "via3",
}

# all values in nm
RULES = {
    # least area of each metal in nm2, for the pads of a via stack
    "min_area": {"met1": 83000, "met2": 67600, "met3": 240000, "met4": 240000},
    "licon": {"size": 170, "space": 170},
    "mcon": {"size": 170, "space": 190},
    "via1": {"size": 150, "space": 170},
    "via2": {"size": 200, "space": 200},
    "via3": {"size": 200, "space": 200},
    # enclosure of each cut by (lower, upper) metal, all round
    "enclosure": {
        "mcon": (0, 60),
        "via1": (85, 85),
        "via2": (85, 65),
        "via3": (90, 90),
    },
    "width": {"li": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300},
    "space": {"li": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300},
    "nwell_tap_enclosure": 180,
    "diff_tap_space": 270,
    "nwell_dnwell_outside": 400,
    "nwell_dnwell_inside": 1030,
}

TAP = {
    "width": 410,
    "layers": {"p": [("tap", 0), ("psdm", 125)], "n": [("tap", 0), ("nsdm", 125)]},
    "straps": [("licon", "li", 330), ("mcon", "met1", 400)],
}

GUARD = {
    "well_gap": 600,
    "well_width": 1600,
    "isolation_inside": 1100,
    "well_tap_width": 410,
    "substrate_gap": 400,
}

ROW_COVER = {"nmos": ["nsdm"], "pmos": ["psdm"], "res": ["psdm", "urpm"]}

# MiM units: plate marker, the metals the plates are reached on, track widths and unit spacing
CAP = {"marker": "capm", "top": "met4", "bottom": "met3", "track": 1000, "space": 2000}

GATE_HEAD = False
NETLIST_SCALE = 1


# a block's wiring: straps of the parts rise on "strap", channel tracks run on "track"
BLOCK = {"strap": "met3", "track": "met4"}

# greatest distance from a diffusion of each kind to a tap of its well, where the kit has the rule
LATCHUP = {"pmos": 15000}
