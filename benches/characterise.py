"""Path parameters of the array model, from the array on transistors under its real load."""

import cmath
import math
import os
import re

import numpy

import measure
import simulator

CARRIER = 2.4e9
PERIOD = 1 / CARRIER
OMEGA = 2 * math.pi * CARRIER
ROOT = os.getcwd()
LOAD = os.path.join(ROOT, "spice", "lynsa_load.spice")
UNIT_BITS = 17

# Units U0 to U14 are driven by three predrivers, each standing for its group's
# units through m, so the array carries the tank current of a whole code while
# the run holds three predrivers instead of seventeen. B0 and B1 stay idle,
# because a predriver standing for units of unequal size would give them all
# the lighter load's edges.
GROUPS = ((2, 3), (4, 5, 6, 7, 8, 9), (10, 11, 12, 13, 14, 15, 16))
IDLE_BITS = (0, 1)

# Group states of each segment, for the codes 8, 28, 60, 68, 92 and 120
SEGMENTS = (("vdd", "idle", "idle"), ("idle", "idle", "vdd"), ("vdd", "vdd", "vdd"),
            ("vdd2", "vdd", "vdd"), ("vdd2", "vdd2", "vdd"), ("vdd2", "vdd2", "vdd2"))

# A VDD plate carries a current of another phase once VDD2 cells drive TOP, so
# the VDD path has one table for the lower codes (up to 63, with idle cells)
# and one for the upper codes (with VDD2 cells). Idle cells occur only below.
PATHS = ("idle", "vdd_lower", "vdd_upper", "vdd2")

# Timing in carrier cycles. Each segment holds its states long enough for the
# loop's envelope to settle within about 1% after the step from the segment before.
FIRST_SEGMENT = 8
SEGMENT = 6
WINDOW = 1
TAIL = 0.05
STEP = 1e-12
MAX_STEP = 10e-12

TRIM = 3
LEVEL_EDGE = 50e-12


class Cell:
    def __init__(self, plate, instance, unit, wiring):
        self.plate = plate
        self.instance = instance
        self.unit = unit
        self.wiring = wiring
        self.plate_net = f"p[{plate}]"
        self.capacitance = None

    @property
    def coupling(self):
        """Cu with the plate's own wiring to TOP, which acts in parallel with it."""
        return self.capacitance + self.wiring


