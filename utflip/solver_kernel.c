/* Utflip table-solver kernel: device evaluation and Newton solve (mirrors solver.evaluate). */
#include <math.h>
#include <string.h>

typedef struct {
    int n, nf, D, N, NJ, NOV;
    const int *tix, *term, *body;
    const double *sign;
    const double *stack;              /* (T, N, N, N, NQ): [lg, ib, qg, qh, ql] */
    const double *capj, *qj, *capov, *qov, *bsplit;   /* bsplit: (T,) V */
    const double *c_load;
    double u_lo, u_step, ov_lo, i_ref, pblend, gmin;
    double *I, *Q, *dI, *dQ, *J, *r, *dv;   /* work: n, n, n*n, n*n, nf*nf, nf, nf */
    double bypass_v;                  /* V: a device whose terminals moved less than this since its
                                         last evaluation is linearised there (0: never) */
    double *ref;                      /* D x 29: v[g, d, s], v_body, it[3], qt[3], di[9], dq[9], valid */
    /* extracted layout (solver.Circuit.cap_nets/cap_f/jx); ncap = 0 and jx = NULL: none */
    int ncap;
    const int *cap_ab;                /* ncap x 2 net indices */
    const double *cap_f;              /* ncap F */
    const double *jx;                 /* D x 2 (drain, source) x 3 (cap, q, asinh I) x N, or NULL */
} Ctx;

#define REF_SIZE 29
#define NQ 5                          /* quantities per table point */

static void cr(double t, double *w, double *dw) {
    double t2 = t * t, t3 = t2 * t;
    w[0] = -0.5 * t3 + t2 - 0.5 * t;
    w[1] = 1.5 * t3 - 2.5 * t2 + 1.0;
    w[2] = -1.5 * t3 + 2.0 * t2 + 0.5 * t;
    w[3] = 0.5 * t3 - 0.5 * t2;
    dw[0] = -1.5 * t2 + 2.0 * t - 0.5;
    dw[1] = 4.5 * t2 - 5.0 * t;
    dw[2] = -4.5 * t2 + 4.0 * t + 0.5;
    dw[3] = 1.5 * t2 - t;
}

static void axis(const Ctx *c, double u, int *idx, double *w, double *dw, double *ex) {
    double hi = c->u_lo + c->u_step * (c->N - 1);
    double uc = u < c->u_lo ? c->u_lo : (u > hi ? hi : u);
    double x = (uc - c->u_lo) / c->u_step;
    int i = (int)floor(x);
    if (i > c->N - 2) i = c->N - 2;
    double t = x - i;
    for (int k = 0; k < 4; k++) {
        int j = i - 1 + k;
        idx[k] = j < 0 ? 0 : (j > c->N - 1 ? c->N - 1 : j);
    }
    cr(t, w, dw);
    for (int k = 0; k < 4; k++) dw[k] /= c->u_step;
    *ex = u - uc;
}

