# ============================================================================
# segments.py    chain decks cut into overlapping runs of modules
# ============================================================================

from dataclasses import dataclass

from tidy_margins.monitor import chains, netlist

# Supplies of a segment's deck: own devices, the rest of the chain, and devices
# that another segment counts
OWN, SHARED, OTHER = netlist.DUT_SUPPLY, "VDD", "VDD_OTHER"


class SegmentError(RuntimeError):
    pass


@dataclass(frozen=True)
class Segment:
    index: int
    first: int           # first module
    end: int             # one past the last module
    last: bool

    def owns(self, module):
        """A segment's last module is the next one's first, and counted there."""
        return self.first <= module < self.end - 1 or (self.last and module == self.end - 1)


def plan(modules, size):
    """Module ranges of the segments; each after the first starts on the previous one's last module."""
    if size < 3:
        raise SegmentError(f"a segment of {size} modules leaves no module of its own between the overlaps")
    found, first = [], 0
    while True:
        end = min(first + size, modules)
        # A short remainder joins the segment before it
        if modules - end < 2:
            end = modules
        found.append(Segment(len(found), first, end, end == modules))
        if end == modules:
            return found
        first = end - 1


def input_net(chain, segment):
    return chain.input_port if segment.index == 0 else chain.net(segment.first)


def output_net(chain, segment):
    """The net that the next segment is driven from, or the chain's tail."""
    return chain.net(chain.modules) if segment.last else chain.net(segment.end - 1)

# ----------------------------------------------------------------------------
# Devices of each instance
# ----------------------------------------------------------------------------

def instance_outputs(chain, nets):
    """(instance, output net) of every instance of a chain; open outputs by their extracted name."""
    by_lower = {net.lower(): net for net in nets}
    found = []
    for instance in chains.chain_instances(chain):
        pins = dict(instance.pins)
        output = pins.get(chains.OUTPUT) or pins.get("X") or pins.get("L_HI") or pins.get("L_LO")
        if output is None:
            pin = next(pin for pin, net in instance.pins if net is None)
            output = by_lower.get(f"{instance.name}_{pin}_open".lower())
            if output is None:
                raise SegmentError(f"{instance.name}: no net {instance.name}_{pin}_open in the chain")
        found.append((instance, output))
    return found


def assign(chain, part):
    """{device name: instance name} for every device of a chain's part."""
    outputs = instance_outputs(chain, part.nets)
    named = {net for _, net in outputs} | (part.nets & chains.described_nets(chain))
    owner = {}
    for instance, output in outputs:
        for device in netlist.cell_devices({output}, named, part.devices):
            if device in owner:
                raise SegmentError(f"device {device} belongs to {owner[device]} and {instance.name}")
            owner[device] = instance.name
    missing = sorted({device.name for device in part.devices} - set(owner))
    if missing:
        raise SegmentError(f"{chain.name}: devices {', '.join(missing[:5])} belong to no instance")
    return owner


# ----------------------------------------------------------------------------
# Segment decks
# ----------------------------------------------------------------------------

def module_of(name, chain):
    """Module of a module instance's name, or None for the buffer, ties and XOR."""
    prefix = f"{chain.name}_m"
    if not name.startswith(prefix):
        return None
    return int(name[len(prefix):].split("_", 1)[0])


def tie_modules(chain):
    """{tie instance name: modules whose side inputs it drives}."""
    found = {}
    if not chain.side_pins:
        return found
    for module in range(chain.modules):
        for position in range(len(chain.side_pins)):
            net = chains.tie_net(chain, module * len(chain.side_pins) + position)
            found.setdefault(net.replace("_side", "_tie"), set()).add(module)
    return found


def supplies(chain, segment):
    """{instance name: supply} of the instances in a segment."""
    ties = tie_modules(chain)
    found = {}
    for instance in chains.chain_instances(chain):
        name = instance.name
        module = module_of(name, chain)
        if module is not None:
            if segment.first <= module < segment.end:
                dut = name.endswith("_dut")
                found[name] = (OWN if dut else SHARED) if segment.owns(module) else OTHER
        elif name in ties:
            # A tie is counted by the segment that counts the first module it serves
            served = ties[name]
            if served & set(range(segment.first, segment.end)):
                found[name] = OWN if segment.owns(min(served)) else OTHER
        elif name == f"{chain.name}_buffer":
            if segment.index == 0:
                found[name] = SHARED
        elif name == f"{chain.name}_pulse":
            if segment.index == 0 or segment.last:
                found[name] = SHARED
        else:
            raise SegmentError(f"instance {name} of {chain.name} has no place in a segment")
    return found


def held(chain, segment, start):
    """{net: level} of chain nets that the segment's devices touch but do not drive."""
    found = {}
    if segment.index > 0:
        found[chain.net(0)] = 1 - start          # the XOR's head input, switched long before
    if not segment.last:
        found[chain.net(chain.modules)] = start  # the XOR's tail input, not switched yet
    return found


def segment_part(chain, segment, part, owner, start):
    """Element lines of one segment and the nets it holds; its devices on their supplies."""
    places = supplies(chain, segment)
    devices = [device for device in part.devices if owner[device.name] in places]
    nets = {net for device in devices for net in device.nets} - set(netlist.SUPPLIES)
    lines = []
    for device in devices:
        supply = places[owner[device.name]]
        lines.append(device.line({"VSS": netlist.GROUND, "VDD": supply}))

    # Capacitance to nets outside the segment goes to ground
    for capacitor in part.capacitors:
        ends = [capacitor.first, capacitor.second]
        inside = [end in nets for end in ends]
        if not any(inside):
            continue
        ends = [end if end in nets or end in netlist.SUPPLIES else netlist.GROUND for end in ends]
        ends = [netlist.GROUND if end == "VSS" else end for end in ends]
        if ends[0] == ends[1]:
            continue
        lines.append(f"{capacitor.name} {ends[0]} {ends[1]} {capacitor.value:.6g}")
    holds = {net: level for net, level in held(chain, segment, start).items() if net in nets}
    return lines, nets, holds
