"""Relative upset probability per struck drain, with Qs scaled to the gate length.

Source: the DIL latch paper (the reference documents' index: probability of soft error in a
Differential Logic with Inverter Latch (C-element), under supply and temperature), Results and
Discussion, collection charge and its gate-length fits (Equations 2-9) and probability (Equations
10-15); "seed:LINE" below is a line of its OCR text, within the section whose line range the index
gives. Its equations are garbled by the OCR; this module's reading of them is below.

How Qs(L) is formed (Eqs. 2-3, seed:280-292)
---------------------------------------------
seed:280-285: "The Qs defines the scaling of the collection charge ... Hazucha & Svensson (2000)
suggested the transformation shown in Equations 2 and 3 ... fD2/fD1 refer to the doping effects.
fV2/fV1 refers to the effect of Vcc scaling."  Eq. 2 (seed:287-290, OCR "0 =fV2,N*fD2,N*Q" over
"2N Ve fDin SLN") and Eq. 3 (seed:291-292, "fVap fDyp" over "QSZ,P - fVLP * fDl'P * QSl,P") read

    Qs2,X = (fV2,X / fV1,X) * (fD2,X / fD1,X) * Qs1,X          X = N or P

i.e. Qs scales with the *product* of the two factors, each taken as a *ratio* of its value at the
new length L2 to its value at the reference length L1.  The factors are therefore not normalised
to 1 at any particular length: the normalisation is the division by fV(L1)*fD(L1), with L1 the
length at which the reference Qs1 is known (seed:294-296: values "for gate length L1 equal to
0.8, 0.6, 0.35 and 0.1 um were obtained from Hazucha & Svensson (2000)").  The paper's target is
L2 = 0.18 um (seed:308: "The collection charge, Qs, for L2 equal to 0.18, can be obtained using
Equations 8 and 9"; seed:295-296 says "L1 was equated to 0.18 um", which by seed:308 must mean the
paper's own length L2 -- an OCR/subscript ambiguity, resolved by seed:308 and by Eqs. 8-9 putting
the L_G polynomial in the numerator and fV1*fD1 in the denominator).  Here:

    qs_fc(type, l_um, qs_ref_fc, l_ref_um)
        = qs_ref_fc * fV(l_um) * fD(l_um) / (fV(l_ref_um) * fD(l_ref_um))

The reference Qs and its reference length are inputs; no value is assumed.

Fits (Eqs. 4-7, seed:299-306), L in um
--------------------------------------
    fV_N = 0.16 L + 1.01                          Eq. 4, seed:299
    fV_P = 0.32 L + 0.79      L <= 0.35           Eq. 5, seed:300 (OCR "[032L; +0.79 Lg < 0.35")
         = 0.0065 L + 0.9     L >  0.35           Eq. 5, seed:302 (OCR "10.0065L; + 0.9 Ly > 0.35")
    fD_N = 1.4 L + 0.14                           Eq. 6, seed:304
    fD_P = 1.85 L + 0.005                         Eq. 7, seed:306

OCR ambiguities, and the reading chosen:
  * seed:302 prints "10.0065"; the leading "1" is read as the OCR of the piecewise brace (seed:300
    shows the brace as "["), so the slope is 0.0065.  Evidence: (a) the two branches then meet at
    L = 0.35 (0.32*0.35+0.79 = 0.902 vs 0.0065*0.35+0.9 = 0.902275), whereas 10.0065 would jump to
    4.40; (b) the printed product of Eq. 9 (seed:328) has linear coefficient 1.67 ~ 0.9*1.85, and a
    slope of 10.0065 would give an L^2 coefficient of 18.5, not the printed 0.0129.
  * seed:300 "032L" is 0.32 (confirmed by the printed product 0.59 ~ 0.32*1.85, seed:325).
  * The branch condition: seed:300 prints "<", seed:332 (Eq. 9) prints "LG S 035" (<=) and
    seed:302 ">"; L = 0.35 exactly is put in the first branch (L <= 0.35), as the issue states.
  * Eq. 9's P branches print "Qs1,N" (seed:332, seed:334) but then "Qs1,p" (seed:337, seed:341);
    the P product must multiply Qs1,P (Eq. 3); the "N" is a typo/OCR slip.

Product polynomials (Eqs. 8-9, seed:311-341)
--------------------------------------------
The paper prints the multiplied-out numerators fV(L)*fD(L):
    N:          0.22 L^2 + 1.44 L + 0.14          seed:314
    P, L<=0.35: 0.59 L^2 + 1.46 L + 0.004         seed:325
    P, L>0.35:  0.0129 L^2 + 1.67 L + 0.0045      seed:328
Recomputed from Eqs. 4-7 (see product_polynomials):
    N:          0.224 L^2 + 1.4364 L + 0.1414
    P, L<=0.35: 0.592 L^2 + 1.4631 L + 0.00395
    P, L>0.35:  0.012025 L^2 + 1.6650325 L + 0.0045
All printed coefficients are the recomputed ones rounded to the printed digits, except the L^2
coefficient of the P, L>0.35 branch: printed 0.0129, recomputed 0.012025 (0.0120 to the printed
digits; 0.0129 would need an fV_P slope of ~0.00697).  That branch is not used at sky130's
L = 0.15 um nor at the paper's 0.18 um.

Upset probability (Eqs. 10-15, seed:343-399)
--------------------------------------------
Eq. 10 (seed:347): P_ENV = K exp(-Qcrit/Qs).  Eqs. 14-15 (seed:379-399) weight it by the struck
drain's sensitive area over the total vulnerable area of the cell, Eq. 13 (seed:376-377: the sum of
the six N and P drain areas).  K is a common constant, dropped here, so the result is a *relative*
probability:  exp(-Qcrit/Qs(drain_type)) * A_drain / sum(A_drain over the cell's struck points).
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Iterable, Sequence

from numpy.polynomial import Polynomial

from .errors import UtflipError

SEED = "the DIL latch paper"          # cited by title and section (the reference documents' index)
DRAIN_TYPES = ("nfet", "pfet")
L_BRANCH_UM = 0.35          # fV_P branch switch, seed:300/302 and seed:332

# Fit coefficients (intercept, slope), L in um.  Eqs. 4-7.
FV_N = (1.01, 0.16)          # seed:299  "fVy = 0.16L; + 1.01 (4]"
FV_P_SHORT = (0.79, 0.32)    # seed:300  "[032L; +0.79 Lg < 0.35"
FV_P_LONG = (0.9, 0.0065)    # seed:302  "fVp = 10.0065L; + 0.9 Ly > 0.35 [5]"  (see module doc)
FD_N = (0.14, 1.4)           # seed:304  "fDy = 1.4L; + 0.14 [6]"
FD_P = (0.005, 1.85)         # seed:306  "fD, = 1.85L¢ + 0.005 [7]"

# Product keys: the N product and the two branches of the P product.
PRODUCT_KEYS = ("nfet", "pfet_short", "pfet_long")
_PRODUCT_LABELS = {"nfet": "N (Eq. 8)", "pfet_short": "P, L <= 0.35 um (Eq. 9)",
                   "pfet_long": "P, L > 0.35 um (Eq. 9)"}


@dataclass(frozen=True)
class LengthFactors:
    """The four Hazucha & Svensson gate-length factors at one length l_um (dimensionless)."""
    l_um: float
    fv_n: float
    fv_p: float
    fd_n: float
    fd_p: float


def _check_length(l_um: float, what: str = "gate length") -> float:
    try:
        v = float(l_um)
    except (TypeError, ValueError):
        raise UtflipError(f"{what} must be a number in um, got {l_um!r}") from None
    if not math.isfinite(v) or v <= 0:
        raise UtflipError(f"{what} must be a positive length in um, got {l_um!r}")
    return v


def _check_type(drain_type: str) -> str:
    if drain_type not in DRAIN_TYPES:
        raise UtflipError(f"unknown drain type {drain_type!r} (expected 'nfet' or 'pfet')")
    return drain_type


def _lin(c: tuple[float, float]) -> Polynomial:
    return Polynomial(list(c))


def length_fits(l_um: float) -> LengthFactors:
    """fV_N, fV_P, fD_N, fD_P at gate length l_um (um), Eqs. 4-7 (seed:299-306).

    fV_P uses 0.32 L + 0.79 for L <= 0.35 um and 0.0065 L + 0.9 above (seed:300-302; the OCR's
    "10.0065" is read as brace + 0.0065, see the module docstring).
    """
    l = _check_length(l_um)
    fv_p = _lin(FV_P_SHORT if l <= L_BRANCH_UM else FV_P_LONG)(l)
    return LengthFactors(l, float(_lin(FV_N)(l)), float(fv_p), float(_lin(FD_N)(l)),
                         float(_lin(FD_P)(l)))


def product_polynomials() -> dict[str, Polynomial]:
    """fV*fD multiplied out (Eqs. 8-9 numerators), recomputed from Eqs. 4-7; L in um.

    Keys: 'nfet' (Eq. 8), 'pfet_short' (Eq. 9, L <= 0.35 um), 'pfet_long' (Eq. 9, L > 0.35 um).
    """
    return {"nfet": _lin(FV_N) * _lin(FD_N),
            "pfet_short": _lin(FV_P_SHORT) * _lin(FD_P),
            "pfet_long": _lin(FV_P_LONG) * _lin(FD_P)}


def paper_product_coefficients() -> dict[str, tuple[float, float, float]]:
    """The products as the paper prints them, (c0, c1, c2) for c0 + c1 L + c2 L^2, L in um."""
    return {
        "nfet": (0.14, 1.44, 0.22),          # seed:314 "_0.22Lg% + 1.44L; + 0.14 (5]"
        "pfet_short": (0.004, 1.46, 0.59),   # seed:325 "[ 0.59L;2 + 1.46L; + 0.004"
        "pfet_long": (0.0045, 1.67, 0.0129),  # seed:328 "0.0129LG2 + 1.67L; + 0.0045"
    }


def _rounds_to(recomputed: float, printed: float) -> bool:
    """True if recomputed, rounded to printed's number of decimals, equals printed."""
    s = repr(printed)
    decimals = len(s.split(".")[1]) if "." in s else 0
    return abs(recomputed - printed) <= 0.5 * 10.0 ** -decimals + 1e-12