/* quantities q0..q0+nq-1 of the (T, N, N, N, NQ) stack at (ug, ud, us): val[q], grad[q][3] */
static void interp3(const Ctx *c, int q0, int nq, int tix, double ug, double ud, double us,
                    double *val, double grad[NQ][3]) {
    int ig[4], id[4], is[4];
    double wg[4], dg[4], wd[4], dd[4], ws[4], ds[4], eg, ed, es;
    axis(c, ug, ig, wg, dg, &eg);
    axis(c, ud, id, wd, dd, &ed);
    axis(c, us, is, ws, ds, &es);
    long N = c->N;
    const double *base = c->stack + (long)tix * N * N * N * NQ + q0;
    double v[NQ] = {0}, gg[NQ] = {0}, gd[NQ] = {0}, gs[NQ] = {0};
    for (int a = 0; a < 4; a++) {
        const double *pa = base + ig[a] * N * N * NQ;
        double fd0[NQ] = {0}, fdd[NQ] = {0}, fds[NQ] = {0};
        for (int b = 0; b < 4; b++) {
            const double *pb = pa + id[b] * N * NQ;
            double f0[NQ] = {0}, fsd[NQ] = {0};
            for (int k = 0; k < 4; k++) {
                const double *p = pb + is[k] * NQ;
                for (int q = 0; q < nq; q++) { f0[q] += ws[k] * p[q]; fsd[q] += ds[k] * p[q]; }
            }
            for (int q = 0; q < nq; q++) {
                fd0[q] += wd[b] * f0[q];
                fdd[q] += dd[b] * f0[q];
                fds[q] += wd[b] * fsd[q];
            }
        }
        for (int q = 0; q < nq; q++) {
            v[q] += wg[a] * fd0[q];
            gg[q] += dg[a] * fd0[q];
            gd[q] += wg[a] * fdd[q];
            gs[q] += wg[a] * fds[q];
        }
    }
    for (int q = 0; q < nq; q++) {
        val[q] = v[q] + gg[q] * eg + gd[q] * ed + gs[q] * es;
        grad[q][0] = gg[q]; grad[q][1] = gd[q]; grad[q][2] = gs[q];
    }
}

static void interp_cap(const Ctx *c, const double *cap, const double *q, int n, double lo, double x,
                       double *qv, double *cv) {
    double hi = lo + c->u_step * (n - 1);
    double xc = x < lo ? lo : x;
    if (xc > hi - 1e-12) xc = hi - 1e-12;
    double f = (xc - lo) / c->u_step;
    int i = (int)floor(f);
    double t = f - i;
    double c0 = cap[i], c1 = cap[i + 1];
    double cc = c0 + (c1 - c0) * t;
    *qv = q[i] + c->u_step * (c0 * t + 0.5 * (c1 - c0) * t * t) + cc * (x - xc);
    *cv = cc;
}

static void device(const Ctx *c, int k, const double *v, double it[3], double qt[3], double di[3][3],
                   double dq[3][3]);

/* Each device's extra drain and source junction (solver._add_junctions), never bypassed. */
static void junctions(Ctx *c, const double *v) {
    int n = c->n, N = c->N;
    for (int side = 1; side <= 2; side++) {
        for (int k = 0; k < c->D; k++) {
            const int *tm = c->term + 3 * k;
            double s = c->sign[k];
            double u = s * (v[tm[side]] - v[c->body[k]]);
            const double *tab = c->jx + ((long)k * 2 + (side - 1)) * 3 * N;
            double qx, cx, w[4], dw[4], ex;
            int idx[4];
            interp_cap(c, tab, tab + N, N, c->u_lo, u, &qx, &cx);
            axis(c, u, idx, w, dw, &ex);
            double val = 0.0, der = 0.0;
            for (int a = 0; a < 4; a++) { val += w[a] * tab[2 * N + idx[a]]; der += dw[a] * tab[2 * N + idx[a]]; }
            val += der * ex;
            double ix = c->i_ref * sinh(val), dix = c->i_ref * cosh(val) * der;
            int m = tm[side];
            c->I[m] += ix;
            c->Q[m] += s * qx;
            c->dI[(long)m * n + m] += s * dix;
            c->dQ[(long)m * n + m] += cx;
        }
    }
}

/* Linear capacitors (solver._add_linear_caps): charge C (v_a - v_b) on a, its negative on b. */
static void linear_caps(Ctx *c, const double *v) {
    int n = c->n;
    for (int k = 0; k < c->ncap; k++) {
        int a = c->cap_ab[2 * k], b = c->cap_ab[2 * k + 1];
        double f = c->cap_f[k], q = f * (v[a] - v[b]);
        c->Q[a] += q;
        c->Q[b] -= q;
        c->dQ[(long)a * n + a] += f;
        c->dQ[(long)b * n + b] += f;
        c->dQ[(long)a * n + b] -= f;
        c->dQ[(long)b * n + a] -= f;
    }
}

