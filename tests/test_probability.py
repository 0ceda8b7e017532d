"""utflip.probability against values computed in the comments beside each assert from the seed's
fits and printed products (the DIL latch paper, Results and Discussion, Equations 2-15, lines
280-399 of its OCR text): the products, sums and exponentials are written out there and their
results asserted as literals."""

from dataclasses import dataclass

import pytest

from utflip.errors import UtflipError
from utflip.probability import (fits_report, length_fits, paper_product_coefficients,
                                product_disagreements, product_polynomials, qs_fc,
                                relative_upset_probability)

TOL = 1e-12


@dataclass(frozen=True)
class R:
    qcrit_fC: float | None
    drain_area_um2: float
    drain_type: str
    status: str


def test_fits_at_sky130_length():
    f = length_fits(0.15)
    assert f.fv_n == pytest.approx(1.034, abs=TOL)    # 0.16*0.15 + 1.01 = 0.024 + 1.01
    assert f.fv_p == pytest.approx(0.838, abs=TOL)    # 0.32*0.15 + 0.79 = 0.048 + 0.79
    assert f.fd_n == pytest.approx(0.35, abs=TOL)     # 1.4*0.15 + 0.14 = 0.21 + 0.14
    assert f.fd_p == pytest.approx(0.2825, abs=TOL)   # 1.85*0.15 + 0.005 = 0.2775 + 0.005


def test_fits_at_paper_length():
    f = length_fits(0.18)
    assert f.fv_n == pytest.approx(1.0388, abs=TOL)   # 0.0288 + 1.01
    assert f.fv_p == pytest.approx(0.8476, abs=TOL)   # 0.0576 + 0.79
    assert f.fd_n == pytest.approx(0.392, abs=TOL)    # 0.252 + 0.14
    assert f.fd_p == pytest.approx(0.338, abs=TOL)    # 0.333 + 0.005


def test_fv_p_branch_switch_at_035():
    assert length_fits(0.35).fv_p == pytest.approx(0.902, abs=TOL)      # 0.112 + 0.79, L <= 0.35
    assert length_fits(0.36).fv_p == pytest.approx(0.90234, abs=TOL)    # 0.0065*0.36 + 0.9
    assert length_fits(0.8).fv_p == pytest.approx(0.9052, abs=TOL)      # 0.0052 + 0.9
    # the N factors have no branch: 0.16*0.8 + 1.01 = 1.138
    assert length_fits(0.8).fv_n == pytest.approx(1.138, abs=TOL)


def test_product_polynomials_expanded():
    p = product_polynomials()
    # (0.16L + 1.01)(1.4L + 0.14): L^2 0.16*1.4 = 0.224; L 0.16*0.14 + 1.01*1.4 = 0.0224 + 1.414
    # = 1.4364; 1: 1.01*0.14 = 0.1414
    assert list(p["nfet"].coef) == pytest.approx([0.1414, 1.4364, 0.224], abs=TOL)
    # (0.32L + 0.79)(1.85L + 0.005): 0.592; 0.0016 + 1.4615 = 1.4631; 0.00395
    assert list(p["pfet_short"].coef) == pytest.approx([0.00395, 1.4631, 0.592], abs=TOL)
    # (0.0065L + 0.9)(1.85L + 0.005): 0.012025; 0.0000325 + 1.665 = 1.6650325; 0.0045
    assert list(p["pfet_long"].coef) == pytest.approx([0.0045, 1.6650325, 0.012025], abs=TOL)
    # values: 1.034*0.35 = 0.3619, 0.838*0.2825 = 0.236735, 1.0388*0.392 = 0.4072096,
    # 0.8476*0.338 = 0.2864888
    assert p["nfet"](0.15) == pytest.approx(0.3619, abs=TOL)
    assert p["pfet_short"](0.15) == pytest.approx(0.236735, abs=TOL)
    assert p["nfet"](0.18) == pytest.approx(0.4072096, abs=TOL)
    assert p["pfet_short"](0.18) == pytest.approx(0.2864888, abs=TOL)


def test_printed_products_and_disagreements():
    printed = paper_product_coefficients()
    assert printed["nfet"] == (0.14, 1.44, 0.22)             # seed line 314
    assert printed["pfet_short"] == (0.004, 1.46, 0.59)      # seed line 325
    assert printed["pfet_long"] == (0.0045, 1.67, 0.0129)    # seed line 328
    d = product_disagreements()
    # at 1e-3 every rounded coefficient differs except pfet_long L^0 (0.0045 exactly)
    assert len(d) == 8
    assert not any(x.startswith("pfet_long L^0") for x in d)
    real = [x for x in d if "NOT a rounding" in x]
    # 0.0129 vs 0.012025 (which rounds to 0.0120) is the only real discrepancy
    assert len(real) == 1 and real[0].startswith("pfet_long L^2")
    # with a loose tolerance only that one remains: |0.0129-0.012025|/0.012025 = 0.0728
    loose = product_disagreements(rel_tol=0.05)
    assert len(loose) == 1 and loose[0].startswith("pfet_long L^2")


