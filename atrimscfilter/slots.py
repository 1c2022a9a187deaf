"""Slot table from the netlists."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TOP = "filter_core"
CELL_FILES = ("filter_core", "summer_rec", "summer_s0", "summer_s1", "half_delay", "half_delay_small", "out_mux")
LEAF_FILES = ("ota", "tgate")
SLOT_NAMES = "AB"

# Slot in which each clock net of the core is high: 0 for slot A, 1 for slot B.
# The early phases open a few ns before their slot ends, which is the same slot at this level.
PHASE_SLOT = {"sa": 0, "sae": 0, "san": 1, "saen": 1, "sb": 1, "sbe": 1, "sbn": 0, "sben": 0,
              "ma": 0, "man": 1, "mb": 1, "mbn": 0}
REFERENCE = "vcm"

# The common-mode loop moves both outputs together, so it has no place in the differential table
COMMON_MODE_MODELS = ("sc_cmfb",)


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nets: tuple
    model: str
    params: dict


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    source: str
    instances: list = field(default_factory=list)


@dataclass
class CellRow:
    """One amplifier cell: out_net = sum(units * source) / feedback, taken in sample_slot, valid in valid_slot."""
    instance: str
    model: str
    sample_slot: int
    valid_slot: int
    sides: dict


@dataclass
class SlotTable:
    cells: list
    switch_groups: dict
    inputs: tuple
    outputs: tuple


# Reading the text

def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"(^|\s)\$.*", "", raw).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation without a line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def parse_instance(number, tokens):
    positional = [token for token in tokens if "=" not in token]
    params = {}
    for token in tokens[len(positional):]:
        key, _, value = token.partition("=")
        if not key or not value:
            raise NetlistError(f"line {number}: malformed parameter {token!r}")
        params[key] = value
    if tokens[:len(positional)] != positional:
        raise NetlistError(f"line {number}: parameter before a net in {tokens[0]}")
    if len(positional) < 3:
        raise NetlistError(f"line {number}: instance {tokens[0]} has no nets or no model")
    return Instance(positional[0], tuple(positional[1:-1]), positional[-1], params)


def parse_subcircuits(text, source):
    """Every .subckt of one file; element lines other than x and wire-load c elements are refused."""
    subcircuits = {}
    current = None
    for number, line in logical_lines(text):
        tokens = line.split()
        where = f"{source} line {number}"

        if tokens[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current.name}")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            header = tokens[2:tokens.index("params:")] if "params:" in tokens else tokens[2:]
            if any("=" in port for port in header):
                raise NetlistError(f"{where}: parameter among the ports of {tokens[1]}")
            current = Subcircuit(tokens[1], tuple(header), source)
        elif tokens[0] == ".ends":
            if current is None or (len(tokens) > 1 and tokens[1] != current.name):
                raise NetlistError(f"{where}: unmatched .ends")
            subcircuits[current.name] = current
            current = None
        elif current is None:
            raise NetlistError(f"{where}: {tokens[0]} outside a subcircuit")
        elif tokens[0] == ".param":
            continue
        elif tokens[0].startswith("x"):
            current.instances.append(parse_instance(number, tokens))
        elif tokens[0].startswith("c") and len(tokens) == 4 and "vss" in tokens[1:3]:
            # Wire loads to vss sit on driven or virtual-ground nets and move no signal charge
            continue
        else:
            raise NetlistError(f"{where}: unsupported element {tokens[0]}")
    if current is not None:
        raise NetlistError(f"{source}: .subckt {current.name} has no .ends")
    return subcircuits


def read_texts(root=ROOT):
    names = CELL_FILES + LEAF_FILES
    return {name: (Path(root) / "circuits" / f"{name}.sp").read_text() for name in names}


# Cell analysis

class Groups:
    """Nets joined by the switches that conduct in one slot."""

    def __init__(self, pairs):
        self.parent = {}
        for first, second in pairs:
            self.parent[self.find(first)] = self.find(second)

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            net = self.parent[net]
        return net

    def members(self, net):
        root = self.find(net)
        return {other for other in list(self.parent) if self.find(other) == root} | {net}


def leaf_ports(texts):
    """Port names of the amplifier and the switch, from their .subckt lines alone."""
    ports = {"cap_cmim": ("plus", "minus")}
    for name in LEAF_FILES:
        for _, line in logical_lines(texts[name]):
            tokens = line.split()
            if tokens[:2] == [".subckt", name]:
                ports[name] = tuple(tokens[2:tokens.index("params:")] if "params:" in tokens else tokens[2:])
        if name not in ports:
            raise NetlistError(f"{name}.sp does not define {name}")
    return ports


def bind(instance, ports, where):
    if len(instance.nets) != len(ports):
        raise NetlistError(f"{where}: {instance.name} has {len(instance.nets)} nets, {instance.model} "
                           f"takes {len(ports)}")
    return dict(zip(ports, instance.nets))


def switch_slot(pins, where):
    enable, complement = pins["en"], pins["enn"]
    if enable not in PHASE_SLOT or complement not in PHASE_SLOT:
        raise NetlistError(f"{where}: switch gate on {enable}/{complement}, not a clock phase")
    if PHASE_SLOT[enable] == PHASE_SLOT[complement]:
        raise NetlistError(f"{where}: switch gates {enable} and {complement} are high in the same slot")
    return PHASE_SLOT[enable]


def flatten(instance, definition, leaves):
    """Switches, capacitor arrays and amplifier of one core instance, on core net names."""
    where = f"{instance.name} ({definition.name})"
    outer = bind(instance, definition.ports, instance.name)

    def net(name):
        return outer.get(name, f"{instance.name}.{name}")

    switches, arrays, amplifiers, unit = [], {}, [], None
    for element in definition.instances:
        if element.model in COMMON_MODE_MODELS:
            continue
        if element.model not in leaves:
            raise NetlistError(f"{where}: unknown instance {element.name} of {element.model}")
        pins = {port: net(value) for port, value in bind(element, leaves[element.model], where).items()}
        if element.model == "tgate":
            switches.append((pins["a"], pins["b"], switch_slot(pins, f"{where} {element.name}")))
        elif element.model == "cap_cmim":
            # Every capacitor of a cell is one unit, whatever the cell's unit size
            size = (element.params.get("w"), element.params.get("l"))
            unit = unit or size
            if None in size or size != unit:
                raise NetlistError(f"{where}: {element.name} is not a unit capacitor ({size})")
            plates = tuple(sorted((pins["plus"], pins["minus"])))
            arrays[plates] = arrays.get(plates, 0) + 1
        else:
            amplifiers.append(pins)
    return switches, arrays, amplifiers


def driver_of(members, own, where):
    """What holds a plate in one slot: the reference, a signal net, or the cell's own nodes."""
    found = set()
    for net in members:
        if net == REFERENCE:
            found.add(("reference", net))
        elif net in own:
            found.add(("own", own[net]))
        elif "." not in net:
            found.add(("signal", net))
    if len(found) != 1:
        raise NetlistError(f"{where}: plate is held by {sorted(found) or 'nothing'}")
    return found.pop()