void evaluate(Ctx *c, const double *v) {
    int n = c->n;
    double *I = c->I, *Q = c->Q, *dI = c->dI, *dQ = c->dQ;
    memset(I, 0, n * sizeof(double)); memset(Q, 0, n * sizeof(double));
    memset(dI, 0, (long)n * n * sizeof(double)); memset(dQ, 0, (long)n * n * sizeof(double));
    for (int k = 0; k < c->D; k++) {
        const int *tm = c->term + 3 * k;
        double *ref = c->ref + (long)REF_SIZE * k;
        double vb = v[c->body[k]];
        double it[3], qt[3], di[3][3], dq[3][3];
        if (c->bypass_v > 0 && ref[28] != 0.0 && vb == ref[3]
            && fabs(v[tm[0]] - ref[0]) < c->bypass_v && fabs(v[tm[1]] - ref[1]) < c->bypass_v
            && fabs(v[tm[2]] - ref[2]) < c->bypass_v) {
            double dvt[3] = {v[tm[0]] - ref[0], v[tm[1]] - ref[1], v[tm[2]] - ref[2]};
            for (int a = 0; a < 3; a++) {
                it[a] = ref[4 + a]; qt[a] = ref[7 + a];
                for (int j = 0; j < 3; j++) {
                    di[a][j] = ref[10 + 3 * a + j]; dq[a][j] = ref[19 + 3 * a + j];
                    it[a] += di[a][j] * dvt[j];
                    qt[a] += dq[a][j] * dvt[j];
                }
            }
        } else {
            device(c, k, v, it, qt, di, dq);
            ref[0] = v[tm[0]]; ref[1] = v[tm[1]]; ref[2] = v[tm[2]]; ref[3] = vb;
            for (int a = 0; a < 3; a++) {
                ref[4 + a] = it[a]; ref[7 + a] = qt[a];
                for (int j = 0; j < 3; j++) { ref[10 + 3 * a + j] = di[a][j]; ref[19 + 3 * a + j] = dq[a][j]; }
            }
            ref[28] = 1.0;
        }
        for (int a = 0; a < 3; a++) {
            int ra = tm[a];
            I[ra] += it[a]; Q[ra] += qt[a];
            for (int j = 0; j < 3; j++) {
                dI[(long)ra * n + tm[j]] += di[a][j];
                dQ[(long)ra * n + tm[j]] += dq[a][j];
            }
        }
    }
    if (c->jx) junctions(c, v);
    if (c->ncap > 0) linear_caps(c, v);
}