def product_disagreements(rel_tol: float = 1e-3) -> list[str]:
    """One line per coefficient where the printed and recomputed products differ by > rel_tol.

    Each line also says whether the printed value is just the recomputed one rounded to the
    printed digits (a rounding difference) or not (a real discrepancy).
    """
    if not rel_tol >= 0:
        raise UtflipError(f"rel_tol must be >= 0, got {rel_tol!r}")
    rec = product_polynomials()
    out = []
    for key, printed in paper_product_coefficients().items():
        coef = list(rec[key].coef) + [0.0] * 3
        for power, p in enumerate(printed):
            r = float(coef[power])
            if not math.isclose(r, p, rel_tol=rel_tol, abs_tol=0.0):
                kind = ("rounding only" if _rounds_to(r, p)
                        else "NOT a rounding of the recomputed value")
                out.append(f"{key} L^{power}: printed {p:g}, recomputed {r:.8g} "
                           f"(rel diff {abs(p - r) / abs(r):.3g}; {kind})")
    return out


def _product(drain_type: str, l_um: float) -> float:
    f = length_fits(l_um)
    return f.fv_n * f.fd_n if drain_type == "nfet" else f.fv_p * f.fd_p


def qs_fc(drain_type: str, l_um: float, qs_ref_fc: float, l_ref_um: float) -> float:
    """Qs (fC) at gate length l_um (um), from the reference Qs qs_ref_fc (fC) at l_ref_um (um).

    Qs(L) = Qs_ref * fV(L) fD(L) / (fV(L_ref) fD(L_ref)), Eqs. 2-3 (seed:287-292) with the fits of
    Eqs. 4-7; drain_type 'nfet' uses the N factors, 'pfet' the P ones.
    """
    _check_type(drain_type)
    l = _check_length(l_um)
    l_ref = _check_length(l_ref_um, "reference gate length")
    try:
        q = float(qs_ref_fc)
    except (TypeError, ValueError):
        raise UtflipError(f"reference Qs must be a number in fC, got {qs_ref_fc!r}") from None
    if not math.isfinite(q) or q <= 0:
        raise UtflipError(f"reference Qs for {drain_type} must be positive (fC), got {qs_ref_fc!r}")
    den = _product(drain_type, l_ref)
    num = _product(drain_type, l)
    if den <= 0 or num <= 0:
        raise UtflipError(f"gate-length fits are not positive at L={l} / L_ref={l_ref} um")
    return q * num / den


