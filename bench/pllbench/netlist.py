"""Netlist helpers: the transistor count of a hierarchical netlist and the benches' inverter drivers."""


def subcircuits(text):
    """Map each subcircuit name to its body lines, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw else raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    bodies, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            bodies[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None:
            bodies[current].append(words)
    return bodies


def transistor_count(text, top):
    """Devices named N... (the kit's FinFETs) below subcircuit top, instances expanded."""
    bodies = subcircuits(text)
    memo = {}

    def count(name):
        if name not in bodies:
            raise KeyError(f"no subcircuit {name}")
        if name not in memo:
            total = 0
            for words in bodies[name]:
                first = words[0].lower()
                if first.startswith("n"):
                    total += 1
                elif first.startswith("x"):
                    target = [w for w in words[1:] if "=" not in w][-1].lower()
                    total += count(target)
            memo[name] = total
        return memo[name]

    return count(top.lower())


def inverter_pair(name, first, middle, out):
    """Two inverters of 2 and 4 fins on the bench supply, first to middle to out."""
    return (f"N{name}1p {middle} {first} vbench vbench pmos_lvt l=20n nfin=2\n"
            f"N{name}1n {middle} {first} 0 0 nmos_lvt l=20n nfin=2\n"
            f"N{name}2p {out} {middle} vbench vbench pmos_lvt l=20n nfin=4\n"
            f"N{name}2n {out} {middle} 0 0 nmos_lvt l=20n nfin=4")
