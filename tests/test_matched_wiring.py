import klayout.db as db
import pytest

from dacprims.blocks.feedforward_ota import MATCHED
from dacprims.schematic import read_subckt

CELL = "feedforward_ota"
# matched pairs that a kit's schematic does not hold: only sg13g2 feeds the error pairs'
# input gates through resistor strings (dinp, dinn)
ABSENT = {"sky130": {("dinp", "dinn")}, "sg13g2": set()}

# Layers are taken from each kit's own layer map, not from dacprims.kits, so that a wrong
# layer there cannot shorten a net. Poly under the resistor marker is no conductor, so a
# resistor does not join its two ends.
KIT_LAYERS = {
    "sky130": {
        "diff": (65, 20), "taps": [(65, 44)], "poly": (66, 20), "resistor": (66, 13),
        "contact": ("licon", (66, 44), "li"),
        "metals": {"li": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20)},
        "texts": {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)},
        "cuts": {"mcon": ((67, 44), "li", "met1"), "via1": ((68, 44), "met1", "met2"),
                 "via2": ((69, 44), "met2", "met3"), "via3": ((70, 44), "met3", "met4")},
        # a via3 on capm reaches the top plate, not the met3 bottom plate below it
        "plate": ((89, 44), "via3"),
    },
    "sg13g2": {
        "diff": (1, 0), "taps": [], "poly": (5, 0), "resistor": (128, 0),
        "contact": ("cont", (6, 0), "met1"),
        "metals": {"met1": (8, 0), "met2": (10, 0), "met3": (30, 0), "met4": (50, 0), "met5": (67, 0),
                   "topmetal1": (126, 0)},
        "texts": {"met1": (8, 25), "met2": (10, 25), "met3": (30, 25), "met4": (50, 25), "met5": (67, 25),
                  "topmetal1": (126, 25)},
        "cuts": {"via1": ((19, 0), "met1", "met2"), "via2": ((29, 0), "met2", "met3"),
                 "via3": ((49, 0), "met3", "met4"), "via4": ((66, 0), "met4", "met5"),
                 "topvia1": ((125, 0), "met5", "topmetal1")},
        # Vmim is left out, so the top plate stays apart from the bottom plate
        "plate": None,
    },
}

# Both nets of a pair are drawn at equal widths, so metal area stands for length. 5 % of the
# larger area leaves room for a via pad or a stub's overlap, while a strap or stub drawn for
# one net only is missed. Cut counts must be equal.
TOLERANCE = 0.05


class MissingNet(LookupError):
    pass


class MissingLayer(LookupError):
    pass


def require_layers(layout, kit):
    layers = KIT_LAYERS[kit]
    wanted = {"diff": layers["diff"], "poly": layers["poly"], layers["contact"][0]: layers["contact"][1],
              **layers["metals"], **{name: cut[0] for name, cut in layers["cuts"].items()}}
    top = layout.top_cell()
    missing = [name for name, pair in wanted.items()
               if layout.find_layer(*pair) is None or top.begin_shapes_rec(layout.find_layer(*pair)).at_end()]
    if missing:
        raise MissingLayer(f"no shapes on {', '.join(missing)}")


