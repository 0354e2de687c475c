"""Whole-buffer transients for the command benches: signoff's inputs, stimulus schedules, decks."""

import os
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import charge, spice

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 62.5e-6
EDGE = 5e-9
SOURCE_LOW, SOURCE_HIGH = 1e3, 10e6

# Benches that measure volts and microseconds carry no charge budget. They take looser tolerances, and
# 1 TOhm from every node to ground (1 pA at 1 V), which got them past time-step stalls.
VOLTAGE_OPTIONS = "reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-15 rshunt=1e12"

# The input-current benches add KLU to signoff's options: the same time points at 9 % less CPU time. It is
# not set for every run, because with it the integrator's operating point at ss_cold and the 1 ms power-up
# at tt failed.
CHARGE_OPTIONS = "klu"


class BenchError(RuntimeError):
    pass


@dataclass
class Inputs:
    """What signoff hands a command bench."""

    header: Path
    netlist: Path
    folder: Path
    vdd: float
    vlogic: float
    corner: str

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VLOGIC")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError(f"run this bench through signoff: {', '.join(missing)} not set")
        return cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
                   float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VLOGIC"]), os.environ.get("SIGNOFF_CORNER", ""))

    def deck(self, title, body):
        return (f"{title}\n.include {self.header}\n.include {self.netlist}\n.include {ROOT}/cells/ourazb.spice\n"
                f"{body}\n.end\n")

    def simulate(self, name, title, body, seconds=3000):
        return spice.run(self.deck(title, body), self.folder, name, seconds)

    def session(self, name, title, body, seconds=3000):
        return spice.Session(self.deck(title, body), self.folder, name, seconds)


MARK = 0.28    # a paused run resumes with new events only after the next of these points in each period
ALTER_POINTS = 480   # ngspice's alter refused a PWL vector of 495 points ("too many args")


