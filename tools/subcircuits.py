"""Reading and cutting subcircuits for the generated copies of the schematic."""


def subcircuits(text):
    """Map each subcircuit name to its lines, .subckt and .ends included."""
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            found[current] = [line]
        elif current is not None:
            found[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    if current is not None:
        raise SystemExit(f"subcircuit {current} has no .ends")
    return found


def cut_gate(lines, new_name, device, net, gate, new_ports):
    """Rename a subcircuit, add new_ports, and move one device's gate from net to gate."""
    out = []
    cut = 0
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if gate in words[2:] or any(port in words[2:] for port in new_ports):
                raise SystemExit(f"{words[1]} already has a port among {new_ports}")
            line = " ".join([words[0], new_name] + words[2:] + new_ports)
        elif words and words[0].lower() == ".ends":
            line = f".ends {new_name}"
        elif words and words[0].lower() == device:
            if words[2] != net:
                raise SystemExit(f"{device} gate is {words[2]}, expected {net}")
            words[2] = gate
            line = " ".join(words)
            cut += 1
        out.append(line)
    if cut != 1:
        raise SystemExit(f"the subcircuit holds {cut} devices named {device}, expected one")
    return out


def renamed(lines, new_name, ports, child, new_child, child_ports, reaches=None):
    """Rename a subcircuit, add ports, and point its one instance of child at new_child.

    The instance gets child_ports after its own nets. With reaches, the instance must
    already connect to that net.
    """
    name = lines[0].split()[1]
    out = []
    instances = 0
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if any(port in words[2:] for port in ports):
                raise SystemExit(f"{name} already has a port among {ports}")
            line = " ".join([words[0], new_name] + words[2:] + ports)
        elif words and words[0].lower() == ".ends":
            line = f".ends {new_name}"
        elif words and words[0][0].lower() == "x" and words[-1] == child:
            if reaches and reaches not in words[1:-1]:
                raise SystemExit(f"the {child} instance in {name} does not reach {reaches}")
            line = " ".join(words[:-1] + child_ports + [new_child])
            instances += 1
        out.append(line)
    if instances != 1:
        raise SystemExit(f"{name} holds {instances} instances of {child}, expected one")
    return out


def core_levels(opamp_text, core_text, top_text):
    """The opamp, core and sense_top subcircuits, each as its list of lines."""
    levels = []
    for name, text in (("opamp", opamp_text), ("core", core_text), ("sense_top", top_text)):
        found = subcircuits(text)
        if name not in found:
            raise SystemExit(f"no subcircuit {name}")
        levels.append(found[name])
    return levels
