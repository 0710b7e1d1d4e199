# Finds the MOS devices and MIM capacitors of a built GDS and the labelled nets on them, for the layout checks.
import os
import sys

import pya

# SG13G2 LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
MIM = (36, 0)
VMIM = (129, 0)
METALS = [(8, "Metal1"), (10, "Metal2"), (30, "Metal3"), (50, "Metal4"), (67, "Metal5"), (126, "TopMetal1"), (134, "TopMetal2")]
VIAS = [19, 29, 49, 66, 125, 133]  # Via1 to TopVia2, each between METALS[i] and METALS[i + 1]
LABEL_TYPES = (2, 25)  # pin and text datatypes, both carry net names here
CAPACITORS = {"cap_cmim": 1.5e-15}  # model and F/um2


class CheckFailed(Exception):
    pass


class Device:
    def __init__(self, model, x, y, top, bottom, area, gate, source, drain, channel):
        self.model = model
        self.x = x  # centre of the channel, in um
        self.y = y
        self.top = top
        self.bottom = bottom
        self.area = area  # channel area, um2
        self.gate = gate
        self.source = source
        self.drain = drain
        self.channel = channel  # region of the channel, in database units

    def is_dummy(self):
        return self.gate == self.source == self.drain

    def group(self):
        """Devices of one group share model, gate net and the pair of source and drain nets."""
        return (self.model, self.gate, tuple(sorted((self.source, self.drain))))

    def where(self):
        return f"{self.model} at ({self.x:.3f}, {self.y:.3f}) um"


class Capacitor:
    def __init__(self, model, x, y, top, bottom, area, top_plate, bottom_plate, mim):
        self.model = model
        self.x = x  # centre of the MIM, in um
        self.y = y
        self.top = top
        self.bottom = bottom
        self.area = area  # MIM area, um2
        self.top_plate = top_plate
        self.bottom_plate = bottom_plate
        self.mim = mim  # region of the MIM, in database units

    def is_dummy(self):
        return self.top_plate == self.bottom_plate

    def group(self):
        """Capacitors of one group share model, top plate net and bottom plate net."""
        return (self.model, self.top_plate, self.bottom_plate)

    def where(self):
        return f"{self.model} at ({self.x:.3f}, {self.y:.3f}) um"


def group_name(key):
    model, first, second = key
    if model in CAPACITORS:
        return f"{model} top={first} bottom={second}"
    return f"{model} g={first} sd={'/'.join(second)}"


def read_layout(path, option="gds"):
    if not path:
        raise CheckFailed(f"no GDS given (-rd {option}=FILE)")
    if not os.path.isfile(path):
        raise CheckFailed(f"{path} is not a file")
    layout = pya.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckFailed(f"cannot read {path}: {str(error).splitlines()[0]}")
    return layout


def only_top(layout, path, remedy="one is needed"):
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise CheckFailed(f"{path} has {len(tops)} top cells; {remedy}")
    return layout.cell(tops[0])


def read_top(path, cell_name=None):
    layout = read_layout(path)
    if cell_name:
        if not layout.has_cell(cell_name):
            raise CheckFailed(f"{path} has no cell {cell_name}")
        top = layout.cell(cell_name)
    else:
        top = only_top(layout, path, "name one with -rd cell=NAME")
    return layout, top


def copy_labels(layout, top, path):
    """Copies every text of the top cell of the GDS at path, which must have the same name, into top.

    The block places its cells without their labels. Their own labels bring back the net names that the checks
    judge by, in memory only.
    """
    source = read_layout(path, "labels")
    signed = only_top(source, path)
    if signed.name != top.name:
        raise CheckFailed(f"the labels' GDS {path} has top cell {signed.name}, not {top.name}")
    for index in source.layer_indexes():
        info = source.get_info(index)
        target = top.shapes(layout.layer(info.layer, info.datatype))
        texts = signed.begin_shapes_rec(index)
        texts.shape_flags = pya.Shapes.STexts
        while not texts.at_end():
            target.insert(texts.shape().dtext.transformed(texts.dtrans()))
            texts.next()