def test_qs_scaling():
    # same length: Qs = reference
    assert qs_fc("nfet", 0.18, 10.0, 0.18) == pytest.approx(10.0, abs=TOL)
    # N: 10 fC * 0.3619 / 0.4072096
    assert qs_fc("nfet", 0.15, 10.0, 0.18) == pytest.approx(10.0 * 0.3619 / 0.4072096, rel=1e-12)
    # P: 10 fC * 0.236735 / 0.2864888
    assert qs_fc("pfet", 0.15, 10.0, 0.18) == pytest.approx(10.0 * 0.236735 / 0.2864888,
                                                             rel=1e-12)
    # across the branch: reference at 0.8 um, P product there 0.9052*(1.48+0.005) = 0.9052*1.485
    # = 1.344222
    assert qs_fc("pfet", 0.15, 5.0, 0.8) == pytest.approx(5.0 * 0.236735 / 1.344222, rel=1e-12)


def test_relative_probability_three_rows():
    rows = [R(2.0, 1.0, "nfet", "ok"), R(3.0, 2.0, "pfet", "ok"), R(None, 1.0, "nfet", "censored")]
    # l == l_ref so Qs = reference: N 4 fC, P 5 fC.  Total area 1 + 2 + 1 = 4 um^2 (the censored
    # row counts).  exp(-2/4) = exp(-0.5) = 0.6065306597126334; exp(-3/5) = exp(-0.6) =
    # 0.5488116360940264.
    p = relative_upset_probability(rows, {"nfet": 4.0, "pfet": 5.0}, l_ref_um=0.15, l_um=0.15)
    assert p[0] == pytest.approx(0.6065306597126334 * 1.0 / 4.0, rel=1e-12)   # 0.15163266...
    assert p[1] == pytest.approx(0.5488116360940264 * 2.0 / 4.0, rel=1e-12)   # 0.27440581...
    assert p[2] is None
    assert p[0] + p[1] == pytest.approx(0.15163266492815835 + 0.2744058180470132, rel=1e-12)


def test_relative_probability_scaled_qs():
    # Qs_N(0.15) from 4 fC at 0.18 um = 4*0.3619/0.4072096 = 3.554929...; qcrit 0 -> exp(0) = 1
    rows = [R(0.0, 3.0, "nfet", "ok"), R(1.0, 1.0, "nfet", "failed")]
    p = relative_upset_probability(rows, {"nfet": 4.0}, l_ref_um=0.18)
    assert p == [pytest.approx(0.75, abs=TOL), None]
    import math
    rows = [R(1.0, 1.0, "nfet", "ok")]
    qs = 4.0 * 0.3619 / 0.4072096
    assert relative_upset_probability(rows, {"nfet": 4.0}, 0.18) == [
        pytest.approx(math.exp(-1.0 / qs), rel=1e-12)]


@pytest.mark.parametrize("call", [
    lambda: length_fits(0.0),
    lambda: length_fits(-0.1),
    lambda: qs_fc("diode", 0.15, 1.0, 0.18),
    lambda: qs_fc("nfet", 0.15, 0.0, 0.18),
    lambda: qs_fc("nfet", 0.15, -1.0, 0.18),
    lambda: qs_fc("nfet", 0.15, 1.0, 0.0),
    lambda: relative_upset_probability([R(1.0, 1.0, "nfet", "ok")], {"pfet": 1.0}, 0.18),
    lambda: relative_upset_probability([R(1.0, 1.0, "xfet", "ok")], {"nfet": 1.0}, 0.18),
    lambda: relative_upset_probability([R(None, 1.0, "nfet", "ok")], {"nfet": 1.0}, 0.18),
    lambda: relative_upset_probability([R(1.0, 0.0, "nfet", "ok")], {"nfet": 1.0}, 0.18),
    lambda: relative_upset_probability([R(1.0, -1.0, "nfet", "ok")], {"nfet": 1.0}, 0.18),
])
def test_bad_inputs(call):
    with pytest.raises(UtflipError) as e:
        call()
    assert "\n" not in str(e.value)


def test_report():
    t = fits_report()
    assert "0.224 L^2 + 1.4364 L + 0.1414" in t
    assert "0.0129" in t and "NOT a rounding" in t
    assert "| 0.15 | 1.034 | 0.35 | 0.3619 |" in t
    assert "| 0.18 | 1.0388 | 0.392 | 0.40721 |" in t
