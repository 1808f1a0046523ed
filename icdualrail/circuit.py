"""Circuits"""

from dataclasses import dataclass, field


@dataclass
class Port:
    """A cell port with its LEF direction and use."""

    name: str
    direction: str
    use: str = "SIGNAL"


@dataclass
class Circuit:
    """Devices, ports and function of one cell; every view is written from it."""

    name: str
    ports: list
    devices: list = field(default_factory=list)
    function: dict = field(default_factory=dict)
    lef_class: str = "CORE"
    about: str = ""

    def port(self, name):
        for port in self.ports:
            if port.name == name:
                return port
        raise KeyError(name)

    @property
    def port_names(self):
        return [port.name for port in self.ports]
