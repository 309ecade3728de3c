/* csmsim.c - transient integration of a gate-level circuit of current-source
 * models (CSM).  Part of SWEPT.  C99, libc + libm only.
 *
 * Each stage: DC currents iout(Vin[,Vint],Vout) (and iint) from tables, and a
 * voltage-dependent capacitance matrix C_ROW,COL(V).  KCL on the free nets
 * gives M(V) dV/dt = F(V,t): DC by pseudo-transient implicit Euler, then the
 * trapezoidal rule with M at the step midpoint, Newton per step, sparse LU
 * in topological net order, steps limited by dvmax and ending on every
 * source breakpoint.  Tables are read multilinearly, never extrapolated.
 *
 * Usage: csmsim [FILE] (stdin without FILE).  Input: vdd, table, circuit,
 * option, net, load, strike, stage, probe, run lines (see parse()).  Output
 * per run: "circuit", one "net" line per net (vinit, extremes, final value,
 * all vdd/2 crossings), one "wave" line per probe (TSTART and every accepted
 * step); numbers %.9g.  Exit 2 bad input, 3 out of table, 4 no convergence. */
#include <ctype.h>
#include <math.h>
#include <stdarg.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#define MAXSTEPS 2000000L   /* count bound on steps (accepted + rejected) */
#define MAXNEWTON 30        /* Newton iterations before the step is halved */

/* ---------------------------------------------------------------- helpers */
static void die(int code, const char *fmt, ...)
{
    va_list ap;
    va_start(ap, fmt);
    fputs("csmsim: ", stderr);
    vfprintf(stderr, fmt, ap);
    fputc('\n', stderr);
    va_end(ap);
    exit(code);
}
static void *xrealloc(void *p, size_t n)
{
    p = realloc(p, n ? n : 1);
    if (!p) die(2, "out of memory");
    return p;
}
static char *xstrdup(const char *s)
{
    char *d = xrealloc(NULL, strlen(s) + 1);
    strcpy(d, s);
    return d;
}
/* grow a vector so that index n is valid */
#define GROW(p, n, cap) do { if ((n) >= (cap)) { (cap) = (cap) ? 2 * (cap) : 16; \
    (p) = xrealloc((p), (size_t)(cap) * sizeof *(p)); } } while (0)

/* ---------------------------------------------------------------- tables */
typedef struct {
    char *id, *name;
    int nd, n[3];
    double *ax[3], *v;
    double lo[3], hi[3], inv[3];  /* axis ends; 1/spacing when uniform */
    int uni[3];                   /* uniform axis: O(1) cell look-up */
    int grid;                     /* first table with the same axes (shared look-up) */
} Table;
static Table *tab; static int ntab, captab;

static int find_table(const char *id)
{
    for (int i = 0; i < ntab; i++) if (!strcmp(tab[i].id, id)) return i;
    return -1;
}

/* Cell index and fraction on one axis.  Outside the axis the value is
 * clamped (range errors are checked on accepted points, not here, so that
 * Newton iterates may wander). */
static inline int locate(const Table *T, int k, double x, double *f, double *dx)
{
    const double *a = T->ax[k];
    int n = T->n[k], i;
    if (x <= a[0]) x = a[0];
    if (x >= a[n - 1]) x = a[n - 1];
    if (T->uni[k]) {
        i = (int)((x - a[0]) * T->inv[k]);
        if (i > n - 2) i = n - 2;
        if (i < 0) i = 0;
    } else {
        int lo = 0, hi = n - 1;          /* a[lo] <= x <= a[hi] */
        while (hi - lo > 1) { int m = (lo + hi) >> 1; if (a[m] <= x) lo = m; else hi = m; }
        i = lo;
    }
    *dx = a[i + 1] - a[i];
    *f = (x - a[i]) / *dx;
    return i;
}

/* Multilinear interpolation, in two parts so that tables on the same grid
 * (a stage's capacitances) share one cell look-up.  g (may be NULL) gets
 * the gradient of the interpolant in the cell (piecewise constant). */
typedef struct { int i[3]; double f[3], dx[3]; } Cell;
static inline void cell(const Table *T, const double *x, Cell *c)
{
    for (int k = 0; k < T->nd; k++) c->i[k] = locate(T, k, x[k], &c->f[k], &c->dx[k]);
}
static double interp_cell(const Table *T, const Cell *C, double *g)
{
    const int *i = C->i;
    const double *f = C->f, *dx = C->dx;
    if (T->nd == 2) {                    /* the common case, unrolled */
        const double *p = T->v + (size_t)i[0] * T->n[1] + i[1];
        double a = p[0], b = p[1], c = p[T->n[1]], d = p[T->n[1] + 1];
        if (g) {
            g[0] = ((1 - f[1]) * (c - a) + f[1] * (d - b)) / dx[0];
            g[1] = ((1 - f[0]) * (b - a) + f[0] * (d - c)) / dx[1];
        }
        return (1 - f[0]) * ((1 - f[1]) * a + f[1] * b) + f[0] * ((1 - f[1]) * c + f[1] * d);
    }
    double val = 0;
    if (g) g[0] = g[1] = g[2] = 0;
    for (int c = 0; c < 8; c++) {        /* 3-D: loop over the cell corners */
        size_t off = ((size_t)(i[0] + (c & 1)) * T->n[1] + i[1] + ((c >> 1) & 1)) * T->n[2]
                     + i[2] + ((c >> 2) & 1);
        double w = 1, y = T->v[off];
        for (int k = 0; k < 3; k++) w *= ((c >> k) & 1) ? f[k] : 1 - f[k];
        val += w * y;
        if (g) for (int k = 0; k < 3; k++) {
            double wk = ((c >> k) & 1) ? 1 : -1;
            for (int j = 0; j < 3; j++) if (j != k) wk *= ((c >> j) & 1) ? f[j] : 1 - f[j];
            g[k] += wk * y / dx[k];
        }
    }
    return val;
}
static double interp(const Table *T, const double *x, double *g)
{
    Cell c;
    cell(T, x, &c);
    return interp_cell(T, &c, g);
}