/* One device: terminal currents it, charges qt and their derivatives by the terminal voltages. */
static void device(const Ctx *c, int k, const double *v, double it[3], double qt[3], double di[3][3],
                   double dq[3][3]) {
    {
        const int *tm = c->term + 3 * k;
        int tx = c->tix[k];
        double s = c->sign[k], vb = v[c->body[k]];
        double ug = s * (v[tm[0]] - vb), ud = s * (v[tm[1]] - vb), us = s * (v[tm[2]] - vb);
        int fwd = ud >= us;
        double hi = fwd ? ud : us, lo = fwd ? us : ud;
        /* stack: [lg, ib] looked up at (d, s); [qg] too; [qh, ql] at (hi, lo) */
        double va[NQ], ga[NQ][3], vbq[2], gb[2][3];   /* vbq: qh, ql in the (d, s) frame */
        if (fwd) {   /* (hi, lo) = (d, s): one lookup of all quantities */
            interp3(c, 0, NQ, tx, ug, ud, us, va, ga);
            for (int q = 0; q < 2; q++) {
                vbq[q] = va[3 + q];
                for (int j = 0; j < 3; j++) gb[q][j] = ga[3 + q][j];
            }
        } else {
            double vt[NQ], gt[NQ][3];
            interp3(c, 0, 3, tx, ug, ud, us, va, ga);
            interp3(c, 3, 2, tx, ug, hi, lo, vt, gt);
            for (int q = 0; q < 2; q++) {
                vbq[q] = vt[q];
                gb[q][0] = gt[q][0]; gb[q][1] = gt[q][2]; gb[q][2] = gt[q][1];
            }
        }
        double gch = exp(va[0]), vds = ud - us, ich = s * gch * vds;
        static const double e[3] = {0.0, 1.0, -1.0};
        double dich[3];
        for (int j = 0; j < 3; j++) dich[j] = s * gch * (ga[0][j] * vds + e[j]);
        /* body current I_b: w of it into the drain, 1 - w into the source, w = 1 / (1 + exp(vds / bsplit[tx])) (devtables.body_split) */
        double ib = c->i_ref * sinh(va[1]), cb = c->i_ref * cosh(va[1]);
        double bw = c->bsplit[tx], xs = vds / bw;
        if (xs > 500.0) xs = 500.0;
        if (xs < -500.0) xs = -500.0;
        double wb = 1.0 / (1.0 + exp(xs)), dwd = -wb * (1.0 - wb) / bw;
        it[0] = 0.0; it[1] = ich + wb * ib; it[2] = -ich + (1.0 - wb) * ib;
        for (int j = 0; j < 3; j++) {
            double dwj = dwd * e[j];
            di[0][j] = 0.0;
            di[1][j] = dich[j] + wb * cb * ga[1][j] + ib * dwj;
            di[2][j] = -dich[j] + (1.0 - wb) * cb * ga[1][j] - ib * dwj;
        }
        double qh = vbq[0], ql = vbq[1];
        double x = vds / c->pblend;
        if (x < -1.0) x = -1.0;
        if (x > 1.0) x = 1.0;
        double w = 0.5 + 0.75 * x - 0.25 * x * x * x;
        double dw = fabs(x) < 1.0 ? (0.75 - 0.75 * x * x) / c->pblend : 0.0;
        double dwv[3] = {0.0, dw, -dw};
        qt[0] = va[2]; qt[1] = w * qh + (1 - w) * ql; qt[2] = (1 - w) * qh + w * ql;
        for (int j = 0; j < 3; j++) {
            dq[0][j] = ga[2][j];
            dq[1][j] = w * gb[0][j] + (1 - w) * gb[1][j] + (qh - ql) * dwv[j];
            dq[2][j] = (1 - w) * gb[0][j] + w * gb[1][j] - (qh - ql) * dwv[j];
        }
        const double *cj_t = c->capj + (long)tx * c->NJ, *qj_t = c->qj + (long)tx * c->NJ;
        const double *co_t = c->capov + (long)tx * c->NOV, *qo_t = c->qov + (long)tx * c->NOV;
        double qjd, cjd, qjs, cjs, qod, cod, qos, cos_;
        interp_cap(c, cj_t, qj_t, c->NJ, c->u_lo, ud, &qjd, &cjd);
        interp_cap(c, cj_t, qj_t, c->NJ, c->u_lo, us, &qjs, &cjs);
        interp_cap(c, co_t, qo_t, c->NOV, c->ov_lo, ug - ud, &qod, &cod);
        interp_cap(c, co_t, qo_t, c->NOV, c->ov_lo, ug - us, &qos, &cos_);
        for (int a = 0; a < 3; a++) { qt[a] *= s; for (int j = 0; j < 3; j++) di[a][j] *= s; }
        qt[1] += s * qjd; qt[2] += s * qjs;
        dq[1][1] += cjd; dq[2][2] += cjs;
        qod *= s; qos *= s;
        qt[0] += qod + qos; qt[1] -= qod; qt[2] -= qos;
        dq[0][0] += cod + cos_; dq[0][1] -= cod; dq[0][2] -= cos_;
        dq[1][0] -= cod; dq[1][1] += cod; dq[2][0] -= cos_; dq[2][2] += cos_;
    }
}