def analyse_cell(instance, model, switches, arrays, amplifier):
    """Gain of one cell from the charge that its virtual grounds keep from the sampling to the transfer slot."""
    where = f"{instance} ({model})"
    groups = [Groups((a, b) for a, b, slot in switches if slot == parity) for parity in (0, 1)]

    # Pair each output with the inverting input it feeds back to
    pairs = {amplifier["outp"]: amplifier["inn"], amplifier["outn"]: amplifier["inp"]}
    grounds = set(pairs.values())
    reset = [all(ground in groups[parity].members(out) for out, ground in pairs.items()) for parity in (0, 1)]
    transfer = [not any(ground in groups[parity].members(out) for out in pairs for ground in grounds)
                for parity in (0, 1)]
    if sorted(reset) != [False, True] or not transfer[reset.index(False)]:
        raise NetlistError(f"{where}: needs one reset slot and one transfer slot, resets in "
                           f"{[SLOT_NAMES[p] for p in (0, 1) if reset[p]]}")
    sample_slot = reset.index(True)
    valid_slot = 1 - sample_slot
    sample_groups, transfer_groups = groups[sample_slot], groups[valid_slot]

    sides = {}
    for out, ground in pairs.items():
        isolated = transfer_groups.members(ground) - {ground}
        if any(net == REFERENCE or "." not in net for net in isolated):
            raise NetlistError(f"{where}: virtual ground {ground} is tied to {sorted(isolated)} "
                               "in the transfer slot")
        taps, feedback = {}, 0
        for plates, units in arrays.items():
            if ground not in plates:
                continue
            plate = plates[1] if plates[0] == ground else plates[0]
            if plate in grounds:
                raise NetlistError(f"{where}: capacitor between the two virtual grounds")

            # Find what holds the plate in each slot
            sampled = driver_of(sample_groups.members(plate), {out: "reset", ground: "reset"},
                                f"{where} {plate}, sampling slot")
            held = driver_of(transfer_groups.members(plate), {out: "out", ground: "ground"},
                             f"{where} {plate}, transfer slot")
            if held == ("own", "out"):
                feedback += units
            elif held[0] != "reference":
                raise NetlistError(f"{where}: {plate} is held by {held[1]} in the transfer slot")
            if sampled[0] == "signal":
                taps[sampled[1]] = taps.get(sampled[1], 0) + units
        if feedback == 0:
            raise NetlistError(f"{where}: no feedback capacitor on {out}")
        sides[out] = (taps, feedback)
    return CellRow(instance, model, sample_slot, valid_slot, sides)