/* ---------------------------------------------------------------- circuit */
enum { FREE, FIXED, PWL };
typedef struct {
    char *name; int kind, line;
    double v0;                 /* VINIT or fixed value */
    double *pw; int npw;       /* pwl (t,v) pairs */
    double cload;
    int u;                     /* unknown index (free nets), else -1 */
    /* results */
    double vinit, vmin, tmin, vmax, tmax;
    double *cr; int ncr, capcr;
    int probe; double *wv; int nwv, capwv;
} Net;
typedef struct { int net, line; double i0, td, taur, tauf; } Strike;
typedef struct {
    char *name; int line, nt;
    int term[3];               /* net per terminal slot: in, [int], out */
    int tio, tii, tin;         /* iout / iint / iin table, -1 if none */
    int cap[3][3];             /* cap table per (row slot, col slot), -1 if none */
    /* per-run caches */
    int u[3];                  /* unknown index per slot or -1 */
    int pos[3][3];             /* Jacobian/LU entry per (row, col) or -1 */
    int ok;                    /* evaluation cache valid */
    double cv[3], cm[3];       /* terminal voltages (end, midpoint) of the cache */
    double io, ii, in, gio[3], gii[3], gin[3], C[3][3];   /* cached currents, gradients, caps */
    double lo[3], hi[3];       /* allowed voltage per slot (margin included) */
    int lot[3], hit[3];        /* table binding each bound */
} Stage;

static char *clabel; static int incirc;
static double vdd = -1;
static Net *net; static int nnet, capnet;
static Strike *stk; static int nstk, capstk;
static Stage *stg; static int nstg, capstg;
static double opt_dvmax, opt_hmax, opt_hmin, opt_tol, opt_settle;

static int find_net(const char *s)
{
    for (int i = 0; i < nnet; i++) if (!strcmp(net[i].name, s)) return i;
    return -1;
}

static double pwl_at(const Net *n, double t)
{
    const double *p = n->pw;
    int m = n->npw;
    if (t <= p[0]) return p[1];
    if (t >= p[2 * (m - 1)]) return p[2 * m - 1];
    int lo = 0, hi = m - 1;
    while (hi - lo > 1) { int k = (lo + hi) >> 1; if (p[2 * k] <= t) lo = k; else hi = k; }
    return p[2 * lo + 1] + (p[2 * hi + 1] - p[2 * lo + 1]) * (t - p[2 * lo]) / (p[2 * hi] - p[2 * lo]);
}
static double strike_at(const Strike *s, double t)
{
    if (t < s->td) return 0;
    return s->i0 * (exp(-(t - s->td) / s->tauf) - exp(-(t - s->td) / s->taur));
}

/* ---------------------------------------------------------------- simulator state */
static int nu;                 /* number of unknowns (free nets) */
static int *unet;              /* net of each unknown, in matrix (topological) order */
static int *rp, *ci, *dg;      /* LU pattern (CSR, rows sorted, with fill) */
static double *lu;             /* Jacobian values, factored in place */
static double *V, *Vn, *F, *Fn, *R, *dx, *x, *slope, *curv, *wk;
static double *xund;           /* the last Newton iterate without damping */
static long nsteps, nnewt, nrej;

/* Order of the unknowns: topological (in, int -> out; in -> int) by Kahn's
 * algorithm with a FIFO, i.e. level by level, so that each net's readers
 * follow it closely.  The Jacobian is then nearly lower triangular (only
 * the Miller terms C_in,out lie above), LU without pivoting keeps the
 * diagonal as pivots, and fill stays local (a depth-first order pushes the
 * side branches to the end and fills the whole upper triangle).  Cycles
 * (latches, rings) are cut at the lowest-numbered net left. */