@dataclass
class Schedule:
    """Bench stimuli of one transient, period by period. Times are whole periods from t = 0, and the
    clock rises at the start of each period. Levels hold from their start to the next change."""

    periods: int = 0
    code: list = field(default_factory=list)      # (period, code)
    hold: list = field(default_factory=list)      # (period, 0 or 1)
    vin: list = field(default_factory=list)       # (period, volts)
    source: list = field(default_factory=list)    # (period, 0 for 1 kOhm, 1 for 10 MOhm)
    strobe: list = field(default_factory=list)    # (period, 0 or 1)
    swap: list = field(default_factory=list)      # (period, 0 or 1)
    stopped_from: int = None                      # the clock stays low from this period on
    stops: list = field(default_factory=list)     # (first, last + 1) periods with the clock held low
    # A point on every source at MARK of each period. ngspice takes a paused source's next breakpoint from
    # the points it had when it paused, so an edge that `alter` adds is only resolved after such a point.
    marks: bool = False

    def add(self, name, period, value):
        getattr(self, name).append((period, value))

    def _steps(self, changes, at, level):
        """PWL points of a stepped level: each change at (period + at) with EDGE ramps. A level not set at
        period 0 starts at 0."""
        changes = sorted(changes)
        if not changes or changes[0][0] > 0:
            changes.insert(0, (-at, 0))
        points = []
        for period, value in changes:
            time = (period + at) * PERIOD
            if points:
                points.append((time, points[-1][1]))
                time += EDGE
            points.append((time, level(value)))
        return points

    def _marked(self, points):
        if not self.marks:
            return points
        times, values = np.array(points).T
        marks = (np.arange(self.periods + 1) + MARK) * PERIOD
        marks = marks[np.min(np.abs(marks[:, None] - times[None, :]), axis=1) > 2 * EDGE]
        return sorted([*points, *zip(marks, np.interp(marks, times, values))])

    @staticmethod
    def _text(points):
        return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)

    def code_points(self, bit, vlogic):
        return self._text(self._marked(self._steps(self.code, 0.25, lambda code: vlogic * ((code >> bit) & 1))))

    def running(self, period):
        if self.stopped_from is not None and period >= self.stopped_from:
            return False
        return not any(first <= period < end for first, end in self.stops)

    def clock(self, vlogic):
        points = [(0.0, 0.0)]
        for period in range(self.periods):
            if self.running(period):
                start = period * PERIOD
                points += [(start + 2e-9, 0.0), (start + 2e-9 + EDGE, vlogic), (start + PERIOD / 2, vlogic),
                           (start + PERIOD / 2 + EDGE, 0.0)]
        if len(points) == 1:
            points.append((self.periods * PERIOD, 0.0))
        return self._text(self._marked(points))

    def clock_gate(self):
        """1 while the clock runs, 0 while it is held low. The gate moves a quarter period before a period
        starts, while the clock is low."""
        changes, running = [(0, 1.0 if self.running(0) else 0.0)], self.running(0)
        for period in range(1, self.periods):
            if self.running(period) != running:
                running = self.running(period)
                changes.append((period - 0.5, 1.0 if running else 0.0))
        return self._text(self._marked(self._steps(changes, 0.25, float)))

    def waveforms(self, vlogic):
        """The PWL text of each stimulus source, by source name. With marks the clock is a pulse train
        behind a gate, because `alter` takes at most about 490 points of a PWL source."""
        shapes = {"vclockgate": self.clock_gate()} if self.marks else {"vclock": self.clock(vlogic)}
        for bit in range(5):
            shapes[f"vtrim{bit}"] = self.code_points(bit, vlogic)
        for name in ("hold", "strobe", "swap"):
            shapes[f"v{name}"] = self._text(self._marked(self._steps(getattr(self, name), 0.25, lambda level: vlogic * level)))
        shapes["vsource"] = self._text(self._marked(self._steps(self.vin, 0.25, float)))
        shapes["vselect"] = self._text(self._marked(self._steps(self.source, 0.25, lambda high: 1.0 - high)))
        return shapes

    def alter_all(self, vlogic):
        """Control commands that hand a paused transient every stimulus of this schedule."""
        return [f"alter @{name}[pwl] = [ {points} ]" for name, points in self.waveforms(vlogic).items()]

    def sources(self, vlogic):
        """Deck lines for the clock, trim code, hold, input level and source impedance."""
        shapes = self.waveforms(vlogic)
        if self.marks:
            lines = [f"vclocktrain clocktrain 0 pulse(0 {vlogic:g} 2n {EDGE:g} {EDGE:g} {PERIOD / 2 - 2e-9 - EDGE:.9g} {PERIOD:g})",
                     f"vclockgate clockgate 0 pwl({shapes['vclockgate']})",
                     "bclock clocksource 0 v=v(clocktrain)*v(clockgate)", "rclock clocksource clk 1k"]
        else:
            lines = [f"vclock clocksource 0 pwl({shapes['vclock']})", "rclock clocksource clk 1k"]
        # Codes change a quarter period in, inside ph1, while the dummy drivers sit in reset.
        for bit in range(5):
            lines.append(f"vtrim{bit} trimsource{bit} 0 pwl({shapes[f'vtrim{bit}']})")
            lines.append(f"rtrim{bit} trimsource{bit} trim{bit} 1k")
        for name in ("hold", "strobe", "swap"):
            lines.append(f"v{name} {name}source 0 pwl({shapes[f'v{name}']})")
            lines.append(f"r{name} {name}source {name} 1k")
        lines.append(f"vsource source 0 pwl({shapes['vsource']})")
        # 1 kOhm in parallel while select is 1
        lines.append(f"vselect select 0 pwl({shapes['vselect']})")
        lines.append(f"rsource_high source in {SOURCE_HIGH:g}")
        # A conductance scaled by select, not an ngspice switch: the switch element stalled the time step.
        lines.append(f"bsource_low source in i=v(select)*v(source,in)/{SOURCE_LOW * SOURCE_HIGH / (SOURCE_HIGH - SOURCE_LOW):.6g}")
        return lines


BUFFER = """
* SUPPLIES
* Every run starts from a 1 us supply ramp, so the bias, the start-up gating and the loop start as in use.
vsupply vdd 0 pwl(0 0 1u {{vdd}})
vlogicsupply vlogic 0 pwl(0 0 1u {{vlogic}})

* STIMULI
{sources}
cdecision decision 0 50f
cload out 0 20p

xdut vdd vlogic 0 in out clk trim4 trim3 trim2 trim1 trim0 hold strobe swap decision ourazb

* CHARGE METER
* The meter integrates the source's current with the simulator's own integration, so the charges of every
* clocked capacitance cancel exactly over a whole period and only net charge remains (1 V per pC).
fmeter qm 0 vsource 1
cmeter qm 0 1p
rmeter qm 0 1e15
.ic v(qm)=0
"""


