"""The behavioural loop (issue 17): lock from a cold start at N = 128, 200, 255 and two band words
on both kits at typical, slow and fast; the static offset against -dI delta / I (the UWB
synthesizer paper, section 2.2, equations (4)-(5)), also with a planted 5 % pump mismatch of
either sign (a netlist copy this test makes) and with the traditional PFD (equation (2)); the
settling after a reference step against the loop's linear model, sharp enough to catch a
factor 2 in the pump current; and the readers' worst values and limits, each side.

Expectations are stated here or read from spec/loop_beh.yaml: the lock and offset limits, the
issue's 10 % or 2 ps rule for the planted mismatch.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
import pytest
import yaml

from glasp.benches import loop as L
from glasp.benches.ngspice import BenchError, corner_of
from glasp.cells import loop_beh
from glasp.crosscheck import limits
from glasp.flow import Inputs
from glasp.kits import load_kit
from glasp.sizing.loop_beh import (LoopPlan, kvco_hz_per_v, margins, size_filter,
                                   step_response, words_for)

from conftest import ROOT, flow_run, kit_block_params, kit_params
from misses import check_or_list

CORNERS = ("typical", "slow", "fast")
# The band words that put N x 5 MHz at about 35 % and 65 % of the VCTRL window (read off
# glasp/cells/xspice/vco_bands.yaml: f = f_low + (f_high - f_low) x fraction), and the parts
# the lock bench runs: both words at typical, the first word for N 128 and 200 and the second
# for 255 at slow and fast (spec/loop_beh.yaml, lock_cycles).
WORDS = {128: (29, 31), 200: (9, 12), 255: (1, 4)}
PARTS = {"typical": sorted((n, w) for n, ws in WORDS.items() for w in ws),
         "slow": [(128, 29), (200, 9), (255, 4)], "fast": [(128, 29), (200, 9), (255, 4)]}
SPEC = yaml.safe_load((ROOT / "spec" / "loop_beh.yaml").read_text())["rows"]
PLANT = 0.05            # the planted pump mismatch (issue 17: about +5 %)


# ------------------------------------------------------------------ the flow's run


@pytest.mark.parametrize("kit_block", kit_block_params(("loop_beh",)))
def test_the_loop_locks_at_every_n_and_word_and_corner(kit_block):
    """Every part at every corner locks within the spec's count (stated in spec/loop_beh.yaml):
    N = 128, 200 and 255 at every corner, two band words each at typical (PARTS); its locked
    VCTRL lies inside the window and its VCO runs at N x f_ref there (the band table's
    frequency)."""
    kit, _ = kit_block
    from glasp.benches.xspice import band_mhz

    _, _, s = flow_run(kit, "loop_beh")
    k = load_kit(kit)
    limit = SPEC["lock_cycles"]["limit"]
    for corner in CORNERS:
        r = s["bench_detail"]["schematic"]["lock"][corner]
        beh = [p for p in r["parts"].values() if p["pfd"] == "beh"]
        assert sorted((p["n"], p["word"]) for p in beh) == PARTS[corner]
        assert len(beh) == len(r["parts"])
        sup = corner_of(k, corner).supply_v
        for p in beh:
            assert p["lock_cycles"] <= limit, (kit, corner, p["n"], p["word"], p["lock_cycles"])
            assert k.window_v < p["vctrl_lock_v"] < sup - k.window_v, (corner, p)
            f = band_mhz(p["word"], p["vctrl_lock_v"], k.window_v, sup - k.window_v)
            assert f == pytest.approx(p["n"] * 5.0, rel=2e-3), (corner, p["n"], p["word"], f)
        # the row is the greatest over the parts (recomputed here)
        assert s["figures"]["schematic"][corner]["lock_cycles"] == \
            max(p["lock_cycles"] for p in beh)


def _issue_tol_ps(pred_ps: float) -> float:
    """Issue 17: within 10 % or 2 ps (the spec row's limit), whichever is larger."""
    return max(0.1 * abs(pred_ps), SPEC["static_offset_ps"]["limit"])


def _issue_ok(measured_ps: float, pred_ps: float) -> bool:
    """Issue 17's rule, stated here: |measured - predicted| within _issue_tol_ps, and the same
    sign wherever |predicted| is above 2 ps."""
    same = np.sign(measured_ps) == np.sign(pred_ps) or abs(pred_ps) <= 2.0
    return bool(same and abs(measured_ps - pred_ps) <= _issue_tol_ps(pred_ps))


@pytest.mark.parametrize("kit_block", kit_block_params(("loop_beh",)))
def test_the_static_offset_agrees_with_dI_delta_over_I(kit_block):
    """Every Up-delay part: the locked offset settled, and within 10 % or 2 ps (whichever is
    larger, same sign above 2 ps) of -(I_up - I_dn) w_up / I_dn; the row passes exactly when
    every part does (recomputed here). A part that misses is a listed miss with its figures (the
    row is then unmet in glasp check)."""
    kit, _ = kit_block
    _, _, s = flow_run(kit, "loop_beh")
    limit = SPEC["static_offset_ps"]["limit"]
    for corner in CORNERS:
        r = s["bench_detail"]["schematic"]["lock"][corner]
        oks = []
        for name, p in r["parts"].items():
            assert not p["reasons"], (corner, name, p["reasons"])
            assert abs(p["offset_drift_ps"]) <= 0.5
            pred = -(p["iup_ua"] - p["idn_ua"]) * p["w_up_ps"] / p["idn_ua"]
            if p["pfd"] == "beh":
                assert p["predicted_ps"] == pytest.approx(pred, abs=1e-9)
                ok = _issue_ok(p["offset_ps"], pred)
                oks.append(ok)
                check_or_list(f"test_loop_beh::test_the_static_offset_agrees_with_dI_delta_over_I"
                              f"[{kit}]::{corner}::{name}", ok,
                              "the locked offset within 10 % or 2 ps of -dI w_up / I",
                              f"{kit} {corner} {name}: measured {p['offset_ps']:.3f} ps, "
                              f"predicted {pred:.4f} ps (I_up {p['iup_ua']:.5f}, I_dn "
                              f"{p['idn_ua']:.5f} uA, w_up {p['w_up_ps']:.1f} ps)")
        assert (s["figures"]["schematic"][corner]["static_offset_ps"] <= limit) == all(oks)


@pytest.mark.parametrize("kit_block", kit_block_params(("loop_beh",)))
def test_settling_follows_the_model_and_a_doubled_or_halved_pump_current_does_not(kit_block):
    """At every corner the settling part's VCTRL after the 0.5 % reference step against the
    linear model: the model at twice and at half the pump's measured current disagrees (the
    spec's tolerances catch a factor 2); the model at the measured current is the flow's own
    cross-check (a disagreement there is in the summary; listed here as a miss)."""
    kit, _ = kit_block
    _, _, s = flow_run(kit, "loop_beh")
    k = load_kit(kit)
    lim = limits("loop_beh")
    inp = Inputs(kit, "loop_beh", 100.0, k.window_v, None, form="short")
    for corner in CORNERS:
        r = s["bench_detail"]["schematic"]["lock"][corner]
        g = next(p for p in r["parts"].values() if p.get("step"))
        sz = loop_beh.default_sizes(k)
        kv = kvco_hz_per_v(g["word"], corner_of(k, corner).supply_v, k.window_v)
        t = np.array(g["step"]["t_s"])
        dv = np.array(g["step"]["dv_v"])
        i_ua = (g["iup_ua"] + g["idn_ua"]) / 2
        df = 5e6 * L.STEP_FRAC
        final = g["n"] * df / kv
        assert dv[-1] == pytest.approx(final, rel=0.05), (corner, dv[-1], final)
        for factor in (2.0, 0.5):
            m = step_response(sz.filter, i_ua * factor, kv, g["n"], df, t)
            assert loop_beh.settling_disagreements(t, dv, m, final, lim), (corner, factor)
        own = loop_beh.settling_check(k, inp, corner, r, lim)
        check_or_list(f"test_loop_beh::test_settling_follows_the_model[{kit}]::{corner}",
                      own == [], "the settling after a reference step follows the linear model",
                      f"{kit} {corner}: {own}")


# ------------------------------------------------------------------ planted pump mismatch


def widened(netlist: str, device: str, factor: float) -> str:
    """A DELIBERATE TEST BUG planted in a copy: the netlist with `device`'s width times
    `factor` (its `w=` value, unit suffix kept). Raises unless exactly one line changes."""
    out, hits = [], 0
    for ln in netlist.splitlines():
        if ln.split()[:1] and ln.split()[0].upper() == f"X{device}":
            m = re.search(r"\bw=([0-9.eE+-]+)([a-zA-Z]*)", ln)
            assert m, ln
            ln = ln[:m.start(1)] + f"{float(m.group(1)) * factor:.6g}" + ln[m.end(1):]
            hits += 1
        out.append(ln)
    assert hits == 1, (device, hits)
    return (f"* DELIBERATE TEST BUG: {device}'s width times {factor:g} (a planted pump mismatch, "
            "tests/test_loop_beh.py)\n" + "\n".join(out) + "\n")


def _planted_run(kit_name: str, tmp: Path, device: str, pfd: str) -> dict:
    kit = load_kit(kit_name)
    sz = loop_beh.default_sizes(kit)
    net = tmp / f"loop_{device}_{pfd}.spice"
    net.write_text(widened(loop_beh.netlist(kit, sz), device, 1 + PLANT))
    loop = {"fref_hz": sz.plan.fref_hz, "delta_s": sz.delta_s, "i_ua": sz.plan.i_ua,
            "window_v": sz.plan.window_v, "filter": sz.filter.to_json()}
    word = words_for(200, 5e6, (0.35, 0.65))[0]
    return L.run_part(kit, net, "typical", tmp / f"{device}_{pfd}",
                      {"n": 200, "word": word, "pfd": pfd, "step": False}, loop, loop_beh.PUMP)


@pytest.mark.parametrize("kit", kit_params("planted_loop"))
def test_a_planted_mismatch_sets_the_offset_and_its_sign_flips_it(kit, tmp_path):
    """The source mirror MP1 widened by 5 % (I_up up) and, in a second copy, the sink mirror MN1
    widened by 5 % (I_dn up): each part settles, the planted mismatch is there (5 % within a
    quarter of it), the two locked offsets have opposite signs, each the sign of -dI (FB leads
    when I_up > I_dn), and each agrees with -dI w_up / I_dn within the issue's 10 % or 2 ps (a
    case that does not is a listed miss with its figures)."""
    up = _planted_run(kit, tmp_path, "MP1", "beh")
    dn = _planted_run(kit, tmp_path, "MN1", "beh")
    for r, sign, name in ((up, 1, "MP1"), (dn, -1, "MN1")):
        assert not r["reasons"], r["reasons"]
        di = r["iup_ua"] - r["idn_ua"]
        assert sign * di / r["idn_ua"] == pytest.approx(PLANT, rel=0.25), (r["iup_ua"], r["idn_ua"])
        pred = -di * r["w_up_ps"] / r["idn_ua"]
        assert r["predicted_ps"] == pytest.approx(pred, rel=1e-9)
        assert np.sign(r["offset_ps"]) == -sign, r["offset_ps"]
        check_or_list(f"test_loop_beh::test_a_planted_mismatch_sets_the_offset[{kit}]::{name}",
                      _issue_ok(r["offset_ps"], pred),
                      "the offset with a planted 5 % pump mismatch within 10 % or 2 ps of "
                      "-dI w_up / I_dn (issue 17)",
                      f"{kit} typical, {name} widened 5 %: measured {r['offset_ps']:.3f} ps, "
                      f"predicted {pred:.3f} ps (I_up {r['iup_ua']:.4f}, I_dn {r['idn_ua']:.4f} "
                      f"uA, w_up {r['w_up_ps']:.1f} ps, w_dn {r['w_dn_ps']:.1f} ps)")
    assert np.sign(up["offset_ps"]) == -np.sign(dn["offset_ps"])


@pytest.mark.parametrize("kit", kit_params("planted_loop"))
def test_the_traditional_pfd_follows_equation_2(kit, tmp_path):
    """The traditional PFD with the sink widened by 5 % (I_dn > I_up: REF leads in lock): its
    offset is positive and agrees with equation (2)'s -dI w_dn / I_up within the issue's 10 %
    or 2 ps (a listed miss when it does not)."""
    r = _planted_run(kit, tmp_path, "MN1", "trad")
    assert not r["reasons"], r["reasons"]
    di = r["iup_ua"] - r["idn_ua"]
    assert di < 0
    pred = -di * r["w_dn_ps"] / r["iup_ua"]
    assert r["predicted_ps"] == pytest.approx(pred, rel=1e-9)
    assert pred > 0 and r["offset_ps"] > 0, (r["offset_ps"], pred)
    check_or_list(f"test_loop_beh::test_the_traditional_pfd_follows_equation_2[{kit}]",
                  _issue_ok(r["offset_ps"], pred),
                  "the traditional PFD's offset with a planted 5 % mismatch within 10 % or 2 ps "
                  "of equation (2)'s -dI w_dn / I_up (issue 17)",
                  f"{kit} typical, MN1 widened 5 %: measured {r['offset_ps']:.3f} ps, predicted "
                  f"{pred:.3f} ps (I_up {r['iup_ua']:.4f}, I_dn {r['idn_ua']:.4f} uA)")


# ------------------------------------------------------------------ readers, limits each side


def test_lock_cycle_bound_and_hold_each_side():
    err = np.array([5000.0, 900.0] + [99.9] * 10 + [1.0] * 5)
    assert L.lock_cycle(err) == 3.0
    assert L.lock_cycle(np.array([5000.0] + [100.1] * 12)) == math.inf     # just past the bound
    assert L.lock_cycle(np.array([5000.0] + [100.0] * 10)) == 2.0          # the bound passes
    assert L.lock_cycle(np.array([5000.0] + [1.0] * 9)) == math.inf         # one cycle short
    assert L.lock_cycle(np.array([5000.0] + [-99.0] * 10)) == 2.0           # either sign


def test_lock_is_held_to_the_end():
    """Gates 4, item 3 (failed before: 10 cycles in bound then 59 at 5000 ps read lock at
    cycle 2): lock lost after it was reached is no lock; a lone cycle out of bound restarts the
    count, and lock reached again for the hold at the end counts from there."""
    assert L.lock_cycle(np.array([5000.0] + [1.0] * 10 + [5000.0] * 59)) == math.inf
    assert L.lock_cycle(np.array([5000.0] + [1.0] * 10 + [100.1])) == math.inf
    assert L.lock_cycle(np.array([5000.0] + [1.0] * 10 + [100.1] + [1.0] * 10)) == 13.0
    assert L.lock_cycle(np.array([5000.0] + [1.0] * 10 + [100.1] + [1.0] * 9)) == math.inf
    assert L.lock_cycle(np.array([1.0] * 10 + [math.inf] + [1.0] * 10)) == 12.0


def test_phase_errors_pair_each_ref_edge_with_one_fb_edge():
    ref = np.array([1.0, 2.0, 3.0])
    fb = np.array([0.9, 2.05, 2.98])
    assert L.phase_errors(ref, fb) == pytest.approx([-0.1, 0.05, -0.02])
    # an FB edge just inside the half-period boundary belongs to the nearer REF edge
    assert L.phase_errors(ref, np.array([1.4999, 2.4999, 3.0])) == pytest.approx(
        [0.4999, 0.4999, 0.0])
    e = L.phase_errors(ref, np.array([1.4999, 2.5, 3.0]))     # 2.5 is REF edge 3's
    assert e[:2] == pytest.approx([0.4999, math.inf]) and e[2] == math.inf


def test_fb_at_another_frequency_is_never_in_lock():
    """Gates 4, item 3 (failed before: FB at twice REF's frequency, phase aligned, read 0 ps and
    lock at cycle 1): a REF cycle with two FB edges, or none, has no phase error (inf)."""
    ref = np.arange(1.0, 31.0)
    fast = np.arange(1.0, 31.0, 0.5)
    e = L.phase_errors(ref, fast)
    assert e[0] == 0.0 and np.isinf(e[1:]).all()      # the first cycle holds one edge only
    assert L.lock_cycle(e * 1e12) == math.inf
    slow = np.arange(1.0, 31.0, 2.0)                 # every other REF cycle has no FB edge
    assert np.isinf(L.phase_errors(ref, slow)[1::2]).all()
    assert L.lock_cycle(L.phase_errors(ref, slow) * 1e12) == math.inf


def test_the_predicted_offset_signs():
    # Up-delay PFD: I_up > I_dn -> t(FB) - t(REF) < 0 (FB leads), and the mirror case
    assert L.predicted_offset_s("beh", 105.0, 100.0, 300e-12, 300e-12) == pytest.approx(-15e-12)
    assert L.predicted_offset_s("beh", 95.0, 100.0, 300e-12, 300e-12) == pytest.approx(15e-12)
    # traditional: REF leading uses w_dn / I_up (equation (2)), FB leading w_up / I_dn
    assert L.predicted_offset_s("trad", 95.0, 100.0, 300e-12, 310e-12) == \
        pytest.approx(5.0 * 310e-12 / 95.0)
    assert L.predicted_offset_s("trad", 105.0, 100.0, 300e-12, 310e-12) == \
        pytest.approx(-5.0 * 300e-12 / 100.0)


def test_the_offset_is_undecided_just_past_lock_and_settling_each_side():
    """A part of 70 cycles: the offset's last 10 cycles need lock held 10 cycles before them,
    i.e. lock by cycle 51 (stated: 70 - 10 - 10 + 1); the halves within 0.5 ps, either sign
    (inf and nan are undecided too)."""
    n = 70
    assert L.CYCLES == n
    assert L.offset_reasons(51.0, n, 0.0) == []
    assert L.offset_reasons(52.0, n, 0.0)[0].startswith("not locked")
    assert L.offset_reasons(math.inf, n, 0.0)[0].startswith("not locked")
    for d in (0.5, -0.5, 0.499):
        assert L.offset_reasons(30.0, n, d) == [], d
    for d in (0.501, -0.501, math.inf, math.nan):
        assert L.offset_reasons(30.0, n, d)[0].startswith("offset not settled"), d


def test_pump_currents_that_do_not_parse_or_are_not_positive_fail(tmp_path):
    f = tmp_path / "i.dat"
    f.write_text("iu = 1.000001e-04\nidn = 9.99999e-05\n")
    assert L.read_currents(f, 0.9) == pytest.approx({"iup_ua": 100.0001, "idn_ua": 99.9999})
    for bad, match in (("iu = 1e-4\nidn = x\n", "does not parse"),
                       ("iu = 1e-4\n", "expected iu and idn"),
                       ("iu = 1e-4\nidn = 1e-4\nix = 1\n", "expected iu and idn"),
                       ("iu = 1e-4\nidn = -1e-4\n", "not positive"),
                       ("iu = 0\nidn = 1e-4\n", "not positive"),
                       # Gates 4, item 2 (failed before: idn = inf was taken)
                       ("iu = 1e-4\nidn = inf\n", "not finite"),
                       ("iu = nan\nidn = 1e-4\n", "not finite"),
                       ("iu = 1e-4\nidn = -inf\n", "not finite")):
        f.write_text(bad)
        with pytest.raises(BenchError, match=match):
            L.read_currents(f, 0.9)


EPRINT_HEAD = "\n**** Results Data ****\n\nTime or Step\na\nb\n\n\n"
EPRINT_TAIL = ("\n\n\n**** Messages ****\n\n\n**** Statistics ****\n\n"
               "Operating point load calls:                 145\n")


def _eprint(rows: str) -> str:
    """An `eprint` record of nodes a and b laid out as ngspice 45 writes it (a real one's header
    and trailer, glasp/benches/loop.py's events.txt), with the data `rows`."""
    return EPRINT_HEAD + rows + EPRINT_TAIL


def test_an_event_record_that_does_not_parse_fails(tmp_path):
    f = tmp_path / "events.txt"
    with pytest.raises(BenchError, match="missing"):
        L.read_events(f, ("a", "b"))
    good = "0.0    0s    0s\n1e-9    1s    0s\n2e-9    0s    1s\n3e-9    1s    0s\n"
    f.write_text(_eprint(good))
    ev = L.read_events(f, ("a", "b"))
    assert list(ev["a"][0]) == [1e-9, 3e-9] and list(ev["b"][1]) == [3e-9]
    for bad, match in ((good + "4e-9    Xq    0s\n", "does not parse"),
                       ("0.0 0s 0s\n1e-9 1s 0s\n2e-9 0s 0s\n", "never rises"),
                       (good + "4e-9    0s\n", "does not parse"),          # a value dropped
                       (good + "4e-9    0s    1s    1s\n", "does not parse"),  # one too many
                       (good + "x4e-9    0s    1s\n", "does not parse"),
                       (good + "nan    0s    1s\n", "does not parse")):
        f.write_text(_eprint(bad))
        with pytest.raises(BenchError, match=match):
            L.read_events(f, ("a", "b"))
    f.write_text(_eprint(good))
    with pytest.raises(BenchError, match="nodes"):            # another node order
        L.read_events(f, ("b", "a"))
    f.write_text(good)
    with pytest.raises(BenchError, match="Time or Step"):
        L.read_events(f, ("a", "b"))


def test_a_short_row_in_a_record_is_refused(tmp_path):
    """Gates 4, item 2 (failed before: a row with one value dropped was skipped without a word)."""
    f = tmp_path / "events.txt"
    f.write_text(_eprint("0.0 0s 0s\n1e-9 1s 0s\n1.5e-9 1s\n2e-9 0s 1s\n3e-9 1s 0s\n"))
    with pytest.raises(BenchError, match="does not parse"):
        L.read_events(f, ("a", "b"))


def test_a_record_without_every_ref_edge_is_refused():
    """Gates 4, item 2 (failed before: a record cut at 66 of 70 REF edges gave a lock cycle and
    an offset): a part needs a REF edge for every cycle it runs (70; 100 with the step)."""
    lock = {"n": 200, "word": 9, "pfd": "beh", "step": False}
    L.require_ref_edges(np.arange(70.0), lock, Path("x"))
    with pytest.raises(BenchError, match="69 REF edges"):
        L.require_ref_edges(np.arange(69.0), lock, Path("x"))
    step = {**lock, "step": True}
    L.require_ref_edges(np.arange(100.0), step, Path("x"))
    with pytest.raises(BenchError, match="99 REF edges"):
        L.require_ref_edges(np.arange(99.0), step, Path("x"))


def _part(n, word, lock, err, step=False, pfd="beh"):
    return {"n": n, "word": word, "pfd": pfd, "step": step, "lock_cycles": lock,
            "offset_err_ps": err, "w_up_ps": 291.0, "iup_ua": 100.0, "idn_ua": 99.99}


@pytest.mark.parametrize("order", [1, -1])
def test_merge_takes_the_greatest_lock_and_offset_error_in_either_order(order):
    kit = load_kit("sky130")
    parts = list(loop_beh._parts("typical"))
    assert [(p["n"], p["word"]) for p in parts] == [(n, w) for n in WORDS for w in WORDS[n]]
    got = [_part(p["n"], p["word"], 30.0 + k, 0.1 * k, p["step"]) for k, p in enumerate(parts)]
    got[2]["lock_cycles"], got[4]["offset_err_ps"] = 55.0, 1.9
    inp = Inputs("sky130", "loop_beh", 100.0, kit.window_v, None)
    order_got = got if order == 1 else got[::-1]
    if order == -1:     # the merge refuses parts in another order than sent
        with pytest.raises(ValueError):
            loop_beh.merge(kit, Path("x"), "typical", Path("y"), inp, order_got)
        return
    r = loop_beh.merge(kit, Path("x"), "typical", Path("y"), inp, order_got)
    assert r["lock_cycles"] == 55.0 and r["static_offset_ps"] == pytest.approx(1.9)
    got[2]["lock_cycles"], got[4]["offset_err_ps"] = 30.0, 0.0
    got[0]["lock_cycles"], got[5]["offset_err_ps"] = 58.0, math.inf
    r = loop_beh.merge(kit, Path("x"), "typical", Path("y"), inp, got)
    assert r["lock_cycles"] == 58.0 and r["static_offset_ps"] == math.inf


def test_settling_tolerances_each_side():
    lim = limits("loop_beh")
    t = np.linspace(1e-7, 4e-6, 40)
    model = 1 - np.exp(-t / 5e-7) * np.cos(t / 4e-7)
    final = 1.0
    for scale, rms_ok in ((0.99, True), (1.01, False)):
        # a constant offset of the RMS tolerance times `scale` (overshoot moves too little)
        dv = model + lim["settle_rms"] * scale
        bad = [m for m in loop_beh.settling_disagreements(t, dv, model, final, lim)
               if "RMS" in m]
        assert (bad == []) == rms_ok, (scale, bad)
    model = np.minimum(model, 1.1)
    k = 10
    model[k] = 1.25                 # an isolated peak: 25 % overshoot, the rest <= 10 %
    for scale, ok in ((0.99, True), (1.01, False)):
        for sign in (1, -1):
            dv = model.copy()
            dv[k] += sign * lim["settle_overshoot_pp"] / 100 * scale
            bad = [m for m in loop_beh.settling_disagreements(t, dv, model, final, lim)
                   if "overshoot" in m]
            assert (bad == []) == ok, (scale, sign, bad)


def test_the_filter_meets_its_crossover_and_margin():
    """The sized filter's loop at the plan (N 200, the sizing word): the crossover within 10 %
    of f_ref / 10 and the phase margin within 3 deg of the plan's 45 and 55 (the third pole is
    approximated in the sizing); the step response settles to N df / K_VCO (the loop's steady
    state)."""
    for pm in (45.0, 55.0):
        plan = LoopPlan(5e6, 0.1, pm, 200, 100.0, 0.3, 1.8)
        word = words_for(200, 5e6, (0.5,))[0]
        kv = kvco_hz_per_v(word, 1.8, 0.3)
        m = margins(size_filter(plan, kv), 100.0, kv, 200)
        assert m["fc_hz"] == pytest.approx(5e5, rel=0.1) and m["pm_deg"] == pytest.approx(pm, abs=3)
    plan = LoopPlan(5e6, 0.1, 55.0, 200, 100.0, 0.3, 1.8)
    word = words_for(200, 5e6, (0.5,))[0]
    kv = kvco_hz_per_v(word, 1.8, 0.3)
    f = size_filter(plan, kv)
    m = margins(f, 100.0, kv, 200)
    assert m["fc_hz"] == pytest.approx(5e5, rel=0.1) and m["pm_deg"] == pytest.approx(55, abs=3)
    t = np.linspace(1e-8, 2e-5, 50)
    assert step_response(f, 100.0, kv, 200, 25e3, t)[-1] == pytest.approx(200 * 25e3 / kv,
                                                                           rel=1e-3)


def test_spur_of_equation_1():
    # delta 0.3 ns, dI 1 uA, K_VCO 100 MHz/V, C 10 pF, I 100 uA: stated arithmetic
    x = (0.3e-9) ** 2 * 1e-6 * 100e6 / (4 * math.pi * 10e-12) * (1 + 0.01)
    assert loop_beh.spur_dbc(0.3e-9, 1e-6, 100e-6, 100e6, 10e-12) == pytest.approx(
        20 * math.log10(x))
    assert loop_beh.spur_dbc(0.3e-9, 0.0, 100e-6, 100e6, 10e-12) == -math.inf


# ------------------------------------------------------------------ Gates 4: the offset row


def test_the_offset_floor_and_share_are_the_spec_rows():
    """The bench's 2 ps floor is spec/loop_beh.yaml's static_offset_ps limit, and its 10 %
    branch the issue's (stated here)."""
    assert L.OFFSET_FLOOR_PS == SPEC["static_offset_ps"]["limit"] == 2.0
    assert L.OFFSET_REL == 0.10


@pytest.mark.parametrize("measured, predicted, ok", [
    # the 2 ps floor, each side, either sign of the error (prediction below 20 ps)
    (2.0, 0.0, True), (2.001, 0.0, False), (-2.001, 0.0, False), (-2.0, 0.0, True),
    (15.0 + 1.999, 15.0, True), (15.0 + 2.001, 15.0, False), (15.0 - 2.001, 15.0, False),
    # the 10 % branch (a prediction above 20 ps): 30 ps allows 3 ps, each side
    (33.0, 30.0, True), (33.01, 30.0, False), (27.0, 30.0, True), (26.99, 30.0, False),
    (-33.01, -30.0, False), (-32.99, -30.0, True),
    # the sign, where |predicted| > 2 ps: just above the floor the other sign fails, just
    # below it the sign is not asked (a pump's own charge may set it)
    (-0.001, 2.01, False), (0.001, -2.01, False), (-0.001, 1.99, True), (0.0, 2.01, False),
    # Gates 4 item 1 (failed before: at today's SKY130 typical the offset row held only
    # |offset| <= 2 ps): these pass by the 2 ps floor, as the issue's rule says
    (-1.12, 0.0002, True), (-1.99, 0.0001, True),
])
def test_the_offset_row_just_past_each_side_of_each_term(measured, predicted, ok):
    fig = L.offset_figure_ps(measured, predicted)
    row = SPEC["static_offset_ps"]
    assert (fig <= row["limit"]) == ok, (measured, predicted, fig)
    assert _issue_ok(measured, predicted) == ok        # the test's own statement of the rule


def test_the_offset_row_above_20_ps_uses_its_10_percent():
    """Gates 4, item 1 (failed before: the row held |measured - predicted| <= 2 ps flat, so a
    30 ps prediction measured at 32.5 ps failed and one measured at -29 ps with the wrong sign
    was only an error of 59 ps, no sign asked)."""
    assert L.offset_figure_ps(32.5, 30.0) <= 2.0
    assert L.offset_figure_ps(-29.0, 30.0) == math.inf


def test_a_non_finite_offset_figure_is_nan():
    for m, p in ((math.nan, 1.0), (1.0, math.nan), (math.inf, 1.0), (1.0, -math.inf)):
        assert math.isnan(L.offset_figure_ps(m, p)), (m, p)


@pytest.mark.parametrize("values, want", [
    ([1.0, 2.0, 0.5], 2.0), ([0.5, 2.0, 1.0], 2.0), ([2.0, 1.0], 2.0), ([1.0, 2.0], 2.0),
    ([1.0, math.inf], math.inf), ([math.inf, 1.0], math.inf)])
def test_greatest_on_unequal_inputs_in_both_orders(values, want):
    assert L.greatest(values) == want


def test_greatest_is_nan_with_a_nan_anywhere():
    """Gates 4, item 2 (failed before: the merge took Python's max, which keeps a nan only when it
    comes first: NaN in part 0 failed, in part 5 passed)."""
    for k in range(4):
        v = [0.4, 0.1, 0.2, 0.3]
        v[k] = math.nan
        assert math.isnan(L.greatest(v)), k
        assert math.isnan(L.greatest(v[::-1])), k
    with pytest.raises(ValueError):
        L.greatest([])


@pytest.mark.parametrize("where", [0, 5])
def test_the_merge_fails_a_nan_part_in_any_position(where):
    kit = load_kit("sky130")
    parts = list(loop_beh._parts("typical"))
    got = [_part(p["n"], p["word"], 30.0, 0.1, p["step"]) for p in parts]
    got[where]["offset_err_ps"] = math.nan
    got[5 - where]["lock_cycles"] = math.nan
    inp = Inputs("sky130", "loop_beh", 100.0, kit.window_v, None)
    r = loop_beh.merge(kit, Path("x"), "typical", Path("y"), inp, got)
    assert math.isnan(r["static_offset_ps"]) and math.isnan(r["lock_cycles"])
    from glasp.spec import gate
    assert not gate(SPEC["static_offset_ps"], r["static_offset_ps"])
    assert not gate(SPEC["lock_cycles"], r["lock_cycles"])


# ------------------------------------------------------------------ Gates 4: the pump current


def test_the_pump_deviation_limit_is_cps_row():
    cp_rows = yaml.safe_load((ROOT / "spec" / "cp.yaml").read_text())["rows"]
    assert loop_beh.deviation_limit_pct() == cp_rows["deviation_pct"]["limit"] == 5.0


@pytest.mark.parametrize("iup, idn, ok", [
    (100.0, 100.0, True), (104.99, 95.01, True), (105.01, 100.0, False), (100.0, 94.99, False),
    (94.99, 100.0, False), (100.0, 105.01, False),
    (200.0, 200.0, False),     # a pump at twice its design current agrees with its own model
    (50.0, 50.0, False), (math.nan, 100.0, False), (100.0, math.inf, False), (None, 100.0, False)])
def test_the_locked_pump_current_just_past_the_deviation_row(iup, idn, ok):
    """Gates 4, item 5 (nothing held the loop's currents before): each locked I_up and I_dn
    within 5 % (cp's deviation row) of the 100 uA design current."""
    parts = {"beh_n200_w9": {"iup_ua": iup, "idn_ua": idn},
             "beh_n128_w29": {"iup_ua": 100.0, "idn_ua": 100.0}}
    got = loop_beh.pump_current_check(parts, 100.0, 5.0)
    assert (got == []) == ok, got
    if not ok:
        assert all("beh_n200_w9" in g for g in got)


def test_the_planted_copy_says_it_is_a_deliberate_bug():
    """Gates 4, item 6 (failed before: the copy began with the control library's header)."""
    kit = load_kit("sky130")
    net = widened(loop_beh.netlist(kit, loop_beh.default_sizes(kit)), "MN1", 1 + PLANT)
    assert net.splitlines()[0].startswith("* DELIBERATE TEST BUG")
