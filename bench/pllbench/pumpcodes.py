"""The pump code that pll_ctrl loads for each N, read from its pump_code function."""
import re
from pathlib import Path

from .spice import SimulationError

PUMP_FUNCTION = re.compile(r"function\s+automatic\s+logic\s*\[3:0\]\s*pump_code\s*\((.*?)endfunction", re.S)
PUMP_CASE = re.compile(r"^\s*(4'd(\d+)|default)\s*:\s*pump_code\s*=\s*4'd(\d+)\s*;\s*$")


def pump_code_table(text):
    """half_n -> pump code from the case table of pll_ctrl's pump_code function, default under None."""
    found = PUMP_FUNCTION.search(text)
    if not found:
        raise SimulationError("pll_ctrl.sv: no pump_code function found")
    body = found.group(1)
    if body.count("case") < 2 or "endcase" not in body:
        raise SimulationError("pll_ctrl.sv: pump_code has no case table")
    inside = body[body.index(")", body.index("case")) + 1:body.index("endcase")]
    table = {}
    for line in inside.splitlines():
        line = line.split("//")[0]
        if not line.strip():
            continue
        match = PUMP_CASE.match(line)
        if not match:
            raise SimulationError(f"pll_ctrl.sv: unparsed line in pump_code: {line.strip()!r}")
        key = None if match.group(1) == "default" else int(match.group(2))
        if key in table:
            raise SimulationError(f"pll_ctrl.sv: pump_code lists {match.group(1)} twice")
        code = int(match.group(3))
        if code > 15:
            raise SimulationError(f"pll_ctrl.sv: pump code {code} does not fit 4 bits")
        table[key] = code
    if not table:
        raise SimulationError("pll_ctrl.sv: pump_code has an empty case table")
    return table


def logic_pump_code(root, half_n):
    table = pump_code_table((Path(root) / "rtl" / "pll_ctrl.sv").read_text())
    if half_n in table:
        return table[half_n]
    if None in table:
        return table[None]
    raise SimulationError(f"pll_ctrl.sv: pump_code has no entry for half_n {half_n}")
