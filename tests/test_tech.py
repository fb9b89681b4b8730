"""The tech file parses and names every layer the file contracts rely on."""
import sys

from conftest import VERIFY

sys.path.insert(0, VERIFY)
import tech  # noqa: E402  (pure Python: fine in the venv without klayout)

CONTRACT_LAYERS = ["Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.txt",
                   "Via1", "Metal2", "Metal2.pin", "Metal2.txt", "Via2", "Metal3", "NWell", "pSD",
                   "prBoundary"]


def test_tech_parses_with_contract_layers():
    t = tech.load()
    missing = set(CONTRACT_LAYERS) - set(t.layers)
    assert not missing, missing
    # The scripts read these; a typo in the tech file must not pass silently.
    for k in ("M1_b", "M1_e_w"):
        assert t.rules[k] > 0
    for k in ("row_height", "site_width"):
        assert t.tpl[k] > 0
