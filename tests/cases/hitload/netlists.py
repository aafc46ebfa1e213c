# ------------------------------------------------------------------
# netlists.py    joined, bank and logic netlists with set hit loads
# ------------------------------------------------------------------

def extracted(name, loads, extra=""):
    """A flat extracted netlist with loads[k] fF from hit[k] to vss."""
    lines = [f"* {name}, extracted by Magic", f".subckt {name} vin vss"]
    lines.append("X0 vin vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15")
    for k, load in enumerate(loads):
        lines.append(f"Cw{k} hit[{k}] vss {load}f")
    lines.append(extra)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def routed(cells=None):
    """A routed logic with one cell input on each hit."""
    cells = cells or {}
    lines = ["module sflash_logic (hit, count);", " input [30:0] hit;", " output [4:0] count;"]
    for k in range(31):
        cell, pin = cells.get(k, ("sky130_fd_sc_hd__buf_2", "A"))
        lines.append(f" {cell} input{k} (.{pin}(hit[{k}]),\n    .X(net{k}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