def slot_table(texts):
    """Read the core and its cells into the slot table; any structure it cannot read is an error."""
    definitions = {}
    for name in CELL_FILES:
        for subcircuit in parse_subcircuits(texts[name], f"{name}.sp").values():
            if subcircuit.name in definitions:
                raise NetlistError(f"{subcircuit.name} is defined twice")
            definitions[subcircuit.name] = subcircuit
    if TOP not in definitions:
        raise NetlistError(f"no {TOP} subcircuit")
    leaves = leaf_ports(texts)
    top = definitions[TOP]

    cells, switch_groups = [], {0: [], 1: []}
    for instance in top.instances:
        definition = definitions.get(instance.model)
        if definition is None or instance.model == TOP:
            raise NetlistError(f"{TOP}: unknown instance {instance.name} of {instance.model}")
        switches, arrays, amplifiers = flatten(instance, definition, leaves)

        # A cell without an amplifier must be switches alone, such as the output multiplexer
        if not amplifiers:
            if arrays:
                raise NetlistError(f"{instance.name}: capacitors without an amplifier")
            for parity in (0, 1):
                switch_groups[parity].append(Groups((a, b) for a, b, slot in switches if slot == parity))
            continue
        if len(amplifiers) != 1:
            raise NetlistError(f"{instance.name}: {len(amplifiers)} amplifiers")
        cells.append(analyse_cell(instance.name, instance.model, switches, arrays, amplifiers[0]))

    # Every sampled net must be driven: the input ports, the reference or a cell output
    inputs, outputs = ("inp", "inn"), ("outp", "outn")
    for port in inputs + outputs + (REFERENCE,):
        if port not in top.ports:
            raise NetlistError(f"{TOP} has no port {port}")
    driven = set(inputs) | {REFERENCE} | {out for row in cells for out in row.sides}
    for row in cells:
        for taps, _ in row.sides.values():
            for source in taps:
                if source not in driven:
                    raise NetlistError(f"{row.instance} samples {source}, which no cell drives")
    return SlotTable(cells, switch_groups, inputs, outputs)


# Running the table

def settle_switches(table, parity, values):
    driven = set(values)
    for groups in table.switch_groups[parity]:
        for net in list(groups.parent):
            members = groups.members(net)
            sources = sorted(members & driven)
            if len(sources) > 1:
                raise NetlistError(f"slot {SLOT_NAMES[parity]}: {sources} are shorted")
            if sources:
                for member in members - driven:
                    values[member] = values[sources[0]]


def run_table(table, inputs):
    """Differential output in every slot for the 32 kS/s input x[m], from rest; y[n] is read in slot n + 2."""
    frames = len(inputs)
    previous = {}
    outputs = np.zeros(2 * frames)
    for slot in range(2 * frames + 2):
        parity = slot % 2

        # The stage before holds x[m] in slot A of frame m and moves to x[m + 1] in slot B
        frame = slot // 2 + parity
        x = inputs[frame] if frame < frames else 0.0
        values = {table.inputs[0]: x / 2, table.inputs[1]: -x / 2, REFERENCE: 0.0}

        # Cells in their valid slot give the charge taken in the slot before; the others are in reset
        for row in table.cells:
            for out, (taps, feedback) in row.sides.items():
                if parity == row.valid_slot:
                    charge = sum(units * previous.get(source, 0.0) for source, units in taps.items())
                    values[out] = charge / feedback
                else:
                    values[out] = 0.0
        settle_switches(table, parity, values)

        for port in table.outputs:
            if port not in values:
                raise NetlistError(f"{port} is not driven in slot {SLOT_NAMES[parity]}")
        if slot >= 2:
            outputs[slot - 2] = values[table.outputs[0]] - values[table.outputs[1]]
        previous = values
    return outputs


def describe(table):
    lines = []
    for row in table.cells:
        terms = []
        for out, (taps, feedback) in row.sides.items():
            sum_text = " + ".join(f"{units} {source}" for source, units in taps.items())
            terms.append(f"{out} = ({sum_text}) / {feedback}")
        lines.append(f"{row.instance:<4} {row.model:<17} samples in {SLOT_NAMES[row.sample_slot]}, "
                     f"valid in {SLOT_NAMES[row.valid_slot]}: " + "; ".join(terms))
    return lines
