#!/usr/bin/env python3
"""Write every device line's junction terms from its fins and stacks, in the netlists named."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from pllbench import netlist  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("paths", nargs="+", type=Path)
    for path in parser.parse_args().paths:
        text = path.read_text()
        written = netlist.with_junctions(text)
        if written != text:
            path.write_text(written)
            print(f"{path}: junction terms written")


if __name__ == "__main__":
    main()