class Extraction:
    def __init__(self, layout, kit):
        self.kit = kit
        self.layers = KIT_LAYERS[kit]
        top = layout.top_cell()
        # labels of the top cell only, as the block draws them
        self.labels = {}
        for metal, pair in self.layers["texts"].items():
            for shape in top.shapes(layout.layer(*pair)).each():
                if shape.is_text():
                    self.labels.setdefault(shape.text_string, []).append((metal, shape.text.trans.disp))
        flat = layout.dup()
        flat.top_cell().flatten(-1, True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat.top_cell(), []))
        self.shapes = {}
        self._connect(flat)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(flat.top_cell().name)

    def _layer(self, flat, pair, name):
        return self.l2n.make_polygon_layer(flat.layer(*pair), name)

    def _connect(self, flat):
        layers, l2n = self.layers, self.l2n
        diff = self._layer(flat, layers["diff"], "diff")
        drawn_poly = self._layer(flat, layers["poly"], "drawn_poly")
        resistor = self._layer(flat, layers["resistor"], "resistor")
        gate, sd, poly = diff & drawn_poly, diff - drawn_poly, drawn_poly - resistor
        for region, name in ((gate, "gate"), (sd, "sd"), (poly, "poly")):
            l2n.register(region, name)
        # transistors, for nets that only their terminals name
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"), {"SD": sd, "G": gate, "P": poly})
        name, pair, metal = layers["contact"]
        contact = self._layer(flat, pair, name)
        for metal_name, metal_pair in layers["metals"].items():
            self.shapes[metal_name] = self._layer(flat, metal_pair, metal_name)
            l2n.connect(self.shapes[metal_name])
        lower = [sd, poly] + [self._layer(flat, tap, f"tap{i}") for i, tap in enumerate(layers["taps"])]
        for region in lower:
            l2n.connect(region)
            l2n.connect(region, contact)
        l2n.connect(contact)
        l2n.connect(contact, self.shapes[metal])
        self.shapes[name] = contact
        plate, plate_cut = layers["plate"] or (None, None)
        for cut_name, (pair, below, above) in layers["cuts"].items():
            cut = self._layer(flat, pair, f"drawn_{cut_name}")
            if cut_name == plate_cut:
                marker = self._layer(flat, plate, "plate")
                on_plate, cut = cut & marker, cut - marker
                l2n.register(on_plate, f"{cut_name}_on_plate")
                l2n.register(cut, cut_name)
                for region in (marker, on_plate):
                    l2n.connect(region)
                l2n.connect(on_plate, marker)
                l2n.connect(on_plate, self.shapes[above])
            self.shapes[cut_name] = cut
            l2n.connect(cut)
            l2n.connect(cut, self.shapes[below])
            l2n.connect(cut, self.shapes[above])

    def labelled(self, name):
        if name not in self.labels:
            raise MissingNet(f"no label {name} in the top cell")
        found = set()
        for metal, point in self.labels[name]:
            net = self.l2n.probe_net(self.shapes[metal], point)
            if net is None:
                raise MissingNet(f"label {name} at {point} lies on no {metal}")
            found.add(net.cluster_id)
        if len(found) != 1:
            raise MissingNet(f"the labels {name} lie on {len(found)} nets")
        return self.circuit.net_by_cluster_id(found.pop())

    def source_drain_nets(self, gate):
        found = set()
        for device in self.circuit.each_device():
            if device.net_for_terminal("G").cluster_id == gate.cluster_id:
                found |= {device.net_for_terminal(side).cluster_id for side in ("S", "D")}
        return found

    def unlabelled(self, name, instances):
        """The one source or drain net shared by the transistors on name in the schematic."""
        gates = sorted({i.nets[1] for i in instances.values()
                        if len(i.nets) == 4 and name in (i.nets[0], i.nets[2]) and i.nets[1] in self.labels})
        if not gates:
            raise MissingNet(f"no transistor on {name} has a labelled gate")
        found = set.intersection(*(self.source_drain_nets(self.labelled(gate)) for gate in gates))
        found -= {self.labelled(label).cluster_id for label in self.labels}
        if len(found) != 1:
            raise MissingNet(f"{len(found)} nets meet the transistors on {', '.join(gates)} as {name} does")
        return self.circuit.net_by_cluster_id(found.pop())

    def measure(self, net):
        """Area in um2 on each metal and cuts on each cut layer."""
        areas = {metal: self.l2n.shapes_of_net(net, self.shapes[metal], True).area() / 1e6
                 for metal in self.layers["metals"]}
        cut_names = [self.layers["contact"][0], *self.layers["cuts"]]
        cuts = {cut: self.l2n.shapes_of_net(net, self.shapes[cut], True).merged().count() for cut in cut_names}
        return areas, cuts


def misses(first, second, tolerance=TOLERANCE):
    (areas_a, cuts_a), (areas_b, cuts_b) = first, second
    found = {}
    for metal in areas_a:
        a, b = areas_a[metal], areas_b[metal]
        if abs(a - b) > tolerance * max(a, b):
            found[metal] = f"{a:.2f} and {b:.2f} um2"
    for cut in cuts_a:
        if cuts_a[cut] != cuts_b[cut]:
            found[cut] = f"{cuts_a[cut]} and {cuts_b[cut]} cuts"
    return found


# --- measurement of hand-drawn nets