def relative_upset_probability(rows: Sequence, qs_ref_fc: dict[str, float], l_ref_um: float,
                               l_um: float = 0.15) -> list[float | None]:
    """Relative upset probability of each row (Eqs. 10-15, seed:347-399, without the constant K).

    rows: one cell's struck points at one (vdd, temp) point; each has qcrit_fC (fC or None),
    drain_area_um2 (um^2, >= 0), drain_type ('nfet'/'pfet') and status.
    qs_ref_fc: reference Qs in fC per drain type, at l_ref_um (um); l_um is the cell's gate
    length (um; sky130: 0.15).

    For a row with status "ok":  exp(-qcrit_fC / Qs(drain_type)) * area / total_area, where
    total_area is the sum of drain_area_um2 over ALL rows passed in (Eq. 13, seed:376-377).
    A row whose status is not "ok" (censored, failed, non_monotonic) gets None -- never a default
    value -- but its drain area still counts in total_area, since it is still a struck point.
    """
    rows = list(rows)
    if not rows:
        return []
    if not isinstance(qs_ref_fc, dict):
        raise UtflipError("qs_ref_fc must map drain type ('nfet'/'pfet') to a reference Qs in fC")
    total = 0.0
    for r in rows:
        _check_type(r.drain_type)
        a = r.drain_area_um2
        if a is None or not isinstance(a, (int, float)) or not math.isfinite(a) or a < 0:
            raise UtflipError(f"drain area must be a non-negative number in um^2, got {a!r}")
        total += float(a)
    if total <= 0:
        raise UtflipError("total drain area of the struck points is zero")
    qs: dict[str, float] = {}
    out: list[float | None] = []
    for r in rows:
        if r.status != "ok":
            out.append(None)
            continue
        q = r.qcrit_fC
        if q is None or not isinstance(q, (int, float)) or not math.isfinite(q) or q < 0:
            raise UtflipError(f"an ok row needs a non-negative qcrit_fC, got {q!r}")
        t = r.drain_type
        if t not in qs:
            if t not in qs_ref_fc or qs_ref_fc[t] is None:
                raise UtflipError(f"no reference Qs given for drain type {t!r}")
            qs[t] = qs_fc(t, l_um, qs_ref_fc[t], l_ref_um)
        out.append(math.exp(-float(q) / qs[t]) * float(r.drain_area_um2) / total)
    return out


