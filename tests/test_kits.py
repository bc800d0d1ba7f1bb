"""Kit descriptions: layers from the kit's .lyp, integer-nm rules with IDs, unknown kits stop."""
import re

import pytest

from glasp.kits import NoKitError, known_kits, load_kit
from glasp.kits.lyp import read_lyp

KITS = ("sky130", "sg13g2")


def test_known_kits():
    assert set(KITS) <= set(known_kits())


def test_nokit_stops_with_known_kits_named():
    with pytest.raises(NoKitError) as exc:
        load_kit("nokit")
    msg = str(exc.value)
    assert "nokit" in msg
    for k in KITS:
        assert k in msg


@pytest.mark.parametrize("name", KITS)
def test_layers_come_from_the_kits_lyp(name):
    kit = load_kit(name)
    lyp = read_lyp(kit.path(kit.data["layer_file"]))
    for role, entry in kit.data["layers"].items():
        assert isinstance(entry, str), f"{role}: layers are named by .lyp entry, never typed"
        assert kit.layer(role) == lyp[entry]


@pytest.mark.parametrize("name", KITS)
def test_rules_are_integer_nm_with_deck_ids(name):
    kit = load_kit(name)
    assert kit.rules, "kit has no rules"
    for key, rule in kit.rules.items():
        assert isinstance(rule.nm, int) and rule.nm >= 0, key  # an enclosure may be 0
        assert rule.rule_id and re.match(r"^[A-Za-z0-9]", rule.rule_id), key


@pytest.mark.parametrize("name", KITS)
def test_corners_named_by_what_they_do(name):
    kit = load_kit(name)
    assert set(kit.corners) == {"typical", "slow", "fast", "slow_n_fast_p", "fast_n_slow_p"}
    nom = kit.supply_v
    assert kit.corners["typical"].supply_v == pytest.approx(nom)
    assert kit.corners["slow"].supply_v == pytest.approx(0.9 * nom)
    assert kit.corners["fast"].supply_v == pytest.approx(1.1 * nom)
    assert kit.corners["slow"].temp_c == 125 and kit.corners["fast"].temp_c == -40


@pytest.mark.parametrize("name", KITS)
def test_signoff_records_what_each_check_must_see(name):
    """Every KLayout DRC entry records the rule categories of each group (with a pattern of its
    category names) or of each table the runner runs; LVS records its measured W and L
    tolerances. None is missing, zero or unparsable."""
    kit = load_kit(name)
    signoff = kit.data["signoff"]
    for e in signoff["drc"]:
        if e["tool"] != "klayout":
            continue
        if str(e["deck"]).endswith(".py"):
            assert e["tables"] and all(int(n) > 0 for n in e["tables"].values()), e
            assert int(e["violation_exit"]) != 0, e
        else:
            assert e["groups"], e
            for g, v in e["groups"].items():
                assert int(v["rules"]) > 0 and re.compile(v["names"]), (g, v)
    for key in ("width_tol", "length_tol"):
        assert 0 < float(signoff["lvs"][key]) < 0.1, (key, signoff["lvs"])
