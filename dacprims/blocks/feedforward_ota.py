"""feedforward_ota and plain_pair: their parts, tiers and wiring.

The part list names every group of the schematics by instance prefix; sizes, nets and
counts come from the schematic. plain_pair lacks the error pairs, the replica and its
common-mode loop, and those parts are left out when none of their instances is found.
"""
from dacprims.blocks.layout import assemble
from dacprims.blocks.parts import Part, matched_halves, prepare
from dacprims.errors import DacprimsError

PORTS = ("inp", "inn", "outp", "outn", "vcm", "vdd", "vss", "vsub")
# inner nets that the benches probe, labelled in the top cell too so that a bench still
# finds them by name when a layout fault breaks the match that names the others; dinp and
# dinn, the error pairs' delayed inputs on sg13g2, are gate-only nets that the matched-wiring
# test finds by their labels
PROBED = ("ra", "rb", "rc", "rs", "dinp", "dinn")


def parts():
    return [
        # bias core, start-up and the NMOS sources
        Part("core", "bank", ("XMK1", "XMK2")),
        Part("rbias", "string", ("XRK",)),
        Part("startup_n", "row", ("XMU2", "XMU3")),
        Part("nsources", "bank", ("XMN",)),
        Part("cmfb_tail", "bank", ("XMC",)),
        Part("fold", "bank", ("XMF",)),
        # signal path
        Part("error_a", "pair", ("XM3A", "XM3B")),
        Part("main", "pair", ("XM1A", "XM1B")),
        Part("replica", "pair", ("XM2A", "XM2B")),
        Part("error_b", "pair", ("XM4A", "XM4B")),
        # sg13g2 only: inp and inn reach the error pairs' input gates through resistor units
        # whose delay matches the replica node's (R and its wiring); sg13g2 has no C*c
        Part("error_gate_r", "string", ("XRGA1", "XRGB1", "XRGB2", "XRGA2")),
        Part("replica_r", "string", ("XRA1", "XRB1", "XRB2", "XRA2", "XRA3", "XRB3")),
        Part("cascode", "row", ("XMX1A", "XMX1B")),
        Part("cascode_bias", "row", ("XMX2",)),
        Part("cascode_diode", "row", ("XMX3",)),
        Part("sense_out", "row", ("XMS1A", "XMS1B", "XMS2B", "XMS2A")),
        Part("sense_replica", "row", ("XMS3A", "XMS3B", "XMS4B", "XMS4A")),
        Part("cap", "cap", ("XC1",)),
        Part("cstar_a", "cap", ("XC2A",)),
        Part("cstar_b", "cap", ("XC2B",)),
        # PMOS
        Part("psources", "bank", ("XMP",)),
        Part("outputs", "bank", ("XMO",)),
        Part("pcascode", "row", ("XMQ1A", "XMQ1B")),
        Part("pcascode_diode", "row", ("XMQ2",)),
        Part("replica_top", "bank", ("XMR",)),
        Part("startup_p", "row", ("XMU1",)),
    ]


TIERS = [
    ["core", "rbias", "startup_n", "nsources", "cmfb_tail", "fold"],
    ["sense_out", "cascode", "error_gate_r", "error_a", "main", "replica_r", "replica", "error_b",
     "sense_replica", "cascode_bias", "cascode_diode", "cap", "cstar_a", "cstar_b"],
    ["startup_p", "replica_top", "psources", "outputs", "pcascode", "pcascode_diode"],
]

MATCHED = (("outp", "outn"), ("ra", "rb"), ("inp", "inn"), ("da", "db"), ("dinp", "dinn"))
QUIET = ("inp", "inn", "ra", "rb", "dinp", "dinn")
LOUD = ("outp", "outn", "vdd")


def plan(kit, cell, instances):
    """The parts of the cell that its schematic holds; every instance belongs to one part.

    The halves of every matched pair are compared first, because the halves of C*c are
    drawn by two parts that never see each other's sizes.
    """
    matched_halves(kit, cell, instances)
    chosen = []
    owner = {}
    for part in parts():
        if prepare(kit, part, instances, MATCHED) is None:
            continue
        for name in part.claimed:
            if name in owner:
                raise DacprimsError(f"{cell}: {name} is claimed by parts {owner[name]} and {part.name}")
            owner[name] = part.name
        chosen.append(part)
    left = sorted(set(instances) - set(owner))
    if left:
        raise DacprimsError(f"{cell}: no part draws {', '.join(left)}")
    return chosen


def draw(drawing, batch, chosen):
    return assemble(drawing, batch, chosen, TIERS, PORTS, matched=MATCHED, labelled=PROBED, quiet=QUIET, loud=LOUD)
