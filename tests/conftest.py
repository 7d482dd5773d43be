import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))


@pytest.fixture
def scripted_runs(monkeypatch):
    """spicerun.run replaced by one that writes the next log of outcomes and fails unless it is 'done'; returns the
    decks it was given."""
    import spicerun

    def script(outcomes):
        made = []

        def run(deck, place, name):
            made.append(deck)
            text = outcomes.pop(0)
            (place / f"{name}.log").write_text(text)
            if text != "done":
                raise spicerun.SimulationError("ngspice exited with 1")
            return text

        monkeypatch.setattr(spicerun, "run", run)
        return made

    return script
