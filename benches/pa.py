"""Trim search, full-code, back-off and linearity figures of the whole macro on transistors.

The whole circuit is loaded once into the ngspice library, and each analysis
changes only source values (trim code, envelope code, tester ladder and
strobes), so the kit's subcircuits are expanded once a run.

The pa runs hold one fixed code in each analysis. EN and HI come from level
sources through the same buffer cells that carry the decoder's outputs in the
staircase and chip benches, which exercise the decoder itself. The decoder
cannot run here: its Icarus image in d_cosim serves only one analysis a
process.
"""

import math
import os
import sys

import measure
import simulator

CARRIER = 2.4e9
PERIOD = 1 / CARRIER
ROOT = os.getcwd()
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STANDARD_CELLS = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
HARNESS = os.path.join(ROOT, "benches", "harness_digital.spice")

# Run timing, in carrier cycles
SETTLED = 4            # power window of the trim runs
CODE_SETTLED = 6       # window of the code runs, the same for every code
WINDOW = 2
CODE_TAIL = 0.25       # lets the window's last plate pulse end inside the run
DETECTOR_RESET_END = 1
FIRST_STROBE = 7
STROBE_CYCLES = 2
MOST_STROBES = 24
STEP = 1e-12
MAX_STEP = 5e-12

# Tester threshold ladder. The coarse steps start below the detector's full-code
# level at ss_cold, which fell under 0.28 V once the bank moved to the shunt node.
THRESHOLD_FLOOR = 0.20
THRESHOLD_COARSE_STEP = 0.020
THRESHOLD_FINE_STEP = 0.010
THRESHOLD_IDLE = 0.6

FULL_CODE = 126
BACKOFF_CODES = {"3db": 89, "6db": 63}
INL_CODES = [89, 63, 32]
TYPICAL_CODES = [16]
AMPM_CODES = [16, 32, 63, 126]
PLATE_CODES = [16, 63, 89, 126]

# Saved plates: cell 0 belongs to U0 (bit 2), cell 59 to U14 (bit 16)
PLATES = {"u0": ("xpa.xcore.p[0]", 2), "u14": ("xpa.xcore.p[59]", 16)}
UNIT_BITS = 17


