"""Netlist helpers: the transistor count of a hierarchical netlist, the benches' inverter drivers and the
devices' junction terms."""
import re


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
    return (f"N{name}1p {middle} {first} vbench vbench pmos_lvt l=20n nfin=2 {junction_terms(2)}\n"
            f"N{name}1n {middle} {first} 0 0 nmos_lvt l=20n nfin=2 {junction_terms(2)}\n"
            f"N{name}2p {out} {middle} vbench vbench pmos_lvt l=20n nfin=4 {junction_terms(4)}\n"
            f"N{name}2n {out} {middle} 0 0 nmos_lvt l=20n nfin=4 {junction_terms(4)}")


# Junction area and perimeter of one fin's source or drain. A 20 nm gate on the kit's 54 nm gate pitch
# leaves 34 nm of diffusion between gates, on a fin 7 nm wide: 238 nm^2 and 82 nm a fin.
FIN_AREA = 238e-18
FIN_PERIMETER = 82e-9
FIN_PARAMETERS = ".param fin_area=238e-18 fin_perimeter=82e-9"
JUNCTION_KEYS = ("asej", "adej", "psej", "pdej")
MOS_MODEL = re.compile(r"[np]mos_\w+", re.I)
TERM = re.compile(r"^\{(\d+)\*fin_(area|perimeter)\}$")


def junction_terms(fins, source=True, drain=True):
    """The four junction terms of a device of this many fins; a side left out is 0."""
    area = [f"{{{fins}*fin_area}}" if side else "0" for side in (source, drain)]
    perimeter = [f"{{{fins}*fin_perimeter}}" if side else "0" for side in (source, drain)]
    return f"asej={area[0]} adej={area[1]} psej={perimeter[0]} pdej={perimeter[1]}"


def _bodies(text):
    """(ports, [(line index, words)]) of every subcircuit and of the top level, continuation lines joined."""
    joined = []
    for index, raw in enumerate(text.splitlines()):
        if raw.startswith("+") and joined:
            joined[-1][1].extend(raw[1:].split())
        else:
            joined.append((index, raw.split()))
    top, bodies, current, control = (set(), []), [], None, False
    for index, words in joined:
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
        elif control:
            continue
        elif keyword == ".subckt":
            current = ({word for word in words[2:] if "=" not in word}, [])
            bodies.append(current)
        elif keyword == ".ends":
            current = None
        elif not keyword.startswith("."):
            (current or top)[1].append((index, words))
    return [top, *bodies]


def _device(words):
    """(drain, gate, source, bulk, model, fins) of a FinFET line, or None."""
    if not words[0][0] in "Nn" or len(words) < 6 or not MOS_MODEL.fullmatch(words[5]):
        return None
    values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
    fins = values.get("nfin")
    return (*words[1:6], int(fins) if fins and fins.isdigit() else None)


def stack_carriers(ports, lines):
    """Inner nodes of series stacks, each with the device that carries its one shared diffusion.

    Such a node is no port and reaches the source or drain of exactly two devices of one model type and
    bulk, and otherwise only gates and capacitors. The wider device carries the diffusion, the first listed
    when both are as wide.
    """
    diffusions, others = {}, {}
    for order, (_, words) in enumerate(lines):
        device = _device(words)
        if device:
            drain, gate, source, bulk, model, fins = device
            for node in (drain, source):
                diffusions.setdefault(node, []).append((order, words[0], model[0].lower(), bulk, fins or 0))
            others.setdefault(bulk, []).append(words[0])
        elif words[0][0] not in "Cc":
            for word in words[1:]:
                others.setdefault(word.strip("[]"), []).append(words[0])
    carriers = {}
    for node, ends in diffusions.items():
        if node in ports or node == "0" or node in others or len(ends) != 2:
            continue
        (first, second) = ends
        if first[1] == second[1] or first[2:4] != second[2:4]:
            continue
        carriers[node] = second[1] if second[4] > first[4] else first[1]
    return carriers


def junction_problems(text, label="netlist"):
    """Every device line whose four junction terms are missing or don't follow its fins and stacks."""
    problems = []
    lines = text.splitlines()
    for ports, body in _bodies(text):
        carriers = stack_carriers(ports, body)
        for index, words in body:
            device = _device(words)
            if not device:
                continue
            drain, _, source, _, _, fins = device
            where = f"{label} line {index + 1} ({words[0]})"
            if fins is None:
                problems.append(f"{where}: no whole nfin")
                continue
            values = {key.lower(): value for key, value in (word.split("=", 1) for word in words[6:] if "=" in word)}
            missing = [key for key in JUNCTION_KEYS if key not in values]
            if missing:
                problems.append(f"{where}: no {', '.join(missing)}")
                continue
            expected = dict(word.split("=", 1) for word in junction_terms(
                fins, carriers.get(source, words[0]) == words[0], carriers.get(drain, words[0]) == words[0]).split())
            for key in JUNCTION_KEYS:
                if values[key] != expected[key]:
                    problems.append(f"{where}: {key}={values[key]}, expected {key}={expected[key]}")
    return problems


def with_junctions(text):
    """The text with every device line's junction terms written after its nfin, replacing any it had."""
    lines = text.splitlines()
    for ports, body in _bodies(text):
        carriers = stack_carriers(ports, body)
        for index, words in body:
            device = _device(words)
            if not device or device[5] is None or not re.search(r"\bnfin=\d+", lines[index]):
                continue
            drain, _, source, _, _, fins = device
            terms = junction_terms(fins, carriers.get(source, words[0]) == words[0],
                                   carriers.get(drain, words[0]) == words[0])
            line = re.sub(r"\s+(asej|adej|psej|pdej)=\S+", "", lines[index], flags=re.I)
            lines[index] = re.sub(r"(\bnfin=\d+)", rf"\1 {terms}", line, count=1)
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")