/* LU with partial pivoting, solves A x = b in place (b -> x). Returns 0, or -1 if singular. */
static int lu_solve(int m, double *A, double *b) {
    for (int k = 0; k < m; k++) {
        int p = k; double best = fabs(A[k * m + k]);
        for (int i = k + 1; i < m; i++) { double a = fabs(A[i * m + k]); if (a > best) { best = a; p = i; } }
        if (best == 0.0 || !isfinite(best)) return -1;
        if (p != k) {
            for (int j = 0; j < m; j++) { double t = A[k * m + j]; A[k * m + j] = A[p * m + j]; A[p * m + j] = t; }
            double t = b[k]; b[k] = b[p]; b[p] = t;
        }
        double piv = A[k * m + k];
        for (int i = k + 1; i < m; i++) {
            double f = A[i * m + k] / piv;
            if (f == 0.0) continue;
            A[i * m + k] = f;
            for (int j = k + 1; j < m; j++) A[i * m + j] -= f * A[k * m + j];
            b[i] -= f * b[k];
        }
    }
    for (int i = m - 1; i >= 0; i--) {
        double s = b[i];
        for (int j = i + 1; j < m; j++) s -= A[i * m + j] * b[j];
        b[i] = s / A[i * m + i];
    }
    return 0;
}

/* Newton on a_q*(Q_f + c_load v) + a_i*(I_f + gmin v - iext) + rhs = 0 over the free nets.
   v (n) in/out (fixed nets already set). On success returns the iteration count and writes the
   charges q_out = Q_f + c_load v and currents i_out = I_f + gmin v at the solution; else -1. */
int newton(Ctx *c, double *v, const double *rhs, double aq, double ai, const double *iext,
           double limit, int max_iter, double vtol, double *q_out, double *i_out) {
    int n = c->n, nf = c->nf;
    for (int it = 0; it < max_iter; it++) {
        evaluate(c, v);
        for (int i = 0; i < nf; i++) {
            c->r[i] = -(aq * (c->Q[i] + c->c_load[i] * v[i]) + ai * (c->I[i] + c->gmin * v[i] - iext[i]) + rhs[i]);
            for (int j = 0; j < nf; j++)
                c->J[i * nf + j] = aq * c->dQ[(long)i * n + j] + ai * c->dI[(long)i * n + j];
            c->J[i * nf + i] += aq * c->c_load[i] + ai * c->gmin;
        }
        if (lu_solve(nf, c->J, c->r)) return -1;
        double m = 0;
        for (int i = 0; i < nf; i++) { double a = fabs(c->r[i]); if (a > m) m = a; }
        if (!isfinite(m)) return -1;
        double sc = m > limit ? limit / m : 1.0;
        for (int i = 0; i < nf; i++) v[i] += c->r[i] * sc;
        if (m < vtol) {
            /* charges and currents at the solution, to first order in the last update (< vtol):
               the second-order remainder is below 1e-12 V^2 times the curvature, far below rounding
               of the step's charge balance */
            for (int i = 0; i < nf; i++) {
                double dq = 0.0, di = 0.0;
                for (int j = 0; j < nf; j++) {
                    dq += c->dQ[(long)i * n + j] * c->r[j];
                    di += c->dI[(long)i * n + j] * c->r[j];
                }
                q_out[i] = c->Q[i] + dq + c->c_load[i] * v[i];
                i_out[i] = c->I[i] + di + c->gmin * v[i];
            }
            return it + 1;
        }
    }
    return -1;
}

static void forget(Ctx *c) {
    for (int k = 0; k < c->D; k++) c->ref[(long)REF_SIZE * k + 28] = 0.0;
}

int newton_py(Ctx *c, double *v, const double *rhs, double aq, double ai, const double *iext,
              double limit, int max_iter, double vtol, double *q_out, double *i_out) {
    forget(c);
    return newton(c, v, rhs, aq, ai, iext, limit, max_iter, vtol, q_out, i_out);
}

