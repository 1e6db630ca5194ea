import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import model_bench  # noqa: E402

LOG = """Doing analysis at TEMP = 27.000000
iq = 1.717450e-05
gp_rest = 2.239620e+00
gn_rest = 8.722321e-01
"""


def test_printed_values():
    values = model_bench.printed(LOG, ["iq", "gn_rest"])
    assert values == {"iq": pytest.approx(17.1745e-6), "gn_rest": pytest.approx(0.8722321)}


def test_a_value_that_was_not_printed_fails():
    with pytest.raises(SystemExit):
        model_bench.printed(LOG, ["ibias_v"])


def test_a_garbled_value_fails():
    with pytest.raises(ValueError):
        model_bench.printed("iq = 1.7e-05x\n", ["iq"])


def test_the_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        model_bench.environment()


def test_model_card_holds_every_parameter():
    card = model_bench.model_card({"gm_mid": 3.58131e-05, "r_comp": 15017.5})
    assert card == ".model rakline_model rakline (gm_mid=3.58131e-05 r_comp=15017.5)\n"