class Paused:
    """A whole-buffer transient in an ngspice session that stops a little after the quarter point of chosen
    periods, so that what follows a window is planned from what the run has shown. The schedule may be
    changed while the run is paused, from the next mark on."""

    def __init__(self, session, schedule, vlogic, saved, trace="paused.raw"):
        if not schedule.marks:
            raise BenchError("a paused run needs a schedule with marks")
        self.session, self.schedule, self.vlogic, self.saved, self.trace = session, schedule, vlogic, saved, trace
        self.sent = self._shapes()
        self.stopped_at = None

    def _shapes(self):
        shapes = {name: np.array(text.split(), float).reshape(-1, 2) for name, text in self.schedule.waveforms(self.vlogic).items()}
        if (longest := max(len(points) for points in shapes.values())) > ALTER_POINTS:
            raise BenchError(f"a source has {longest} PWL points, more than `alter` takes ({ALTER_POINTS})")
        return shapes

    def _check(self, shapes):
        """The first time at which any source would change against what the run was started or last
        altered with; it must lie past the next mark."""
        mark = (np.floor(self.stopped_at / PERIOD - MARK) + 1 + MARK) * PERIOD
        for name, points in shapes.items():
            old = self.sent[name]
            times = np.union1d(points[:, 0], old[:, 0])
            differs = np.abs(np.interp(times, *points.T) - np.interp(times, *old.T)) > 1e-9
            if differs.any():
                first = times[max(np.argmax(differs) - 1, 0)]
                if first < mark * (1 - 1e-9):
                    raise BenchError(f"{name} would change at {first:.6g} s, before the next mark at {mark:.6g} s")

    def run_to(self, period):
        """Simulate to just past (period + 0.25) periods, taking any change of the schedule, and return the
        traces so far."""
        stop = (period + MARK - 0.02) * PERIOD
        names = vectors(self.saved)
        if self.stopped_at is None:
            commands = [f"save {names}", f"stop when time > {stop:.9g}", transient(self.schedule)]
        else:
            if stop <= self.stopped_at:
                raise BenchError(f"the run already stands at {self.stopped_at:.6g} s")
            shapes = self._shapes()
            self._check(shapes)
            changed = [line for line, name in zip(self.schedule.alter_all(self.vlogic), shapes)
                       if not np.array_equal(shapes[name], self.sent[name])]
            self.sent = shapes
            commands = ["delete all", *changed, f"stop when time > {stop:.9g}", "resume"]
        self.session.command(*commands, "set filetype=binary", f"write {self.trace} {names}")
        self.stopped_at = stop
        time, data = charge.load_raw(self.session.path.parent / self.trace, self.saved)
        return time, {name: data[:, index] for index, name in enumerate(self.saved)}


def buffer_netlist(schedule, vlogic, options=None):
    body = BUFFER.format(sources="\n".join(schedule.sources(vlogic)))
    return f".option {options}\n" + body if options else body


def vectors(saved):
    return " ".join(f"v({node})" for node in saved)


def transient(schedule, tstep=0.5e-6):
    return f"tran {tstep:.3g} {schedule.periods * PERIOD:.9g} uic"


def buffer_deck(schedule, vlogic, saved, options=None, tstep=0.5e-6):
    control = f"""
.control
save {vectors(saved)}
{transient(schedule, tstep)}
wrdata traces.txt {vectors(saved)}
.endc
"""
    return buffer_netlist(schedule, vlogic, options) + control


def traces(folder, saved, name="traces.txt"):
    columns = charge.load_trace(Path(folder) / name, columns=2 * len(saved))
    time, data = columns
    return time, {name: data[:, 2 * index] for index, name in enumerate(saved)}


def window_charges(time, meter_volts, first, count):
    """Net charge of each period from `first`, windows from mid ph1 to mid ph1."""
    return charge.charge_per_period(time, meter_volts * 1e-12, (first + 0.25) * PERIOD, PERIOD, count)


def period_currents(time, meter_volts, first, count):
    """Current of each of `count` periods from `first`, in pA."""
    return window_charges(time, meter_volts, first, count) / PERIOD * 1e12


def current_pa(time, meter_volts, first, count):
    return float(np.mean(window_charges(time, meter_volts, first, count)) / PERIOD * 1e12)


def settled_pa(time, meter_volts, first):
    """Current of the three periods from `first`, which must be in steady state."""
    return charge.settled_pa(time, meter_volts * 1e-12, (first + 0.25) * PERIOD, PERIOD)


def run_main(main, name):
    """Run a command bench's main; a failed simulation or measurement exits non-zero with its reason. The
    CPU seconds of its simulations are printed either way."""
    try:
        main()
    except (BenchError, charge.MeasurementError, spice.SimulationError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {used.ru_utime + used.ru_stime:.0f}")
