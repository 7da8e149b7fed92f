import argparse
import dataclasses
import itertools
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CELL_SPICE = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SLOW_LIBERTY = KIT / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
FLOW = ROOT / "build/flow/final"
TOP = ROOT / "design/ldo_top.spice"

PERIOD_NS = 100.0
HOLD_PATHS = 3           # tightest hold paths between gated branches
OVERDRIVE_V = 10e-6      # comparator input beyond VREF for the half-period path
VREF_V = 0.70
PUSH_OUT = 1.10          # clock-to-Q may grow by 10 % at the setup or hold limit

# Source clock edges in the deck (ns). The first edge of each polarity loads the launch flop
# with its old value, the second launches.
RISE_EDGES = (5.0, 75.0)
FALL_EDGES = (25.0, 125.0)
STOP_NS = 175.0
EDGE_NS = 1.0            # board clock edges

# Flop bank (ns)
# The bank's copies are three quarters of every deck's devices. Steps of 80 ps halve them, and the
# constraint read off the last passing copy can only be that much too large, never too small.
BANK_PRELOAD = 20.0
BANK_TEST = 100.0
SETUP_OFFSETS = np.round(np.arange(-0.4, 2.0001, 0.08), 3)   # D ahead of CLK
HOLD_OFFSETS = np.round(np.arange(-0.8, 1.2001, 0.08), 3)    # D change behind CLK


class PathError(RuntimeError):
    pass


