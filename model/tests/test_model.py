"""Tests of model/dunsar_model.py: each error source alone against its closed form."""

import math

import numpy as np
import pytest

from model import dunsar_model as dm
from model.metrics import WEIGHTS, decisions_to_codes, ideal_codes, sndr_db

N, M = 1024, 511
PERIOD = 50e-9
LSB = 4.83e-3


def ideal_channel(**changes):
    ch = dm.Channel(lsb_v=LSB, offsets_v={"a": 0.0, "b": 0.0})
    return dm.without(ch, **changes)


def test_ideal_channel_gives_the_quantizer_sndr():
    for amp_lsb in (127.5, 100.0, 64.0):
        codes = dm.tone_codes(ideal_channel(), N, M, amp_lsb * LSB, 0.3, mismatch=False)
        closed = 6.02 * 8 + 1.76 + 20 * math.log10(amp_lsb / 128)
        assert sndr_db(codes, M) == pytest.approx(closed, abs=0.3)


def test_nominal_conversion_is_the_ideal_redundant_search():
    v = np.linspace(-130, 130, 20001) + 1e-4
    assert np.array_equal(decisions_to_codes(dm.convert(v)), ideal_codes(v))
    s_dn, s_up = dm.draw_steps(dm.nominal_cdac(), 290.0, rng=None)
    assert np.allclose(s_dn, WEIGHTS[:8] / 2) and np.allclose(s_up, WEIGHTS[:8] / 2)


def test_jitter_alone_gives_its_closed_form():
    sigma, n, m = 20e-12, 4096, 2047
    fin = m / (n * PERIOD)
    t = dm.sampling_instants(n, PERIOD, 0.0, dm.IDEAL_SAMPLER, sigma, np.random.default_rng(1))
    x = dm.held(0.6 * np.sin(2 * np.pi * fin * t), dm.IDEAL_SAMPLER)
    assert sndr_db(x, m) == pytest.approx(-20 * math.log10(2 * np.pi * fin * sigma), abs=0.3)


def test_known_weight_error_gives_its_dnl():
    # decision 8's step (1 LSB) made 1.2 LSB both ways: codes ...01 and ...10 of each group of four
    # widen by 0.2 LSB and their neighbours narrow by 0.2: |DNL| = 0.2
    s = WEIGHTS[:8] / 2.0
    s_err = s.copy()
    s_err[7] = 1.2
    assert np.max(np.abs(dm.dnl_lsb(s, s))) < 1e-3
    d = dm.dnl_lsb(s_err, s_err)
    assert np.max(np.abs(d)) == pytest.approx(0.2, abs=0.01)


def test_a_too_short_period_cuts_the_decisions_it_should():
    t_dec = tuple(1e-9 * (k + 1) for k in range(9))         # decision k valid at k ns
    assert dm.decisions_done(t_dec, 37.5e-9).all()
    done = dm.decisions_done(t_dec, 5.5e-9)
    assert done.tolist() == [True] * 5 + [False] * 4
    v = np.linspace(-120, 120, 241) + 0.3
    cut = dm.convert(v, done=done)
    full = dm.convert(v)
    assert np.array_equal(cut[:, :5], full[:, :5]) and not cut[:, 5:].any()
    ch = ideal_channel(t_decision_s=t_dec, period_s=12.5e-9 + 5.5e-9)
    codes = dm.tone_codes(ch, 64, 31, 120 * LSB, 0.3, mismatch=False)
    full_codes = dm.tone_codes(dm.without(ch, t_decision_s=(0.0,) * 9), 64, 31, 120 * LSB, 0.3, mismatch=False)
    # decisions 6..9 (weights 8 4 2 1) read 0; the first five (120 64 32 16 8) are kept
    assert np.all(codes % 8 == 0) and np.all(codes <= full_codes) and np.all(full_codes - codes <= 15)
    assert np.any(codes != full_codes)


