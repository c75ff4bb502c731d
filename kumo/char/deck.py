"""One ngspice deck for one cell at one corner: the circuit once, then every table point in its control block."""

from dataclasses import dataclass, field

from kumo import spice

# Delay at 50 %, slew between 20 % and 80 %, both of the swing.
DELAY_SHARE = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
# A slew index is the 20 % to 80 % time of a straight ramp, so the whole ramp is longer by 1 / 0.6.
RAMP_PER_SLEW = 1 / (SLEW_HIGH - SLEW_LOW)
# A disable arc holds PAD at this share of VPWR by a source, and ends when the driver's current into that
# source has fallen to RELEASE_SHARE of its value before OE falls.
HOLD_SHARE = 0.5
RELEASE_SHARE = 0.1
# The data input of a three-state driver: its level sets the edge of each enable and disable point.
DATA = "A"
EDGES = ("rise", "fall")

START_NS = 0.5  # first input edge
RELEASE_NS = 0.3  # the precharge switch opens
CAPACITANCE_SLEW_NS = 0.2
CAPACITANCE_SETTLE_NS = 2.0  # least time after each ramp, for a pin with no output behind it
STEPS_PER_TRANSIENT = 1000  # the largest step is this fraction of the end time
LEAKAGE_GMIN = 1e-15
TRANSIENT_GMIN = 1e-12
# Internal energy is the small difference of the supply's charge and the load's, and at the default reltol of
# 1e-3 it came out 20 % low into 5 pF and unevenly over the loads. 1e-4 costs about 13 % more time.
RELTOL = 1e-4
# Transients of a netlist with at least KLU_RESISTORS resistors run on ngspice's KLU solver instead of Sparse 1.3,
# 2 to 3.3 times faster on ku_txoe_8 and ku_txoe_16. On the smaller netlists it saved a third at most and moved an
# energy of ku_txoe_4 by 2.1 %, and the leakage points keep Sparse, because at ss their figures lie below
# ngspice's abstol and shifted by up to 20 % with the solver (doc/characterisation.rst, section Run time).
KLU_RESISTORS = 500
# An output held through its closed switch (1 ohm) hides the off devices' current from the node's voltage, and at
# ngspice's default abstol of 1 pA the operating point stops with that current unsolved: ku_txoe_8 at
# ss_n40C_1v60 with A = 1 and OE = 0 read 0.0732 pA where PAD held by a source gives 0.719 pA. The held states
# are solved at HELD_ABSTOL, as the sleep bench runs, and the other points keep the default.
HELD_ABSTOL = 1e-16
DEFAULT_ABSTOL = 1e-12
SWITCH = ".model kumo_switch sw vt=0.5 vh=0.1 ron=1 roff=1e18"


@dataclass(frozen=True)
class Point:
    kind: str  # leakage, capacitance, input_power, combinational, three_state_enable or three_state_disable
    arc: object = None  # an Arc, or the InputPower of an input_power point
    slew: float = 0.0  # ns
    load: float = 0.0  # pF; none on a disable point, whose PAD is held by a source
    edge: str = ""  # rise or fall, for enable and disable points
    pin: str = ""  # capacitance
    state: dict = field(default_factory=dict)  # leakage and capacitance

    def label(self):
        levels = " ".join(f"{pin}={level}" for pin, level in self.state.items())
        if self.kind == "leakage":
            return f"leakage {levels}"
        if self.kind == "capacitance":
            return f"capacitance of {self.pin}" + (f" with {levels}" if levels else "")
        if self.kind == "input_power":
            side = " ".join(f"{pin}={level}" for pin, level in self.arc.side.items())
            return f"internal power of {self.arc.pin} with {side}, slew {self.slew:g} ns"
        edge = f" {self.edge}" if self.edge else ""
        where = f"PAD held at {HOLD_SHARE:g} VPWR" if self.kind == "three_state_disable" else f"load {self.load:g} pF"
        return f"{self.arc.related} to {self.arc.output} {self.kind}{edge}, slew {self.slew:g} ns, {where}"


