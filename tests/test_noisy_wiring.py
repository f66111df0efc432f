# ==============================================================================
# test_noisy_wiring.py : the noise source lands on the OTA's vref pin only
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import noisy_wiring  # noqa: E402


def test_the_core_reads_vref_through_the_source():
    text = noisy_wiring.noisy((ROOT / "cells" / "rx_analog.spice").read_text(), "1u", "128u")
    assert "Xcore vdd vss vref_noisy inm bb_out vcmp" in text
    assert "Vnoise vref_noisy vref dc 0 trrandom(2 1u 0 128u 0)" in text
    assert text.index("Vnoise") < text.index(".ends rx_analog")
    assert text.count("vref_noisy") == 2


def test_a_wiring_without_the_core_line_fails():
    with pytest.raises(ValueError):
        noisy_wiring.noisy(".subckt rx_analog a b\n.ends rx_analog\n", "1u", "1m")
