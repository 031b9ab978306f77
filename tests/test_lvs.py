"""The kit's own LVS of the pad: held exactly to what KNOWN_GAPS.md records."""
from __future__ import annotations

from tampad.kits import lvs
from tampad.verify import gaps

from conftest import PAD, REPORT

GAP = "lvs sg13g2_IOPadInOut30mA unmatched"


def test_kit_lvs_as_recorded(known_gaps):
    r = lvs.run(PAD)
    REPORT["lvs"] = r
    print(f"LVS {PAD}: {r.verdict}; unmatched nets {r.nets}, devices {r.devices}, "
          f"pins {r.pins}; schematic circuits {r.ref_circuits}")
    if r.matched:
        assert GAP not in known_gaps, "LVS matches now: remove its KNOWN_GAPS.md row"
        return
    assert GAP in known_gaps, "LVS fails and KNOWN_GAPS.md has no row for it"
    why = gaps.hold(known_gaps[GAP], r.total)
    assert why is None, why
