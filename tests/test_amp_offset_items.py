import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import amp_offset_items as items


def test_sigma_of_the_kit_coefficients():
    assert items.sigma_mv("pfet_01v8", 4, 4) == pytest.approx(5.856 / 4)
    assert items.sigma_mv("nfet_01v8_lvt", 400, 4) == pytest.approx(5.456 / 40)
    # the plain nfet's draw grows for narrow devices
    assert items.sigma_mv("nfet_01v8", 0.5, 20) > 3.356 / (10 ** 0.5) * 1.3
    # 75.04 uV of Pelgrom times the geometry factors 0.9952, 0.9675 and 0.9990
    assert items.sigma_mv("nfet_01v8", 100, 20) == pytest.approx(0.07218, rel=1e-3)


def test_groups_of_devices():
    assert items.group_of("xm1") == "pair"
    assert items.group_of("xmfa12") == "folding sources"
    assert items.group_of("xmmb7") == "mirror"
    assert items.group_of("xm15") == "pfet start-up pair and steering"
    with pytest.raises(SystemExit):
        items.group_of("xq9")