static void setup(void)
{
    int *uof = xrealloc(NULL, nnet * sizeof(int)), *fn = xrealloc(NULL, (nnet + 1) * sizeof(int));
    nu = 0;
    for (int i = 0; i < nnet; i++) { uof[i] = net[i].kind == FREE ? nu : -1; if (uof[i] >= 0) fn[nu++] = i; }
    int *adjp = xrealloc(NULL, (nu + 2) * sizeof(int)), *adj = xrealloc(NULL, (3 * nstg + 1) * sizeof(int));
    int *indeg = xrealloc(NULL, (nu + 1) * sizeof(int)), *fill = xrealloc(NULL, (nu + 1) * sizeof(int));
    memset(adjp, 0, (nu + 2) * sizeof(int));
    memset(indeg, 0, (nu + 1) * sizeof(int));
    memset(fill, 0, (nu + 1) * sizeof(int));
    for (int pass = 0; pass < 2; pass++) {
        for (int s = 0; s < nstg; s++) {
            Stage *S = &stg[s];
            for (int a = 0; a < S->nt - 1; a++) for (int b = a + 1; b < S->nt; b++) {
                int ua = uof[S->term[a]], ub = uof[S->term[b]];
                if (ua < 0 || ub < 0 || ua == ub) continue;
                if (pass == 0) { adjp[ua + 1]++; indeg[ub]++; } else adj[adjp[ua] + fill[ua]++] = ub;
            }
        }
        if (pass == 0) for (int i = 0; i < nu; i++) adjp[i + 1] += adjp[i];
    }
    int *q = xrealloc(NULL, (nu + 1) * sizeof(int)), qh = 0, qt = 0, low = 0;
    char *done = xrealloc(NULL, nu + 1);
    memset(done, 0, nu + 1);
    for (int i = 0; i < nu; i++) if (!indeg[i]) { q[qt++] = i; done[i] = 1; }
    while (qh < nu) {
        if (qh == qt) {                       /* a cycle: cut it */
            while (done[low]) low++;
            q[qt++] = low; done[low] = 1;
        }
        int v = q[qh++];
        for (int p = adjp[v]; p < adjp[v + 1]; p++)
            if (--indeg[adj[p]] == 0 && !done[adj[p]]) { q[qt++] = adj[p]; done[adj[p]] = 1; }
    }
    unet = xrealloc(NULL, (nu + 1) * sizeof(int));
    for (int i = 0; i < nnet; i++) net[i].u = -1;
    for (int k = 0; k < nu; k++) { unet[k] = fn[q[k]]; net[unet[k]].u = k; }
    free(fn); free(uof); free(adj); free(adjp); free(indeg); free(fill); free(q); free(done);

    /* Symbolic LU: row i's pattern = A's row i plus, for every k < i in it
     * (ascending), U's row k.  O(n^2) with a mark array: fine for the few
     * hundred to few thousand nets of a gate-level circuit. */
    char *m = xrealloc(NULL, nu + 1);
    int nnz = 0, capz = 0;
    rp = xrealloc(NULL, (nu + 1) * sizeof(int)); ci = NULL; dg = xrealloc(NULL, (nu + 1) * sizeof(int));
    int *hasconn = xrealloc(NULL, (nu + 1) * sizeof(int));
    memset(hasconn, 0, (nu + 1) * sizeof(int));
    /* A's pattern per row: diagonal, and stage blocks */
    int **arow = xrealloc(NULL, (nu + 1) * sizeof(int *)), *an = xrealloc(NULL, (nu + 1) * sizeof(int)),
        *ac = xrealloc(NULL, (nu + 1) * sizeof(int));
    for (int i = 0; i < nu; i++) { arow[i] = NULL; an[i] = ac[i] = 0; }
    for (int s = 0; s < nstg; s++) {
        Stage *S = &stg[s];
        for (int a = 0; a < S->nt; a++) {
            int ua = net[S->term[a]].u;
            if (ua < 0) continue;
            hasconn[ua] = 1;
            for (int b = 0; b < S->nt; b++) {
                int ub = net[S->term[b]].u;
                if (ub < 0) continue;
                GROW(arow[ua], an[ua], ac[ua]); arow[ua][an[ua]++] = ub;
            }
        }
    }
    for (int i = 0; i < nnet; i++)
        if (net[i].kind == FREE && !hasconn[net[i].u] && net[i].cload <= 0)
            die(2, "circuit %s: net %s (line %d) is free but nothing connects to it",
                clabel, net[i].name, net[i].line);
    memset(m, 0, nu + 1);
    rp[0] = 0;
    for (int i = 0; i < nu; i++) {
        int lo = i, hi = i;
        m[i] = 1;
        for (int p = 0; p < an[i]; p++) { int c = arow[i][p]; m[c] = 1; if (c < lo) lo = c; if (c > hi) hi = c; }
        for (int k = lo; k < i; k++) if (m[k])
            for (int p = dg[k] + 1; p < rp[k + 1]; p++) { int c = ci[p]; m[c] = 1; if (c > hi) hi = c; }
        for (int c = lo; c <= hi; c++) if (m[c]) {
            m[c] = 0;
            GROW(ci, nnz, capz);
            if (c == i) dg[i] = nnz;
            ci[nnz++] = c;
        }
        rp[i + 1] = nnz;
    }
    for (int i = 0; i < nu; i++) free(arow[i]);
    free(arow); free(an); free(ac); free(m); free(hasconn);
    lu = xrealloc(NULL, (nnz + 1) * sizeof(double));

    /* per-stage caches: entry positions and allowed voltage ranges */
    for (int s = 0; s < nstg; s++) {
        Stage *S = &stg[s];
        S->ok = 0;
        for (int a = 0; a < S->nt; a++) S->u[a] = net[S->term[a]].u;
        for (int a = 0; a < S->nt; a++) for (int b = 0; b < S->nt; b++) {
            S->pos[a][b] = -1;
            if (S->u[a] < 0 || S->u[b] < 0) continue;
            for (int p = rp[S->u[a]]; p < rp[S->u[a] + 1]; p++) if (ci[p] == S->u[b]) S->pos[a][b] = p;
        }
        for (int a = 0; a < S->nt; a++) { S->lo[a] = -HUGE_VAL; S->hi[a] = HUGE_VAL; S->lot[a] = S->hit[a] = -1; }
        for (int q = -3; q < 9; q++) {
            int t = q == -3 ? S->tin : q == -2 ? S->tio : q == -1 ? S->tii : S->cap[q / 3][q % 3];
            if (t < 0) continue;
            for (int a = 0; a < S->nt; a++) {
                double mg = 1e-3 * (tab[t].hi[a] - tab[t].lo[a]);
                if (tab[t].lo[a] - mg > S->lo[a]) { S->lo[a] = tab[t].lo[a] - mg; S->lot[a] = t; }
                if (tab[t].hi[a] + mg < S->hi[a]) { S->hi[a] = tab[t].hi[a] + mg; S->hit[a] = t; }
            }
        }
    }
    size_t nb = (size_t)(nnet > nu ? nnet : nu) + 1;
    V = xrealloc(NULL, nb * sizeof(double)); Vn = xrealloc(NULL, nb * sizeof(double));
    F = xrealloc(NULL, nb * sizeof(double)); Fn = xrealloc(NULL, nb * sizeof(double));
    R = xrealloc(NULL, nb * sizeof(double)); dx = xrealloc(NULL, nb * sizeof(double));
    x = xrealloc(NULL, nb * sizeof(double)); slope = xrealloc(NULL, nb * sizeof(double));
    curv = xrealloc(NULL, nb * sizeof(double));
    wk = xrealloc(NULL, nb * sizeof(double));
    xund = xrealloc(NULL, nb * sizeof(double));
}

/* In-place LU (no pivoting, IKJ on the static pattern). 0 if a pivot vanishes. */
static int factor(void)
{
    for (int i = 0; i < nu; i++) {
        for (int p = rp[i]; p < rp[i + 1]; p++) wk[ci[p]] = lu[p];
        for (int p = rp[i]; p < dg[i]; p++) {
            int k = ci[p];
            double l = wk[k] / lu[dg[k]];
            wk[k] = l;
            if (l != 0) for (int q = dg[k] + 1; q < rp[k + 1]; q++) wk[ci[q]] -= l * lu[q];
        }
        for (int p = rp[i]; p < rp[i + 1]; p++) lu[p] = wk[ci[p]];
        if (!(fabs(lu[dg[i]]) > 1e-300) || !isfinite(lu[dg[i]])) return 0;
    }
    return 1;
}
static void lusolve(double *b)
{
    for (int i = 0; i < nu; i++) {
        double s = b[i];
        for (int p = rp[i]; p < dg[i]; p++) s -= lu[p] * b[ci[p]];
        b[i] = s;
    }
    for (int i = nu - 1; i >= 0; i--) {
        double s = b[i];
        for (int p = dg[i] + 1; p < rp[i + 1]; p++) s -= lu[p] * b[ci[p]];
        b[i] = s / lu[dg[i]];
    }
}

/* Source values at time t into the non-free entries of W. */
static void sources(double *W, double t)
{
    for (int i = 0; i < nnet; i++)
        if (net[i].kind == FIXED) W[i] = net[i].v0;
        else if (net[i].kind == PWL) W[i] = pwl_at(&net[i], t);
}

/* Residual and Jacobian of one step from (V, F at t-h) to Vn at t:
 *   R = M(Vmid) (Vn - V)/h - a F(Vn,t) - b F(V,t-h)
 *   J = M(Vmid)/h - a dF/dV     (dM/dV neglected)
 * trapezoidal: a = b = 1/2;  implicit Euler (DC pseudo-transient): a = 1, b = 0.
 * Fn gets F(Vn, t) per unknown.
 * Bypass: a stage whose terminal voltages (end and midpoint) are within
 * byp of its last evaluation reuses it, the currents moved along their
 * gradient (exact to second order in byp = tol/100), the capacitances
 * as they were.  Most stages of a chain are idle at any time. */