class Corner:
    def __init__(self, environment):
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.folder = environment["SIGNOFF_DIR"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.vdd2 = float(environment["SIGNOFF_VDD2"])
            self.vdrv = float(environment["SIGNOFF_VDRV"])
        except (KeyError, ValueError) as error:
            raise measure.MeasureError(f"signoff environment incomplete: {error}")
        self.seed = environment.get("SIGNOFF_SEED", "")


def unit_bits(weight):
    """Unit bits of an array weight: B0, B1, then the first weight // 4 unary units."""
    if not 0 <= weight <= 63:
        raise measure.MeasureError(f"array weight {weight} is outside 0 to 63")
    units = weight >> 2
    return [weight & 1, (weight >> 1) & 1] + [1 if unit < units else 0 for unit in range(15)]


def enables(code):
    """EN and HI bits, bit 0 first, of an envelope code by the improved class-G sequence."""
    if not 0 <= code <= 127:
        raise measure.MeasureError(f"code {code} is outside 0 to 127")
    code = min(code, FULL_CODE)
    if code <= 63:
        return unit_bits(code), [0] * UNIT_BITS
    return [1] * UNIT_BITS, unit_bits(code - 63)


def strobe_times(count):
    return [(FIRST_STROBE + STROBE_CYCLES * index) * PERIOD for index in range(count)]


def decision_time(index):
    """CMPO is read just before the next strobe."""
    return strobe_times(index + 1)[index] + (STROBE_CYCLES - 0.1) * PERIOD


def threshold_points(levels):
    """PWL of the ladder: each step is set one cycle before its strobe."""
    points = [(0.0, levels[0])]
    for level, strobe in zip(levels, strobe_times(len(levels))):
        change = strobe - PERIOD
        points.append((change, points[-1][1]))
        points.append((change + 20e-12, level))
    return points


def strobe_pulse(high):
    """Pulse train of the strobes, one carrier cycle high every STROBE_CYCLES."""
    first, edge = strobe_times(1)[0], 30e-12
    return [0.0, high, first, edge, edge, PERIOD - edge, STROBE_CYCLES * PERIOD]


def pwl_vector(points):
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise measure.MeasureError("PWL times must rise")
    return "[ " + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + " ]"


def buffer_subcircuit():
    """The decoder's output buffers, as the harness defines them."""
    try:
        with open(HARNESS) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {HARNESS}: {error}")
    begin = [index for index, line in enumerate(lines) if line.startswith(".subckt lynsa_decoder_buffers ")]
    if len(begin) != 1:
        raise measure.MeasureError(f"{HARNESS} has no single lynsa_decoder_buffers")
    end = next((index for index in range(begin[0], len(lines)) if lines[index].startswith(".ends")), None)
    if end is None:
        raise measure.MeasureError(f"lynsa_decoder_buffers in {HARNESS} does not end")
    return "\n".join(lines[begin[0]:end + 1])


def deck(corner):
    bits = range(UNIT_BITS - 1, -1, -1)
    levels = " ".join(f"en_level{bit}" for bit in bits) + " " + " ".join(f"hi_level{bit}" for bit in bits)
    lines = " ".join(f"en{bit}" for bit in bits) + " " + " ".join(f"hi{bit}" for bit in bits)
    level_sources = "\n".join(f"v{kind}_level{bit} {kind}_level{bit} 0 0" for kind in ("en", "hi") for bit in bits)
    trim_sources = "\n".join(f"vtrim{bit} trim_source{bit} 0 0\nrtrim{bit} trim_source{bit} trim{bit} 1k"
                             for bit in range(3))
    plates = " ".join(f"v({net})" for net, _ in PLATES.values())
    return f"""Lynsa pa bench: one circuit, trim, code and tester ladder altered between analyses
.include {corner.header}
.include {corner.netlist}
.include {STANDARD_CELLS}
.include {ROOT}/spice/lynsa_pa.spice
.include {ROOT}/spice/lynsa_load.spice
.options num_threads=1 klu

* supplies
vvdd vdd 0 {corner.vdd}
vvdd2 vdd2 0 {corner.vdd2}
vvdrv vdrv 0 {corner.vdrv}

* phase clock through 50 ohm
vcarrier carrier_source 0 pulse(0 {corner.vdrv} 0 25p 25p {PERIOD / 2 - 25e-12:.6g} {PERIOD:.6g})
rcarrier carrier_source ckin 50

* EN and HI levels through the decoder's output buffers
{level_sources}
xbuffers {levels}
+ {lines} vdrv 0 lynsa_decoder_buffers
{buffer_subcircuit()}

* tester
{trim_sources}
vdetector_reset pdrst_source 0 pwl(0 {corner.vdrv} {DETECTOR_RESET_END * PERIOD:.6g} {corner.vdrv} {DETECTOR_RESET_END * PERIOD + 30e-12:.6g} 0)
rdetector_reset pdrst_source pdrst 50
vstrobe strobe_source 0 pulse(0 0 0 30p 30p 1n 2n)
rstrobe strobe_source cmpck 50
vthreshold threshold_source 0 pwl(0 {THRESHOLD_IDLE} 1 {THRESHOLD_IDLE})
rthreshold threshold_source thr 200

* macro and output network, the tuning bank on the L-match's shunt node
xpa {lines}
+ ckin trim2 trim1 trim0 pdrst cmpck thr cmpo top out out vdd vdd2 vdrv 0 lynsa_pa
xload top out 0 lynsa_load

.save v(out) v(carrier_source) v(cmpo) v(thr) v(cmpck) i(vvdd) i(vvdd2) i(vvdrv) {plates}
.end
"""


class Bench:
    """The circuit in the library, with what each analysis costs."""

    VECTORS = ["out", "carrier_source", "cmpo", "thr", "cmpck", "vvdd#branch", "vvdd2#branch", "vvdrv#branch"]

    def __init__(self, corner, session):
        self.corner = corner
        self.session = session
        self.cycles = 0.0
        self.analysis_cpu_seconds = 0.0
        self.analyses = 0
        path = os.path.join(corner.folder, "pa.sp")
        with open(path, "w") as handle:
            handle.write(deck(corner))
        session.use_deck_settings()
        session.load(path)
        session.command("rusage all")

    def set_code(self, code):
        enable_bits, high_bits = enables(code)
        for kind, bits in (("en", enable_bits), ("hi", high_bits)):
            for bit, value in enumerate(bits):
                self.session.command(f"alter @v{kind}_level{bit}[dc] = {value * self.corner.vdrv}")

    def set_trim(self, trim):
        for bit in range(3):
            self.session.command(f"alter @vtrim{bit}[dc] = {((trim >> bit) & 1) * self.corner.vdrv}")

    def set_ladder(self, levels):
        if levels:
            threshold = threshold_points(levels)
            strobe = strobe_pulse(self.corner.vdrv)
        else:
            threshold = [(0.0, THRESHOLD_IDLE), (1.0, THRESHOLD_IDLE)]
            strobe = strobe_pulse(0.0)
        self.session.command(f"alter @vthreshold[pwl] = {pwl_vector(threshold)}")
        self.session.command("alter @vstrobe[pulse] = [ " + " ".join(f"{value:.6g}" for value in strobe) + " ]")

    def check_tester(self, table, levels, count):
        """The threshold and strobe of each decision are what the ladder asked for.

        ngspice misreads some long alter vectors without a message, so the
        sources are read back from the run.
        """
        for index, (level, strobe) in enumerate(zip(levels[:count], strobe_times(count))):
            threshold = measure.value_at(table["time"], table["thr"], strobe + PERIOD / 2)
            before = measure.value_at(table["time"], table["cmpck"], strobe - PERIOD / 2)
            during = measure.value_at(table["time"], table["cmpck"], strobe + PERIOD / 2)
            if abs(threshold - level) > 1e-3 or before > self.corner.vdrv / 2 or during < self.corner.vdrv / 2:
                raise measure.MeasureError(f"strobe {index}: the tester gave threshold {threshold:.3f} V and strobe "
                                           f"{before:.2f} to {during:.2f} V, not {level:.3f} V and a rising strobe")

    def _timed(self, action, *arguments, **options):
        before = simulator.cpu_seconds()
        paused = action(*arguments, **options)
        self.analysis_cpu_seconds += simulator.cpu_seconds() - before
        return paused

    def _count(self):
        self.cycles += self.session.vector("time")[-1] / PERIOD
        self.analyses += 1
        self.session.command("rusage all")

    def trim_run(self, trim, levels):
        """Full code at one trim code, strobing the ladder until CMPO first reads low."""
        self.set_code(FULL_CODE)
        self.set_trim(trim)
        self.set_ladder(levels)
        stop = decision_time(len(levels) - 1) + 10e-12
        decisions = []
        paused = self._timed(self.session.transient, STEP, stop, MAX_STEP, pause=decision_time(0))
        while True:
            table = self.session.table(self.VECTORS)
            decisions.append(measure.value_at(table["time"], table["cmpo"], decision_time(len(decisions)))
                             > self.corner.vdrv / 2)
            if not decisions[-1] or len(decisions) == len(levels):
                break
            if not paused:
                raise measure.MeasureError(f"trim {trim}: the analysis ended before strobe {len(decisions)}")
            paused = self._timed(self.session.resume, stop, pause=decision_time(len(decisions)))
        self.check_tester(table, levels, len(decisions))
        self._count()
        return Run(self.corner, table, SETTLED), decisions

    def code_run(self, code, trim):
        self.set_code(code)
        self.set_trim(trim)
        self.set_ladder([])
        stop = (CODE_SETTLED + WINDOW + CODE_TAIL) * PERIOD
        self._timed(self.session.transient, STEP, stop, MAX_STEP)
        table = self.session.table(self.VECTORS + [net for net, _ in PLATES.values()])
        self._count()
        return Run(self.corner, table, CODE_SETTLED, code)


class Run:
    def __init__(self, corner, table, settled, code=FULL_CODE):
        time = table["time"]
        self.corner = corner
        self.code = code
        self.table = table
        self.start = settled * PERIOD
        self.stop = self.start + WINDOW * PERIOD
        self.pout = measure.mean(time, table["out"] ** 2 / 50, self.start, self.stop)
        self.p_vdd = -corner.vdd * measure.mean(time, table["vvdd#branch"], self.start, self.stop)
        self.p_vdd2 = -corner.vdd2 * measure.mean(time, table["vvdd2#branch"], self.start, self.stop)
        self.p_vdrv = -corner.vdrv * measure.mean(time, table["vvdrv#branch"], self.start, self.stop)
        output = measure.phasor(time, table["out"], CARRIER, self.start, WINDOW)
        clock = measure.phasor(time, table["carrier_source"], CARRIER, self.start, WINDOW)
        self.amplitude = abs(output)
        self.phase = math.degrees(math.atan2((output / clock).imag, (output / clock).real))

    @property
    def p_total(self):
        return self.p_vdd + self.p_vdd2 + self.p_vdrv

    @property
    def drain_efficiency(self):
        supply = self.p_vdd + self.p_vdd2
        if not supply > 0:
            raise measure.MeasureError(f"drain power {supply} W is not positive")
        return 100 * self.pout / supply

    def plate_centres(self):
        """Centre of each saved plate that this code enables, against the carrier's rising edge."""
        enable_bits, high_bits = enables(self.code)
        centres = {}
        for unit, (net, bit) in PLATES.items():
            if not enable_bits[bit]:
                continue
            supply = self.corner.vdd2 if high_bits[bit] else self.corner.vdd
            if net not in self.table:
                raise measure.MeasureError(f"plate {net} was not read")
            centres[unit] = measure.plate_centre(self.table["time"], self.table[net], supply / 2,
                                                 self.table["carrier_source"], self.corner.vdrv / 2,
                                                 self.start, self.stop, PERIOD)
        return centres


def procedure_and_scan(bench):
    procedure = measure.TrimProcedure(THRESHOLD_FLOOR, THRESHOLD_COARSE_STEP, THRESHOLD_FINE_STEP)
    scan = {}
    strobes_spent = 0
    for trim in range(8):
        run, decisions = bench.trim_run(trim, procedure.ladder(0, MOST_STROBES))
        strobes_spent += measure.strobes_needed(decisions)
        procedure.record(trim, decisions)
        scan[trim] = run
    if procedure.best_code is None:
        raise measure.MeasureError("the ladder starts above every trim code's detector level")
    return procedure.best_code, scan, strobes_spent


def best_trim(scan):
    return max(scan, key=lambda trim: scan[trim].pout)


def scan_figures(picked, scan, strobes_spent):
    best = best_trim(scan)
    figures = [f"p_trim{trim}_dbm = {measure.dbm(run.pout):.3f}" for trim, run in sorted(scan.items())]
    figures.append(f"picked_trim = {picked}")
    figures.append(f"best_trim = {best}")
    figures.append(f"strobes = {strobes_spent}")
    figures.append(f"trim_loss_db = {measure.dbm(scan[best].pout) - measure.dbm(scan[picked].pout):.3f}")
    return figures


def code_figures(corner, codes, nominal, best_full=None):
    """Figures of the code runs at the picked trim, all from the same window, and at tt full code at the best trim."""
    needed = [FULL_CODE] + INL_CODES + (TYPICAL_CODES if nominal else [])
    missing = [code for code in needed if code not in codes]
    if missing:
        raise measure.MeasureError(f"codes {missing} were not run")
    if nominal and best_full is None:
        raise measure.MeasureError("full code at the best trim code was not run")
    full = codes[FULL_CODE]
    figures = [f"pout_dbm = {measure.dbm(full.pout):.3f}",
               f"de_pct = {full.drain_efficiency:.2f}",
               f"ptotal_mw = {full.p_total * 1e3:.2f}",
               f"pvdrv_mw = {full.p_vdrv * 1e3:.2f}"]

    # back-off efficiency
    for label, code in BACKOFF_CODES.items():
        figures.append(f"de_ratio_{label} = {codes[code].drain_efficiency / full.drain_efficiency:.3f}")
        figures.append(f"de_{code}_pct = {codes[code].drain_efficiency:.2f}")

    # amplitude INL against the line through full code
    for code in sorted(codes):
        figures.append(f"amplitude_{code}_mv = {codes[code].amplitude * 1e3:.2f}")
    inl = {code: measure.inl_lsb(code, codes[code].amplitude, full.amplitude) for code in needed[1:]}
    for code in sorted(inl):
        figures.append(f"inl_{code}_lsb = {inl[code]:.3f}")
    figures.append(f"inl_max_lsb = {measure.largest_magnitude(list(inl.values())):.3f}")
    ratio = measure.ratio_error_pct(full.amplitude, codes[63].amplitude, corner.vdd, corner.vdd2)
    figures.append(f"ratio_error_pct = {ratio:.2f}")

    # phase, and AM-PM from an eighth of full scale at tt
    for code in sorted(codes):
        figures.append(f"phase_{code}_deg = {codes[code].phase:.2f}")
    if nominal:
        figures.append(f"pout_best_dbm = {measure.dbm(best_full.pout):.3f}")
        figures.append(f"de_best_pct = {best_full.drain_efficiency:.2f}")
        figures.append(f"ptotal_best_mw = {best_full.p_total * 1e3:.2f}")
        figures.append(f"ampm_deg = {measure.phase_spread([codes[code].phase for code in AMPM_CODES]):.2f}")

        # plate-crossing centres under the real load
        centres = []
        for code in PLATE_CODES:
            for unit, centre in sorted(codes[code].plate_centres().items()):
                figures.append(f"plate_{unit}_{code}_ps = {centre * 1e12:.2f}")
                centres.append(centre)
        figures.append(f"plate_shift_ps = {measure.spread_on_circle(centres, PERIOD) * 1e12:.2f}")
    return figures


def main():
    corner = Corner(os.environ)
    nominal = corner.name == "tt"
    start_cpu = simulator.cpu_seconds()

    with simulator.Simulator(os.path.join(corner.folder, "ngspice.log")) as session:
        bench = Bench(corner, session)
        setup_cpu = simulator.cpu_seconds() - start_cpu

        # procedure and best-code scan
        picked, scan, strobes_spent = procedure_and_scan(bench)

        # Codes at the picked trim, each from its own analysis. Seeded runs judge only the trim loss.
        codes = {}
        best_full = None
        if not corner.seed:
            for code in [FULL_CODE] + INL_CODES + (TYPICAL_CODES if nominal else []):
                codes[code] = bench.code_run(code, picked)

            # Total power is bounded on every code the procedure may pick, the best one included.
            if nominal:
                best = best_trim(scan)
                best_full = codes[FULL_CODE] if best == picked else bench.code_run(FULL_CODE, best)

    figures = scan_figures(picked, scan, strobes_spent)
    if not corner.seed:
        figures += code_figures(corner, codes, nominal, best_full)
    figures.append(f"carrier_cycles = {bench.cycles:.1f}")
    figures.append(f"analyses = {bench.analyses}")
    figures.append(f"setup_cpu_seconds = {setup_cpu:.1f}")
    figures.append(f"cpu_seconds = {simulator.cpu_seconds() - start_cpu:.1f}")
    figures.append(f"peak_memory_mb = {simulator.peak_memory_mb():.0f}")
    figures.append(f"cpu_seconds_per_cycle = {bench.analysis_cpu_seconds / bench.cycles:.2f}")
    # Figures go out only once every analysis has passed, so a run that stops early prints none.
    print("\n".join(figures))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, simulator.SimulatorError) as error:
        sys.exit(f"pa: {error}")
