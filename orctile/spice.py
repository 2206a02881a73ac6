"""SPICE subcircuits written from jinja2 templates in orctile/templates, from the generator's parameters."""
from __future__ import annotations

import re

import jinja2

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}  # SPICE scale suffixes (ngspice manual, "Conventions")

_ENV = jinja2.Environment(loader=jinja2.PackageLoader("orctile", "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                          trim_blocks=True, lstrip_blocks=True)


def render(template: str, **params) -> str:
    """Render templates/<template>.spice.j2; a parameter the template names but isn't given raises."""
    return _ENV.get_template(f"{template}.spice.j2").render(**params)


def um(x: float) -> str:
    """A length in um as a SPICE value ('10u', '0.45u')."""
    return f"{x:.4f}".rstrip("0").rstrip(".") + "u"


def number(text: str) -> float:
    """A SPICE number: '40E-18' -> 4e-17, '1.5m' -> 1.5e-3, '8.11u' -> 8.11e-6; anything else raises ValueError."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not m:
        raise ValueError(f"'{text}' is not a SPICE number")
    try:
        return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)
    except ValueError:
        raise ValueError(f"'{text}' is not a SPICE number") from None
