"""IR drop and electromigration from operating points of the R view.

usage: irem.py [--em-only] MAP.json OUT.tcl CORNER=op.raw [CORNER=op.raw ...]
--em-only: EM alone, for structures without devices (flow/testcell/rc_check.tcl);
a block's map must hold device terminals on vdd and on vss.
MAP.json is rcx.py's map: every resistor with its nodes, value and emk, the
inverse of its current limit in 1/mA (wire: JMAX * max(w, WNARROW) of the
kit's table 2.15 with the width the extraction found; cut: the per-cut
limit times the cuts), the nets of the nodes and the device terminals.
Each op.raw is an ngspice ASCII raw file of one operating point with the
block instantiated as xdut.

IR drop: vdd pin minus a vdd node, a vss node minus the vss pin, over every
device terminal on the supply nets (a terminal node sits behind its contact
resistance, so the contacts count).  Per cell instance, the worst of its
devices.  EM: |I| * emk for every resistor of every net.
Writes OUT.tcl, a Tcl dict per corner plus 'worst'.
"""
import json, math, sys
from collections import defaultdict


def fail(msg):
    """A figure that cannot be measured stops the step, naming its input."""
    sys.exit(f'irem: {msg}')


def read_raw(path):
    """Every variable of an ngspice ASCII raw file of one point; a missing,
    truncated or non-finite file stops with its name."""
    try:
        lines = open(path).read().split('\n')
    except OSError as e:
        fail(f'{path}: {e.strerror}')
    vals, names = {}, []
    nvar = None
    for i, l in enumerate(lines):
        if l.startswith('No. Variables:'):
            nvar = int(l.split(':')[1])
        elif l.startswith('Variables:'):
            if nvar is None:
                fail(f'{path}: no variable count')
            for k in range(nvar):
                t = lines[i + 1 + k].split() if i + 1 + k < len(lines) else []
                if len(t) < 2:
                    fail(f'{path}: variable {k} of {nvar} missing')
                names.append(t[1].lower())
        elif l.startswith('Values:'):
            nums = ' '.join(lines[i + 1:]).split()
            # first token is the point index
            nums = nums[1:]
            if not names or len(nums) < nvar:
                fail(f'{path}: {len(nums)} values for {len(names)} variables (truncated)')
            for n, v in zip(names, nums[:nvar]):
                try:
                    x = float(v.split(',')[0])
                except ValueError:
                    fail(f'{path}: {n} = {v!r} is not a number')
                if not math.isfinite(x):
                    fail(f'{path}: {n} = {v}')
                vals[n] = x
            return vals
    fail(f'{path}: no Values section (not an operating point, or truncated)')


def volt(vals, node):
    if node in ('0', 'gnd'):
        return 0.0
    for k in (f'v(xdut.{node})', f'xdut.{node}', f'v({node})', node):
        if k in vals:
            return vals[k]
    return None


def tcl(v):
    if isinstance(v, dict):
        return ' '.join(f'{k} ' + ('{' + tcl(x) + '}' if isinstance(x, (dict, list, tuple)) else tcl(x))
                        for k, x in v.items())
    if isinstance(v, (list, tuple)):
        return ' '.join('{' + tcl(x) + '}' if isinstance(x, (dict, list, tuple)) else tcl(x) for x in v)
    s = repr(v) if isinstance(v, float) else str(v)
    if s == '' or any(c in s for c in ' {}"\\[]$;'):
        return '{' + s.replace('{', '(').replace('}', ')') + '}'
    return s


def worse(a, b):
    """The larger of two (value, ...) tuples; the first of equal values."""
    return b if b[0] > a[0] else a


def pick_worst(res):
    """The worst IR drop and EM ratio over the corners of res (in its order):
    the drop over both supplies' cells, the ratio over wires and cuts."""
    ir, em = (-math.inf, None), (-math.inf, None)
    for corner, d in res.items():
        ir = worse(ir, (d['ir_mV'], corner))
        em = worse(em, (d['em']['ratio'], corner))
    w = dict(ir_mV=ir[0], em=em[0])
    if ir[1] is not None:
        d = res[ir[1]]
        w.update(ir_corner=ir[1], ir_net=d['ir_net'], ir_node=d['ir_node'], ir_devices=d['ir_devices'], ir_cell=d['ir_cell'])
    if em[1] is not None:
        w.update(em_corner=em[1], em_at=res[em[1]]['em'])
    return w


def need(d, key, where):
    if key not in d:
        fail(f'{where}: no {key!r}')
    return d[key]


