#!/usr/bin/env python3
"""Writes spice/certa_ctrl.sp, the controller's transistor netlist, from its routed block.

flow/run.sh writes the routed controller as CDL (OpenROAD's write_cdl on the routed database, with the
kit's standard-cell CDL as masters) to build/flow/certa_ctrl.cdl. This script turns it into the
ngspice subcircuit that spice/certa.sp and the benches instantiate:

- the subcircuit `certa_ctrl clk por_n pd pwr_on arr_on pre_en ready vdd vss` (the macro's port order);
- every instance's VDD and VSS pins on the block's vdd and vss: the cells that the flow inserts after
  synthesis (input and output buffers, clock buffers, hold delays, tie cells) come out of write_cdl with
  their power pins unconnected (_unconnected_N), and would float in ngspice;
- net and instance names made plain (no backslash, bracket or dollar), lower case;
- each kit standard cell it uses, from the kit's SPICE netlist (sg13_lv MOS as X lines, with the
  junction areas and perimeters the cell's layout draws), checked device by device against the kit's
  CDL (the netlist write_cdl used);
- a check that every net has exactly one driver (a cell output, a tie cell or an input port) and that
  no cell input is left open;
- ports that the routed block puts on one net (pwr_on and arr_on, both driven by on_q when the flow buffers
  no port): write_cdl names the net after one of them and leaves the others unconnected, so flow/cdl.tcl
  appends a line `*.JOINED PORT PORT ...` for each such net, and each other port is tied to the named one
  by 1 Ohm, for the routed wire between the two pins (a few ohms of Metal2 and Metal3; the netlist carries
  no other wire resistance or capacitance).

Fill and decap cells are not in the CDL (write_cdl without -include_fillers): they fill the stand-alone
die, not the controller's logic. Run from the project's root after flow/run.sh (`make build` does both):

    python3 scripts/ctrl_netlist.py [--cdl build/flow/certa_ctrl.cdl] [--out spice/certa_ctrl.sp]
"""
import argparse
import os
import re
import sys

PORTS = ["clk", "por_n", "pd", "pwr_on", "arr_on", "pre_en", "ready", "vdd", "vss"]
INPUTS = {"clk", "por_n", "pd"}
POWER = {"VDD": "vdd", "VSS": "vss"}
KIT_STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell"


def fail(msg):
    sys.exit(f"ctrl_netlist: {msg}")


def logical_lines(path):
    """Lines of a SPICE or CDL file with '+' continuations joined; comment lines dropped."""
    out = []
    with open(path) as f:
        for raw in f:
            line = raw.rstrip("\n")
            if line.startswith("+"):
                if not out:
                    fail(f"{path}: a continuation line with nothing before it")
                out[-1] += " " + line[1:].strip()
            elif line.strip() and not line.lstrip().startswith("*"):
                out.append(line.strip())
            elif line.startswith("*.PININFO"):
                out.append(line.strip())
    return out


def read_library(path):
    """{cell: {"pins": [...], "dirs": {pin: I/O/B}, "devices": [(name, nodes, model, params)]}}."""
    cells, cur = {}, None
    for line in logical_lines(path):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            cur = {"pins": words[2:], "dirs": {}, "devices": []}
            cells[words[1]] = cur
        elif key == ".ends":
            cur = None
        elif cur is None:
            continue
        elif key == "*.pininfo":
            for item in words[1:]:
                pin, d = item.split(":")
                cur["dirs"][pin] = d
        elif key[0] in "mx" and any(w.startswith("sg13_") for w in words):
            params = dict(w.split("=", 1) for w in words if "=" in w)
            plain = [w for w in words if "=" not in w]
            cur["devices"].append((plain[0], plain[1:5], plain[5], params, line))
        else:
            cur["other"] = cur.get("other", []) + [line]   # a diode of an antenna cell: refused if used
    return cells


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not m:
        fail(f"not a number: {text}")
    return float(m.group(1)) * scale.get(m.group(2), 1.0)