def _poly_str(c: Iterable[float]) -> str:
    c = list(c) + [0.0] * 3
    return f"{c[2]:.8g} L^2 + {c[1]:.8g} L + {c[0]:.8g}"


def fits_report(l_values_um: Sequence[float] = (0.15, 0.18)) -> str:
    """Markdown: the fits, recomputed and printed products, disagreements, values at each L (um)."""
    ls = [_check_length(l) for l in l_values_um]
    rec = product_polynomials()
    printed = paper_product_coefficients()
    lines = [f"# Qs gate-length fits ({SEED}, Results and Discussion, Equations 2-9, seed:280-341; after "
             "Hazucha & Svensson 2000)", "",
             "Qs(L) = Qs_ref * fV(L) fD(L) / (fV(L_ref) fD(L_ref))  (Eqs. 2-3), L in um.", "",
             "## Fits (Eqs. 4-7)", "",
             "- fV_N = 0.16 L + 1.01  (seed:299)",
             "- fV_P = 0.32 L + 0.79 for L <= 0.35; 0.0065 L + 0.9 above  (seed:300-302; "
             "OCR prints 10.0065)",
             "- fD_N = 1.4 L + 0.14  (seed:304)",
             "- fD_P = 1.85 L + 0.005  (seed:306)", "",
             "## Products fV*fD (Eqs. 8-9)", "",
             "| product | recomputed | printed |", "|---|---|---|"]
    for k in PRODUCT_KEYS:
        lines.append(f"| {_PRODUCT_LABELS[k]} | {_poly_str(rec[k].coef)} | "
                     f"{_poly_str(printed[k])} |")
    lines += ["", "## Disagreements (rel_tol 1e-3)", ""]
    dis = product_disagreements()
    lines += [f"- {d}" for d in dis] if dis else ["- none"]
    lines += ["", "## Values", "",
              "| L (um) | fV_N | fD_N | fV_N*fD_N | fV_P | fD_P | fV_P*fD_P | printed N | printed P |",
              "|---|---|---|---|---|---|---|---|---|"]
    for l in ls:
        f = length_fits(l)
        pk = "pfet_short" if l <= L_BRANCH_UM else "pfet_long"
        pn = Polynomial(list(printed["nfet"]))(l)
        pp = Polynomial(list(printed[pk]))(l)
        lines.append(f"| {l:g} | {f.fv_n:.6g} | {f.fd_n:.6g} | {f.fv_n * f.fd_n:.6g} | "
                     f"{f.fv_p:.6g} | {f.fd_p:.6g} | {f.fv_p * f.fd_p:.6g} | {pn:.6g} | {pp:.6g} |")
    if len(ls) >= 2:
        a, b = ls[0], ls[1]
        lines += ["", f"Qs({a:g})/Qs({b:g}): N {_product('nfet', a) / _product('nfet', b):.6g}, "
                  f"P {_product('pfet', a) / _product('pfet', b):.6g}"]
    return "\n".join(lines) + "\n"