def corner_figures(m, supply, vals, raw, nworst=10, em_only=False):
    """IR drop per supply, cell and side, and EM per resistor, of one point."""
    vdd, vss = volt(vals, 'vdd'), volt(vals, 'vss')
    if (vdd is None or vss is None) and not em_only:
        fail(f'{raw}: no vdd/vss pin voltage')
    ir = {'vdd': (-math.inf, '', []), 'vss': (-math.inf, '', [])}
    per_cell = defaultdict(lambda: {'vdd': 0.0, 'vss': 0.0})
    for n, (base, tl) in supply.items():
        v = volt(vals, n)
        if v is None:
            fail(f'{raw}: no voltage of the supply terminal node {n} ({", ".join(tl[:2])})')
        d = (vdd - v) if base == 'vdd' else (v - vss)
        d *= 1e3
        ir[base] = worse(ir[base], (d, n, tl))
        for t in tl:
            # the cell: the schematic instance that holds the device
            inst = t.split(':')[0]
            c = inst.rsplit('.', 1)[0] if '.' in inst else '(top)'
            per_cell[c][base] = max(per_cell[c][base], d)
    items = []
    by_net = defaultdict(float)
    for r in m['resistors']:
        if not r.get('emk'):
            continue
        va, vb = volt(vals, r['a']), volt(vals, r['b'])
        if va is None or vb is None:
            fail(f'{raw}: no voltage of node {r["a"] if va is None else r["b"]} of {r["name"]} ({r["net"]} {r["layer"]})')
        i_ma = abs(va - vb) / r['r'] * 1e3
        ratio = i_ma * r['emk']
        by_net[r['net']] = max(by_net[r['net']], ratio)
        items.append((ratio, r, i_ma))
    if not items:
        fail(f'{raw}: no resistor with a current limit (emk) in the map')
    items.sort(key=lambda t: -t[0])

    def emdict(t):
        ratio, r, i_ma = t
        e = dict(ratio=ratio, net=r['net'], layer=r['layer'], kind=r['kind'], at=r.get('at', ''), I_mA=i_ma,
                 limit_mA=1.0 / r['emk'], resistor=r['name'])
        if r.get('w'):
            e['w_um'] = r['w']
        if r.get('ncut'):
            e['cuts'] = int(r['ncut']) if float(r['ncut']).is_integer() else r['ncut']
        return e
    emd = emdict(items[0])
    emd['checked'] = len(items)
    which = 'vdd' if ir['vdd'][0] >= ir['vss'][0] else 'vss'
    irmax = max(ir['vdd'][0], ir['vss'][0])
    devs = ir[which][2][:4]
    return dict(ivdd_mA=None, ir_mV=irmax, ir_net=which, ir_node=ir[which][1],
                ir_devices=devs, ir_cell=(devs[0].split(':')[0].rsplit('.', 1)[0] if devs and '.' in devs[0].split(':')[0] else '(top)'),
                ir_vdd_mV=ir['vdd'][0], ir_vss_mV=ir['vss'][0],
                cells={c: dict(vdd_mV=v['vdd'], vss_mV=v['vss']) for c, v in sorted(per_cell.items())},
                em=emd, em_worst=[emdict(t) for t in items[:nworst]],
                em_by_net={k: v for k, v in sorted(by_net.items())},
                supply_terminals=len(supply))


def main():
    args = sys.argv[1:]
    em_only = args[:1] == ['--em-only']
    if em_only:
        args = args[1:]
    if len(args) < 3:
        fail('usage: irem.py [--em-only] MAP.json OUT.tcl CORNER=op.raw ...')
    mp, out = args[0], args[1]
    try:
        m = json.load(open(mp))
    except (OSError, ValueError) as e:
        fail(f'{mp}: {e}')
    for k in ('nodes', 'terminals', 'resistors'):
        need(m, k, mp)
    nodes = m['nodes']
    for r in m['resistors']:
        for k in ('name', 'a', 'b', 'r', 'net', 'layer', 'kind'):
            need(r, k, f'{mp}: resistor {r.get("name", "?")}')
        if not (isinstance(r['r'], (int, float)) and math.isfinite(r['r']) and r['r'] > 0):
            fail(f'{mp}: resistor {r["name"]}: r = {r["r"]}')
    # supply terminals: device terminal nodes on the vdd or vss wiring
    supply = {}
    for n, tl in m['terminals'].items():
        if n not in nodes or 'net' not in nodes[n]:
            fail(f'{mp}: terminal node {n} ({", ".join(tl[:2])}) has no entry in nodes')
        base = nodes[n]['net'].split('~')[0]
        if base in ('vdd', 'vss'):
            supply[n] = (base, tl)
    for base in ('vdd', 'vss'):
        if not em_only and not any(b == base for b, _ in supply.values()):
            fail(f'{mp}: no device terminal on {base}')
    res = {}
    for arg in args[2:]:
        corner, raw = arg.split('=', 1)
        res[corner] = corner_figures(m, supply if not em_only else {}, read_raw(raw), raw, em_only=em_only)
    if not res:
        fail('no operating point given')
    worst = pick_worst(res)
    with open(out, 'w') as fh:
        fh.write('# written by flow/py/irem.py from operating points of the R view\n')
        for c, d in res.items():
            fh.write(f'{c} {{{tcl(d)}}}\n')
        fh.write(f'worst {{{tcl(worst)}}}\n')
    w = worst
    print(f"irem: worst IR drop {w['ir_mV']:.2f} mV ({w.get('ir_net')} at {w.get('ir_corner')}, "
          f"{' '.join(w.get('ir_devices', [])[:2])}); worst EM ratio {w['em']:.2f} "
          f"({w.get('em_at', {}).get('net')} {w.get('em_at', {}).get('layer')} at {w.get('em_at', {}).get('at')}, "
          f"{w.get('em_corner')})")


if __name__ == '__main__':
    main()