def netlist(path, cell_name=None, labels=None):
    """The flattened top cell and its LayoutToNetlist, with the MOS devices, the capacitors and the nets extracted.

    With labels, the texts of that GDS's top cell are copied into the cell first.
    """
    layout, top = read_top(path, cell_name)
    top.flatten(True)
    if labels is not None:
        copy_labels(layout, top, labels)
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))

    def polygons(layer, name):
        return l2n.make_layer(layout.layer(*layer), name)

    activ = polygons(ACTIV, "activ")
    poly = polygons(GATPOLY, "poly")
    cont = polygons(CONT, "cont")
    psd = polygons(PSD, "psd")
    nwell = polygons(NWELL, "nwell")
    oxide = polygons(THICKGATEOX, "oxide")
    mim = polygons(MIM, "mim")
    vmim = polygons(VMIM, "vmim")
    metals = [polygons((number, 0), name) for number, name in METALS]

    # DERIVED LAYERS
    gate = activ & poly
    nactiv = activ - psd
    pactiv = activ & psd
    channels = {
        "sg13_lv_nmos": (nactiv & gate) - nwell - oxide,
        "sg13_hv_nmos": ((nactiv & gate) - nwell) & oxide,
        "sg13_lv_pmos": ((pactiv & gate) & nwell) - oxide,
        "sg13_hv_pmos": ((pactiv & gate) & nwell) & oxide,
    }
    nsd = (nactiv - poly) - nwell
    psd_fet = (pactiv - poly) & nwell
    ptap = (pactiv - poly) - nwell
    ntap = (nactiv - poly) & nwell
    bottom_plate = metals[4] & mim
    for name, region in [("nsd", nsd), ("psd_fet", psd_fet), ("ptap", ptap), ("ntap", ntap)]:
        l2n.register(region, name)
    for name, region in channels.items():
        l2n.register(region, name)
    l2n.register(bottom_plate, "bottom_plate")

    # DEVICES
    for model, channel in channels.items():
        diffusion = nsd if "nmos" in model else psd_fet
        l2n.extract_devices(pya.DeviceExtractorMOS3Transistor(model), {"SD": diffusion, "G": channel, "P": poly})
    for model, area_cap in CAPACITORS.items():
        l2n.extract_devices(pya.DeviceExtractorCapacitor(model, area_cap), {"P1": mim, "P2": bottom_plate})

    # CONNECTIVITY
    for (number, name), metal in zip(METALS, metals):
        l2n.connect(metal)
        for datatype in LABEL_TYPES:
            l2n.connect(metal, l2n.make_text_layer(layout.layer(number, datatype), f"{name}_label{datatype}"))
    for conductor in [nsd, psd_fet, ptap, ntap, poly]:
        l2n.connect(conductor)
        l2n.connect(conductor, cont)
    l2n.connect(cont, metals[0])
    for index, number in enumerate(VIAS):
        via = polygons((number, 0), f"via{index + 1}")
        l2n.connect(metals[index], via)
        l2n.connect(via, metals[index + 1])

    # Vmim joins the MIM to the top plate. Metal5 under the MIM is the bottom plate's terminal, because the MIM
    # itself connected to Metal5 would short the two plates.
    l2n.connect(mim, vmim)
    l2n.connect(vmim, metals[5])
    l2n.connect(bottom_plate, metals[4])
    l2n.extract_netlist()
    return layout, top, l2n


def net_name(device, terminal, by_net=False):
    """The net's label, or with by_net its KLayout name, which an unlabelled net has as well ($12)."""
    net = device.net_for_terminal(device.device_class().terminal_id(terminal))
    if not net:
        return None
    if by_net:
        return net.expanded_name()
    return net.name or None


def terminal_shapes(l2n, device, terminal):
    """The shapes of one terminal of a device, in database units."""
    terminal_id = device.device_class().terminal_id(terminal)
    net = device.net_for_terminal(terminal_id)
    shapes = pya.Region()
    for reference in net.each_terminal() if net else []:
        if reference.device().id() == device.id() and reference.terminal_id() == terminal_id:
            for region in l2n.shapes_of_terminal(reference, pya.ICplxTrans()).values():
                shapes += region
    return shapes


def label_problems(found, terminals):
    problems = []
    for terminal, net in terminals:
        if net is None:
            problems.append(f"{found.where()} has an unlabelled {terminal} net")
        elif "," in net:
            problems.append(f"{found.where()} has a {terminal} net with several labels ({net})")
    return problems


def read_mos(device, l2n, dbu, by_net=False):
    model = device.device_class().name
    channel = terminal_shapes(l2n, device, "G")
    if channel.is_empty():
        raise CheckFailed(f"{model} device {device.expanded_name()} has no channel shape")
    gate, source, drain = (net_name(device, terminal, by_net) for terminal in ("G", "S", "D"))
    box = channel.bbox()
    area = device.parameter("W") * device.parameter("L")
    x, y = box.center().x * dbu, box.center().y * dbu
    found = Device(model, x, y, box.top * dbu, box.bottom * dbu, area, gate, source, drain, channel)
    return found, [("gate", found.gate), ("source", found.source), ("drain", found.drain)]


