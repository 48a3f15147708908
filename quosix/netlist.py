"""Reading and splitting SPICE subcircuits, for benches that probe a copy of the netlist."""

import re

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with continuations joined and trailing comments (`;` or `$ `) removed."""
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s*(;|\$\s).*$", "", raw).rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element_nodes(tokens):
    """Indices of the node tokens of an element line."""
    kind = tokens[0][0].lower()
    if kind == "x":
        plain = [index for index, token in enumerate(tokens) if "=" not in token]
        return list(range(1, plain[-1])), tokens[plain[-1]]
    if kind in "rcvilfh":
        return [1, 2], None
    if kind in "eg":
        return [1, 2, 3, 4], None
    if kind == "m":
        return [1, 2, 3, 4], None
    raise NetlistError(f"cannot read the nodes of {' '.join(tokens)!r}")


def subckt_body(lines, name):
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1] == name:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            end = index
            break
    if start is None or end is None:
        raise NetlistError(f"no subcircuit {name}")
    return start, end


def move_terminals(lines, subckt, net, moves, new_net, extra):
    """Move the terminals that `moves` picks off `net` inside `subckt` onto `new_net`, and
    append the lines `extra` to the subcircuit. Returns the new lines."""
    start, end = subckt_body(lines, subckt)
    ports = lines[start].split()[2:]
    moved = 0
    out = list(lines[:start + 1])
    for line in lines[start + 1:end]:
        tokens = line.split()
        if not tokens or tokens[0].startswith(("*", ".")):
            out.append(line)
            continue
        nodes, model = element_nodes(tokens)
        for position, index in enumerate(nodes):
            if tokens[index] == net and moves(tokens[0], model, position):
                tokens[index] = new_net
                moved += 1
        out.append(" ".join(tokens))
    if moved == 0:
        raise NetlistError(f"no terminal moved off {net} in {subckt}")
    if net not in ports and not any(net in line.split()[1:] for line in out[start + 1:]):
        raise NetlistError(f"{net} in {subckt} has no driving side left")
    out.extend(extra)
    out.extend(lines[end:])
    return out


def gates_only(instance, model, position):
    return model in MOS and position == 1


def all_but(kept_model):
    def moves(instance, model, position):
        return model != kept_model
    return moves


def only(kept_instance):
    def moves(instance, model, position):
        return instance == kept_instance
    return moves


def instances_of(lines, parent, child):
    start, end = subckt_body(lines, parent)
    found = []
    for line in lines[start + 1:end]:
        tokens = line.split()
        if tokens and tokens[0][0].lower() == "x" and element_nodes(tokens)[1] == child:
            found.append(tokens[0])
    if not found:
        raise NetlistError(f"{parent} has no instance of {child}")
    return found


def subckts(lines):
    """{name: (ports, body lines)} of every subcircuit in the logical lines."""
    found = {}
    body = None
    for line in lines:
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1:
            body = []
            found[words[1]] = ([word for word in words[2:] if "=" not in word], body)
        elif words[:1] and words[0].lower() == ".ends":
            body = None
        elif words and body is not None:
            body.append(line)
    return found


def leaf_devices(lines, cell):
    """Every instance under `cell` whose model is no subcircuit of the lines, as
    (instance path, model, nodes, parameters). A net inside an instance is named by the
    instance path and the net joined with '_', as the extraction names them."""
    cells = subckts(lines)
    if cell not in cells:
        raise NetlistError(f"no subcircuit {cell}")
    return _leaves(cells, cell, (), {})


def _leaves(cells, cell, path, nets):
    ports, body = cells[cell]
    devices = []
    for line in body:
        tokens = line.split()
        if not tokens or tokens[0][0].lower() != "x":
            continue
        indices, model = element_nodes(tokens)
        nodes = []
        for index in indices:
            net = tokens[index]
            if net in nets:
                nodes.append(nets[net])
            elif net in ports or not path:
                nodes.append(net)
            else:
                nodes.append("_".join(path + (net,)))
        here = path + (tokens[0],)
        if model in cells:
            inner = cells[model][0]
            if len(inner) != len(nodes):
                raise NetlistError(f"{'.'.join(here)}: {len(nodes)} nodes for the {len(inner)} ports of {model}")
            devices += _leaves(cells, model, here, dict(zip(inner, nodes)))
        else:
            parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
            devices.append((here, model, nodes, parameters))
    return devices
