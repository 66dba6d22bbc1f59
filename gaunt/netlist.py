"""Jinja2 rendering of schematics and testbenches."""

from pathlib import Path

import jinja2

from gaunt import devices

TEMPLATES = Path(__file__).parent / "templates"


def environment() -> jinja2.Environment:
    loader = jinja2.FileSystemLoader(str(TEMPLATES))
    env = jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                             trim_blocks=True, lstrip_blocks=True)
    env.filters["um"] = devices.microns
    return env


def render(template: str, out: Path, header: str, **context) -> Path:
    """Renders a template to a file whose first line says what generated it."""
    text = environment().get_template(template).render(**context)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {header}\n{text}")
    return out