def check_cell(name, cdl, spice):
    """The kit's SPICE view of a cell must hold the devices of its CDL view (what write_cdl used)."""
    if cdl.get("other") or spice.get("other"):
        fail(f"{name}: a device other than a MOS: {(cdl.get('other') or spice.get('other'))[0]}")
    if sorted(cdl["pins"]) != sorted(spice["pins"]):
        fail(f"{name}: pins differ between the kit's CDL {cdl['pins']} and SPICE {spice['pins']}")
    by_name = {d[0][1:].upper(): d for d in spice["devices"]}
    if len(by_name) != len(cdl["devices"]):
        fail(f"{name}: {len(cdl['devices'])} devices in the kit's CDL, {len(by_name)} in its SPICE")
    for dname, nodes, model, params, _ in cdl["devices"]:
        s = by_name.get(dname[1:].upper())
        if s is None:
            fail(f"{name}: device {dname} of the kit's CDL is not in its SPICE")
        if [n.upper() for n in s[1]] != [n.upper() for n in nodes] or s[2] != model:
            fail(f"{name}: device {dname} is connected differently in the kit's CDL and SPICE")
        for p in ("w", "l", "ng"):
            if abs(number(params[p]) - number(s[3][p])) > 1e-3 * abs(number(params[p])):
                fail(f"{name}: device {dname} has {p} = {params[p]} in the kit's CDL, {s[3][p]} in its SPICE")
    for d in spice["devices"]:
        if not d[0].upper().startswith("X") or d[2] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            fail(f"{name}: device {d[0]} is not an sg13_lv MOS on an X line")


def plain(name):
    """A net or instance name of write_cdl as a plain SPICE name: count\\[1\\] -> count_1, a$b -> a_b."""
    return name.replace("\\", "").replace("[", "_").replace("]", "").replace("$", "_").lower()


def read_joined(path):
    """Groups of ports on one net, from the `*.JOINED` lines that flow/cdl.tcl appends to the CDL."""
    groups = []
    with open(path) as f:
        for line in f:
            if line.startswith("*.JOINED"):
                names = line.split()[1:]
                if len(names) < 2:
                    fail(f"{path}: a *.JOINED line with fewer than two ports: {line.strip()}")
                groups.append(names)
    return groups