/* Plain evaluation for Python: copies I, Q, dI, dQ out. */
void evaluate_out(Ctx *c, const double *v, double *I, double *Q, double *dI, double *dQ) {
    forget(c);
    evaluate(c, v);
    int n = c->n;
    memcpy(I, c->I, n * sizeof(double)); memcpy(Q, c->Q, n * sizeof(double));
    memcpy(dI, c->dI, (long)n * n * sizeof(double)); memcpy(dQ, c->dQ, (long)n * n * sizeof(double));
}

static double pwl_at(const double *ts, const double *vs, int m, double t) {
    if (t <= ts[0]) return vs[0];
    if (t >= ts[m - 1]) return vs[m - 1];
    int lo = 0, hi = m - 1;              /* ts[lo] < t < ts[hi] */
    while (hi - lo > 1) { int mid = (lo + hi) / 2; if (ts[mid] <= t) lo = mid; else hi = mid; }
    if (ts[hi] == ts[lo]) return vs[hi];
    return vs[lo] + (vs[hi] - vs[lo]) * (t - ts[lo]) / (ts[hi] - ts[lo]);
}

typedef struct {
    int n_fixed;
    const int *pwl_off;                  /* (n_fixed + 1) offsets into pwl_t / pwl_v */
    const double *pwl_t, *pwl_v;
    int strike_net;
    double strike_amp, strike_t, tau_r, tau_f;
    const double *bps; int nbps;
    double t_stop, hmax, h_strike, t_end_win, h_after_break, lte_tol;
    int nrec; const int *rec;
    int cap;                              /* capacity of out_t (points) */
    double *out_t, *out_v;                /* (cap), (cap, nrec) */
    double *q0, *i0, *e0, *e1, *rhs, *guess, *w, *pred, *hist, *qn, *in;  /* work */
} Run;

static void i_ext(const Ctx *c, const Run *r, double t, double *e) {
    for (int i = 0; i < c->nf; i++) e[i] = 0.0;
    if (r->strike_net >= 0 && t > r->strike_t) {
        double x = t - r->strike_t;
        e[r->strike_net] = r->strike_amp * (exp(-x / r->tau_f) - exp(-x / r->tau_r));
    }
}

static void set_fixed(const Ctx *c, const Run *r, double t, double *v) {
    for (int k = 0; k < r->n_fixed; k++) {
        int a = r->pwl_off[k], b = r->pwl_off[k + 1];
        v[c->nf + k] = pwl_at(r->pwl_t + a, r->pwl_v + a, b - a, t);
    }
}

/* The trapezoidal transient loop of solver.transient. state[0] = t, state[1] = h (in/out); v (n)
   in/out. Returns the number of recorded points (>= 1), -1 when the buffer is full, or -2 when
   Newton fails at the minimum step (state[0] = the time reached). */