def points(setup):
    """Every point of the cell's session: leakage first, then pin capacitances and input power, then the arcs'
    tables. A disable point has no load, since its PAD is held by a source."""
    result = [Point("leakage", state=state) for state in setup.states]
    result += [Point("capacitance", pin=pin, state=state) for pin, states in setup.capacitance.items()
               for state in states]
    result += [Point("input_power", power, slew) for power in setup.input_power for slew in power.slews]
    for arc in setup.arcs:
        if arc.kind == "combinational":
            result += [Point(arc.kind, arc, slew, load) for slew in arc.slews for load in arc.loads]
        elif arc.kind == "three_state_enable":
            result += [Point(arc.kind, arc, slew, load, edge) for slew in arc.slews for load in arc.loads
                       for edge in EDGES]
        else:
            result += [Point(arc.kind, arc, slew, edge=edge) for slew in arc.slews for edge in EDGES]
    return result


def _pulse(low, high, start_ns=0.0, ramp_ns=1e-3, width_ns=1e6):
    return f"[ {low:g} {high:g} {start_ns * 1e-9:g} {ramp_ns * 1e-9:g} {ramp_ns * 1e-9:g} {width_ns * 1e-9:g} 1 ]"


def _level(setup, vdd, state):
    return {pin: vdd * state.get(pin, 0) for pin in setup.inputs}