def core_block(netlist):
    try:
        with open(netlist) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {netlist}: {error}")
    begin = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt lynsa_core ")]
    if len(begin) != 1:
        raise measure.MeasureError(f"{netlist} has no single lynsa_core")
    end = next((index for index in range(begin[0], len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise measure.MeasureError(f"lynsa_core in {netlist} does not end")
    block, joined = [], ""
    for line in lines[begin[0] + 1:end]:
        if line.startswith("+"):
            joined += " " + line[1:]
            continue
        if joined:
            block.append(joined)
        joined = line
    if joined:
        block.append(joined)
    return block


def array_cells(netlist):
    """Each Cu of the core: its plate, its instance, its unit bit and its plate's wiring to TOP."""
    plate_name = re.compile(r"^p\[(\d+)\]$", re.IGNORECASE)
    gate_name = re.compile(r"^gn\[(\d+)\]$", re.IGNORECASE)
    capacitors, units, wiring = {}, {}, {}
    top_parasitic = 0.0
    for line in core_block(netlist):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        name = fields[0]
        if name[0] in "Xx" and len(fields) >= 4 and fields[3].lower() == "sky130_fd_pr__cap_mim_m3_1":
            terminals = [fields[1], fields[2]]
            # The grid's dummy site has both plates on TOP.
            if [terminal.upper() for terminal in terminals].count("TOP") != 1:
                continue
            other = [terminal for terminal in terminals if terminal.upper() != "TOP"][0]
            match = plate_name.match(other)
            if not match:
                raise measure.MeasureError(f"capacitor {name} joins TOP to {other}, not to a plate")
            plate = int(match.group(1))
            if plate in capacitors:
                raise measure.MeasureError(f"plate {plate} has two capacitors to TOP")
            capacitors[plate] = name.lower()
        elif name[0] in "Xx" and len(fields) >= 6 and fields[5].lower() == "sky130_fd_pr__nfet_01v8":
            gate = gate_name.match(fields[2])
            if not gate:
                continue
            for terminal in (fields[1], fields[3]):
                match = plate_name.match(terminal)
                if match:
                    plate, unit = int(match.group(1)), int(gate.group(1))
                    if units.get(plate, unit) != unit:
                        raise measure.MeasureError(f"plate {plate} has ground switches of units {units[plate]} and {unit}")
                    units[plate] = unit
        elif name[0] in "Cc" and len(fields) >= 4 and "TOP" in (fields[1].upper(), fields[2].upper()):
            other = fields[2] if fields[1].upper() == "TOP" else fields[1]
            try:
                value = float(fields[3])
            except ValueError:
                raise measure.MeasureError(f"capacitor {name} has no plain value: {fields[3]}")
            match = plate_name.match(other)
            if match:
                plate = int(match.group(1))
                wiring[plate] = wiring.get(plate, 0.0) + value
            elif other.upper() != "TOP":
                top_parasitic += value
    if not capacitors:
        raise measure.MeasureError(f"no array capacitor to TOP in {netlist}")
    missing = sorted(set(capacitors) - set(units))
    if missing:
        raise measure.MeasureError(f"plates {missing} have no ground switch")
    cells = [Cell(plate, capacitors[plate], units[plate], wiring.get(plate, 0.0)) for plate in sorted(capacitors)]
    return cells, top_parasitic


def load_values():
    """The lumped load's defaults, as spice/lynsa_load.spice gives them."""
    try:
        with open(LOAD) as handle:
            text = handle.read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {LOAD}: {error}")
    header = re.search(r"^\.subckt\s+lynsa_load\s+\S+\s+\S+\s+\S+\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not header:
        raise measure.MeasureError(f"{LOAD} has no lynsa_load header with parameters")
    values = {}
    for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", header.group(1)):
        values[name.lower()] = spice_number(value)
    for name in ("ls", "cm", "fc", "q"):
        if name not in values:
            raise measure.MeasureError(f"{LOAD} does not set {name}")
    if abs(values["fc"] - CARRIER) > 1:
        raise measure.MeasureError(f"the load is set for {values['fc']} Hz, not the carrier")
    if "Rload OUT VSS 50" not in text:
        raise measure.MeasureError(f"{LOAD} no longer has its 50 ohm load")
    return values


def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise measure.MeasureError(f"'{text}' is not a number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def group_of(bit):
    return next((index for index, group in enumerate(GROUPS) if bit in group), None)


def cell_state(bit, states):
    """State of a unit in a segment; B0 and B1 are idle throughout, and count on the idle path."""
    return "idle" if bit in IDLE_BITS else states[group_of(bit)]


def segment_starts():
    starts = [0.0, FIRST_SEGMENT * PERIOD]
    for _ in SEGMENTS[1:]:
        starts.append(starts[-1] + SEGMENT * PERIOD)
    return starts


def level_points(states, wanted, high):
    """PWL of a group's EN or HI over the segments; each change is made mid-way through a clock low."""
    starts = segment_starts()
    points = [(0.0, high if states[0] in wanted else 0.0)]
    for index in range(1, len(states)):
        level = high if states[index] in wanted else 0.0
        if level != points[-1][1]:
            change = starts[index] - 0.25 * PERIOD
            points += [(change, points[-1][1]), (change + LEVEL_EDGE, level)]
    points.append((starts[-1], points[-1][1]))
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


def device_nominal_header(corner):
    """The corner's header with device mismatch off; the path run keeps only the corner.

    One predriver stands for a group of units here, so a mismatch draw would
    move a whole group at once, which no real array does. Each Cu still comes
    from the sample.
    """
    try:
        with open(corner.header) as handle:
            text = handle.read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {corner.header}: {error}")
    switch = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", re.MULTILINE | re.IGNORECASE)
    found = switch.findall(text)
    if len(found) != 1:
        raise measure.MeasureError(f"{corner.header} does not set MC_MM_SWITCH once")
    path = os.path.join(corner.folder, "header_nominal_devices.spice")
    with open(path, "w") as handle:
        handle.write(switch.sub(".param MC_MM_SWITCH=0", text))
    return path


def trim_sources(corner):
    return "\n".join(f"vtrim{bit} trim{bit} 0 {((TRIM >> bit) & 1) * corner.vdrv}" for bit in range(3))


def block_deck(corner):
    """Under the sample's header, the core alone with every unit idle, for its Cu values,
    and the bank and the detector on a probe node, for their admittance at the carrier."""
    ports = " ".join(" ".join([net] * UNIT_BITS) for net in ("gn", "gp", "gv"))
    return f"""Lynsa array capacitors and output node loads of this sample
.include {corner.header}
.include {corner.netlist}
.options num_threads=1 klu
vvdd vdd 0 {corner.vdd}
vvdd2 vdd2 0 {corner.vdd2}
vvdrv vdrv 0 {corner.vdrv}
vgn gn 0 {corner.vdrv}
vgp gp 0 {corner.vdd2}
vgv gv 0 0
vtop top 0 0
xcore top {ports} vdd vdd2 0 lynsa_core
{trim_sources(corner)}
vdetector_reset pdrst 0 0
vprobe probe 0 dc 0 ac 1
xbank probe trim2 trim1 trim0 vdd vdrv 0 lynsa_tune
xdetector probe pdrst peak vdd vdrv 0 lynsa_pkdet
.end
"""


def deck(corner, cells, header):
    bits = range(UNIT_BITS - 1, -1, -1)
    groups = {bit: "idle" if bit in IDLE_BITS else f"group{group_of(bit)}" for bit in bits}
    clocks = " ".join(f"ck_{groups[bit]}" if bit not in IDLE_BITS else f"ck_unloaded{bit}" for bit in bits)
    gates = " ".join(" ".join(f"{net}_{groups[bit]}" for bit in bits) for net in ("gn", "gp", "gv"))
    drivers, levels = [], []
    for index, group in enumerate(GROUPS):
        drivers.append(f"xdrive{index} ck_group{index} enable{index} high{index} gn_group{index} gp_group{index} "
                       f"gv_group{index} vdrv 0 lynsa_predrv m={len(group)}")
        states = [segment[index] for segment in SEGMENTS]
        for kind, wanted in (("enable", ("vdd", "vdd2")), ("high", ("vdd2",))):
            levels.append(f"v{kind}{index} {kind}_source{index} 0 pwl({level_points(states, wanted, corner.vdrv)})")
            levels.append(f"r{kind}{index} {kind}_source{index} {kind}{index} 1k")
    plates = " ".join(f"v(xcore.{cell.plate_net})" for cell in cells)
    stop = segment_starts()[-1]
    return f"""Lynsa model paths: the array in three groups under its real load
.include {header}
.include {corner.netlist}
.include {LOAD}
.options num_threads=1 klu

* supplies
vvdd vdd 0 {corner.vdd}
vvdd2 vdd2 0 {corner.vdd2}
vvdrv vdrv 0 {corner.vdrv}

* phase clock through 50 ohm and the tree, whose outputs are tied within each group
vcarrier carrier_source 0 pulse(0 {corner.vdrv} 0 25p 25p {PERIOD / 2 - 25e-12:.6g} {PERIOD:.6g})
rcarrier carrier_source ckin 50
xtree ckin {clocks} vdrv 0 lynsa_clktree

* one predriver a group
{chr(10).join(levels)}
{chr(10).join(drivers)}

* B0 and B1 idle: ground on, pull-ups off
vidle_gn idle_gn_source 0 {corner.vdrv}
ridle_gn idle_gn_source gn_idle 100
vidle_gp idle_gp_source 0 {corner.vdd2}
ridle_gp idle_gp_source gp_idle 100
ridle_gv gv_idle 0 100

* array, output network, and the macro's bank and detector on the 50 ohm node
xcore top {gates} vdd vdd2 0 lynsa_core
xload top out 0 lynsa_load
{trim_sources(corner)}
xbank out trim2 trim1 trim0 vdd vdrv 0 lynsa_tune
vdetector_reset pdrst 0 0
xdetector out pdrst peak vdd vdrv 0 lynsa_pkdet

.save v(top) v(out) v(carrier_source) {plates}
* run to {stop:.6g}
.end
"""


class Characterisation:
    """One run of the array under load, and the path parameters fitted to it."""

    def __init__(self, corner, session):
        self.corner = corner
        self.session = session
        self.cells, self.top_capacitance = array_cells(corner.netlist)
        self.network = load_values()
        self.cycles = 0.0
        session.use_deck_settings()

    def load(self, name, text):
        path = os.path.join(self.corner.folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        self.session.load(path)

    def read_blocks(self):
        """Each Cu's value in this sample, as ngspice drew it, and the bank's and detector's admittance."""
        self.load("blocks.sp", block_deck(self.corner))
        self.session.command("destroy all")
        self.session.command(f"ac lin 1 {CARRIER:.6g} {CARRIER:.6g}")
        lines = self.session.command("print i(vprobe)")
        values = [line for line in lines if "i(vprobe)" in line and "=" in line]
        if len(values) != 1:
            raise measure.MeasureError("the probe's current was not printed")
        real, imaginary = (float(part) for part in values[0].split("=")[1].split(","))
        # The source's current flows into its positive node, so the admittance is its negative.
        self.bank = -complex(real, imaginary)
        if not self.bank.imag > 0:
            raise measure.MeasureError(f"the bank reads {self.bank} S, not a capacitance")

        for cell in self.cells:
            lines = self.session.command(f"print @c.xcore.{cell.instance}.c1[capacitance]")
            values = [line for line in lines if "capacitance" in line and "=" in line]
            if len(values) != 1:
                raise measure.MeasureError(f"no capacitance printed for {cell.instance}")
            cell.capacitance = float(values[0].split("=")[1])
            if not 5e-15 < cell.capacitance < 50e-15:
                raise measure.MeasureError(f"{cell.instance} reads {cell.capacitance} F")
        self.session.command("remcirc")
        self.load("paths.sp", deck(self.corner, self.cells, device_nominal_header(self.corner)))

    def run(self):
        self.session.command("destroy all")
        self.session.command("delete all")
        stop = segment_starts()[-1] + TAIL * PERIOD
        self.session.command(f"tran {STEP:.6g} {stop:.9e} 0 {MAX_STEP:.6g}")
        end = self.session.vector("time")[-1]
        if end < stop * (1 - 1e-9):
            raise measure.MeasureError(f"the transient ended at {end:.6g} s, short of {stop:.6g} s")
        self.cycles = stop / PERIOD
        self.table = self.session.table(["top", "out", "carrier_source"] + [f"xcore.{cell.plate_net}" for cell in self.cells])
        self.session.command("rusage all")

    def segment_phasors(self):
        """Top, output and plate phasors of each segment's last cycles, against the carrier."""
        time = self.table["time"]
        segments = []
        for end in segment_starts()[1:]:
            start = end - WINDOW * PERIOD
            clock = measure.phasor(time, self.table["carrier_source"], CARRIER, start, WINDOW)
            turn = abs(clock) / clock
            plates = [measure.phasor(time, self.table[f"xcore.{cell.plate_net}"], CARRIER, start, WINDOW) * turn
                      for cell in self.cells]
            segments.append({"top": measure.phasor(time, self.table["top"], CARRIER, start, WINDOW) * turn,
                             "out": measure.phasor(time, self.table["out"], CARRIER, start, WINDOW) * turn,
                             "plates": plates})
        return segments

    def fit(self):
        """Each path's mean plate phasor in each segment, against the segment's share of the array.

        Idle and VDD plates below code 64 go against the share that is enabled,
        and VDD and VDD2 plates above it against the share on VDD2. The segment
        with every unit on VDD gives both VDD tables their meeting point.
        """
        self.points = {path: [] for path in PATHS}
        self.spread = 0.0
        array = sum(cell.coupling for cell in self.cells)
        for segment, states in zip(self.segment_phasors(), SEGMENTS):
            cells = [(cell, plate, cell_state(cell.unit, states)) for cell, plate in zip(self.cells, segment["plates"])]
            enabled = sum(cell.coupling for cell, _, state in cells if state != "idle") / array
            on_vdd2 = sum(cell.coupling for cell, _, state in cells if state == "vdd2") / array
            upper = on_vdd2 > 0
            for state in {state for _, _, state in cells}:
                plates = numpy.array([plate for _, plate, cell_state_ in cells if cell_state_ == state])
                mean = complex(numpy.mean(plates))
                self.spread = max(self.spread, float(numpy.max(numpy.abs(plates - mean))) / max(abs(mean), 1e-3))
                if state == "idle" and not upper:
                    self.points["idle"].append((enabled, mean))
                elif state == "vdd" and not upper:
                    self.points["vdd_lower"].append((enabled, mean))
                    if all(group == "vdd" for group in states):
                        self.points["vdd_upper"].append((0.0, mean))
                elif state == "vdd":
                    self.points["vdd_upper"].append((on_vdd2, mean))
                elif state == "vdd2":
                    self.points["vdd2"].append((on_vdd2, mean))
        for path, points in self.points.items():
            if len(points) < 2:
                raise measure.MeasureError(f"the {path} path has {len(points)} load point")
            points.sort(key=lambda point: point[0])
        # With nothing enabled nothing drives an idle plate.
        self.points["idle"].insert(0, (0.0, 0j))
        return self.points

    def parameters(self):
        corner = self.corner
        # The idle plate has no supply of its own and is given against VDD.
        supply = {"idle": corner.vdd, "vdd_lower": corner.vdd, "vdd_upper": corner.vdd, "vdd2": corner.vdd2}
        lines = [f"frequency {CARRIER:.9e}", f"vdd {corner.vdd:.9e}", f"vdd2 {corner.vdd2:.9e}",
                 f"top_capacitance {self.top_capacitance:.9e}",
                 f"series_inductance {self.network['ls']:.9e}", f"quality {self.network['q']:.9e}",
                 f"match_capacitance {self.network['cm']:.9e}", "load_resistance 5.000000000e+01",
                 f"bank_conductance {self.bank.real:.9e}", f"bank_susceptance {self.bank.imag:.9e}"]
        for path in PATHS:
            square = 2 / math.pi * supply[path]
            # Phases run on from point to point, so that the model interpolates across 180 degrees.
            # A plate at zero takes its neighbour's phase.
            angles = [cmath.phase(plate) for _, plate in self.points[path]]
            angles = [angle if abs(plate) > 0 else angles[index + 1]
                      for index, ((_, plate), angle) in enumerate(zip(self.points[path], angles))]
            phases = numpy.degrees(numpy.unwrap(angles))
            for (share, plate), phase in zip(self.points[path], phases):
                lines.append(f"point {path} {share:.9e} {abs(plate) / square:.9e} {phase:.9e}")
        lines += [f"cell {cell.unit} {cell.coupling:.9e}" for cell in self.cells]
        return "\n".join(lines) + "\n"


def characterise(corner, log):
    """Run the array once and return its characterisation."""
    with simulator.Simulator(log) as session:
        paths = Characterisation(corner, session)
        paths.read_blocks()
        paths.run()
        paths.fit()
    return paths
