"""SPICE netlists written by the generators, which LVS holds the layouts to."""

import re

from .errors import Refusal

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class NetlistError(Refusal):
    pass


def um(value_nm):
    """A length in nm as a SPICE value in um."""
    return f"{value_nm / 1000:g}u"


class Instance:
    def __init__(self, name, nets, model, params=None):
        if not NAME.fullmatch(name) or not name.upper().startswith("X"):
            raise NetlistError(f"instance name {name!r} must start with X, because kit devices are subcircuits")
        for net in nets:
            if not NAME.fullmatch(net):
                raise NetlistError(f"{name}: net name {net!r} is not a plain SPICE name")
        self.name, self.nets, self.model, self.params = name, list(nets), model, dict(params or {})

    def line(self):
        params = " ".join(f"{key}={value}" for key, value in self.params.items())
        return " ".join([self.name, *self.nets, self.model, params]).rstrip()


class Subckt:
    def __init__(self, name, ports):
        if not NAME.fullmatch(name):
            raise NetlistError(f"subcircuit name {name!r} is not a plain SPICE name")
        for port in ports:
            if not NAME.fullmatch(port):
                raise NetlistError(f"{name}: port name {port!r} is not a plain SPICE name")
        if len(set(ports)) != len(ports):
            raise NetlistError(f"{name}: a port is listed twice in {ports}")
        self.name, self.ports, self.instances = name, list(ports), []

    def add(self, instance):
        if any(other.name == instance.name for other in self.instances):
            raise NetlistError(f"{self.name}: instance {instance.name} exists already")
        self.instances.append(instance)
        return instance

    def text(self):
        used = {net for instance in self.instances for net in instance.nets}
        unused = [port for port in self.ports if port not in used]
        if unused:
            raise NetlistError(f"{self.name}: ports {unused} reach no device")
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [instance.line() for instance in self.instances]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def deck(title, subckts):
    """A netlist file for inclusion: a title comment, then each subcircuit."""
    return f"* {title}\n\n" + "\n".join(subckt.text() for subckt in subckts)
