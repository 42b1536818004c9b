"""IR drop and electromigration from operating points of the R view.

usage: irem.py MAP.json OUT.tcl CORNER=op.raw [CORNER=op.raw ...]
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
import json, sys
from collections import defaultdict


def read_raw(path):
    vals, names = {}, []
    lines = open(path).read().split('\n')
    i = 0
    nvar = 0
    while i < len(lines):
        l = lines[i]
        if l.startswith('No. Variables:'):
            nvar = int(l.split(':')[1])
        elif l.startswith('Variables:'):
            for k in range(nvar):
                t = lines[i + 1 + k].split()
                names.append(t[1].lower())
            i += nvar
        elif l.startswith('Values:'):
            nums = []
            for m in lines[i + 1:]:
                for t in m.split():
                    nums.append(t)
            # first token is the point index
            nums = nums[1:1 + nvar]
            for n, v in zip(names, nums):
                vals[n] = float(v.split(',')[0])
            break
        i += 1
    return vals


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
    s = f'{v:.6g}' if isinstance(v, float) else str(v)
    if s == '' or any(c in s for c in ' {}"\\[]$;'):
        return '{' + s.replace('{', '(').replace('}', ')') + '}'
    return s


def main():
    m = json.load(open(sys.argv[1]))
    out = sys.argv[2]
    cells = m['cells']
    nodes = m['nodes']
    # supply terminals: device terminal nodes on the vdd or vss wiring
    supply = {}
    for n, tl in m['terminals'].items():
        net = nodes.get(n, {}).get('net', '')
        base = net.split('~')[0]
        if base in ('vdd', 'vss'):
            supply[n] = (base, tl)
    res = {}
    worst = dict(ir_mV=0.0, em=0.0)
    for arg in sys.argv[3:]:
        corner, raw = arg.split('=', 1)
        vals = read_raw(raw)
        vdd, vss = volt(vals, 'vdd'), volt(vals, 'vss')
        if (vdd is None or vss is None) and supply:
            sys.exit(f'irem: {raw}: no vdd/vss pin voltage')
        ir = {'vdd': (0.0, '', []), 'vss': (0.0, '', [])}
        per_cell = defaultdict(lambda: {'vdd': 0.0, 'vss': 0.0})
        missing = 0
        for n, (base, tl) in supply.items():
            v = volt(vals, n)
            if v is None:
                missing += 1
                continue
            d = (vdd - v) if base == 'vdd' else (v - vss)
            d *= 1e3
            if d > ir[base][0]:
                ir[base] = (d, n, tl)
            for t in tl:
                # the cell: the schematic instance that holds the device
                inst = t.split(':')[0]
                c = inst.rsplit('.', 1)[0] if '.' in inst else '(top)'
                per_cell[c][base] = max(per_cell[c][base], d)
        em = (0.0, None, 0.0)
        by_net = defaultdict(float)
        nem = 0
        for r in m['resistors']:
            if not r.get('emk'):
                continue
            va, vb = volt(vals, r['a']), volt(vals, r['b'])
            if va is None or vb is None:
                continue
            i_ma = abs(va - vb) / r['r'] * 1e3
            ratio = i_ma * r['emk']
            nem += 1
            by_net[r['net']] = max(by_net[r['net']], ratio)
            if ratio > em[0]:
                em = (ratio, r, i_ma)
        ratio, r, i_ma = em
        emd = dict(ratio=ratio, checked=nem)
        if r is not None:
            emd.update(net=r['net'], layer=r['layer'], kind=r['kind'], at=r.get('at', ''), I_mA=i_ma,
                       limit_mA=1.0 / r['emk'], resistor=r['name'])
            if r.get('w'):
                emd['w_um'] = r['w']
            if r.get('ncut'):
                emd['cuts'] = r['ncut']
        irmax = max(ir['vdd'][0], ir['vss'][0])
        which = 'vdd' if ir['vdd'][0] >= ir['vss'][0] else 'vss'
        res[corner] = dict(ivdd_mA=None, ir_mV=irmax, ir_net=which, ir_node=ir[which][1],
                           ir_devices=ir[which][2][:4], ir_vdd_mV=ir['vdd'][0], ir_vss_mV=ir['vss'][0],
                           cells={c: dict(vdd_mV=round(v['vdd'], 3), vss_mV=round(v['vss'], 3)) for c, v in sorted(per_cell.items())},
                           em=emd, em_by_net={k: round(v, 4) for k, v in sorted(by_net.items())},
                           supply_terminals=len(supply) - missing)
        if irmax > worst['ir_mV']:
            worst.update(ir_mV=irmax, ir_corner=corner, ir_net=which, ir_node=ir[which][1], ir_devices=ir[which][2][:4])
        if ratio > worst['em']:
            worst.update(em=ratio, em_corner=corner, em_at=emd)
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
