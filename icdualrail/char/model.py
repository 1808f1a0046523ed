"""Characterised figures"""

from dataclasses import dataclass, field


@dataclass
class Corner:
    """A characterisation corner: kit process corner, supply and temperature."""

    name: str
    process: str
    vdd: float
    temp: float
    vbn: float = 0.0


@dataclass
class Table:
    """A 2-D table: rows follow index_1 (input slew, ns), columns index_2 (output load, pF)."""

    index_1: list
    index_2: list
    values: list


@dataclass
class Arc:
    """Delay and output slew of one input to one output, ns; the worst side state that `when` allows."""

    related: str
    output: str
    sense: str
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    when: str = ""


@dataclass
class Power:
    """Internal energy of one input's events, pJ per output edge, on one output pin."""

    related: str
    output: str
    rise_power: Table
    fall_power: Table


@dataclass
class Pin:
    """A signal pin: capacitance in pF for inputs, function and load limit for outputs."""

    name: str
    direction: str
    capacitance: float = 0.0
    rise_capacitance: float = 0.0
    fall_capacitance: float = 0.0
    function: str = ""
    max_capacitance: float = 0.0
    max_transition: float = 0.0
    note: str = ""


@dataclass
class Cell:
    """Everything the Liberty of one cell holds."""

    name: str
    area: float
    pg_pins: list
    pins: list
    arcs: list = field(default_factory=list)
    powers: list = field(default_factory=list)
    leakage: list = field(default_factory=list)
    about: str = ""

    @property
    def cell_leakage(self):
        """Return the mean leakage over the listed states, pW."""
        return sum(value for _, value in self.leakage) / len(self.leakage) if self.leakage else 0.0
