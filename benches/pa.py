"""Trim search, full-code and back-off figures of the whole macro on transistors.

Each trim code gets one run at full code. The run gives the output power of
that code (the best-code scan) and the comparator's answers against the
tester's threshold ladder (the procedure), so both come from the same eight
runs. Codes 89 and 63, and at the nominal typical run codes 16 and 32, are then
run at the trim code that the procedure picked.
"""

import math
import os
import resource
import subprocess
import sys

import measure

CARRIER = 2.4e9
PERIOD = 1 / CARRIER
ROOT = os.getcwd()
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STANDARD_CELLS = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Run timing, in carrier cycles
SETTLED = 4            # full code settled, power window of the trim runs starts here
CODE_SETTLED = 6       # back-off codes settle later than full code after start-up
WINDOW = 2             # cycles in the power and phase windows
DETECTOR_RESET_END = 1
FIRST_STROBE = 7
STROBE_CYCLES = 2
FIRST_CODE_STROBES = 12
LATER_STROBES = 1
MORE_STROBES = 4

# Tester threshold ladder. The coarse steps span the detector's full-code level
# from ss_cold (about 0.33 V) to ff_hot (about 0.47 V).
THRESHOLD_FLOOR = 0.28
THRESHOLD_COARSE_STEP = 0.020
THRESHOLD_FINE_STEP = 0.010

FULL_CODE = 126
BACKOFF_CODES = {"3db": 89, "6db": 63}
AMPM_CODES = [16, 32, 63, 126]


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
        self.cycles = 0
        self.cpu_seconds = 0.0


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(6, -1, -1)]


def strobe_times(count):
    return [(FIRST_STROBE + STROBE_CYCLES * index) * PERIOD for index in range(count)]


def threshold_wave(levels):
    """PWL of the ladder: each step is set one cycle before its strobe."""
    points = [(0.0, levels[0])]
    for level, strobe in zip(levels, strobe_times(len(levels))):
        change = strobe - PERIOD
        points.append((change, points[-1][1]))
        points.append((change + 20e-12, level))
    return " ".join(f"{time:.6g} {level:.5f}" for time, level in points)


def strobe_wave(count):
    points = [(0.0, 0.0)]
    for strobe in strobe_times(count):
        points += [(strobe, 0.0), (strobe + 30e-12, 1.0), (strobe + PERIOD, 1.0), (strobe + PERIOD + 30e-12, 0.0)]
    return " ".join(f"{time:.6g} {level:g}" for time, level in points)


