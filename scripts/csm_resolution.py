import sys, collections
rows = [l.rstrip('\n').split('\t') for l in open(sys.argv[1])]
hdr = rows[0]; rows = [dict(zip(hdr, r)) for r in rows[1:]]
for r in rows:
    for k in hdr[3:]: r[k] = float(r[k])
by = collections.defaultdict(list)
for r in rows: by[(r['stage'], r['kind'])].append(r)
# per kind over all stages (the test's floor is per stage and kind: 5 % of that kind's largest there)
kinds = collections.defaultdict(list)
for (st, k), rs in by.items(): kinds[k].append((st, rs))
def unit(k): return (1e-15, 'fF') if k.startswith('c:') else (1e-6, 'uA')
print("| kind | stage | largest |sim| | 5 % floor (test) | max |10M-100M| | max |1G-100M| | max |AC0.1-AC1| | max |op-sweep| on grid (table deck vs check deck) | resolution (max of these) | worst |table-sim| | rows failing 5 % + resolution |")
print("|---|---|---|---|---|---|---|---|---|---|---|")
summary = collections.defaultdict(lambda: [0, 0])
for k in sorted(kinds):
    u, un = unit(k)
    for st, rs in sorted(kinds[k]):
        big = max(abs(r['sim_100M']) for r in rs)
        d10 = max(abs(r['sim_10M'] - r['sim_100M']) for r in rs)
        d1g = max(abs(r['sim_1G'] - r['sim_100M']) for r in rs)
        dam = max(abs(r['sim_ac0.1'] - r['sim_100M']) for r in rs)
        dgr = max(abs(r['gridpt_sim'] - r['gridpt_table']) for r in rs)
        if k.startswith('i'): res = max(dgr, dam) ; # currents: op vs sweep (10M/1G/amp do not change DC)
        else: res = max(d10, d1g, dam, dgr)
        worst = max(abs(r['table'] - r['sim_100M']) for r in rs)
        fail = [r for r in rs if abs(r['table'] - r['sim_100M']) > 0.05 * abs(r['sim_100M']) + res]
        summary[k][0] += len(rs); summary[k][1] += len(fail)
        print(f"| {k} | {st} | {big/u:.4g} {un} | {0.05*big/u:.4g} | {d10/u:.3g} | {d1g/u:.3g} | {dam/u:.3g} | {dgr/u:.3g} | {res/u:.3g} | {worst/u:.3g} | {len(fail)} of {len(rs)}" + (" (" + "; ".join(f"{r['pt']}: table {r['table']/u:.4g} sim {r['sim_100M']/u:.4g}" for r in fail[:3]) + ")" if fail else "") + " |")
print()
for k, (n, f) in sorted(summary.items()): print(f"{k}: {f} of {n} rows fail |table - sim| <= 5 % |sim| + measured resolution")
