"""SPICE subcircuits written from jinja2 templates in orctile/templates, from the generator's parameters."""
from __future__ import annotations

import jinja2

_ENV = jinja2.Environment(loader=jinja2.PackageLoader("orctile", "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                          trim_blocks=True, lstrip_blocks=True)


def render(template: str, **params) -> str:
    """Render templates/<template>.spice.j2; a parameter the template names but isn't given raises."""
    return _ENV.get_template(f"{template}.spice.j2").render(**params)


def um(x: float) -> str:
    """A length in um as a SPICE value ('10u', '0.45u')."""
    return f"{x:.4f}".rstrip("0").rstrip(".") + "u"
