import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import savenets  # noqa: E402


def test_decks_hold_the_current_block():
    assert savenets.main(["--check"]) == 0


def test_block_lists_every_mos_net_and_no_model_node():
    names = savenets.nets(ROOT / "benches" / "steady.sp")
    assert "xpump.xstage2.vc" in names and "xpump.va" in names and "xpump.xstage1.wella" in names and "vout" in names
    assert "0" not in names
    assert not [name for name in names if "#" in name]


def test_rewrite_replaces_only_the_block():
    text = "deck\n.control\n* SAVED NETS\nsave v(old)\n* END OF SAVED NETS\nrun\n.endc\n"
    new = savenets.rewrite(text, ["* SAVED NETS", "save v(a)", "* END OF SAVED NETS"])
    assert new == "deck\n.control\n* SAVED NETS\nsave v(a)\n* END OF SAVED NETS\nrun\n.endc\n"


@pytest.mark.parametrize("text", ["deck\nrun\n", "deck\n* END OF SAVED NETS\n* SAVED NETS\n",
                                  "deck\n* SAVED NETS\n* SAVED NETS\n* END OF SAVED NETS\n"])
def test_rewrite_fails_without_one_ordered_pair_of_markers(text):
    with pytest.raises(measure.MeasureError):
        savenets.rewrite(text, ["* SAVED NETS", "* END OF SAVED NETS"])