static double byp;
static void assemble(double h, double t, double a, double b)
{
    int nz = rp[nu];
    memset(lu, 0, nz * sizeof(double));
    for (int k = 0; k < nu; k++) {
        Net *N = &net[unet[k]];
        Fn[k] = 0;
        R[k] = N->cload * (Vn[unet[k]] - V[unet[k]]) / h;
        lu[dg[k]] += N->cload / h;
    }
    for (int s = 0; s < nstk; s++) Fn[net[stk[s].net].u] += strike_at(&stk[s], t);
    for (int s = 0; s < nstg; s++) {
        Stage *S = &stg[s];
        double vt[3], vm[3], dv[3];
        int fresh = !S->ok;
        for (int k = 0; k < S->nt; k++) {
            int n = S->term[k];
            vt[k] = Vn[n]; dv[k] = Vn[n] - V[n]; vm[k] = 0.5 * (Vn[n] + V[n]);
            if (fabs(vt[k] - S->cv[k]) > byp || fabs(vm[k] - S->cm[k]) > byp) fresh = 1;
        }
        if (fresh) {
            S->io = interp(&tab[S->tio], vt, S->gio);
            if (S->tii >= 0) S->ii = interp(&tab[S->tii], vt, S->gii);
            if (S->tin >= 0) S->in = interp(&tab[S->tin], vt, S->gin);
            Cell cc; int cg = -1;
            for (int r = 0; r < S->nt; r++) for (int c = 0; c < S->nt; c++) {
                if (S->cap[r][c] < 0) { S->C[r][c] = 0; continue; }
                const Table *T = &tab[S->cap[r][c]];
                if (T->grid != cg) { cell(T, vm, &cc); cg = T->grid; }
                S->C[r][c] = interp_cell(T, &cc, NULL);
            }
            for (int k = 0; k < S->nt; k++) { S->cv[k] = vt[k]; S->cm[k] = vm[k]; }
            S->ok = 1;
        }
        int o = S->nt - 1;
        if (S->u[o] >= 0) {
            double i = S->io;
            for (int c = 0; c < S->nt; c++) {
                i += S->gio[c] * (vt[c] - S->cv[c]);
                if (S->pos[o][c] >= 0) lu[S->pos[o][c]] -= a * S->gio[c];
            }
            Fn[S->u[o]] += i;
        }
        if (S->tii >= 0 && S->u[1] >= 0) {
            double i = S->ii;
            for (int c = 0; c < S->nt; c++) {
                i += S->gii[c] * (vt[c] - S->cv[c]);
                if (S->pos[1][c] >= 0) lu[S->pos[1][c]] -= a * S->gii[c];
            }
            Fn[S->u[1]] += i;
        }
        if (S->tin >= 0 && S->u[0] >= 0) {
            double i = S->in;
            for (int c = 0; c < S->nt; c++) {
                i += S->gin[c] * (vt[c] - S->cv[c]);
                if (S->pos[0][c] >= 0) lu[S->pos[0][c]] -= a * S->gin[c];
            }
            Fn[S->u[0]] += i;
        }
        for (int r = 0; r < S->nt; r++) {
            if (S->u[r] < 0) continue;
            double q = 0;
            for (int c = 0; c < S->nt; c++) {
                q += S->C[r][c] * dv[c];
                if (S->pos[r][c] >= 0) lu[S->pos[r][c]] += S->C[r][c] / h;
            }
            R[S->u[r]] += q / h;
        }
    }
    for (int k = 0; k < nu; k++) R[k] -= a * Fn[k] + b * F[k];
}

/* Newton on one step.  x holds the predictor for the unknowns; on success
 * Vn holds the solution and Fn F at it (updated linearly by the last
 * correction), and the iteration count is returned; -1 on failure. */
static int newton(double h, double t, double a, double b)
{
    sources(Vn, t);
    for (int it = 1; it <= MAXNEWTON; it++) {
        for (int k = 0; k < nu; k++) Vn[unet[k]] = x[k];
        assemble(h, t, a, b);
        nnewt++;
        if (!factor()) return -1;
        for (int k = 0; k < nu; k++) dx[k] = -R[k];
        lusolve(dx);
        double m = 0;
        for (int k = 0; k < nu; k++) { if (!isfinite(dx[k])) return -1; if (fabs(dx[k]) > m) m = fabs(dx[k]); }
        for (int k = 0; k < nu; k++) xund[k] = x[k] + dx[k];
        if (m > 0.2 * vdd) for (int k = 0; k < nu; k++) dx[k] *= 0.2 * vdd / m;  /* damping */
        for (int k = 0; k < nu; k++) x[k] += dx[k];
        if (m < opt_tol) {
            for (int k = 0; k < nu; k++) Vn[unet[k]] = x[k];
            for (int s = 0; s < nstg; s++) {   /* F at the corrected point, to first order */
                Stage *S = &stg[s];
                int o = S->nt - 1;
                for (int c = 0; c < S->nt; c++) {
                    if (S->u[c] < 0) continue;
                    if (S->u[o] >= 0) Fn[S->u[o]] += S->gio[c] * dx[S->u[c]];
                    if (S->tii >= 0 && S->u[1] >= 0) Fn[S->u[1]] += S->gii[c] * dx[S->u[c]];
                    if (S->tin >= 0 && S->u[0] >= 0) Fn[S->u[0]] += S->gin[c] * dx[S->u[c]];
                }
            }
            return it;
        }
    }
    return -1;
}

