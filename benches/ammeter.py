"""Bench-side ammeters: copies of a macro's subcircuits in which chosen instances take one net through
a 0 V source, so that each block's share of a supply can be read without touching the product
netlists."""

from dataclasses import dataclass

# Nodes of the kit's primitive elements, by their first letter; every other instance is an X line.
PRIMITIVE_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "m": 4, "q": 3}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Ammeter:
    label: str                        # the block that the current belongs to
    path: str                         # instance path below the top subcircuit, "xcore.xheader"
    net: str                          # the net, as the instance's parent names it


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list                       # instance lines, each joined and split into tokens


# NETLIST
def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError("continuation with no line before it: %r" % raw)
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def read_subckts(texts):
    """Every definition of every subcircuit in TEXTS, by lower-case name."""
    found = {}
    for text in texts:
        current = None
        for line in logical_lines(text):
            tokens = line.split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError("subckt %s opens inside %s" % (tokens[1], current.name))
                if len(tokens) < 2:
                    raise NetlistError("subckt with no name")
                ports = [t for t in tokens[2:] if "=" not in t]
                current = Subckt(tokens[1], ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(".ends outside a subckt")
                found.setdefault(current.name.lower(), []).append(current)
                current = None
            elif current is not None and not keyword.startswith("."):
                current.lines.append(tokens)
        if current is not None:
            raise NetlistError("subckt %s has no .ends" % current.name)
    return found


def definition_of(subckts, name):
    """The one definition of NAME. Copies of a cell that the netlists repeat must agree."""
    found = subckts.get(name.lower())
    if not found:
        raise NetlistError("no subckt %s" % name)
    if any((d.ports, d.lines) != (found[0].ports, found[0].lines) for d in found[1:]):
        raise NetlistError("subckt %s is defined twice, differently" % name)
    return found[0]


def nodes_of(tokens):
    """Indices of the node tokens of an instance line."""
    kind = tokens[0][0].lower()
    if kind == "x":
        plain = [k for k, token in enumerate(tokens) if "=" not in token and "{" not in token]
        if len(plain) < 3:
            raise NetlistError("instance %s has no nodes" % tokens[0])
        return plain[1:-1]
    if kind not in PRIMITIVE_NODES or len(tokens) <= PRIMITIVE_NODES[kind]:
        raise NetlistError("cannot read the nodes of %s" % " ".join(tokens))
    return list(range(1, PRIMITIVE_NODES[kind] + 1))


def find_instance(subckt, name):
    hits = [tokens for tokens in subckt.lines if tokens[0].lower() == name.lower()]
    if len(hits) != 1:
        raise NetlistError("%s holds %d instances named %s" % (subckt.name, len(hits), name))
    return hits[0]


# COPIES
@dataclass
class Metered:
    text: str                         # the copies, as subcircuit definitions
    top: str                          # name of the copy of the top
    vectors: dict                     # ammeter path: ngspice current vector
    supplies: dict                    # ammeter path: the deck's net that feeds it, or None


def build(subckts, top, ammeters, instance, deck_nodes):
    """Copies of TOP and of every subcircuit on the AMMETERS' paths. INSTANCE is the deck's name for
    the top and DECK_NODES its nodes, by which each ammeter's net is traced to the deck."""
    if len(deck_nodes) != len(definition_of(subckts, top).ports):
        raise NetlistError("%s has %d ports, the deck gives %d nodes"
                           % (top, len(definition_of(subckts, top).ports), len(deck_nodes)))
    paths = [a.path.lower() for a in ammeters]
    if len(set(paths)) != len(paths):
        raise NetlistError("two ammeters on one instance")
    copies = {"": copy_of(definition_of(subckts, top), top + "_ammeters")}
    metered_nets = {}
    parents = []
    for index, ammeter in enumerate(ammeters):
        steps = ammeter.path.lower().split(".")
        parent = ""
        for step in steps[:-1]:
            tokens = find_instance(copies[parent], step)
            if tokens[0][0].lower() != "x":
                raise NetlistError("%s is no subckt instance" % join(parent, step))
            below = join(parent, step)
            if below not in copies:
                model = tokens[nodes_of(tokens)[-1] + 1]
                copies[below] = copy_of(definition_of(subckts, model), "%s_%s" % (model, below.replace(".", "_")))
                tokens[nodes_of(tokens)[-1] + 1] = copies[below].name
            parent = below
        tokens = find_instance(copies[parent], steps[-1])
        metered = "%s_am%d" % (ammeter.net, index)
        touched = [k for k in nodes_of(tokens) if tokens[k].lower() == ammeter.net.lower()]
        if not touched:
            raise NetlistError("%s does not touch %s" % (ammeter.path, ammeter.net))
        for k in touched:
            tokens[k] = metered
        copies[parent].lines.append(["vam%d" % index, ammeter.net, metered, "0"])
        metered_nets[(parent, metered.lower())] = ammeter.net
        parents.append(parent)
    vectors, supplies = {}, {}
    for index, (ammeter, parent) in enumerate(zip(ammeters, parents)):
        vectors[ammeter.path] = "i(v.%s.vam%d)" % (join(instance, parent) if parent else instance, index)
        supplies[ammeter.path] = trace(copies, metered_nets, parent, ammeter.net, deck_nodes)
    text = "\n".join(definition(copy) for copy in copies.values())
    return Metered(text, copies[""].name, vectors, supplies)


def copy_of(subckt, name):
    return Subckt(name, list(subckt.ports), [list(tokens) for tokens in subckt.lines])


def join(parent, step):
    return "%s.%s" % (parent, step) if parent else step


def trace(copies, metered_nets, path, net, deck_nodes):
    """The deck's net that NET inside the copy at PATH is wired to, or None for an inner net. A net
    behind another ammeter counts as the net on its supply side."""
    while True:
        net = metered_nets.get((path, net.lower()), net)
        ports = [p.lower() for p in copies[path].ports]
        if net.lower() not in ports:
            return None
        index = ports.index(net.lower())
        if not path:
            return deck_nodes[index]
        parent, _, step = path.rpartition(".")
        tokens = find_instance(copies[parent], step)
        net = tokens[nodes_of(tokens)[index]]
        path = parent


def definition(subckt):
    lines = [".subckt %s %s" % (subckt.name, " ".join(subckt.ports))]
    lines += [" ".join(tokens) for tokens in subckt.lines]
    lines.append(".ends %s" % subckt.name)
    return "\n".join(lines) + "\n"


# CURRENTS
def own_currents(ammeters, supplies, currents):
    """Each ammeter's current less that of the ammeters directly inside it on the same supply.
    CURRENTS holds every ammeter's average by path, drawn from its supply as positive."""
    missing = [a.path for a in ammeters if a.path not in currents]
    if missing:
        raise NetlistError("no current for %s" % ", ".join(missing))
    own = {}
    for ammeter in ammeters:
        inner = [a.path for a in ammeters
                 if a.path.lower().startswith(ammeter.path.lower() + ".")
                 and supplies[a.path] == supplies[ammeter.path]]
        direct = [p for p in inner
                  if not any(p.lower().startswith(q.lower() + ".") for q in inner if q != p)]
        own[ammeter.path] = currents[ammeter.path] - sum(currents[p] for p in direct)
    return own


def block_currents(ammeters, supplies, currents, supply):
    """Current of each block from SUPPLY, and the sum over all of them."""
    own = own_currents(ammeters, supplies, currents)
    blocks = {}
    for ammeter in ammeters:
        if supplies[ammeter.path] == supply:
            blocks[ammeter.label] = blocks.get(ammeter.label, 0.0) + own[ammeter.path]
    return blocks, sum(blocks.values())


def check_sum(blocks, total, relative, absolute):
    """The blocks' currents must add up to TOTAL within RELATIVE of it or ABSOLUTE, whichever is
    larger."""
    found = sum(blocks.values())
    allowed = max(relative * abs(total), absolute)
    if abs(found - total) > allowed:
        raise NetlistError("the blocks draw %.4g A in all against %.4g A at the supply, more than %.2g A apart"
                           % (found, total, allowed))
    return found - total