def hand_drawn(lengths, labels=("a", "b")):
    # 0.4 um met4 tracks of the given lengths, each on a 5 um met3 strap through one via3
    layers = KIT_LAYERS["sky130"]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("hand")
    for row, (length, label) in enumerate(zip(lengths, labels)):
        y = row * 10000
        right = round(length * 1000)
        top.shapes(layout.layer(*layers["metals"]["met4"])).insert(db.Box(0, y, right, y + 400))
        top.shapes(layout.layer(*layers["metals"]["met3"])).insert(db.Box(0, y - 4600, 400, y + 400))
        top.shapes(layout.layer(*layers["cuts"]["via3"][0])).insert(db.Box(100, y + 100, 300, y + 300))
        if label:
            top.shapes(layout.layer(*layers["texts"]["met4"])).insert(db.Text(label, db.Trans(right // 2, y + 200)))
    return Extraction(layout, "sky130")


def test_measured_area_and_cuts_of_a_hand_drawn_net():
    extraction = hand_drawn((10, 12))
    areas, cuts = extraction.measure(extraction.labelled("a"))
    assert areas == pytest.approx({"li": 0, "met1": 0, "met2": 0, "met3": 2.0, "met4": 4.0})
    assert cuts == {"licon": 0, "mcon": 0, "via1": 0, "via2": 0, "via3": 1}
    assert extraction.measure(extraction.labelled("b"))[0]["met4"] == pytest.approx(4.8)


@pytest.mark.parametrize("lengths", [(10, 12), (12, 10)])
def test_unequal_nets_missed_in_either_order(lengths):
    extraction = hand_drawn(lengths)
    first, second = (extraction.measure(extraction.labelled(name)) for name in ("a", "b"))
    assert misses(first, second) == {"met4": f"{lengths[0] * 0.4:.2f} and {lengths[1] * 0.4:.2f} um2"}
    assert misses(second, first) == {"met4": f"{lengths[1] * 0.4:.2f} and {lengths[0] * 0.4:.2f} um2"}


@pytest.mark.parametrize("lengths, missed", [((10, 10), False), ((10, 10.52), False), ((10, 10.53), True)])
def test_tolerance_is_of_the_larger_area(lengths, missed):
    extraction = hand_drawn(lengths)
    first, second = (extraction.measure(extraction.labelled(name)) for name in ("a", "b"))
    assert bool(misses(first, second)) is missed
    assert bool(misses(second, first)) is missed


def test_unequal_cuts_missed():
    extraction = hand_drawn((10, 10))
    first, second = (extraction.measure(extraction.labelled(name)) for name in ("a", "b"))
    second[1]["via3"] += 1
    assert misses(first, second) == {"via3": "1 and 2 cuts"}


def test_missing_label_fails():
    extraction = hand_drawn((10, 12), labels=("a", None))
    with pytest.raises(MissingNet, match="no label b"):
        extraction.labelled("b")


def test_label_off_the_metal_fails():
    extraction = hand_drawn((10, 12))
    extraction.labels["b"] = [("met4", db.Point(-5000, -5000))]
    with pytest.raises(MissingNet, match="label b at .* lies on no met4"):
        extraction.labelled("b")


def test_net_without_a_labelled_gate_fails():
    extraction = hand_drawn((10, 12))
    with pytest.raises(MissingNet, match="no transistor on ra has a labelled gate"):
        extraction.unlabelled("ra", {})


def test_layout_without_a_layer_fails():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("hand")
    for pair in [KIT_LAYERS["sky130"]["diff"], *KIT_LAYERS["sky130"]["metals"].values()]:
        top.shapes(layout.layer(*pair)).insert(db.Box(0, 0, 1000, 1000))
    with pytest.raises(MissingLayer, match="no shapes on poly, licon, mcon, via1, via2, via3$"):
        require_layers(layout, "sky130")


@pytest.mark.parametrize("kit", list(KIT_LAYERS))
def test_block_without_its_track_metal_fails(kit, all_built):
    layout = db.Layout()
    layout.read(str(all_built[kit].gds / f"{CELL}.gds"))
    require_layers(layout, kit)
    layout.clear_layer(layout.find_layer(*KIT_LAYERS[kit]["metals"]["met4"]))
    with pytest.raises(MissingLayer, match="no shapes on met4$"):
        require_layers(layout, kit)


# --- feedforward_ota as built

@pytest.fixture(scope="module")
def measured(all_built):
    result = {}
    for kit, built in all_built.items():
        layout = db.Layout()
        layout.read(str(built.gds / f"{CELL}.gds"))
        require_layers(layout, kit)
        extraction = Extraction(layout, kit)
        _, instances = read_subckt(built.netlists / f"{CELL}.spice", CELL)
        nets = {}
        held = {net for i in instances.values() for net in i.nets}
        for pair in MATCHED:
            if pair in ABSENT[kit]:
                assert not held & set(pair), f"{kit}: {pair} is listed absent, the schematic holds {held & set(pair)}"
                continue
            for name in pair:
                nets[name] = extraction.labelled(name) if name in extraction.labels else extraction.unlabelled(
                    name, instances)
        # a short would make both nets of a pair one net, equal by construction
        ids = {name: net.cluster_id for name, net in nets.items()}
        for supply in ("vdd", "vss"):
            ids[supply] = extraction.labelled(supply).cluster_id
        assert len(set(ids.values())) == len(ids), f"{kit}: nets shorted together: {ids}"
        for name, net in nets.items():
            result[(kit, name)] = extraction.measure(net)
    return result


# met1 and met2 misses lie inside the parts, which the block does not count. On met3 and
# met4 _equalise lengthens the shorter net by a met3 stub where its partner is longer on
# met4, so only the sum over both metals is equal.
INSIDE_PARTS = "wiring inside the parts is not matched"
STUB_METAL = "the stub of _equalise is on met3 while the partner's extra length is on met4"
KNOWN_MISSES = {
    ("sky130", "outp", "met2"): INSIDE_PARTS,
    ("sky130", "ra", "met1"): INSIDE_PARTS,
    ("sky130", "ra", "met3"): STUB_METAL,
    ("sky130", "ra", "met4"): STUB_METAL,
    ("sky130", "inp", "met1"): INSIDE_PARTS,
    ("sky130", "inp", "met3"): STUB_METAL,
    ("sky130", "inp", "met4"): STUB_METAL,
    ("sg13g2", "outp", "met2"): INSIDE_PARTS,
    ("sg13g2", "ra", "met3"): STUB_METAL,
    ("sg13g2", "ra", "met4"): STUB_METAL,
    ("sg13g2", "inp", "met1"): INSIDE_PARTS,
    ("sg13g2", "inp", "met3"): STUB_METAL,
    ("sg13g2", "inp", "met4"): STUB_METAL,
    ("sg13g2", "da", "met2"): INSIDE_PARTS,
    ("sg13g2", "dinp", "met2"): INSIDE_PARTS,
    ("sg13g2", "dinp", "met3"): STUB_METAL,
    ("sg13g2", "dinp", "met4"): STUB_METAL,
}


def _cases():
    for kit, layers in KIT_LAYERS.items():
        for first, second in MATCHED:
            if (first, second) in ABSENT[kit]:
                continue
            for metal in layers["metals"]:
                known = KNOWN_MISSES.get((kit, first, metal))
                marks = [pytest.mark.xfail(strict=True, raises=AssertionError,
                                           reason=f"{kit} {first}/{second} on {metal}: {known}")] if known else []
                yield pytest.param(kit, first, second, metal, marks=marks, id=f"{kit}-{first}/{second}-{metal}")


@pytest.mark.parametrize("kit, first, second, metal", list(_cases()))
def test_matched_nets_have_equal_metal(kit, first, second, metal, measured):
    found = misses(measured[(kit, first)], measured[(kit, second)])
    assert metal not in found, f"{kit} {first} and {second} on {metal}: {found[metal]}"


def _pairs():
    return [pytest.param(kit, first, second, id=f"{first}-{second}-{kit}")
            for kit in KIT_LAYERS for first, second in MATCHED if (first, second) not in ABSENT[kit]]


@pytest.mark.parametrize("kit, first, second", _pairs())
def test_matched_nets_have_equal_cuts(kit, first, second, measured):
    found = misses(measured[(kit, first)], measured[(kit, second)])
    cuts = {layer: text for layer, text in found.items() if layer not in KIT_LAYERS[kit]["metals"]}
    assert not cuts, f"{kit} {first} and {second}: {cuts}"


@pytest.mark.parametrize("kit, first, second", _pairs())
def test_block_wiring_of_matched_nets_is_equal_over_strap_and_track_metal(kit, first, second, measured):
    # the block's own count, straps and stubs on met3 with tracks on met4
    total = [sum(measured[(kit, net)][0][metal] for metal in ("met3", "met4")) for net in (first, second)]
    assert abs(total[0] - total[1]) <= TOLERANCE * max(total), f"{kit} {first} and {second}: {total} um2"


def test_every_known_miss_is_a_matched_pair_on_a_metal_of_its_kit():
    firsts = [first for first, _ in MATCHED]
    assert all(first in firsts and metal in KIT_LAYERS[kit]["metals"] for kit, first, metal in KNOWN_MISSES)