class Deck:
    """The control lines of each point, and the names that each point echoes."""

    def __init__(self, cell, setup, corner, klu=False, reltol=RELTOL):
        self.cell, self.setup, self.corner, self.klu, self.reltol = cell, setup, corner, klu, reltol
        self.vdd = corner.vdd
        self.switched = tuple(setup.three_state) + tuple(
            pin for pin in setup.capacitance if pin not in setup.inputs and pin not in setup.three_state)

    # CIRCUIT
    def circuit(self, netlist):
        setup = self.setup
        lines = [f"* kumo characterisation of {self.cell} at {self.corner.name}",
                 *spice.model_lines(self.corner.process),
                 f".temp {self.corner.temp:g}",
                 f".include {netlist}",
                 f"xdut {' '.join(setup.ports)} {self.cell}",
                 f"vvpwr VPWR 0 {self.vdd:g}",
                 "vvgnd VGND 0 0"]
        lines += [f"v_{pin} {pin} 0 pulse(0 0 0 1p 1p 1 2)" for pin in setup.inputs]
        lines += [f"c_{pin} {pin} 0 1e-18" for pin in setup.outputs]
        for pin in self.switched:
            lines += [f"s_pre_{pin} {pin} pre_{pin} ctl_{pin} 0 kumo_switch",
                      f"v_pre_{pin} pre_{pin} 0 pulse(0 0 0 1p 1p 1 2)",
                      f"v_ctl_{pin} ctl_{pin} 0 pulse(0 0 0 1p 1p 1 2)"]
        if self.switched:
            lines.append(SWITCH)
        return lines

    def saved(self):
        setup = self.setup
        nodes = [f"v({pin})" for pin in (*setup.inputs, *setup.outputs, *self.switched)]
        currents = ["i(vvpwr)", *(f"i(v_{pin})" for pin in setup.inputs), *(f"i(v_pre_{pin})" for pin in self.switched)]
        return "save " + " ".join(dict.fromkeys(nodes + currents))

    # POINTS
    def _quiet(self, state, load=None):
        """Inputs at their levels, loads set and switches open."""
        lines = [f"alter @v_{pin}[pulse] = {_pulse(v, v)}" for pin, v in _level(self.setup, self.vdd, state).items()]
        for pin in self.setup.outputs:
            lines.append(f"alter c_{pin} {(load or 1e-6) * 1e-12:g}")
        for pin in self.switched:
            lines += [f"alter @v_ctl_{pin}[pulse] = {_pulse(0, 0)}", f"alter @v_pre_{pin}[pulse] = {_pulse(0, 0)}"]
        return lines

    def _hold(self, volts):
        """Three-state outputs held at volts through their closed switches."""
        lines = []
        for pin in self.setup.three_state:
            lines += [f"alter @v_pre_{pin}[pulse] = {_pulse(volts, volts)}",
                      f"alter @v_ctl_{pin}[pulse] = {_pulse(1, 1)}"]
        return lines

    def point(self, point):
        """(control lines, names echoed) of one point."""
        return getattr(self, "_" + point.kind)(point)

    def _tran(self, end_ns):
        step = end_ns / STEPS_PER_TRANSIENT * 1e-9
        return f"tran {step:g} {end_ns * 1e-9:g} 0 {step:g}"

    def _leakage(self, point):
        """The current that VPWR delivers. A three-state output that the state turns off would float on the
        leakage of its off devices alone, where the operating point does not converge, so it is held at 0 and
        then at VPWR, at HELD_ABSTOL, and each echoes the power that all sources deliver over VPWR, as the sleep
        bench counts it; Liberty takes the larger."""
        lines = self._quiet(point.state)
        if not self.setup.released(point.state):
            lines += ["op", "let leak_a = -i(vvpwr)"]
            return lines, ["leak_a"]
        lines.append(f"option abstol={HELD_ABSTOL:g}")
        for tag, share in (("low", 0), ("high", 1)):
            volts = share * self.vdd
            delivered = " + ".join([f"{self.vdd:g} * i(vvpwr)"] +
                                   [f"{volts:g} * i(v_pre_{pin})" for pin in self.setup.three_state])
            lines += self._hold(volts)
            lines += ["op", f"let leak = -({delivered}) / {self.vdd:g}", f'set held_{tag} = "$&leak"']
        lines.append(f"option abstol={DEFAULT_ABSTOL:g}")
        # each operating point's vectors stay in its own plot, so both figures are made again in the last one
        lines += ["let leak_pad_low = $held_low", "let leak_pad_high = $held_high"]
        return lines, ["leak_pad_low", "leak_pad_high"]

    def _capacitance(self, point):
        setup, vdd = self.setup, self.vdd
        ramp = CAPACITANCE_SLEW_NS * RAMP_PER_SLEW
        loads = [arc.loads.points[0] for arc in setup.arcs] or [0]
        settle = max(setup.settle_ns(max(loads)), CAPACITANCE_SETTLE_NS)
        rise_at = START_NS
        fall_at = rise_at + ramp + settle
        end = fall_at + ramp + settle
        lines = self._quiet(point.state, min(loads) if setup.arcs else None)
        wave = _pulse(0, vdd, rise_at, ramp, settle)
        if point.pin in setup.inputs:
            lines.append(f"alter @v_{point.pin}[pulse] = {wave}")
            source = f"v_{point.pin}"
        else:
            lines += [f"alter @v_ctl_{point.pin}[pulse] = {_pulse(1, 1)}", f"alter @v_pre_{point.pin}[pulse] = {wave}"]
            if point.pin in setup.outputs:
                lines.append(f"alter c_{point.pin} 1e-18")
            source = f"v_pre_{point.pin}"
        lines += [self._tran(end),
                  f"meas tran q_rise integ i({source}) from={rise_at * 1e-9:g} to={fall_at * 1e-9:g}",
                  f"meas tran q_fall integ i({source}) from={fall_at * 1e-9:g} to={end * 1e-9:g}",
                  "let c_rise = -q_rise / " + f"{vdd:g}",
                  "let c_fall = q_fall / " + f"{vdd:g}"]
        return lines, ["c_rise", "c_fall"]

    def _edges(self, out, rising, tag, trigger, trigger_edge):
        vdd = self.vdd
        sense = "rise" if rising else "fall"
        low, high = (SLEW_LOW, SLEW_HIGH) if rising else (SLEW_HIGH, SLEW_LOW)
        return [f"meas tran delay_{tag} trig v({trigger}) val={vdd * DELAY_SHARE:g} {trigger_edge}=1 "
                f"targ v({out}) val={vdd * DELAY_SHARE:g} {sense}=1",
                f"meas tran slew_{tag} trig v({out}) val={vdd * low:g} {sense}=1 targ v({out}) val={vdd * high:g} {sense}=1"]

    def _leakage_before(self, pin):
        """Operating points with pin low and high, kept as the variables leak_low and leak_high: the leakage of
        the state that each window ends in. Each operating point's vectors stay in its own plot, so the
        currents are kept as variables."""
        lines = []
        for name, level in (("leak_low", 0), ("leak_high", self.vdd)):
            lines += [f"alter @v_{pin}[pulse] = {_pulse(level, level)}", "op", "let leak = i(vvpwr)",
                      f'set {name} = "$&leak"']
        return lines

    def _energy(self, tag, begin, end, leak, last, out=None, rising=False, load=0.0):
        """Supply energy of one window, less the leakage of the state that it ends in and, where the output
        rises, less the charge that the load took from the supply. The output's level is read one step before
        the window ends, since a search at the transient's very end time finds no point."""
        vdd = self.vdd
        lines = [f"meas tran q_{tag} integ i(vvpwr) from={begin * 1e-9:g} to={end * 1e-9:g}",
                 f"let energy_{tag} = -{vdd:g} * (q_{tag} - ${leak} * {(end - begin) * 1e-9:g})"]
        if out is not None:
            probe = (end - last / STEPS_PER_TRANSIENT) * 1e-9
            lines += [f"meas tran s_{tag} find v({out}) at={begin * 1e-9:g}",
                      f"meas tran v_{tag} find v({out}) at={probe:g}"]
        if rising:
            lines.append(f"let energy_{tag} = energy_{tag} - {load * 1e-12 * vdd:g} * (v_{tag} - s_{tag})")
        return lines

    def _input_power(self, point):
        """An input that moves no output rises and falls, with every three-state output held at 0."""
        power, setup, vdd = point.arc, self.setup, self.vdd
        ramp = point.slew * RAMP_PER_SLEW
        rise_at = START_NS
        fall_at = rise_at + ramp + setup.fixed_ns
        end = fall_at + ramp + setup.fixed_ns
        lines = self._quiet(power.side)
        lines += self._hold(0)
        lines += self._leakage_before(power.pin)
        lines += [f"alter @v_{power.pin}[pulse] = {_pulse(0, vdd, rise_at, ramp, setup.fixed_ns)}", self._tran(end)]
        lines += self._energy("a", rise_at, fall_at, "leak_high", end)
        lines += self._energy("b", fall_at, end, "leak_low", end)
        return lines, ["energy_a", "energy_b"]

    def _combinational(self, point):
        arc, setup, vdd = point.arc, self.setup, self.vdd
        ramp = point.slew * RAMP_PER_SLEW
        settle = setup.settle_ns(point.load)
        rise_at = START_NS
        fall_at = rise_at + ramp + settle
        end = fall_at + ramp + settle
        lines = self._quiet(arc.side, point.load)
        lines += self._leakage_before(arc.related)
        lines.append(f"alter @v_{arc.related}[pulse] = {_pulse(0, vdd, rise_at, ramp, settle)}")
        positive = arc.sense == "positive_unate"
        lines.append(self._tran(end))
        lines += self._edges(arc.output, positive, "a", arc.related, "rise")
        lines += self._edges(arc.output, not positive, "b", arc.related, "fall")
        lines += self._energy("a", rise_at, fall_at, "leak_high", end, arc.output, positive, point.load)
        lines += self._energy("b", fall_at, end, "leak_low", end, arc.output, not positive, point.load)
        return lines, ["delay_a", "slew_a", "delay_b", "slew_b", "energy_a", "energy_b", "v_a", "v_b"]

    def _three_state_enable(self, point):
        """OE rises into PAD at the other rail, and once PAD has settled it falls again, so the same transient
        gives the enable's delay and energy and the energy of the disable edge that follows."""
        arc, setup, vdd = point.arc, self.setup, self.vdd
        rising = point.edge == "rise"
        ramp = point.slew * RAMP_PER_SLEW
        settle = setup.settle_ns(point.load)
        on_at = START_NS
        off_at = on_at + ramp + settle
        end = off_at + ramp + setup.fixed_ns
        out = arc.output
        lines = self._quiet({DATA: int(rising)}, point.load)
        lines += self._hold(vdd if rising else 0)
        lines += self._leakage_before(arc.related)
        lines += [f"alter @v_pre_{out}[pulse] = {_pulse(0 if rising else vdd, 0 if rising else vdd)}",
                  f"alter @v_ctl_{out}[pulse] = {_pulse(1, 0, RELEASE_NS)}",
                  f"alter @v_{arc.related}[pulse] = {_pulse(0, vdd, on_at, ramp, settle)}",
                  self._tran(end)]
        lines += self._edges(out, rising, "a", arc.related, "rise")
        lines += self._energy("a", on_at, off_at, "leak_high", end, out, rising, point.load)
        lines += self._energy("b", off_at, end, "leak_low", end, out)
        return lines, ["delay_a", "slew_a", "v_a", "v_b", "energy_a", "energy_b"]

    def _three_state_disable(self, point):
        """PAD held at VPWR/2 by its source, OE falls, and the arc ends when the driver's current into the
        source has fallen to RELEASE_SHARE of its value before the edge. The share is read again at the end
        of the window, so a driver that lets go and takes hold again is refused."""
        arc, setup, vdd = point.arc, self.setup, self.vdd
        high = point.edge == "fall"  # 1 to Z: the pull-up lets go
        ramp = point.slew * RAMP_PER_SLEW
        end = START_NS + ramp + setup.fixed_ns
        out = arc.output
        lines = self._quiet({DATA: int(high)})
        lines += self._hold(HOLD_SHARE * vdd)
        lines += [f"alter @v_{arc.related}[pulse] = {_pulse(vdd, 0, START_NS, ramp)}",
                  self._tran(end),
                  f"meas tran hold_a find i(v_pre_{out}) at={START_NS * 1e-9:g}",
                  f"let share_a = i(v_pre_{out}) / hold_a",
                  f"meas tran delay_a trig v({arc.related}) val={vdd * DELAY_SHARE:g} fall=1 "
                  f"targ share_a val={RELEASE_SHARE:g} fall=1",
                  f"meas tran rest_a find share_a at={(end - end / STEPS_PER_TRANSIENT) * 1e-9:g}"]
        return lines, ["delay_a", "hold_a", "rest_a"]

    # WHOLE DECK
    def text(self, netlist, points):
        lines = self.circuit(netlist)
        lines += [".control", "set noaskquit", self.saved(), f"option gmin={LEAKAGE_GMIN:g} reltol={self.reltol:g}"]
        gmin, solver_set = LEAKAGE_GMIN, False
        for number, point in enumerate(points):
            wanted = LEAKAGE_GMIN if point.kind == "leakage" else TRANSIENT_GMIN
            if wanted != gmin:
                lines.append(f"option gmin={wanted:g}")
                gmin = wanted
            if self.klu and point.kind != "leakage" and not solver_set:
                lines.append("option klu")
                solver_set = True
            body, names = self.point(point)
            lines.append(f"* point {number}: {point.label()}")
            lines += body
            lines += [f"echo kumo {number} {name} $&{name}" for name in names]
            lines.append("destroy all")
        lines += ["echo kumo done", ".endc", ".end"]
        return "\n".join(lines) + "\n"
