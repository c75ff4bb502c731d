"""What is characterised on each family: pins, functions and arcs."""

from dataclasses import dataclass, field

from kumo.cells import PORTS
from kumo.char import tables
from kumo.errors import KumoError

# Rough drive of a 1 um hvt pull-up at the slow corner, which sets the end time of each transient.
PULL_UP_KOHM_UM = 20.0


@dataclass(frozen=True)
class Arc:
    output: str
    related: str
    kind: str  # combinational, three_state_enable or three_state_disable
    sense: str
    side: dict  # levels of the other inputs
    slews: tables.Index
    loads: tables.Index


@dataclass(frozen=True)
class InputPower:
    """Internal power of an input whose edges move no output, in one state of the other inputs."""
    pin: str
    side: dict
    slews: tables.Index


@dataclass(frozen=True)
class Setup:
    family: str
    inputs: tuple
    outputs: dict  # output pin: Liberty attributes (function, three_state)
    arcs: tuple
    capacitance: dict  # pin: the states of the other inputs in which its charge is measured; the larger is kept
    three_state: tuple = ()  # outputs that take the precharge and holding switch
    input_power: tuple = ()
    directions: dict = field(default_factory=dict)
    drive_kohm: float = 0.0  # output resistance estimate, for end times
    fixed_ns: float = 0.0  # predriver time, for end times

    def released(self, state):
        """The three-state outputs that the input levels of state turn off, by their three_state function, which
        is an input or its complement."""
        found = []
        for pin in self.three_state:
            function = self.outputs[pin]["three_state"]
            name = function.removeprefix("!")
            if name not in self.inputs:
                raise KumoError(f"three_state {function!r} of {pin} is no input or its complement")
            if name in state and bool(state[name]) != function.startswith("!"):
                found.append(pin)
        return tuple(found)

    @property
    def devices(self):
        """A cell with devices has a session, for its leakage at least."""
        return bool(self.capacitance or self.outputs)

    @property
    def ports(self):
        return tuple(name for name, _ in PORTS[self.family])

    @property
    def states(self):
        """Every level combination of the inputs, for leakage."""
        result = [{}]
        for pin in self.inputs:
            result = [{**state, pin: level} for state in result for level in (0, 1)]
        return result

    def settle_ns(self, load_pf):
        return self.fixed_ns + 5 * self.drive_kohm * load_pf


def _pull_up_kohm(fet):
    return PULL_UP_KOHM_UM / (fet["w"] / 1000 * fet["nf"])


def _txoe(sizes):
    pad = dict(output="PAD", slews=tables.CORE_SLEWS)
    arcs = (
        Arc(related="A", kind="combinational", sense="positive_unate", side={"OE": 1},
            loads=tables.PAD_LOADS, **pad),
        Arc(related="OE", kind="three_state_enable", sense="positive_unate", side={},
            loads=tables.PAD_LOADS, output="PAD", slews=tables.ENABLE_SLEWS),
        Arc(related="OE", kind="three_state_disable", sense="negative_unate", side={},
            loads=tables.PAD_LOADS, output="PAD", slews=tables.ENABLE_SLEWS),
    )
    return Setup(family="txoe", inputs=("A", "OE"), outputs={"PAD": {"function": "A", "three_state": "!OE"}},
                 arcs=arcs,
                 capacitance={"A": ({"OE": 1},), "OE": ({"A": 0},), "PAD": ({"A": 0, "OE": 0}, {"A": 1, "OE": 0})},
                 three_state=("PAD",), input_power=(InputPower("A", {"OE": 0}, tables.CORE_SLEWS),),
                 directions={"A": "input", "OE": "input", "PAD": "output"},
                 drive_kohm=_pull_up_kohm(sizes["out_p"]), fixed_ns=3.0)


def _rxen(sizes):
    arcs = (
        Arc(output="Y", related="PAD", kind="combinational", sense="positive_unate", side={"EN": 1},
            slews=tables.PAD_SLEWS, loads=tables.CORE_LOADS),
        Arc(output="Y", related="EN", kind="combinational", sense="positive_unate", side={"PAD": 1},
            slews=tables.CORE_SLEWS, loads=tables.CORE_LOADS),
    )
    return Setup(family="rxen", inputs=("PAD", "EN"), outputs={"Y": {"function": "PAD & EN"}}, arcs=arcs,
                 capacitance={"PAD": ({"EN": 1},), "EN": ({"PAD": 1},)},
                 directions={"PAD": "input", "EN": "input", "Y": "output"},
                 drive_kohm=_pull_up_kohm(sizes["out_p"]), fixed_ns=3.0)


def _inverter(sizes):
    arcs = (Arc(output="Y", related="A", kind="combinational", sense="negative_unate", side={},
                slews=tables.CORE_SLEWS, loads=tables.CORE_LOADS),)
    return Setup(family="inverter", inputs=("A",), outputs={"Y": {"function": "!A"}}, arcs=arcs,
                 capacitance={"A": ({},)}, directions={"A": "input", "Y": "output"},
                 drive_kohm=_pull_up_kohm(sizes["pfet"]), fixed_ns=1.0)


def _tie(sizes):
    return Setup(family="tie", inputs=(), outputs={"HI": {"function": "1"}, "LO": {"function": "0"}}, arcs=(),
                 capacitance={}, directions={"HI": "output", "LO": "output"})


def _clamp(sizes):
    return Setup(family="clamp", inputs=(), outputs={}, arcs=(), capacitance={"PAD": ({},)},
                 directions={"PAD": "inout"})


def _bare(sizes):
    return Setup(family=sizes["family"], inputs=(), outputs={}, arcs=(), capacitance={})


SETUPS = {"txoe": _txoe, "rxen": _rxen, "clamp": _clamp, "inverter": _inverter, "tie": _tie, "tap": _bare,
          "fill": _bare}


def setup(name, sizes):
    family = sizes["family"]
    if family not in SETUPS:
        raise KumoError(f"{name}: family {family} is no library cell, so it has no Liberty view")
    return SETUPS[family](sizes)