def read_capacitor(device, l2n, dbu, by_net=False):
    model = device.device_class().name
    mim = terminal_shapes(l2n, device, "A")
    if mim.is_empty():
        raise CheckFailed(f"{model} device {device.expanded_name()} has no MIM shape")
    top_plate, bottom_plate = net_name(device, "A", by_net), net_name(device, "B", by_net)
    box = mim.bbox()
    area = mim.area() * dbu * dbu
    x, y = box.center().x * dbu, box.center().y * dbu
    found = Capacitor(model, x, y, box.top * dbu, box.bottom * dbu, area, top_plate, bottom_plate, mim)
    return found, [("top plate", found.top_plate), ("bottom plate", found.bottom_plate)]


def every_device(layout, top, l2n, labelled=True, by_net=False):
    """MOS devices and capacitors of the extracted cell. With labelled, each terminal net must carry one label.

    With by_net, the terminals take the nets' KLayout names instead of their labels.
    """
    circuit = l2n.netlist().circuit_by_name(top.name)
    devices = []
    problems = []
    for device in circuit.each_device() if circuit else []:
        reader = read_capacitor if device.device_class().name in CAPACITORS else read_mos
        found, terminals = reader(device, l2n, layout.dbu, by_net)
        if labelled:
            problems += label_problems(found, terminals)
        devices.append(found)
    if problems:
        raise CheckFailed("; ".join(problems))
    devices.sort(key=lambda d: (d.y, d.x))
    return devices


def mos_devices(layout, top, l2n, labelled=True):
    """The MOS devices of the extracted cell, as every_device gives them."""
    return [d for d in every_device(layout, top, l2n, labelled) if isinstance(d, Device)]


def extract(path, cell_name=None, labels=None, by_net=False):
    """The cell's name and its MOS devices and capacitors, each with the labelled nets on its terminals, or with
    by_net the nets' KLayout names."""
    layout, top, l2n = netlist(path, cell_name, labels)
    devices = every_device(layout, top, l2n, labelled=not by_net, by_net=by_net)
    if not devices:
        raise CheckFailed(f"cell {top.name} holds no MOS device or capacitor")
    return top.name, devices


def extract_by_net(path, cell_name=None):
    """As extract, for a cell without labels: each terminal takes its net's KLayout name."""
    return extract(path, cell_name, by_net=True)


def rows(devices):
    """Devices in rows from the bottom up, each sorted left to right; a row is a run of channels that overlap in y."""
    found = []
    for device in sorted(devices, key=lambda d: d.bottom):
        if found and device.bottom < max(d.top for d in found[-1]):
            found[-1].append(device)
        else:
            found.append([device])
    return [sorted(row, key=lambda d: d.x) for row in found]


def most_common(values):
    """The most frequent value, rounded to 1 nm; the smaller one on a tie. None when there is none."""
    counts = {}
    for value in values:
        key = round(value, 3)
        counts[key] = counts.get(key, 0) + 1
    if not counts:
        return None
    return min(counts, key=lambda v: (-counts[v], v))


def run(check, label, body, variables, reader=extract, unlabelled=None):
    """Runs one check on the GDS named by -rd gds=FILE (and -rd cell=NAME where it has several top cells).

    reader(path, cell_name, labels) gives the cell's name and what body judges, by default its labelled devices.
    -rd labels=SIGNED.gds lends the cell the texts of that GDS. -rd labels=none hands the cell to
    unlabelled(path, cell_name) instead, and a check without one refuses it. body returns the finding lines and
    whether the cell passed.
    """
    labels = variables.get("labels")
    try:
        if labels == "none":
            if unlabelled is None:
                raise CheckFailed(f"labels=none is refused, because {check} needs the cell's labels")
            cell, subject = unlabelled(variables.get("gds"), variables.get("cell"))
        else:
            cell, subject = reader(variables.get("gds"), variables.get("cell"), labels)
        lines, passed = body(subject)
    except CheckFailed as error:
        named = f"{check} {variables['cell']}" if variables.get("cell") else check
        print(f"{named}: FAIL {error}")
        sys.exit(1)
    for line in lines:
        print(f"{check} {cell}: {line}")
    print(f"{check} {cell}: {'PASS' if passed else 'FAIL'} {label}")
    sys.exit(0 if passed else 1)