def harness(folder):
    """The decoder harness, its images linked into the run folder.

    ngspice lowers the case of d_cosim's arguments, so the images are reached
    through lower-case links beside the deck.
    """
    with open(os.path.join(ROOT, "benches", "harness_digital.spice")) as handle:
        text = handle.read()
    for image in ("lynsa_decoder", "staircase", "chip"):
        target = os.path.join(ROOT, "build", "tb", f"{image}.vvp")
        if not os.path.isfile(target):
            raise measure.MeasureError(f"{target} is missing, run make decoder")
        link = os.path.join(folder, f"cosim_{image}.vvp")
        if not os.path.islink(link):
            os.symlink(target, link)
        text = text.replace(f"$ROOT/build/tb/{image}.vvp", f"cosim_{image}.vvp")
    if "$ROOT" in text:
        raise measure.MeasureError("harness_digital.spice names a file this bench does not link")
    path = os.path.join(folder, "harness_digital.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def deck(corner, name, code, trim, levels, cycles):
    bits = range(16, -1, -1)
    enables = " ".join(f"en{bit}" for bit in bits)
    highs = " ".join(f"hi{bit}" for bit in bits)
    code_sources = "\n".join(
        f"vcode{6 - index} code{6 - index} 0 {value * corner.vdrv}" for index, value in enumerate(code_bits(code)))
    trim_sources = "\n".join(
        f"vtrim{bit} trim_source{bit} 0 {((trim >> bit) & 1) * corner.vdrv}\nrtrim{bit} trim_source{bit} trim{bit} 1k"
        for bit in range(3))
    saves = "out carrier_source cmpo vvdd#branch vvdd2#branch vvdrv#branch"
    strobe_lines = ""
    if levels:
        strobe_lines = f"""vstrobe strobe_source 0 pwl({strobe_wave(len(levels)).replace(' 1 ', f' {corner.vdrv} ')})
rstrobe strobe_source cmpck 50
vthreshold threshold_source 0 pwl({threshold_wave(levels)})
rthreshold threshold_source thr 200"""
    else:
        strobe_lines = "vstrobe cmpck 0 0\nvthreshold thr 0 0.6"
    return f"""Lynsa pa run {name}: code {code}, trim {trim}
.include {corner.header}
.include {corner.netlist}
.include {STANDARD_CELLS}
.include {harness(corner.folder)}
.include {ROOT}/spice/lynsa_pa.spice
.include {ROOT}/spice/lynsa_load.spice
.options num_threads=1

* supplies
vvdd vdd 0 {corner.vdd}
vvdd2 vdd2 0 {corner.vdd2}
vvdrv vdrv 0 {corner.vdrv}

* phase clock through 50 ohm
vcarrier carrier_source 0 pulse(0 {corner.vdrv} 0 25p 25p {PERIOD / 2 - 25e-12:.6g} {PERIOD:.6g})
rcarrier carrier_source ckin 50

* decoder: reset on the first code clock edge, the code loaded on the second
{code_sources}
vcode_clock clkc 0 pwl(0 0 0.1n 0 0.15n {corner.vdrv} 0.2n {corner.vdrv} 0.25n 0 0.3n 0 0.35n {corner.vdrv})
vreset rstn 0 pwl(0 0 0.22n 0 0.27n {corner.vdrv})
xdecoder clkc rstn code6 code5 code4 code3 code2 code1 code0 {enables} {highs} vdrv 0 lynsa_decoder_cosim

* tester
{trim_sources}
vdetector_reset pdrst_source 0 pwl(0 {corner.vdrv} {DETECTOR_RESET_END * PERIOD:.6g} {corner.vdrv} {DETECTOR_RESET_END * PERIOD + 30e-12:.6g} 0)
rdetector_reset pdrst_source pdrst 50
{strobe_lines}

* macro and output network
xpa {enables}
+ {highs}
+ ckin trim2 trim1 trim0 pdrst cmpck thr cmpo top out vdd vdd2 vdrv 0 lynsa_pa
xload top out 0 lynsa_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saves}
tran 1p {cycles * PERIOD + 10e-12:.6g} 0 5p
if length(time) lt 10
  quit 1
end
wrdata {name}.txt v(out) v(carrier_source) v(cmpo) vvdd#branch vvdd2#branch vvdrv#branch
quit 0
.endc
.end
"""


def simulate(corner, name, code, trim, levels=()):
    strobes = len(levels)
    cycles = CODE_SETTLED + WINDOW if not strobes else FIRST_STROBE + STROBE_CYCLES * strobes
    corner.cycles += cycles
    path = os.path.join(corner.folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck(corner, name, code, trim, levels, cycles))
    log = os.path.join(corner.folder, f"{name}.log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=corner.folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    corner.cpu_seconds += after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice failed on {name}, see {log}")
    table = measure.read_table(os.path.join(corner.folder, f"{name}.txt"))
    return Run(corner, table, strobes)


class Run:
    def __init__(self, corner, table, strobes):
        time = table["time"]
        start = (SETTLED if strobes else CODE_SETTLED) * PERIOD
        stop = start + WINDOW * PERIOD
        self.pout = measure.mean(time, table["v(out)"] ** 2 / 50, start, stop)
        self.p_vdd = -corner.vdd * measure.mean(time, table["vvdd#branch"], start, stop)
        self.p_vdd2 = -corner.vdd2 * measure.mean(time, table["vvdd2#branch"], start, stop)
        self.p_vdrv = -corner.vdrv * measure.mean(time, table["vvdrv#branch"], start, stop)
        output = measure.phasor(time, table["v(out)"], CARRIER, start, WINDOW)
        clock = measure.phasor(time, table["v(carrier_source)"], CARRIER, start, WINDOW)
        self.phase = math.degrees(math.atan2((output / clock).imag, (output / clock).real))
        # The comparator's answer is read just before the next strobe.
        self.decisions = [measure.value_at(time, table["v(cmpo)"], strobe + (STROBE_CYCLES - 0.1) * PERIOD)
                          > corner.vdrv / 2 for strobe in strobe_times(strobes)]

    @property
    def drain_efficiency(self):
        supply = self.p_vdd + self.p_vdd2
        if not supply > 0:
            raise measure.MeasureError(f"drain power {supply} W is not positive")
        return 100 * self.pout / supply


def main():
    corner = Corner(os.environ)
    nominal = corner.name == "tt" and not corner.seed

    # procedure and best-code scan
    procedure = measure.TrimProcedure(THRESHOLD_FLOOR, THRESHOLD_COARSE_STEP, THRESHOLD_FINE_STEP)
    scan = {}
    strobes_spent = 0
    for trim in range(8):
        count = FIRST_CODE_STROBES if procedure.best_code is None else LATER_STROBES
        run = simulate(corner, f"trim{trim}", FULL_CODE, trim, procedure.ladder(0, count))
        decisions = run.decisions
        while all(decisions):
            # a code above the best needs a longer ladder: run again from where it stopped
            more = simulate(corner, f"trim{trim}_from{len(decisions)}", FULL_CODE, trim,
                            procedure.ladder(len(decisions), MORE_STROBES))
            decisions = decisions + more.decisions
        strobes_spent += measure.strobes_needed(decisions)
        procedure.record(trim, decisions)
        scan[trim] = run
    if procedure.best_code is None:
        raise measure.MeasureError("the ladder starts above every trim code's detector level")

    picked = procedure.best_code
    best = max(scan, key=lambda trim: scan[trim].pout)
    full = scan[picked]
    for trim, run in scan.items():
        print(f"p_trim{trim}_dbm = {measure.dbm(run.pout):.3f}")
    print(f"picked_trim = {picked}")
    print(f"best_trim = {best}")
    print(f"strobes = {strobes_spent}")
    print(f"trim_loss_db = {measure.dbm(scan[best].pout) - measure.dbm(full.pout):.3f}")
    print(f"pout_dbm = {measure.dbm(full.pout):.3f}")
    print(f"de_pct = {full.drain_efficiency:.2f}")
    print(f"ptotal_mw = {(full.p_vdd + full.p_vdd2 + full.p_vdrv) * 1e3:.2f}")
    print(f"pvdrv_mw = {full.p_vdrv * 1e3:.2f}")

    # back-off efficiency at the picked trim code
    backoff = {}
    for label, code in BACKOFF_CODES.items():
        backoff[code] = simulate(corner, f"code{code}", code, picked)
        print(f"de_ratio_{label} = {backoff[code].drain_efficiency / full.drain_efficiency:.3f}")
        print(f"de_{code}_pct = {backoff[code].drain_efficiency:.2f}")

    # AM-PM from an eighth of full scale, nominal typical run only
    if nominal:
        phases = {FULL_CODE: full.phase, 63: backoff[63].phase}
        for code in AMPM_CODES:
            if code not in phases:
                phases[code] = simulate(corner, f"code{code}", code, picked).phase
        for code in AMPM_CODES:
            print(f"phase_{code}_deg = {phases[code]:.2f}")
        print(f"ampm_deg = {measure.phase_spread([phases[code] for code in AMPM_CODES]):.2f}")
    print(f"carrier_cycles = {corner.cycles}")
    print(f"cpu_seconds_per_cycle = {corner.cpu_seconds / corner.cycles:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"pa: {error}")
