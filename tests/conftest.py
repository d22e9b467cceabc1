# ==============================================================================
# conftest.py    project path and ngspice run fixtures
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from hurdlerx import spice  # noqa: E402


@pytest.fixture(scope="session")
def simulate(tmp_path_factory):
    """Run a deck (a path, or a name and its text) at tt and return its run folder."""
    def run(deck, text=None):
        deck = Path(deck)
        folder = tmp_path_factory.mktemp(deck.stem)
        if text is not None:
            deck = folder / "source" / deck.name
            deck.parent.mkdir()
            deck.write_text(text)
        log, failed = spice.run(spice.prepare(deck, folder / "run", "tt"), folder / "run")
        assert not failed, log[-3000:]
        return folder / "run"

    return run