int run_transient(Ctx *c, Run *r, double *state, double *v) {
    int n = c->n, nf = c->nf;
    double t = state[0], h = state[1];
    int np_ = 0;
    double *q0 = r->q0, *i0 = r->i0, *e0 = r->e0, *e1 = r->e1, *rhs = r->rhs;
    double *w = r->w, *pred = r->pred, *hist = r->hist;   /* hist: 3 x nf */
    double ht[3]; int nh = 0;
    #define REC() do { \
            if (np_ >= r->cap) return -1; \
            r->out_t[np_] = t; \
            for (int q = 0; q < r->nrec; q++) r->out_v[(long)np_ * r->nrec + q] = v[r->rec[q]]; \
            np_++; \
        } while (0)
    forget(c);
    REC();
    ht[0] = t; memcpy(hist, v, nf * sizeof(double)); nh = 1;
    evaluate(c, v);
    for (int i = 0; i < nf; i++) { q0[i] = c->Q[i] + c->c_load[i] * v[i]; i0[i] = c->I[i] + c->gmin * v[i]; }
    i_ext(c, r, t, e0);
    int first = 1, bi = 0;
    if (r->h_after_break < h) h = r->h_after_break;
    while (t < r->t_stop * (1 - 1e-12)) {
        while (bi < r->nbps && r->bps[bi] <= t * (1 + 1e-12) + 1e-18) bi++;
        double nb = bi < r->nbps ? r->bps[bi] : r->t_stop;
        double hm = t < r->t_end_win ? r->h_strike : r->hmax;
        if (hm < h) h = hm;
        if (nb - t < h) h = nb - t;
        if (nb - t - h < 0.05 * h) h = nb - t;
        double t1 = t + h;
        i_ext(c, r, t1, e1);
        double aq = 1.0, ai;
        if (first) { ai = h; for (int i = 0; i < nf; i++) rhs[i] = -q0[i]; }
        else { ai = 0.5 * h; for (int i = 0; i < nf; i++) rhs[i] = -q0[i] + 0.5 * h * (i0[i] - e0[i]); }
        int have_pred = nh >= 2;
        if (have_pred) {
            double ta = ht[nh - 2], tb = ht[nh - 1];
            const double *va = hist + (nh - 2) * nf, *vb = hist + (nh - 1) * nf;
            if (nh >= 3) {
                double tc = ht[0]; const double *vc = hist;
                double l0 = (t1 - ta) * (t1 - tb) / ((tc - ta) * (tc - tb));
                double l1 = (t1 - tc) * (t1 - tb) / ((ta - tc) * (ta - tb));
                double l2 = (t1 - tc) * (t1 - ta) / ((tb - tc) * (tb - ta));
                for (int i = 0; i < nf; i++) pred[i] = l0 * vc[i] + l1 * va[i] + l2 * vb[i];
            } else {
                for (int i = 0; i < nf; i++) pred[i] = vb[i] + (vb[i] - va[i]) * (t1 - tb) / (tb - ta);
            }
        }
        memcpy(w, v, n * sizeof(double));
        if (have_pred) memcpy(w, pred, nf * sizeof(double));
        set_fixed(c, r, t1, w);
        int k = newton(c, w, rhs, aq, ai, e1, DV_LIMIT_C, NEWTON_MAX_C, NEWTON_VTOL_C, r->qn, r->in);
        if (k < 0 && have_pred) {
            memcpy(w, v, n * sizeof(double));
            set_fixed(c, r, t1, w);
            k = newton(c, w, rhs, aq, ai, e1, DV_LIMIT_C, NEWTON_MAX_C, NEWTON_VTOL_C, r->qn, r->in);
        }
        if (k < 0) {
            if (h < 1e-15) { state[0] = t; state[1] = h; return -2; }
            h *= 0.25;
            continue;
        }
        double grow;
        if (have_pred) {
            double err = 0;
            for (int i = 0; i < nf; i++) { double a = fabs(w[i] - pred[i]); if (a > err) err = a; }
            if (err > r->lte_tol && h > 1e-14) {
                double f = 0.9 * cbrt(r->lte_tol / err);
                h *= f > 0.25 ? f : 0.25;
                continue;
            }
            double g = 0.9 * cbrt(r->lte_tol / (err > 1e-12 ? err : 1e-12));
            grow = g < 2.0 ? g : 2.0;
        } else {
            grow = 1.5;
        }
        t = t1;
        memcpy(v, w, n * sizeof(double));
        memcpy(q0, r->qn, nf * sizeof(double)); memcpy(i0, r->in, nf * sizeof(double));
        memcpy(e0, e1, nf * sizeof(double));
        first = 0;
        if (nh == 3) { memmove(hist, hist + nf, 2 * nf * sizeof(double)); ht[0] = ht[1]; ht[1] = ht[2]; nh = 2; }
        ht[nh] = t; memcpy(hist + nh * nf, v, nf * sizeof(double)); nh++;
        REC();
        if (bi < r->nbps && fabs(t - r->bps[bi]) <= 1e-18 + 1e-12 * t) {
            first = 1; nh = 1; ht[0] = t; memcpy(hist, v, nf * sizeof(double));
            h = r->h_after_break;
        } else {
            h *= grow;
        }
    }
    state[0] = t; state[1] = h;
    return np_;
    #undef REC
}