# CROSSINGS AND SLACK
def crossing(time, voltage, level, rising, after=0.0):
    """First time after `after` at which voltage crosses level in the given direction."""
    time = np.asarray(time, float)
    voltage = np.asarray(voltage, float)
    if time.size < 2 or time.size != voltage.size:
        raise PathError("waveform is empty or garbled")
    above = voltage > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    index = index[time[index + 1] > after]
    if index.size == 0:
        raise PathError(f"no {'rising' if rising else 'falling'} crossing of {level} V after {after} ns")
    i = index[0]
    fraction = (level - voltage[i]) / (voltage[i + 1] - voltage[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


def setup_slack(data_ns, capture_clock_ns, setup_ns, shift_ns):
    """Setup slack with the capture edge moved by shift_ns (the edges' distance in STA minus that in the deck)."""
    return capture_clock_ns + shift_ns - setup_ns - data_ns


def hold_slack(data_ns, capture_clock_ns, hold_ns, shift_ns):
    return data_ns - (capture_clock_ns + shift_ns) - hold_ns


def constraint_from_bank(offsets, clock_to_q, push_out=PUSH_OUT):
    """Least D-to-CLK offset from which every larger offset captures within the push-out.

    offsets are the measured offsets of the copies (setup: D ahead of CLK; hold: D change behind
    CLK), clock_to_q the copies' delays or nan where the right value was not captured. The
    largest offset is the reference, and it must pass.
    """
    offsets = np.asarray(offsets, float)
    clock_to_q = np.asarray(clock_to_q, float)
    if offsets.size < 3 or offsets.size != clock_to_q.size:
        raise PathError("flop bank is empty or garbled")
    order = np.argsort(offsets)[::-1]
    offsets, clock_to_q = offsets[order], clock_to_q[order]
    reference = clock_to_q[0]
    if not np.isfinite(reference):
        raise PathError("the flop bank's widest offset does not capture")
    passed = np.isfinite(clock_to_q) & (clock_to_q <= push_out * reference)
    if passed.all():
        raise PathError("every copy of the flop bank passes, so its range misses the limit")
    first_fail = int(np.argmin(passed))
    return float(offsets[first_fail - 1])


# LIBERTY
def liberty_cells(path):
    """Pin directions, output functions and ff clear/preset of every cell."""
    cells = {}
    cell = pin = None
    depth = 0
    cell_depth = pin_depth = None
    for line in Path(path).read_text().splitlines():
        text = line.strip()
        match = re.match(r'cell\s*\(\s*"?([\w]+)"?\s*\)', text)
        if match:
            cell = cells.setdefault(match.group(1), {"pins": {}, "functions": {}, "clear": None, "preset": None,
                                                     "next_state": None, "gating": False})
            cell_depth = depth
        elif cell is not None:
            match = re.match(r'pin\s*\(\s*"?([\w]+)"?\s*\)', text)
            if match and pin is None:
                pin = match.group(1)
                pin_depth = depth
            match = re.match(r'direction\s*:\s*"?(\w+)"?', text)
            if match and pin is not None:
                cell["pins"][pin] = match.group(1)
            match = re.match(r'function\s*:\s*"([^"]*)"', text)
            if match and pin is not None:
                cell["functions"][pin] = match.group(1)
            for key in ("clear", "preset", "next_state"):
                match = re.match(key + r'\s*:\s*"([^"]*)"', text)
                if match:
                    cell[key] = match.group(1)
            if "clock_gating_integrated_cell" in text or "statetable" in text:
                cell["gating"] = True
        depth += text.count("{") - text.count("}")
        if pin is not None and depth <= pin_depth:
            pin = None
        if cell is not None and depth <= cell_depth:
            cell = None
    return cells


def evaluate(function, values):
    """Value of a Liberty function (! * & + | ^, juxtaposition as AND) for 0/1 inputs."""
    tokens = re.findall(r"[A-Za-z_]\w*|[()!*&+|^]|\S", function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        token = take() if peek() is not None else None
        if token == "!":
            return 1 - primary()
        if token == "(":
            value = expression()
            if peek() != ")":
                raise PathError(f"unbalanced function {function}")
            take()
            return value
        if token in ("0", "1"):
            return int(token)
        if token is None or not re.match(r"[A-Za-z_]", token):
            raise PathError(f"garbled function {function}")
        if token not in values:
            raise PathError(f"function {function} needs {token}")
        return int(values[token]) & 1

    def product():
        value = primary()
        while peek() is not None and (peek() in ("*", "&", "!", "(") or re.match(r"[A-Za-z_]", peek())):
            if peek() in ("*", "&"):
                take()
            value &= primary()
        return value

    def xor():
        value = product()
        while peek() == "^":
            take()
            value ^= product()
        return value

    def expression():
        value = xor()
        while peek() in ("+", "|"):
            take()
            value |= xor()
        return value

    value = expression()
    if peek() is not None:
        raise PathError(f"garbled function {function}")
    return value


def sensitise(function, inputs, pin, rising_in, rising_out):
    """Side-input values under which the output follows pin in the reported directions."""
    sides = [name for name in inputs if name != pin]
    for values in itertools.product((0, 1), repeat=len(sides)):
        assignment = dict(zip(sides, values))
        low = evaluate(function, {**assignment, pin: 0})
        high = evaluate(function, {**assignment, pin: 1})
        if low == high:
            continue
        if (high == 1) == (rising_in == rising_out):
            return assignment
    raise PathError(f"no side inputs pass {pin} through {function}")


# KIT CELL NETLISTS
def subckt_ports(path):
    ports = {}
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        if parts and parts[0].lower() == ".subckt":
            ports[parts[1]] = parts[2:]
    return ports


# ROUTED NETLIST
def read_netlist(path):
    """Instances of the routed Verilog as name -> (cell, {pin: net})."""
    text = re.sub(r"//.*", "", Path(path).read_text())
    body = text.split(");", 1)[1]
    identifier = r"(?:\\\S+\s|[A-Za-z_][\w$]*)"
    instances = {}
    statement = re.compile(rf"([A-Za-z_]\w*)\s+({identifier})\s*\((.*?)\);", re.S)
    for match in statement.finditer(body):
        cell, name, connections = match.groups()
        if cell in ("input", "output", "wire", "inout", "assign", "module"):
            continue
        pins = {}
        for pin, net in re.findall(rf"\.(\w+)\s*\(\s*({identifier}|[\w$\[\]]+)\s*\)", connections):
            pins[pin] = net.strip().lstrip("\\")
        instances[name.strip().lstrip("\\")] = (cell, pins)
    if not instances:
        raise PathError(f"{path} holds no instances")
    return instances


# SPEF
@dataclass
class Net:
    name: str
    capacitors: list = field(default_factory=list)   # (node, farads)
    couplings: list = field(default_factory=list)    # (node, node, farads)
    pins: set = field(default_factory=set)
    resistors: list = field(default_factory=list)    # (node, node, ohms)


def spef_unescape(name):
    return name.replace("\\", "")


def read_spef(path):
    lines = Path(path).read_text().splitlines()
    units = {"C": 1e-12, "R": 1.0}
    scale = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "OHM": 1.0, "KOHM": 1e3}
    names = {}
    nets = {}
    net = None
    section = None
    in_map = False
    for line in lines:
        parts = line.split()
        if not parts:
            continue
        if parts[0] in ("*C_UNIT", "*R_UNIT"):
            units[parts[0][1]] = float(parts[1]) * scale[parts[2].upper()]
            continue
        if parts[0] == "*NAME_MAP":
            in_map = True
            continue
        if in_map and parts[0].startswith("*") and len(parts) == 2 and parts[0][1:].isdigit():
            names[parts[0]] = spef_unescape(parts[1])
            continue
        in_map = False

        def node(token):
            head, _, tail = token.partition(":")
            head = names.get(head, spef_unescape(head))
            return f"{head}:{tail}" if tail else head

        if parts[0] == "*D_NET":
            net = Net(node(parts[1]))
            nets[net.name] = net
            section = None
        elif parts[0] in ("*CONN", "*CAP", "*RES"):
            section = parts[0]
        elif parts[0] == "*END":
            if net is not None:
                ground_couplings(net)
            net = section = None
        elif net is not None and section == "*CONN" and parts[0] in ("*I", "*P") and len(parts) > 1:
            net.pins.add(node(parts[1]))
        elif net is not None and section == "*CAP":
            if len(parts) == 3:
                net.capacitors.append((node(parts[1]), float(parts[2]) * units["C"]))
            elif len(parts) == 4:
                net.couplings.append((node(parts[1]), node(parts[2]), float(parts[3]) * units["C"]))
        elif net is not None and section == "*RES" and len(parts) == 4:
            net.resistors.append((node(parts[1]), node(parts[2]), float(parts[3]) * units["R"]))
    if not nets:
        raise PathError(f"{path} holds no nets")
    return nets


def ground_couplings(net):
    """Ground each coupling capacitor at this net's own node; the other net lists its side too."""
    own = set(net.pins) | {n for n, _ in net.capacitors} | {n for a, b, _ in net.resistors for n in (a, b)}
    for a, b, farads in net.couplings:
        if a in own or (b not in own and a.startswith(net.name + ":")):
            net.capacitors.append((a, farads))
        else:
            net.capacitors.append((b, farads))
    net.couplings = []


# OPENSTA REPORTS
@dataclass
class Point:
    name: str       # inst/pin or a port
    cell: str       # cell, or "in" for a port
    rising: bool


@dataclass
class TimingPath:
    check: str              # setup, hold
    slack_ns: float
    launch_edge_ns: float
    launch_inverted: bool   # launched by clk' (CLK fall)
    capture_edge_ns: float
    capture_inverted: bool
    launch: list            # clock points to the launch flop, then data to the endpoint
    capture: list           # clock points to the capture flop

    @property
    def endpoint(self):
        return self.launch[-1].name

    def instance_of(self, point):
        return point.name.rsplit("/", 1)[0]

    def gate_of(self, points, cells):
        """Last clock gate on a clock path, the branch that the flop hangs from."""
        gates = [self.instance_of(p) for p in points if "/" in p.name and cells.get(p.cell, {}).get("gating")]
        return gates[-1] if gates else None


POINT = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\(([\w]+)\)\s*$")
EDGE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+clock\s+(\S+?)('?)\s+\((rise|fall) edge\)")


def parse_report(text):
    paths = []
    for block in re.split(r"\n(?=Startpoint:)", text):
        if "Startpoint:" not in block:
            continue
        check = "setup" if "library setup time" in block else "hold" if "library hold time" in block else None
        slack = re.search(r"(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", block)
        if check is None or slack is None:
            continue
        arrival, _, required = block.partition("data arrival time")
        sections = []
        for part in (arrival, required):
            edge = None
            points = []
            for line in part.splitlines():
                match = EDGE.match(line)
                if match and edge is None:
                    edge = (float(match.group(2)), match.group(4) == "'")
                    continue
                match = POINT.match(line)
                if match:
                    points.append(Point(match.group(4), match.group(5), match.group(3) == "^"))
            if edge is None or not points:
                raise PathError("a timing report path has no clock edge or no points")
            sections.append((edge, points))
        (launch_edge, launch), (capture_edge, capture) = sections
        paths.append(TimingPath(check, float(slack.group(1)), launch_edge[0], launch_edge[1],
                                capture_edge[0], capture_edge[1], launch, capture))
    return paths


def run_sta(work):
    for suffix in ("v", "spef", "sdc"):
        if not (FLOW / f"ldo_controller.{suffix}").is_file():
            raise PathError(f"{FLOW}/ldo_controller.{suffix} is missing; run the flow first")
    report = "-format full_clock_expanded -fields {{input_pin}} -digits 4 -group_path_count 1000 -endpoint_path_count 1"
    script = f"""read_liberty {SLOW_LIBERTY}
read_verilog {FLOW}/ldo_controller.v
link_design ldo_controller
read_spef {FLOW}/ldo_controller.spef
read_sdc {FLOW}/ldo_controller.sdc
set_propagated_clock [all_clocks]
puts "REPORT flop"
report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] {report}
puts "REPORT above"
report_checks -path_delay max -from [get_ports above] -to [all_registers -data_pins] {report}
puts "REPORT hold"
report_checks -path_delay min -from [all_registers -clock_pins] -to [all_registers -data_pins] {report}
"""
    (work / "paths.tcl").write_text(script)
    result = subprocess.run(["sta", "-no_splash", "-exit", "paths.tcl"], cwd=work, capture_output=True,
                            text=True, timeout=600)
    (work / "sta.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise PathError("OpenSTA failed, see sta.log")
    sections = dict(re.findall(r"REPORT (\w+)\n(.*?)(?=REPORT \w+\n|\Z)", result.stdout, re.S))
    if set(sections) != {"flop", "above", "hold"}:
        raise PathError("OpenSTA printed no reports")
    return {name: parse_report(text) for name, text in sections.items()}


def pick_paths(reports, cells):
    """Worst flop-to-flop setup, worst half-period path from above, tightest holds across gated branches."""
    flop = sorted((p for p in reports["flop"] if p.check == "setup"), key=lambda p: p.slack_ns)
    above = sorted((p for p in reports["above"] if p.check == "setup"
                    and p.capture_edge_ns - p.launch_edge_ns < PERIOD_NS), key=lambda p: p.slack_ns)
    hold = []
    for path in sorted((p for p in reports["hold"] if p.check == "hold"), key=lambda p: p.slack_ns):
        flops = [i for i, p in enumerate(path.launch) if cells.get(p.cell, {}).get("next_state")]
        launch_clock = path.launch[:flops[0] + 1]
        launch_gate = path.gate_of(launch_clock, cells)
        capture_gate = path.gate_of(path.capture, cells)
        if launch_gate and capture_gate and launch_gate != capture_gate:
            hold.append(path)
    if not flop or not above or not hold:
        raise PathError("OpenSTA reported no flop-to-flop, half-period or cross-branch hold path")
    picked = {"flop": flop[0], "half": above[0]}
    for index, path in enumerate(hold[:HOLD_PATHS]):
        picked[f"hold{index + 1}"] = path
    return picked


# DECK
class Deck:
    def __init__(self, cells, ports, instances, nets, vdd):
        self.cells, self.ports, self.instances, self.nets, self.vdd = cells, ports, instances, nets, vdd
        self.lines = []
        self.nodes = {}
        self.count = 0

    def node(self, name):
        if name not in self.nodes:
            self.nodes[name] = f"n{len(self.nodes)}"
        return self.nodes[name]

    def place(self, cell, connections, comment):
        """One kit cell; unlisted inputs go low and unlisted outputs float."""
        if cell not in self.ports:
            raise PathError(f"cell {cell} is not in the kit's netlists")
        self.count += 1
        nodes = []
        for port in self.ports[cell]:
            if port == "VDD":
                nodes.append("vdd")
            elif port == "VSS":
                nodes.append("0")
            elif port in connections:
                nodes.append(connections[port])
            elif self.cells[cell]["pins"].get(port) == "input":
                nodes.append("0")
            else:
                nodes.append(f"open{self.count}")
        self.lines.append(f"x{self.count} {' '.join(nodes)} {cell} $ {comment}")

    def wire(self, net_name, driver, sinks):
        """The routed RC of a net, its sinks on the path at their pins, the rest as load copies."""
        if net_name not in self.nets:
            raise PathError(f"net {net_name} is not in the SPEF")
        net = self.nets[net_name]
        # Nodes off the resistor tree (a net without resistors, a pin with only a capacitor) sit at the driver.
        pins = {n for a, b, _ in net.resistors for n in (a, b)}
        driver_node = self.node(driver if driver in pins else net_name)

        def spot_of(name):
            return self.node(name) if name in pins else driver_node

        for index, (a, b, ohms) in enumerate(net.resistors):
            self.lines.append(f"r{self.node(net_name)}_{index} {spot_of(a)} {spot_of(b)} {ohms:.6g}")
        for index, (a, farads) in enumerate(net.capacitors):
            if farads > 0:
                self.lines.append(f"c{self.node(net_name)}_{index} {spot_of(a)} 0 {farads:.6g}")
        for instance, (cell, connections) in self.instances.items():
            for pin, net_of_pin in connections.items():
                if net_of_pin != net_name or self.cells.get(cell, {}).get("pins", {}).get(pin) != "input":
                    continue
                key = f"{instance}:{pin}"
                spot = spot_of(key)
                if (instance, pin) in sinks:
                    sinks[(instance, pin)] = spot
                else:
                    self.place(cell, {pin: spot}, f"load {instance}/{pin}")
        return driver_node


def from_above(path):
    """The path from the above port on, where OpenSTA prints the clock of its input delay first.

    The SDC references that delay to a clock pin of the tree; the bench starts the edge at the
    comparator instead, so the clock points ahead of the port are dropped.
    """
    names = [point.name for point in path.launch]
    if "above" not in names:
        return path
    return dataclasses.replace(path, launch=path.launch[names.index("above"):])


def deck_head(title, top, vdd):
    """Title, models and cells, options, the supply and the board clock through its wire to clk_core."""
    clock = ["0 0"]
    for time, level in sorted([(t, vdd) for t in RISE_EDGES] + [(t, 0) for t in FALL_EDGES]):
        previous = 0 if level else vdd
        clock.append(f"{time}n {previous} {time + EDGE_NS}n {level}")
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {CELL_SPICE}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    # One mismatch sample at slow found no operating point (timestep too small at the clk_n
    # inverter); 1 TOhm from every node to ground lets it start.
    lines += [".options method=gear reltol=1e-4 rshunt=1e12",
              f"vdd vdd 0 {vdd}",
              f"vclock board_clock 0 pwl({' '.join(clock)})",
              f"rboard board_clock clk_pin 100",
              f"rclk clk_pin clk_core {top['rclk']}",
              f"cclk clk_core 0 {top['cclk']}"]
    return lines


def comparator_lines(top, above_output, vdd, old_below):
    """The comparator on the ideal VREF with its ABOVE wire and buffer as ldo_top places them, its
    SR latch holding the old decision (below when old_below is set). The deck drives inp."""
    return [f"vinn inn 0 {VREF_V}",
            "xcmp vdd 0 inp inn clk_core above_latch ldo_comparator",
            f"cabove above_latch 0 {top['cabove']}",
            f"xabove_buffer {above_output} above_latch vdd 0 {top['buffer']}",
            f".ic v(xcmp.q)={0 if old_below else vdd} v(xcmp.q_n)={vdd if old_below else 0}"]


def build_deck(name, path, cells, ports, instances, nets, vdd, bank_cell, bank_check, trip_v=VREF_V):
    """ngspice deck of one path: clock tree, launch flop, data cells and capture flop.

    A path from the comparator switches its input from trip_v -+ OVERDRIVE_V to the other side.
    """
    deck = Deck(cells, ports, instances, nets, vdd)
    path = from_above(path)
    comparator = path.launch[0].name == "above"

    # Arcs of the path, as (instance, input pin, in rising, output pin, out rising)
    arcs = []
    for points in (path.launch, path.capture):
        for a, b in zip(points, points[1:]):
            if "/" in a.name and "/" in b.name and a.name.rsplit("/", 1)[0] == b.name.rsplit("/", 1)[0]:
                instance = a.name.rsplit("/", 1)[0]
                arcs.append((instance, a.name.rsplit("/", 1)[1], a.rising, b.name.rsplit("/", 1)[1], b.rising))
    active = {}
    for instance, pin_in, rising_in, pin_out, rising_out in arcs:
        entry = active.setdefault(instance, {"inputs": {}, "outputs": set()})
        entry["inputs"].setdefault(pin_in, (rising_in, rising_out, pin_out))
        entry["outputs"].add(pin_out)
    endpoint_instance, endpoint_pin = path.endpoint.rsplit("/", 1)
    capture_clock_instance, capture_clock_pin = path.capture[-1].name.rsplit("/", 1)
    for instance, pin in ((endpoint_instance, endpoint_pin), (capture_clock_instance, capture_clock_pin)):
        active.setdefault(instance, {"inputs": {}, "outputs": set()})["inputs"].setdefault(pin, None)

    # Launch edges
    launch_rise = not path.launch_inverted
    launch_edge = (RISE_EDGES if launch_rise else FALL_EDGES)[1]
    capture_rise = not path.capture_inverted
    capture_edges = RISE_EDGES if capture_rise else FALL_EDGES
    capture_edge = min(t for t in capture_edges if t >= launch_edge)
    shift = (path.capture_edge_ns - path.launch_edge_ns) - (capture_edge - launch_edge)

    # Sinks on the path
    sinks = {(inst, pin): None for inst, entry in active.items() for pin in entry["inputs"]}

    # Nets driven by the path's cells, and the clock and above ports
    driven = {}
    for instance, entry in active.items():
        cell, connections = instances[instance]
        for pin, net in connections.items():
            if cells[cell]["pins"].get(pin) == "output":
                driven[net] = f"{instance}:{pin}"
    driven.setdefault("clk", "clk")
    if comparator:
        driven.setdefault("above", "above")
    driver_nodes = {net: deck.wire(net, driver, sinks) for net, driver in driven.items()}
    unwired = [key for key, node in sinks.items() if node is None]
    if unwired:
        raise PathError(f"path {name}: no driven net reaches {unwired}")

    # Path cells with their side inputs held
    stimulus = []
    for instance, entry in active.items():
        cell, connections = instances[instance]
        info = cells[cell]
        nodes = {}
        for pin, net in connections.items():
            if info["pins"].get(pin) == "output":
                nodes[pin] = driver_nodes[net]
        held = {}
        path_inputs = [p for p in entry["inputs"] if entry["inputs"][p] is not None]
        for pin in entry["inputs"]:
            nodes[pin] = sinks[(instance, pin)]
        inputs = [p for p, d in info["pins"].items() if d == "input"]
        if info["next_state"]:
            for key, inactive in (("clear", 0), ("preset", 0)):
                if info[key]:
                    pin = re.findall(r"\w+", info[key])[0]
                    held[pin] = 1 - inactive if info[key].strip().startswith("!") else inactive
            data_pin = info["next_state"]
            if data_pin not in nodes:
                # Launch flop: its D takes the old value at the first edge and the new one at the second.
                new = [rising_out for rising_in, rising_out, pin_out in
                       [entry["inputs"][p] for p in path_inputs] if pin_out in ("Q",)]
                new_value = 1 if (new[0] if new else True) else 0
                edges = RISE_EDGES if launch_rise else FALL_EDGES
                switch = (edges[0] + edges[1]) / 2
                old, later = (0, vdd) if new_value else (vdd, 0)
                stimulus.append(f"vlaunch{len(stimulus)} d{len(stimulus)} 0 pwl(0 {old} {switch}n {old} "
                                f"{switch + 0.2}n {later})")
                nodes[data_pin] = f"d{len(stimulus) - 1}"
        elif info["gating"]:
            for pin in inputs:
                if pin not in nodes:
                    held[pin] = 1
        else:
            for pin in path_inputs:
                rising_in, rising_out, pin_out = entry["inputs"][pin]
                held.update(sensitise(info["functions"][pin_out], inputs, pin, rising_in, rising_out))
        for pin in inputs:
            if pin not in nodes:
                nodes[pin] = "vdd" if held.get(pin, 0) else "0"
        deck.place(cell, nodes, instance)

    top = top_loads()
    lines = deck_head(f"Path {name} of ldo_controller", top, vdd)
    lines.append(f"rclock_port clk_core {driver_nodes['clk']} 1m")
    if comparator:
        # The comparator holds the old decision from .ic, sees it again at the first rise, and gets the
        # overdrive of the new one after the fall between.
        rising = path.launch[0].rising
        before = trip_v - OVERDRIVE_V if rising else trip_v + OVERDRIVE_V
        after = trip_v + OVERDRIVE_V if rising else trip_v - OVERDRIVE_V
        switch = (FALL_EDGES[0] + RISE_EDGES[1]) / 2
        lines.append(f"vinp inp 0 pwl(0 {before} {switch}n {before} {switch + 1}n {after})")
        lines += comparator_lines(top, driver_nodes["above"], vdd, rising)
    lines += stimulus + deck.lines

    # Flop bank
    bank_lines, bank_probes = flop_bank(bank_cell, bank_check, path.launch[-1].rising, ports, cells, vdd)
    lines += bank_lines

    probes = {"data": sinks[(endpoint_instance, endpoint_pin)],
              "capture_clock": sinks[(capture_clock_instance, capture_clock_pin)], "source": "clk_core"}
    probes.update(bank_probes)
    lines += [".control", "set num_threads=1", f"tran 0.1n {STOP_NS}n",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt " + " ".join(f"v({n})" for n in probes.values()), "quit 0", ".endc", ".end"]
    measure = {"launch_edge": launch_edge, "capture_edge": capture_edge, "shift": shift,
               "data_rising": path.launch[-1].rising, "capture_rising": path.capture[-1].rising,
               "launch_rising": launch_rise, "capture_source_rising": capture_rise}
    return "\n".join(lines) + "\n", probes, measure


def flop_bank(cell, check, data_rising, ports, cells, vdd):
    """Copies of the capture flop, D moved against CLK in steps, each through kit buffers."""
    lines = [f"vbank_clock bank_clock 0 pwl(0 0 {BANK_PRELOAD}n 0 {BANK_PRELOAD + 0.2}n {vdd} "
             f"{BANK_PRELOAD + 40}n {vdd} {BANK_PRELOAD + 40.2}n 0 {BANK_TEST}n 0 {BANK_TEST + 0.2}n {vdd})"]
    probes = {}
    offsets = SETUP_OFFSETS if check == "setup" else HOLD_OFFSETS
    old, new = (0, vdd) if data_rising else (vdd, 0)
    info = cells[cell]
    data_pin = info["next_state"]
    held = {}
    for key in ("clear", "preset"):
        if info[key]:
            pin = re.findall(r"\w+", info[key])[0]
            held[pin] = "vdd" if info[key].strip().startswith("!") else "0"
    for index, offset in enumerate(offsets):
        if check == "setup":
            change = BANK_TEST - offset
            wave = f"0 {old} {change}n {old} {change + 0.2}n {new}"
        else:
            change = BANK_TEST + offset
            wave = f"0 {old} {BANK_TEST - 10}n {old} {BANK_TEST - 9.8}n {new} {change}n {new} {change + 0.2}n {old}"
        lines.append(f"vbank_d{index} bank_source{index} 0 pwl({wave})")
        lines.append(f"xbank_dbuf{index} bank_d{index} bank_source{index} vdd 0 sg13g2_buf_1")
        lines.append(f"xbank_cbuf{index} bank_clk{index} bank_clock vdd 0 sg13g2_buf_1")
        nodes = []
        for port in ports[cell]:
            if port == "VDD":
                nodes.append("vdd")
            elif port == "VSS":
                nodes.append("0")
            elif port == data_pin:
                nodes.append(f"bank_d{index}")
            elif info["pins"].get(port) == "input" and port in held:
                nodes.append(held[port])
            elif info["pins"].get(port) == "input":
                nodes.append(f"bank_clk{index}")
            elif port == "Q":
                nodes.append(f"bank_q{index}")
            else:
                nodes.append(f"bank_open{index}_{port}")
        lines.append(f"xbank{index} {' '.join(nodes)} {cell}")
        probes[f"bank_d{index}"] = f"bank_d{index}"
        probes[f"bank_clk{index}"] = f"bank_clk{index}"
        probes[f"bank_q{index}"] = f"bank_q{index}"
    return lines, probes


def top_loads():
    """The comparator's output buffer and the clock's wire load as design/ldo_top.spice places them."""
    text = TOP.read_text()
    buffer = re.search(r"^x\w+\s+(\w+)\s+above\s+\w+\s+\w+\s+(sg13g2_\w+)", text, re.M)
    values = {name: re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)", text, re.M) for name in ("cabove", "rclk", "cclk")}
    if buffer is None or not all(values.values()):
        raise PathError(f"{TOP} lacks the ABOVE buffer or the clock and ABOVE wire loads")
    loads = {name: match.group(1) for name, match in values.items()}
    loads["buffer"] = buffer.group(2)
    return loads


# MEASUREMENT
def read_wrdata(path, count):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != count + 1:
        raise PathError(f"{path} is garbled")
    return data[:, 0] * 1e9, data[:, 1:]


def measure_path(time, columns, probes, measure, check, vdd):
    wave = dict(zip(probes, columns.T))
    half = vdd / 2
    source = crossing(time, wave["source"], half, measure["capture_source_rising"], measure["capture_edge"] - 1)
    launch_source = crossing(time, wave["source"], half, measure["launch_rising"], measure["launch_edge"] - 1)
    capture_clock = crossing(time, wave["capture_clock"], half, measure["capture_rising"], source)
    data = crossing(time, wave["data"], half, measure["data_rising"], launch_source)
    constraint = bank_constraint(time, wave, check, measure["data_rising"], vdd)
    shift = measure["shift"]
    if check == "setup":
        slack = setup_slack(data, capture_clock, constraint, shift)
    else:
        slack = hold_slack(data, capture_clock, constraint, shift)
    return {"slack_ns": slack, "data_ns": data - launch_source, "clock_ns": capture_clock - source,
            "constraint_ns": constraint}


def bank_constraint(time, wave, check, data_rising, vdd):
    half = vdd / 2
    offsets = []
    delays = []
    index = 0
    while f"bank_d{index}" in wave:
        clock = crossing(time, wave[f"bank_clk{index}"], half, True, BANK_TEST - 1)
        q = wave[f"bank_q{index}"]
        if check == "setup":
            d = crossing(time, wave[f"bank_d{index}"], half, data_rising, BANK_TEST - 5)
            offsets.append(clock - d)
        else:
            d = crossing(time, wave[f"bank_d{index}"], half, not data_rising, BANK_TEST - 5)
            offsets.append(d - clock)
        captured = (q[-1] > half) == data_rising
        try:
            delays.append(crossing(time, q, half, data_rising, clock) - clock if captured else np.nan)
        except PathError:
            delays.append(np.nan)
        index += 1
    return constraint_from_bank(offsets, delays)


def least_slacks(results):
    """Least hold slack and least slack of all over the simulated paths."""
    holds = [result["slack_ns"] for name, result in results.items() if name.startswith("hold")]
    if not holds:
        raise PathError("the results hold no hold path")
    return {"hold_slack_ns": min(holds), "slack_ns": min(result["slack_ns"] for result in results.values())}


def comparator_trip(work, vdd):
    """The comparator's trip point at the path deck's launch edge, against the ideal VREF, in volts.

    A nominal comparator at slow trips a mV or so from VREF, past the half-period path's 10 uV of
    overdrive, so the overdrive is taken from its own trip point. Halving steps of 8192 to 1 uV
    from VREF hold the input through both rising edges of the path deck's clock and read ABOVE just
    before the second falls.
    """
    top = top_loads()
    read_ns = FALL_EDGES[1] - 1
    lines = deck_head("Trip point of ldo_comparator at the path deck's launch edge", top, vdd)
    lines.append(f"vinp inp 0 {VREF_V}")
    lines += comparator_lines(top, "above_out", vdd, True)
    lines += [".control", "set num_threads=1", "set center_uv = 0", "set search_ok = 1",
              "foreach step_uv 8192 4096 2048 1024 512 256 128 64 32 16 8 4 2 1",
              f"  let level = {VREF_V} + 1e-6*$center_uv",
              "  alter vinp dc = $&level",
              f"  tran 0.1n {read_ns}n",
              "  let last = length(time) - 1",
              f"  if time[last] < {read_ns - 0.5}n",
              "    set search_ok = 0",
              "  end",
              f"  if v(above_latch)[last] > {vdd / 2}",
              "    let center_uv = $center_uv - $step_uv",
              "  else",
              "    let center_uv = $center_uv + $step_uv",
              "  end",
              '  set center_uv = "$&center_uv"',
              "end",
              "if $search_ok > 0",
              "  let trip_uv = $center_uv",
              "  echo trip_uv = $&trip_uv",
              "end",
              "quit 0", ".endc", ".end"]
    (work / "trip.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "trip.sp"], cwd=work, capture_output=True, text=True, timeout=3600)
    (work / "trip.log").write_text(result.stdout + result.stderr)
    found = re.findall(r"^trip_uv = (-?[0-9.e+-]+)\s*$", result.stdout, re.M)
    if result.returncode != 0 or len(found) != 1:
        raise PathError("the comparator's trip point search failed, see trip.log")
    trip_uv = float(found[0])
    if abs(trip_uv) > 16000:
        raise PathError(f"the comparator trips {trip_uv:.0f} uV from VREF, outside the search's +-16.4 mV")
    return VREF_V + 1e-6 * trip_uv


def simulate(name, deck, probes, measure, check, work, vdd):
    (work / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True,
                            timeout=3600)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (work / f"{name}.txt").is_file():
        raise PathError(f"ngspice failed on {name}, see {name}.log")
    time, columns = read_wrdata(work / f"{name}.txt", len(probes))
    if time[-1] < STOP_NS - 1:
        raise PathError(f"{name} stopped at {time[-1]:.1f} ns")
    return measure_path(time, columns, probes, measure, check, vdd)


def write_spiceinit(work):
    # The kit's own .spiceinit finds its models through $PDK, which names another kit here.
    osdi = KIT / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (work / ".spiceinit").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--hold-only", action="store_true")
    parser.add_argument("--hold-paths", type=int, default=HOLD_PATHS,
                        help="how many of the tightest cross-branch hold paths to simulate")
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ.get(name, "")).is_file():
            raise PathError(f"{name} is not a file")
    write_spiceinit(work)

    cells = liberty_cells(SLOW_LIBERTY)
    ports = subckt_ports(CELL_SPICE)
    instances = read_netlist(FLOW / "ldo_controller.v")
    nets = read_spef(FLOW / "ldo_controller.spef")
    picked = pick_paths(run_sta(work), cells)
    if args.hold_paths < 1:
        raise PathError("--hold-paths must be at least 1")
    picked = {name: path for name, path in picked.items()
              if not name.startswith("hold") or int(name[4:]) <= args.hold_paths}
    if args.hold_only:
        picked = {k: v for k, v in picked.items() if k.startswith("hold")}

    trip_v = VREF_V
    if any(from_above(path).launch[0].name == "above" for path in picked.values() if path.check == "setup"):
        trip_v = comparator_trip(work, vdd)
        print(f"# comparator trip point at the launch edge: {1000 * (trip_v - VREF_V):.3f} mV from VREF")

    jobs = {}
    for name, path in picked.items():
        capture_cell = instances[path.endpoint.rsplit("/", 1)[0]][0]
        deck, probes, measure = build_deck(name, path, cells, ports, instances, nets, vdd, capture_cell, path.check,
                                           trip_v)
        jobs[name] = (deck, probes, measure, path.check)
        print(f"# {name}: {path.launch[0].name} -> {path.endpoint}, OpenSTA {path.check} slack "
              f"{path.slack_ns:.3f} ns at 1.08 V")
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(simulate, name, *job[:3], job[3], work, vdd) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}

    for name, result in results.items():
        for key, value in result.items():
            print(f"{name}_{key} = {value:.4f}")
    for name, value in least_slacks(results).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (PathError, OSError, subprocess.SubprocessError, KeyError, ValueError) as error:
        print(f"path bench failed: {error}", file=sys.stderr)
        sys.exit(1)
