"""Next-stage loads for benches that leave the next block out

A bench that does not measure the divide-by-8 still loads the divide-by-2 as the core does. Of div8's
devices, its clock input drives only the first inverter, whose output drives the second; the rest of
div8 reaches the ring only through the supply, which the bench's source holds. So those two inverters,
as spice/div8.sp draws them, stand in for the whole divider. In a 16 ns supply ripple run at tt
(5.0 GHz), every out and ck edge moved by under 0.003 ps against the whole div8, and the run took 25%
less CPU (scratch runs of the supply bench's ripple deck).

The bench decks (supply_loads.sp and ring_loaded.sp under bench/decks) write the two inverters out, and
divider_input reads them from div8, so that the tests can hold the decks to the drawn divider.
"""
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
DIVIDER = ROOT / "spice/div8.sp"

# div8's clock inverters: the first takes the input clk to ckb, the second ckb to ck
INPUT_DEVICES = ("Nnc1", "Npc1", "Nnc2", "Npc2")


def divider_input(clock, tag, netlist=DIVIDER):
    """Device lines of div8's two clock inverters, driven from clock, on rails vdd and 0."""
    lines = {}
    for line in pathlib.Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in INPUT_DEVICES:
            lines[fields[0]] = fields
    missing = [name for name in INPUT_DEVICES if name not in lines]
    if missing:
        raise ValueError(f"{netlist} has no {', '.join(missing)}: the divider's clock input is not where "
                         "the stand-in load expects it")
    nodes = {"clk": clock, "ckb": f"{tag}b", "ck": tag, "vdd": "vdd", "vss": "0"}
    out = []
    for name in INPUT_DEVICES:
        fields = lines[name]
        terminals = fields[1:5]
        unknown = [node for node in terminals if node not in nodes]
        if unknown:
            raise ValueError(f"{name} in {netlist} connects to {', '.join(unknown)}, not only to the clock "
                             "inverters' nodes")
        body = fields[5:fields.index("$")] if "$" in fields else fields[5:]
        out.append(" ".join([f"{name}_{tag}", *(nodes[node] for node in terminals), *body]))
    return out