/* Accepted point outside a table (beyond the margin): error, exit 3. */
static void check_range(const double *W, double t)
{
    for (int s = 0; s < nstg; s++) {
        Stage *S = &stg[s];
        /* a table point not characterised ("nan": input and output both
         * past the near band) reached: the same error as leaving a table */
        int bad = isnan(S->io) || (S->tii >= 0 && isnan(S->ii)) || (S->tin >= 0 && isnan(S->in));
        for (int r = 0; r < S->nt; r++) for (int c = 0; c < S->nt; c++) if (isnan(S->C[r][c])) bad = 1;
        if (bad) {
            fprintf(stderr, "csmsim: circuit %s: table %s (%s): a point not characterised (nan) at", clabel,
                    tab[S->tio].id, tab[S->tio].name);
            for (int a = 0; a < S->nt; a++) fprintf(stderr, " %s=%.6g", a == 0 ? "in" : a == S->nt - 1 ? "out" : "int", W[S->term[a]]);
            fprintf(stderr, " V at t=%.9g\n", t);
            die(3, "(stage %s line %d)", S->name, S->line);
        }
        for (int a = 0; a < S->nt; a++) {
            double v = W[S->term[a]];
            int tb = v < S->lo[a] ? S->lot[a] : v > S->hi[a] ? S->hit[a] : -1;
            if (tb >= 0) {   /* the message as specified, then where, on a line of its own */
                fprintf(stderr, "csmsim: circuit %s: table %s (%s): axis %d value %.9g outside [%.9g, %.9g]"
                        " at t=%.9g\n", clabel, tab[tb].id, tab[tb].name, a + 1, v, tab[tb].lo[a], tab[tb].hi[a], t);
                die(3, "(stage %s line %d, terminal %s, net %s)", S->name, S->line,
                    a == 0 ? "in" : a == S->nt - 1 ? "out" : "int", net[S->term[a]].name);
            }
        }
    }
}

/* Statistics, crossings of vdd/2 and waves for an accepted step t0 -> t1. */
static void record(double t0, const double *W0, double t1, const double *W1, int first)
{
    double th = 0.5 * vdd;
    for (int i = 0; i < nnet; i++) {
        Net *N = &net[i];
        double v1 = W1[i];
        if (first) { N->vinit = N->vmin = N->vmax = v1; N->tmin = N->tmax = t1; N->ncr = 0; N->nwv = 0; }
        else {
            double v0 = W0[i];
            if (v1 < N->vmin) { N->vmin = v1; N->tmin = t1; }
            if (v1 > N->vmax) { N->vmax = v1; N->tmax = t1; }
            if ((v0 >= th) != (v1 >= th)) {
                GROW(N->cr, N->ncr, N->capcr);
                N->cr[N->ncr++] = t0 + (th - v0) / (v1 - v0) * (t1 - t0);
            }
        }
        if (N->probe) { GROW(N->wv, N->nwv + 1, N->capwv); N->wv[N->nwv++] = t1; N->wv[N->nwv++] = v1; }
    }
}

static void dc(double t0, double tstop)
{
    /* Pseudo-transient: implicit Euler with sources held at t0, from the
     * VINIT guesses, h growing, for `settle` of pseudo-time, then on with
     * growing steps until a step moves less than tol. */
    sources(V, t0);
    for (int i = 0; i < nnet; i++) if (net[i].kind == FREE) V[i] = net[i].v0;
    memset(F, 0, (nu + 1) * sizeof(double));
    double h = 1e-15, teq = 0;
    int ok = 0;
    for (int it = 0; it < 2000 && !ok; it++) {
        for (int k = 0; k < nu; k++) x[k] = V[unet[k]];
        if (newton(h, t0, 1.0, 0.0) < 0) {
            h *= 0.25;
            if (h < opt_hmin) break;
            continue;
        }
        double m = 0;
        for (int k = 0; k < nu; k++) { double d = fabs(Vn[unet[k]] - V[unet[k]]); if (d > m) m = d; }
        memcpy(V, Vn, nnet * sizeof(double));
        teq += h;
        if (teq >= opt_settle && m < opt_tol) ok = 1;
        h *= m < 0.05 * vdd ? 4 : 1.5;
        if (h > 1.0) h = 1.0;
    }
    if (!ok) die(4, "circuit %s: no DC solution at t=%.9g (pseudo-transient did not settle)", clabel, t0);
    /* Check: each net would drift less than 0.1 % of VDD over the run at the
     * rate its residual current gives (Newton stops at tol in voltage, which
     * leaves up to g * tol of current: an INVx1 output at the rail, 25 pA,
     * drifts 1e-5 V over a 0.8 ns window). */
    assemble(1.0, t0, 0.0, 0.0);          /* h = 1, a = 0: diagonal = capacitance */
    for (int k = 0; k < nu; k++) {
        double c = fabs(lu[dg[k]]); if (c < 1e-21) c = 1e-21;
        double lim = 1e-3 * vdd > 10 * opt_tol ? 1e-3 * vdd : 10 * opt_tol;
        if (fabs(Fn[k]) / c * (tstop - t0 > opt_settle ? tstop - t0 : opt_settle) > lim)
            die(4, "circuit %s: no DC solution at t=%.9g: net %s residual %.3g A",
                clabel, t0, net[unet[k]].name, Fn[k]);
    }
    memcpy(F, Fn, nu * sizeof(double));
    check_range(V, t0);
}

static int cmpd(const void *a, const void *b)
{
    double x1 = *(const double *)a, x2 = *(const double *)b;
    return x1 < x2 ? -1 : x1 > x2;
}

