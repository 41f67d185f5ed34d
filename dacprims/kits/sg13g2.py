NAME = "sg13g2"
PDK_FOLDER = "ihp-sg13g2"
GRID = 5
ISOLATION = "nbulay"

# the kit carries no version number, so its tool list and change log stand for one
VERSION_FILES = ("versions.txt", "CHANGELOG.md")

GENERATOR = "klayout"
KLAYOUT_PATH = "ihp-sg13g2/libs.tech/klayout"
TECHNOLOGY = "sg13g2"
PCELL_LIBRARY = "SG13_dev"

DEVICES = {
    "nmos": {
        "model": "sg13_hv_nmos",
        "pins": 4,
        "generator": "nmosHV",
        "sizes": ("w", "l"),
        "options": {"ng": "1"},
        "least": {"w": 0.3, "l": 0.45},
    },
    "pmos": {
        "model": "sg13_hv_pmos",
        "pins": 4,
        "generator": "pmosHV",
        "sizes": ("w", "l"),
        "options": {"ng": "1"},
        "least": {"w": 0.3, "l": 0.4},
    },
    "res": {
        "model": "rppd",
        "pins": 3,
        "generator": "rppd",
        "sizes": ("w", "l"),
        "options": {"b": "0"},
        "least": {"w": 0.5, "l": 0.5},
    },
    "rhigh": {
        "model": "rhigh",
        "pins": 3,
        "generator": "rhigh",
        "sizes": ("w", "l"),
        "options": {"b": "0"},
        "least": {"w": 0.5, "l": 0.96},
    },
    "cap": {
        "model": "cap_cmim",
        "pins": 2,
        "generator": "cmim",
        "sizes": ("w", "l"),
        "options": {},
        "least": {"w": 1.14, "l": 1.14},
    },
}

# schematic sizes are in metres
NETLIST_SCALE = 1e6

LAYERS = {
    "diff": (1, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "nsd": (7, 0),
    "met1": (8, 0),
    "met2": (10, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "met3": (30, 0),
    "via3": (49, 0),
    "met4": (50, 0),
    "via4": (66, 0),
    "topvia1": (125, 0),
    "mim": (36, 0),
    "met5": (67, 0),
    "topmetal1": (126, 0),
    "nwell": (31, 0),
    "nbulay": (32, 0),
    "thickox": (44, 0),
    "extblock": (111, 0),
}

PIN_LAYERS = {
    "met1": ((8, 2), (8, 25)),
    "met2": ((10, 2), (10, 25)),
    "met3": ((30, 2), (30, 25)),
    "met4": ((50, 2), (50, 25)),
    "met5": ((67, 2), (67, 25)),
    "topmetal1": ((126, 2), (126, 25)),
}

STACK = ["met1", "met2", "met3", "met4", "met5", "topmetal1"]
CUTS = {
    ("met1", "met2"): "via1",
    ("met2", "met3"): "via2",
    ("met3", "met4"): "via3",
    ("met4", "met5"): "via4",
    ("met5", "topmetal1"): "topvia1",
}

RULES = {
    # least area of each metal in nm2, for the pads of a via stack
    "min_area": {"met1": 90000, "met2": 144000, "met3": 144000, "met4": 144000, "met5": 144000},
    "cont": {"size": 160, "space": 180},
    "via1": {"size": 190, "space": 220},
    "via2": {"size": 190, "space": 220},
    "via3": {"size": 190, "space": 220},
    "via4": {"size": 190, "space": 220},
    # TopVia1 has one size, 0.42 um (TV1.a)
    "topvia1": {"size": 420, "space": 420},
    "enclosure": {
        "via1": (50, 50),
        "via2": (50, 50),
        "via3": (50, 50),
        "via4": (50, 50),
        "topvia1": (100, 420),
    },
    "width": {"met1": 160, "met2": 200, "met3": 200, "met4": 200, "met5": 200, "topmetal1": 1640},
    "space": {"met1": 180, "met2": 210, "met3": 210, "met4": 210, "met5": 210, "topmetal1": 1640},
    "diff_tap_space": 210,
    "nwell_tap_enclosure": 240,
    "cont_diff_enclosure": 70,
    "cont_poly_enclosure": 70,
    "cont_poly_diff_space": 140,
    "met1_cont_endcap": 50,
}

TAP = {
    "width": 400,
    "layers": {"p": [("diff", 0), ("psd", 180)], "n": [("diff", 0)]},
    "straps": [("cont", "met1", 400)],
}

# the n-tap over the isolation edge is 1 um wide (NBL.a), and the inner p-tap
# stays 1.24 um inside the isolation edge (nmosi.b)
GUARD = {
    "well_gap": 700,
    "well_width": 1600,
    "isolation_inside": 620,
    "well_tap_width": 1000,
    "substrate_gap": 400,
}

ROW_COVER = {"nmos": ["thickox"], "pmos": ["thickox", "psd"], "res": ["psd", "extblock"], "rhigh": ["psd", "nsd", "extblock"]}

# MiM units: plate marker, the metals the plates are reached on, track widths and unit spacing
CAP = {"marker": "mim", "top": "topmetal1", "bottom": "met5", "track": 1640, "space": 2000}

# the PCells bring no gate contact; the array draws one above each gate
GATE_HEAD = True


# greatest distance from a diffusion of each kind to a tap of its well, where the kit has the rule
LATCHUP = {}

# a block's wiring: straps of the parts rise on "strap", channel tracks run on "track"
BLOCK = {"strap": "met3", "track": "met4"}