def test_offsets_after_trim_round_to_half_a_step():
    rng = np.random.default_rng(5)
    step = 1.0e-3
    r = np.array([dm.trimmed_offset(rng, step, 0.0, c) for c in "ab" * 200])
    assert np.all(np.abs(r) <= step / 2 + 1e-12)
    assert np.std(r) == pytest.approx(step / math.sqrt(12), rel=0.15)   # uniform in +-step/2
    noisy = np.array([dm.trimmed_offset(rng, step, 0.4e-3, c) for c in "ab" * 200])
    assert np.max(np.abs(noisy)) > step / 2         # the vote's error from noise adds its share


def test_comparator_noise_alone_sets_the_sndr_of_a_fine_quantizer():
    # one decision's noise seen as input noise: a 9-decision search whose last decision carries
    # sigma = 2 LSB of noise stays within the closed form of quantization plus that noise
    ch = ideal_channel(noise_v=0.0)
    q = sndr_db(dm.tone_codes(ch, N, M, 100 * LSB, 0.3, mismatch=False), M)
    noisy = dm.without(ch, noise_v=3 * LSB)
    s = sndr_db(dm.tone_codes(noisy, N, M, 100 * LSB, 0.3, rng=np.random.default_rng(2), mismatch=False), M)
    assert s < q - 3


def test_unit_mismatch_spread_follows_the_kit_matching():
    arr = dm.nominal_cdac()
    rng = np.random.default_rng(7)
    draws = np.array([dm.draw_steps(arr, 290.0, rng)[0] for _ in range(2000)])
    sigma_u = dm.unit_sigma(2.25)
    # s_dn,k = (U_pa / g_p + U_nb / g_n) / 2; to first order a half of n units on a side of
    # N_s = 278 drawn units and C = 290 units in all moves by (1 - n/C) sum_half e - (n/C) sum_rest e:
    # var = sigma_u^2 (n (1 - n/C)^2 + (N_s - n) (n/C)^2), and s_dn averages two such halves
    n, c, n_s = np.array(dm.STEP_UNITS, float), 290.0, 278
    expect = sigma_u * np.sqrt((n * (1 - n / c) ** 2 + (n_s - n) * (n / c) ** 2) / 2)
    assert np.std(draws, axis=0) == pytest.approx(expect, rel=0.1)


def test_sampler_fit_recovers_a_known_polynomial_and_instant():
    coef = (1e-3, 0.98, 0.01, -0.02)
    t_s = 35e-12
    fin = 31 / (64 * PERIOD)
    edges = np.arange(64) * PERIOD
    x = 0.6 * np.sin(2 * np.pi * fin * (edges + t_s) + 0.2)
    h = np.polynomial.polynomial.polyval(x, coef)
    fit = dm.fit_sampler(edges, h, 0.6, fin, 0.2, order=5)
    assert fit.t_sample_s == pytest.approx(t_s, abs=0.5e-12)
    assert np.allclose(fit.coef[:4], coef, atol=2e-4)


def test_read_cdac_counts_units(tmp_path):
    lines = [".subckt dunsar_cdac topp topn vref vdd vss"]
    for s, top in (("p", "topp"), ("n", "topn")):
        for h in "ab":
            for k, units in enumerate(dm.STEP_UNITS, 1):
                lines += [f"XC{s}{h}{8 - k}[{i}] {top} {s}{h}{8 - k} sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=1"
                          for i in range(units)]
        lines += [f"XCF{s}[{i}] {top} vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=1" for i in range(13)]
        # the estimated top-plate wiring is a plain capacitor, not a unit
        lines.append(f"CW{s} {top} vss 40f m=1")
    lines.append(".ends")
    path = tmp_path / "cdac.spice"
    path.write_text("\n".join(lines) + "\n")
    arr = dm.read_cdac(path)
    assert arr.unit_area_um2 == pytest.approx(2.25)
    assert arr.units(("p", "a", 1)) == 60 and arr.units(("n", "b", 8)) == 1
    assert sum(arr.fixed["p"]) == 13 and sum(arr.fixed["n"]) == 13
    path.write_text("\n".join(lines).replace("XCpa0[0] topp pa0", "XCpa0[0] topp pa1") + "\n")
    with pytest.raises(ValueError):
        dm.read_cdac(path)