static void run(double t0, double t1, int line)
{
    if (!incirc) die(2, "line %d: run outside a circuit", line);
    if (vdd <= 0) die(2, "line %d: vdd not set", line);
    if (!(t1 > t0)) die(2, "line %d: run needs TSTOP > TSTART", line);
    double dvmax = opt_dvmax > 0 ? opt_dvmax : 0.005 * vdd;
    setup();
    /* breakpoints: pwl points, strike onsets, the end */
    double *bp = NULL; int nbp = 0, capbp = 0;
    for (int i = 0; i < nnet; i++) if (net[i].kind == PWL)
        for (int k = 0; k < net[i].npw; k++) { GROW(bp, nbp, capbp); bp[nbp++] = net[i].pw[2 * k]; }
    for (int s = 0; s < nstk; s++) { GROW(bp, nbp, capbp); bp[nbp++] = stk[s].td; }
    GROW(bp, nbp, capbp); bp[nbp++] = t1;
    qsort(bp, nbp, sizeof(double), cmpd);

    byp = 0.01 * opt_tol;
    dc(t0, t1);
    record(t0, V, t0, V, 1);
    nsteps = nnewt = nrej = 0;
    for (int k = 0; k < nu; k++) slope[k] = curv[k] = 0;
    double hl = 0;                  /* last accepted step */
    double t = t0, h = opt_hmax < 1e-14 ? opt_hmax : 1e-14;
    int ib = 0, hitbp = 0, tent = 0;   /* tent: Vn holds a converged but rejected step */
    while (t1 - t > opt_hmin) {
        while (ib < nbp && bp[ib] <= t + opt_hmin) ib++;
        double tb = ib < nbp ? bp[ib] : t1, hh = h;
        if (tb > t1) tb = t1;
        /* pwl sources move at most dvmax per step too (their segment is
         * fixed up to the next breakpoint) */
        for (int i = 0; i < nnet; i++) if (net[i].kind == PWL) {
            double s = fabs(pwl_at(&net[i], tb) - pwl_at(&net[i], t)) / (tb - t);
            if (s * hh > dvmax) hh = dvmax / s;
        }
        /* strikes: resolve the rise while it lasts (10 tau_r from the
         * onset) with steps of at most tau_r/40.  Measured: a NAND3xp33
         * reading a NOR3xp33 struck at 1.5 qcrit (R, TT 0.5 V) peaks 0.9 mV
         * above VDD/2, so its runt's width follows the injected charge's
         * timing to a fraction of a mV; at tau_r/4 the first 2 ps after the
         * onset left its peak 0.8 mV low and the width 1.14 ps against the
         * converged 5.15 ps (2 % of VDD per step and 0.025 ps steps give
         * 5.14 ps).  At tau_r/40 every width of the strike proof at TT and
         * TT 0.5 V (950) is within 0.03 ps of the converged model, for 2 %
         * more steps on the 36 chain cases of the bench (tau_r/20: 0.10 ps).
         * A step limit by the local truncation error (predictor against
         * corrector) does not see it: it stalled at 4.0 ps. */
        for (int s = 0; s < nstk; s++)
            if (t >= stk[s].td && t < stk[s].td + 10 * stk[s].taur && hh > stk[s].taur / 40) hh = stk[s].taur / 40;
        int hit = 0;
        if (t + hh >= tb - 1e-9 * hh) { hh = tb - t; hit = 1; }
        else if (t + 1.25 * hh > tb) hh = 0.5 * (tb - t);   /* no sliver before a breakpoint */
        if (hh < opt_hmin) {
            /* a node driven past its tables even over the shortest step
             * (a strike far beyond any charge the grid covers): that is
             * the out-of-table error, not a solver failure */
            if (tent) {
                for (int k = 0; k < nu; k++) Vn[unet[k]] = xund[k];
                check_range(Vn, t);
            }
            die(4, "circuit %s: step %.3g below hmin at t=%.9g", clabel, hh, t);
        }
        if (nsteps + nrej >= MAXSTEPS) die(4, "circuit %s: more than %ld steps at t=%.9g", clabel, MAXSTEPS, t);
        double tn = hit ? tb : t + hh;
        /* quadratic predictor through the last three points: most steps
         * then converge in one Newton iteration */
        for (int k = 0; k < nu; k++) x[k] = V[unet[k]] + hh * (slope[k] + (hh + hl) * curv[k]);
        if (newton(hh, tn, 0.5, 0.5) < 0) {
            nrej++; h = 0.5 * hh;
            if (h < opt_hmin) {
                /* where the last undamped iterate points: a node leaving
                 * the tables even over the shortest step is that error */
                for (int k = 0; k < nu; k++) Vn[unet[k]] = xund[k];
                check_range(Vn, t);
                die(4, "circuit %s: Newton failed, step below hmin at t=%.9g", clabel, t);
            }
            tent = 1;
            continue;
        }
        double m = 0;
        for (int k = 0; k < nu; k++) { double d = fabs(Vn[unet[k]] - V[unet[k]]); if (d > m) m = d; }
        if (m > dvmax * (1 + 1e-6)) {                  /* moved too far: shorter step */
            nrej++; h = hh * 0.9 * dvmax / m; tent = 1;
            continue;
        }
        tent = 0;
        check_range(Vn, tn);
        nsteps++;
        for (int k = 0; k < nu; k++) {
            double s1 = (Vn[unet[k]] - V[unet[k]]) / hh;
            curv[k] = hl > 0 && !hitbp ? (s1 - slope[k]) / (hh + hl) : 0;
            slope[k] = s1;
        }
        hl = hh; hitbp = hit;
        record(t, V, tn, Vn, 0);
        memcpy(V, Vn, nnet * sizeof(double));
        memcpy(F, Fn, nu * sizeof(double));
        t = tn;
        /* next step: aim at 0.9 dvmax at the present rate, at most x2 */
        double hn = m > 0 ? 0.9 * dvmax / m * hh : 2 * hh;
        double hb = hh > h ? hh : h;
        if (hn > 2 * hb) hn = 2 * hb;
        h = hn < opt_hmax ? hn : opt_hmax;
    }
    free(bp);
    printf("circuit %s steps %ld newton %ld rejected %ld\n", clabel, nsteps, nnewt, nrej);
    for (int i = 0; i < nnet; i++) {
        Net *N = &net[i];
        printf("net %s vinit %.9g vmin %.9g tmin %.9g vmax %.9g tmax %.9g vfinal %.9g cross %d",
               N->name, N->vinit, N->vmin, N->tmin, N->vmax, N->tmax, V[i], N->ncr);
        for (int k = 0; k < N->ncr; k++) printf(" %.9g", N->cr[k]);
        putchar('\n');
    }
    for (int i = 0; i < nnet; i++) if (net[i].probe) {
        Net *N = &net[i];
        printf("wave %s %d", N->name, N->nwv / 2);
        for (int k = 0; k < N->nwv; k++) printf(" %.9g", N->wv[k]);
        putchar('\n');
    }
    fflush(stdout);
    free(rp); free(ci); free(dg); free(lu); free(unet);
    free(V); free(Vn); free(F); free(Fn); free(R); free(dx); free(x); free(slope); free(curv); free(wk);
}

/* ---------------------------------------------------------------- parser */
typedef struct { int no, nt; char **t; } Line;
static Line *ln; static int nln;

static double num(const char *s, int line)
{
    char *e;
    double v = strtod(s, &e);
    if (e == s || *e || !isfinite(v)) die(2, "line %d: bad number '%s'", line, s);
    return v;
}

static void new_circuit(const char *label)
{
    for (int i = 0; i < nnet; i++) { free(net[i].name); free(net[i].pw); free(net[i].cr); free(net[i].wv); }
    for (int s = 0; s < nstg; s++) free(stg[s].name);
    nnet = nstk = nstg = 0;
    free(clabel); clabel = xstrdup(label); incirc = 1;
    opt_dvmax = -1; opt_hmax = 0.5e-12; opt_hmin = 1e-18; opt_tol = 1e-6; opt_settle = 50e-12;
}

static int slot(const char *s, int nt, int line)
{
    if (!strcmp(s, "in")) return 0;
    if (!strcmp(s, "out")) return nt - 1;
    if (!strcmp(s, "int") && nt == 3) return 1;
    die(2, "line %d: bad terminal '%s' (in, int, out; int only with an int net)", line, s);
    return -1;
}

