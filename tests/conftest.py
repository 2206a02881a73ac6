"""Shared fixtures: every cell's GDS written once a session by the CLI (`python -m orctile layouts`), for the tests
that read the generated cells (the integrator's layout alone takes about 30 s to build)."""
from pathlib import Path

import pytest

from orctile import cli


@pytest.fixture(scope="session")
def generated_gds(tmp_path_factory) -> Path:
    out = tmp_path_factory.mktemp("gds")
    cli.main(["layouts", "--out", str(out)])
    return out
