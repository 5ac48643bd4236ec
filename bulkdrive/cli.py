import argparse
import os
import sys
import tempfile
from pathlib import Path

from . import draw, schematic
from .errors import BulkdriveError
from .magic import build_devices
from .netlist import write_atomic
from .ota_layout import OtaLayout
from .primitives import CELLS

# Blocks whose layout follows their schematic's netlist.
LAYOUTS = {"ota": OtaLayout}


def names():
    return sorted([*CELLS, *schematic.BLOCKS])


def read_block_netlist(name, netlist):
    path = Path(netlist or f"build/netlist/{name}.spice")
    if not path.is_file():
        raise BulkdriveError(f"the layout of {name} is drawn from its netlist, and {path} does not exist; "
                             f"write it first with 'bulkdrive netlist {name}'")
    return path.read_text()


def find_cell(name, netlist=None):
    if name in LAYOUTS:
        return LAYOUTS[name](read_block_netlist(name, netlist))
    if name in schematic.BLOCKS:
        raise BulkdriveError(f"'{name}' is drawn in xschem and has no layout yet")
    if name not in CELLS:
        raise BulkdriveError(f"unknown cell '{name}'; the library has {', '.join(names())}")
    return CELLS[name]


def write_netlist(name, output):
    if name in schematic.BLOCKS:
        schematic.write_netlist(name, output)
        return
    cell = find_cell(name)
    write_atomic(output, cell.subckt().text())


def write_layout(name, output, cache, magic="magic", netlist=None):
    cell = find_cell(name, netlist)
    paths = build_devices(cell.devices(), cache, magic)
    layout = cell.layout(paths)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{output.name}.", suffix=".gds", dir=output.parent)
    os.close(handle)
    try:
        draw.write_gds(layout, temporary)
        os.replace(temporary, output)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bulkdrive", description="SKY130 primitives for sub-microwatt analog design")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("cells", help="list the cells")
    netlist = commands.add_parser("netlist", help="write a cell's subcircuit")
    netlist.add_argument("cell")
    netlist.add_argument("-o", "--output")
    layout = commands.add_parser("layout", help="draw a cell's GDS")
    layout.add_argument("cell")
    layout.add_argument("-o", "--output")
    layout.add_argument("--cache", default="build/devices")
    layout.add_argument("--magic", default="magic")
    layout.add_argument("--netlist", help="the block's netlist, whose sizes and unit counts it draws "
                                          "(default build/netlist/BLOCK.spice)")
    args = parser.parse_args(argv)
    try:
        if args.command == "cells":
            print("\n".join(names()))
        elif args.command == "netlist":
            write_netlist(args.cell, args.output or f"build/netlist/{args.cell}.spice")
        elif args.command == "layout":
            write_layout(args.cell, args.output or f"build/gds/{args.cell}.gds", args.cache, args.magic,
                         args.netlist)
    except BulkdriveError as error:
        print(f"bulkdrive: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