static int table_ref(const char *id, int nt, int line)
{
    int t = find_table(id);
    if (t < 0) die(2, "line %d: unknown table %s", line, id);
    if (tab[t].nd != nt)
        die(2, "line %d: table %s (%s) has %d axes, the stage %d terminals", line, id, tab[t].name, tab[t].nd, nt);
    return t;
}

static void parse_stage(Line *L)
{
    Stage S;
    memset(&S, 0, sizeof S);
    const char *nin = NULL, *nout = NULL, *nint = NULL, *tio = NULL, *tii = NULL, *tin = NULL;
    const char *cr[9][3]; int ncap = 0;
    int no = L->no;
    if (L->nt < 2) die(2, "line %d: stage needs a name", no);
    for (int k = 2; k < L->nt; ) {
        const char *kw = L->t[k];
        int need = !strcmp(kw, "cap") ? 3 : 1;
        if (k + need >= L->nt) die(2, "line %d: '%s' needs %d value(s)", no, kw, need);
        if (!strcmp(kw, "in")) nin = L->t[k + 1];
        else if (!strcmp(kw, "out")) nout = L->t[k + 1];
        else if (!strcmp(kw, "int")) nint = L->t[k + 1];
        else if (!strcmp(kw, "iout")) tio = L->t[k + 1];
        else if (!strcmp(kw, "iint")) tii = L->t[k + 1];
        else if (!strcmp(kw, "iin")) tin = L->t[k + 1];   /* DC current into the in net (gate current) */
        else if (!strcmp(kw, "cap")) {
            if (ncap == 9) die(2, "line %d: too many cap entries", no);
            cr[ncap][0] = L->t[k + 1]; cr[ncap][1] = L->t[k + 2]; cr[ncap][2] = L->t[k + 3]; ncap++;
        } else die(2, "line %d: unknown stage keyword '%s'", no, kw);
        k += need + 1;
    }
    if (!nin || !nout || !tio) die(2, "line %d: stage needs in, out and iout", no);
    if (tii && !nint) die(2, "line %d: iint without an int net", no);
    S.name = xstrdup(L->t[1]); S.line = no; S.nt = nint ? 3 : 2;
    const char *tn[3] = { nin, nint, nout };
    for (int a = 0, k = 0; a < 3; a++) {
        if (!tn[a]) continue;
        int n = find_net(tn[a]);
        if (n < 0) die(2, "line %d: unknown net %s", no, tn[a]);
        S.term[k++] = n;
    }
    S.tio = table_ref(tio, S.nt, no);
    S.tii = tii ? table_ref(tii, S.nt, no) : -1;
    S.tin = tin ? table_ref(tin, S.nt, no) : -1;
    for (int a = 0; a < 3; a++) for (int b = 0; b < 3; b++) S.cap[a][b] = -1;
    for (int c = 0; c < ncap; c++) {
        int r = slot(cr[c][0], S.nt, no), q = slot(cr[c][1], S.nt, no);
        if (S.cap[r][q] >= 0) die(2, "line %d: cap %s %s given twice", no, cr[c][0], cr[c][1]);
        S.cap[r][q] = table_ref(cr[c][2], S.nt, no);
    }
    GROW(stg, nstg, capstg);
    stg[nstg++] = S;
}

