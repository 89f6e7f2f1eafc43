# Primitive machinery
import re
from dataclasses import dataclass, fields
from pathlib import Path

import jinja2

from penvane.kit import Kit

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)

NAME = re.compile(r"^[a-z][a-z0-9_]*$")

# Magic's device generator rounds every width and length to 10 nm
GRID = 0.01


class ParameterError(ValueError):
    pass


def check_grid(**sizes):
    """Refuse a size that is not a whole number of grid steps."""
    for name, value in sizes.items():
        if abs(value / GRID - round(value / GRID)) > 1e-6:
            raise ParameterError(f"{name}={value} um is off the {GRID * 1000:g} nm grid")


@dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float

    @property
    def kit_model(self):
        return f"sky130_fd_pr__{self.model}"


def number(value):
    """Write a size in um without float noise."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"


_environment.filters["um"] = number


def render(template, context):
    """One of the library's templates filled in from a context."""
    return _environment.get_template(template).render(context)


class Primitive:
    """One parameter set, rendered to a SPICE subcircuit and a Magic Tcl script."""

    template = ""

    def __post_init__(self):
        if not NAME.match(self.name):
            raise ParameterError(f"cell name {self.name!r} must be lower case letters, digits and _")
        self.validate(Kit(self.kit))

    def validate(self, kit):
        raise NotImplementedError

    @property
    def ports(self):
        raise NotImplementedError

    def transistors(self):
        raise NotImplementedError

    def context(self):
        values = {field.name: getattr(self, field.name) for field in fields(self)}
        values.update(ports=self.ports, transistors=self.transistors(), primitive=self)
        return values

    def spice(self):
        return render(f"{self.template}.spice.j2", self.context())

    def tcl(self):
        return render(f"{self.template}.tcl.j2", self.context())