def read_block(path):
    """Ports and instances [(name, nets, master)] of the routed block's CDL."""
    ports, insts, seen = None, [], False
    for line in logical_lines(path):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if words[1] != "certa_ctrl":
                fail(f"{path}: subcircuit {words[1]}, not certa_ctrl")
            ports, seen = words[2:], True
        elif key == ".ends":
            break
        elif key.startswith("x") and seen:
            insts.append((words[0], words[1:-1], words[-1]))
        elif not key.startswith("*"):
            fail(f"{path}: a line this script does not read: {line}")
    if ports is None or not insts:
        fail(f"{path}: no certa_ctrl subcircuit with instances")
    return ports, insts


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cdl", default="build/flow/certa_ctrl.cdl", help="the routed block from flow/run.sh")
    ap.add_argument("--out", default="spice/certa_ctrl.sp")
    args = ap.parse_args()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    kit_cdl = os.path.join(pdk, KIT_STDCELL, "cdl", "sg13g2_stdcell.cdl")
    kit_spice = os.path.join(pdk, KIT_STDCELL, "spice", "sg13g2_stdcell.spice")
    for f in (args.cdl, kit_cdl, kit_spice):
        if not os.path.isfile(f):
            fail(f"missing {f}")

    print(f"ctrl_netlist: reading the routed block {args.cdl}")
    ports, insts = read_block(args.cdl)
    if sorted(plain(p) for p in ports) != sorted(PORTS):
        fail(f"the routed block's ports {ports} are not {PORTS}")
    print(f"ctrl_netlist: reading the kit's standard cells ({kit_cdl}, {kit_spice})")
    lib_cdl, lib_spice = read_library(kit_cdl), read_library(kit_spice)

    lines, masters, tied, tied_cells = [], set(), 0, set()
    names = set()
    drivers, loads = {}, {}
    inst_nets = {plain(n) for _, nets, _ in insts for n in nets}
    joins = []   # (port, the net it is joined to)
    for group in read_joined(args.cdl):
        group = [plain(p) for p in group]
        if any(p not in PORTS or p in INPUTS or p in POWER.values() for p in group):
            fail(f"ports {group} share a net: only outputs may (an input or a supply on it is a short)")
        named = [p for p in group if p in inst_nets]
        if len(named) != 1:
            fail(f"ports {group} share a net, but {len(named)} of them name a net of the cells (one must)")
        joins += [(p, named[0]) for p in group if p != named[0]]
    joined = {p for p, _ in joins}
    for p in ports:
        if plain(p) in INPUTS:
            drivers.setdefault(plain(p), []).append("input port")
        elif plain(p) in joined:
            loads.setdefault(dict(joins)[plain(p)], []).append(f"output port {plain(p)} (joined)")
        elif plain(p) not in POWER.values():
            loads.setdefault(plain(p), []).append("output port")
    for iname, nets, master in insts:
        if master not in lib_cdl or master not in lib_spice:
            fail(f"instance {iname}: cell {master} is not in the kit's CDL and SPICE")
        cdl, spice = lib_cdl[master], lib_spice[master]
        if len(nets) != len(cdl["pins"]):
            fail(f"instance {iname}: {len(nets)} nets for the {len(cdl['pins'])} pins of {master}")
        on = {}
        for pin, net in zip(cdl["pins"], nets):
            if pin in POWER:
                if net.startswith("_unconnected_"):
                    tied += 1
                    tied_cells.add(iname)
                elif plain(net) != POWER[pin]:
                    fail(f"instance {iname}: power pin {pin} on net {net}")
                on[pin] = POWER[pin]
                continue
            n = plain(net)
            on[pin] = n
            d = cdl["dirs"].get(pin)
            if d == "O":
                drivers.setdefault(n, []).append(f"{iname}.{pin}")
            elif d == "I":
                loads.setdefault(n, []).append(f"{iname}.{pin}")
            else:
                fail(f"instance {iname}: pin {pin} of {master} has no direction in the kit's CDL")
        x = plain(iname)
        if not x.startswith("x") or x in names:
            fail(f"instance {iname}: its plain name {x} is not a unique X name")
        names.add(x)
        masters.add(master)
        lines.append(f"{x} {' '.join(on[p] for p in spice['pins'])} {master}")
    for net, who in sorted(loads.items()):
        if len(drivers.get(net, [])) != 1:
            fail(f"net {net} (into {', '.join(who)}) has {len(drivers.get(net, []))} drivers")
    for net, who in sorted(drivers.items()):
        if len(who) != 1:
            fail(f"net {net} has {len(who)} drivers: {', '.join(who)}")
    for m in sorted(masters):
        check_cell(m, lib_cdl[m], lib_spice[m])
    mos = sum(len(lib_spice[m]["devices"]) for _, _, m in insts)
    open_outputs = sorted(n for n in drivers if n not in loads)

    out = [
        "* certa_ctrl: generated by scripts/ctrl_netlist.py from the routed controller (flow/run.sh); remake with `make build`",
        "* The flow's routed block (OpenROAD write_cdl) on the kit's sg13g2 standard cells: "
        f"{len(insts)} cells, {mos} MOS.",
        f"* VDD and VSS of the {len(tied_cells)} cells that write_cdl left unconnected (those inserted after "
        "synthesis) tied to vdd and vss; no fill or decap cells.",
    ]
    if open_outputs:
        out.append("* Outputs that drive nothing: " + ", ".join(f"{n} ({drivers[n][0]})" for n in open_outputs) + ".")
    if joins:
        out.append("* Ports on one routed net: " + "; ".join(f"{p} on {n}" for p, n in joins)
                   + " (1 Ohm each, the wire between the pins).")
    out.append(".subckt certa_ctrl " + " ".join(PORTS))
    out += lines
    out += [f"rjoin_{p} {p} {n} 1" for p, n in joins]
    out.append(".ends certa_ctrl")
    for m in sorted(masters):
        out.append("")
        out.append(f".subckt {m} {' '.join(lib_spice[m]['pins'])}")
        for d in lib_spice[m]["devices"]:
            out.append(f"{' '.join(d[4].split())} ; the kit's {m} as its layout draws it")
        out.append(f".ends {m}")
    text = "\n".join(out) + "\n"
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as f:
        f.write(text)
    print(f"ctrl_netlist: wrote {args.out}: {len(insts)} cells of {len(masters)} kinds, {mos} MOS, "
          f"{tied} power pins tied")


if __name__ == "__main__":
    main()