static void parse(FILE *fp)
{
    /* read lines, strip comments, split into tokens */
    size_t cap = 0, len = 0; char *buf = NULL; int c, capln = 0, no = 0;
    for (;;) {
        len = 0;
        while ((c = getc(fp)) != EOF && c != '\n') { GROW(buf, len + 1, cap); buf[len++] = (char)c; }
        if (c == EOF && len == 0) break;
        GROW(buf, len, cap); buf[len] = 0; no++;
        char *h = strchr(buf, '#'); if (h) *h = 0;
        Line L = { no, 0, NULL };
        int capt = 0;
        char *s = xstrdup(buf), *p = s;
        for (;;) {
            while (*p && isspace((unsigned char)*p)) p++;
            if (!*p) break;
            GROW(L.t, L.nt, capt); L.t[L.nt++] = p;
            while (*p && !isspace((unsigned char)*p)) p++;
            if (*p) *p++ = 0;
        }
        if (L.nt) { GROW(ln, nln, capln); ln[nln++] = L; } else free(s);
        if (c == EOF) break;
    }
    free(buf);

    for (int li = 0; li < nln; ) {
        Line *L = &ln[li];
        const char *k = L->t[0];
        int no = L->no;
        if (!strcmp(k, "vdd")) {
            if (L->nt != 2) die(2, "line %d: vdd V", no);
            vdd = num(L->t[1], no);
            if (vdd <= 0) die(2, "line %d: vdd must be positive", no);
        } else if (!strcmp(k, "table")) {
            if (L->nt < 4) die(2, "line %d: table ID NDIM N1 [N2 [N3]] NAME", no);
            Table T; memset(&T, 0, sizeof T);
            T.id = xstrdup(L->t[1]);
            if (find_table(T.id) >= 0) die(2, "line %d: table %s defined twice", no, T.id);
            T.nd = (int)num(L->t[2], no);
            if (T.nd < 2 || T.nd > 3 || L->nt < 3 + T.nd) die(2, "line %d: table %s: NDIM must be 2 or 3", no, T.id);
            size_t tot = 1;
            for (int a = 0; a < T.nd; a++) {
                double n = num(L->t[3 + a], no);
                if (n < 2 || n != floor(n) || n > 1e6) die(2, "line %d: table %s: bad axis size", no, T.id);
                T.n[a] = (int)n; tot *= T.n[a];
            }
            /* NAME = the rest of the header line, single-spaced */
            size_t nl = 1; for (int q = 3 + T.nd; q < L->nt; q++) nl += strlen(L->t[q]) + 1;
            T.name = xrealloc(NULL, nl); T.name[0] = 0;
            for (int q = 3 + T.nd; q < L->nt; q++) { if (q > 3 + T.nd) strcat(T.name, " "); strcat(T.name, L->t[q]); }
            /* numbers follow over any number of lines */
            int lj = li + 1, tj = 0;
            double **dst[4] = { &T.ax[0], &T.ax[1], &T.ax[2], &T.v };
            for (int part = 0; part < 4; part++) {
                if (part < 3 && part >= T.nd) continue;
                size_t cnt = part < 3 ? (size_t)T.n[part] : tot;
                double *d = *dst[part] = xrealloc(NULL, cnt * sizeof(double));
                for (size_t q = 0; q < cnt; q++) {
                    if (lj < nln && tj >= ln[lj].nt) { lj++; tj = 0; }
                    if (lj >= nln) die(2, "line %d: table %s: data ends early", ln[nln - 1].no, T.id);
                    /* "nan": a point the tables do not cover (check_range) */
                    const char *w = ln[lj].t[tj++];
                    d[q] = !strcmp(w, "nan") ? NAN : num(w, ln[lj].no);
                }
            }
            if (lj < nln && tj != 0 && tj < ln[lj].nt)
                die(2, "line %d: table %s: extra values after its data", ln[lj].no, T.id);
            for (int a = 0; a < T.nd; a++) {
                double *A = T.ax[a]; int n = T.n[a];
                for (int q = 1; q < n; q++)
                    if (!(A[q] > A[q - 1])) die(2, "line %d: table %s: axis %d not strictly increasing", no, T.id, a + 1);
                T.lo[a] = A[0]; T.hi[a] = A[n - 1];
                double d = (T.hi[a] - T.lo[a]) / (n - 1);
                T.uni[a] = 1; T.inv[a] = 1 / d;
                for (int q = 0; q < n; q++) if (fabs(A[q] - (T.lo[a] + q * d)) > 1e-6 * d) T.uni[a] = 0;
            }
            T.grid = ntab;
            for (int q = 0; q < ntab && T.grid == ntab; q++) {
                int same = tab[q].nd == T.nd;
                for (int a = 0; same && a < T.nd; a++)
                    same = tab[q].n[a] == T.n[a] && !memcmp(tab[q].ax[a], T.ax[a], T.n[a] * sizeof(double));
                if (same) T.grid = tab[q].grid;
            }
            GROW(tab, ntab, captab); tab[ntab++] = T;
            li = tj ? lj + 1 : lj;
            continue;
        } else if (!strcmp(k, "circuit")) {
            if (L->nt != 2) die(2, "line %d: circuit LABEL", no);
            new_circuit(L->t[1]);
        } else {
            if (!incirc) die(2, "line %d: '%s' outside a circuit", no, k);
            if (!strcmp(k, "option")) {
                if (L->nt != 3) die(2, "line %d: option NAME VALUE", no);
                double v = num(L->t[2], no);
                if (!(v > 0)) die(2, "line %d: option %s must be positive", no, L->t[1]);
                if (!strcmp(L->t[1], "dvmax")) opt_dvmax = v;
                else if (!strcmp(L->t[1], "hmax")) opt_hmax = v;
                else if (!strcmp(L->t[1], "hmin")) opt_hmin = v;
                else if (!strcmp(L->t[1], "tol")) opt_tol = v;
                else if (!strcmp(L->t[1], "settle")) opt_settle = v;
                else die(2, "line %d: unknown option %s", no, L->t[1]);
            } else if (!strcmp(k, "net")) {
                if (L->nt < 4) die(2, "line %d: net NAME free|fixed|pwl ...", no);
                if (find_net(L->t[1]) >= 0) die(2, "line %d: net %s declared twice", no, L->t[1]);
                Net N; memset(&N, 0, sizeof N);
                N.name = xstrdup(L->t[1]); N.line = no;
                if (!strcmp(L->t[2], "free") || !strcmp(L->t[2], "fixed")) {
                    if (L->nt != 4) die(2, "line %d: net %s %s takes one value", no, L->t[1], L->t[2]);
                    N.kind = L->t[2][1] == 'r' ? FREE : FIXED; N.v0 = num(L->t[3], no);
                } else if (!strcmp(L->t[2], "pwl")) {
                    if ((L->nt - 3) % 2) die(2, "line %d: pwl needs time/value pairs", no);
                    N.kind = PWL; N.npw = (L->nt - 3) / 2;
                    N.pw = xrealloc(NULL, 2 * N.npw * sizeof(double));
                    for (int q = 0; q < 2 * N.npw; q++) N.pw[q] = num(L->t[3 + q], no);
                    for (int q = 1; q < N.npw; q++)
                        if (!(N.pw[2 * q] > N.pw[2 * q - 2])) die(2, "line %d: pwl times must increase", no);
                } else die(2, "line %d: net kind must be free, fixed or pwl", no);
                GROW(net, nnet, capnet); net[nnet++] = N;
            } else if (!strcmp(k, "load")) {
                if (L->nt != 3) die(2, "line %d: load NET C", no);
                int n = find_net(L->t[1]);
                if (n < 0) die(2, "line %d: unknown net %s", no, L->t[1]);
                double c = num(L->t[2], no);
                if (c < 0) die(2, "line %d: negative load", no);
                net[n].cload += c;        /* no effect on a source-driven net */
            } else if (!strcmp(k, "strike")) {
                if (L->nt != 6) die(2, "line %d: strike NET I0 TD TAUR TAUF", no);
                Strike S; S.line = no;
                S.net = find_net(L->t[1]);
                if (S.net < 0) die(2, "line %d: unknown net %s", no, L->t[1]);
                if (net[S.net].kind != FREE) die(2, "line %d: strike on net %s, which is not free", no, L->t[1]);
                S.i0 = num(L->t[2], no); S.td = num(L->t[3], no);
                S.taur = num(L->t[4], no); S.tauf = num(L->t[5], no);
                if (!(S.taur > 0 && S.tauf > 0)) die(2, "line %d: strike time constants must be positive", no);
                GROW(stk, nstk, capstk); stk[nstk++] = S;
            } else if (!strcmp(k, "stage")) {
                parse_stage(L);
            } else if (!strcmp(k, "probe")) {
                if (L->nt != 2) die(2, "line %d: probe NET", no);
                int n = find_net(L->t[1]);
                if (n < 0) die(2, "line %d: unknown net %s", no, L->t[1]);
                net[n].probe = 1;
            } else if (!strcmp(k, "run")) {
                if (L->nt != 3) die(2, "line %d: run TSTART TSTOP", no);
                run(num(L->t[1], no), num(L->t[2], no), no);
            } else die(2, "line %d: unknown keyword '%s'", no, k);
        }
        li++;
    }
}

int main(int argc, char **argv)
{
    FILE *fp = stdin;
    if (argc > 2) die(2, "usage: csmsim [FILE]");
    if (argc == 2 && strcmp(argv[1], "-") && !(fp = fopen(argv[1], "r")))
        die(2, "cannot open %s", argv[1]);
    parse(fp);
    return 0;
}
