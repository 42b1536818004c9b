"""RC extraction that keeps wire resistance, for the ngspice benches and the
IR-drop, electromigration and soft-connection checks.

Why not Magic's extresist: on the downconverter it lumped the 0.3 um x ~1 mm
Metal2 track from the RF coupler to the two first mixers (about 290 ohm by
sheet resistance x squares) to 8.5 ohm (13.6 ohm at tolerance 0.01, simplify
off); flow/testcell/rc_check.tcl holds the known structures that judge an
extractor.

How, on the flattened layout:
  * wiring: the block's own connectivity of poly (resistor bodies removed),
    Contact, Metal1..TopMetal2 and their cuts, from the GDS, labels naming
    the pins; each piece of connected wiring is one net here;
  * resistance: KLayout's R extractor (klayout.pex, square counting) per
    net, with the kit's sheet and cut resistances (flow/tech/sg13g2_wires.txt);
  * devices: from the kit's KLayout LVS run (the .lvsdb): the devices LVS
    matched, with the schematic's instance names and sizes, and their
    terminal geometry; ports on the wiring: each row of source/drain
    contacts (17 ohm a cut, to the terminal), the gate poly over each
    channel, each poly-resistor contact row, the MIM plates; a bulk joins
    the nearest substrate or well tap row of its net; pins sit at labels;
  * capacitance: Magic's flat extraction (ground and coupling per net, the
    model flow/testcell/pex_check.tcl checks), spread over a net's R nodes in
    proportion to the wire each node stands for; a coupling sits where the
    two nets come closest, a ground capacitor at the nearest vss node.
Soft connections: LVS joins a device bulk to vss through the substrate or a
well. Here a net of the LVS netlist whose devices and taps sit on more than
one piece of wiring is joined only that way; each extra piece is an island,
and a tap whose wiring reaches no pin is a floating tap; both are written to
the map with the cell that holds them.

usage: rcx.py --lvsdb F --gds F --top CELL --tech F --sch F --ext F --cnet F
              --out F.spice --rview F.spice --map F.json [--full F.spice]
              [--rmin OHM] [--cmin FF]
  --out: the reduced RC view (resistors below rmin merged, couplings below
  cmin moved to ground at both ends); --full: the unreduced RC view;
  --rview: every resistor, no capacitor (the DC view for IR drop and EM).
  Series and parallel merges are exact in DC and keep each element's worst
  current limit, so they are done in every view.
"""
import argparse, json, math, os, re, sys
from collections import defaultdict

# The same inputs must give the same netlist, byte for byte (the run cache
# and the reports key on it): Python orders sets of strings by a per-process
# hash seed, so fix it.
if os.environ.get('PYTHONHASHSEED') != '0':
    os.environ['PYTHONHASHSEED'] = '0'
    os.execv(sys.executable, [sys.executable] + sys.argv)
import numpy as np
import klayout.db as db
import klayout.pex as pex


# ---------------------------------------------------------------- data
def read_tech(path):
    cond, cuts, diffc = {}, {}, None
    for line in open(path):
        t = line.split()
        if not t or t[0].startswith('#'):
            continue
        if t[0] == 'conductor':
            cond[t[1]] = dict(gds=t[2], rs=float(t[3]), jmax=None if t[4] == '-' else float(t[4]),
                              wnarrow=None if t[5] == '-' else float(t[5]))
        elif t[0] == 'cut':
            cuts[t[1]] = dict(gds=t[2], bottom=t[3], top=t[4], r=float(t[5]), side=float(t[6]), imax=float(t[7]))
        elif t[0] == 'diffcont':
            diffc = dict(gds=t[2], r=float(t[3]), side=float(t[4]), imax=float(t[5]))
    return cond, cuts, diffc


class UF:
    def __init__(self):
        self.p = {}

    def find(self, a):
        p = self.p
        p.setdefault(a, a)
        root = a
        while p[root] != root:
            root = p[root]
        while p[a] != root:
            p[a], a = root, p[a]
        return root

    def union(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            self.p[b] = a
        return a


def names_of_groups(uf, pins, terminals):
    """One name for each group of joined nodes: a pin's, else the first
    terminal's, else the first name."""
    groups = defaultdict(list)
    for n in list(uf.p):
        groups[uf.find(n)].append(n)
    out = {}
    for lst in groups.values():
        pin = [n for n in lst if n in pins]
        term = sorted(n for n in lst if n in terminals)
        keep = pin[0] if pin else (term[0] if term else sorted(lst)[0])
        for n in lst:
            out[n] = keep
    return out


def read_schematic(path):
    txt = open(path).read().replace('\n+', ' ')
    subs, cur, ports = {}, None, {}
    for line in txt.split('\n'):
        t = line.split()
        if not t or t[0].startswith('*'):
            continue
        k = t[0].lower()
        if k == '.subckt':
            cur = t[1].lower()
            subs[cur] = {}
            ports[cur] = [x.lower() for x in t[2:]]
        elif k.startswith('.ends'):
            cur = None
        elif cur and k.startswith('x'):
            nodes = [x for x in t[1:] if '=' not in x]
            subs[cur][k] = (nodes[:-1], nodes[-1].lower(), [x for x in t[1:] if '=' in x])
    return subs, ports


def cut_rows(cuts, dbu):
    """Contact cuts grouped into rows: one rectangle per straight run of cuts
    (a ring side, a source stripe), with the number of cuts it holds."""
    out = []
    for piece in cuts.sized(int(0.15 / dbu)).merged().each():
        for part in piece.decompose_convex():
            inside = (cuts & db.Region(part)).merged()
            if inside.count():
                out.append((db.Polygon(inside.bbox()), inside.count()))
    return out


def instance_boxes(ly, top):
    out = []

    def walk(cell, trans, path, depth):
        for inst in cell.each_inst():
            c = ly.cell(inst.cell_index)
            t = trans * inst.cplx_trans
            out.append((depth, c.bbox().transformed(t), c.name, '/'.join(path + [c.name])))
            walk(c, t, path + [c.name], depth + 1)
    walk(top, db.ICplxTrans(), [], 1)
    return out


def cell_at(boxes, pt, depth_max=1):
    """The cell of the block (an instance in the top cell, by default) that
    holds a point, and the cell path below it."""
    best, deep = None, None
    for depth, box, name, path in boxes:
        if box.contains(pt):
            if depth <= depth_max and (best is None or depth > best[0]):
                best = (depth, name)
            if deep is None or depth > deep[0]:
                deep = (depth, path)
    return (best[1] if best else '(top)', deep[1] if deep else '(top)')


# ---------------------------------------------------------------- wiring
def wiring(ly, top, cond, cuts, top_names):
    """Own connectivity of the conductor stack, flat.  Returns the l2n, the
    region per layer name, and the labels that name top-level pins."""
    dbu = ly.dbu
    raw = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        raw.setdefault(f'{info.layer}/{info.datatype}', []).append(li)

    def flat(key):
        r = db.Region()
        for li in raw.get(key, []):
            r += db.Region(top.begin_shapes_rec(li))
        return r.merged()
    regs = {}
    for n, c in list(cond.items()) + list(cuts.items()):
        num = c['gds'].split('/')[0]
        r = flat(c['gds'])
        if n in cond:
            r = (r + flat(f'{num}/2')).merged()        # pin purpose is metal too
        regs[n] = r
    polyres = flat('128/0')
    regs['poly'] = regs['poly'] - polyres
    l2n = db.LayoutToNetlist(top.name, dbu)
    handles = {}
    for n, r in regs.items():
        handles[n] = r
        l2n.register(r, n)
    texts = db.Texts()
    labels = []
    pinlayer = {int(c['gds'].split('/')[0]): n for n, c in cond.items()}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.layer not in pinlayer:
            continue
        for s in top.shapes(li).each():
            if s.is_text() and s.text.string.lower() in top_names:
                labels.append((s.text.string.lower(), pinlayer[info.layer], s.text.trans.disp))
    tl = {}
    for name, lay, pt in labels:
        tl.setdefault(lay, db.Texts()).insert(db.Text(name, db.Trans(pt)))
    for n in cond:
        l2n.connect(handles[n])
    for n, c in cuts.items():
        l2n.connect(handles[n])
        l2n.connect(handles[n], handles[c['bottom']])
        l2n.connect(handles[n], handles[c['top']])
    for lay, tx in tl.items():
        l2n.register(tx, f'{lay}_label')
        l2n.connect(handles[lay], tx)
    l2n.extract_netlist()
    return l2n, regs, labels, polyres


# ---------------------------------------------------------------- main
def main():
    ap = argparse.ArgumentParser()
    for a in ('lvsdb', 'gds', 'top', 'tech', 'sch', 'out', 'rview', 'map'):
        ap.add_argument('--' + a, required=True)
    # Magic's flat C extraction; without it the views carry no capacitance
    # (the soft-connection check alone, flow/soft_check.tcl, needs none)
    ap.add_argument('--ext', default='')
    ap.add_argument('--cnet', default='')
    ap.add_argument('--full', default='')
    ap.add_argument('--rmin', type=float, default=0.0)
    ap.add_argument('--cmin', type=float, default=0.0)
    ap.add_argument('--maxdeg', type=int, default=0)
    ap.add_argument('--rmin_supply', type=float, default=0.0)
    ap.add_argument('--rterm', type=float, default=0.0)
    args = ap.parse_args()
    cond, cuts, diffc = read_tech(args.tech)
    subs, sports = read_schematic(args.sch)
    top_names = sports.get(args.top.lower(), [])
    ly = db.Layout()
    ly.read(args.gds)
    gtop = ly.cell(args.top)
    dbu = ly.dbu
    boxes = instance_boxes(ly, gtop)
    l2n, regs, labels, polyres = wiring(ly, gtop, cond, cuts, set(top_names))
    wcirc = l2n.netlist().circuit_by_name(args.top) or next(l2n.netlist().each_circuit_top_down())
    activ = db.Region()
    for li in ly.layer_indexes():
        if ly.get_info(li).layer == 1 and ly.get_info(li).datatype == 0:
            activ += db.Region(gtop.begin_shapes_rec(li))
    activ.merge()

    def wnet(layer, pt):
        n = l2n.probe_net(regs[layer], pt)
        return n.cluster_id if n is not None else None

    # ---- the LVS netlist: devices, terminal geometry, net names (flattened)
    lvs = db.LayoutVsSchematic()
    lvs.read(args.lvsdb)
    nl = lvs.netlist()
    xref = lvs.xref()
    lcont = None
    for name in lvs.layer_names():
        if str(lvs.layer_info(lvs.layer_index(name))) == cuts['cont']['gds']:
            lcont = lvs.layer_by_name(name)
    uf = UF()
    members, devs, names = [], [], {}

    def walk(circ, trans, path, pins):
        for net in circ.each_net():
            key = (path, net.cluster_id)
            members.append((key, net, trans))
            names[key] = (path + '.' if path else '') + (net.name or f'n{net.cluster_id}').lower()
        for a, b in pins:
            uf.union(b, a)
        for d in circ.each_device():
            devs.append((path, trans, d, circ))
        for sc in circ.each_subcircuit():
            o = xref.other_subcircuit_for(sc) if xref else None
            iname = (o.name if o is not None and o.name else sc.expanded_name().strip('$')).lower()
            if not iname.startswith('x'):
                iname = 'x' + iname
            cpath = (path + '.' if path else '') + iname
            child = sc.circuit_ref()
            pins = []
            for pin in child.each_pin():
                pn, cn = sc.net_for_pin(pin.id()), child.net_for_pin(pin.id())
                if pn is not None and cn is not None:
                    pins.append(((cpath, cn.cluster_id), (path, pn.cluster_id)))
            walk(child, trans * sc.trans, cpath, pins)
    ltop = nl.circuit_by_name(args.top)
    if ltop is not None:
        walk(ltop, db.DCplxTrans(), '', [])
    fname = {}
    for key, net, trans in members:
        r = uf.find(key)
        n = names[key]
        if r not in fname or n.count('.') < fname[r].count('.') or \
           (n.count('.') == fname[r].count('.') and n < fname[r]):
            fname[r] = n
    fcont = defaultdict(db.Region)          # contact cuts per LVS net
    if lcont is not None:
        for key, net, trans in members:
            s = lvs.shapes_of_net(net, lcont, False, trans.to_itrans(dbu))
            if not s.is_empty():
                fcont[uf.find(key)] += s
    for k in fcont:
        fcont[k].merge()

    # ---- device ports
    ports = defaultdict(list)   # wiring net id -> [port]; port: layer, poly|point, node, r, kind
    terms = {}                  # terminal node -> dev, term, F (LVS net), kind
    devlines = []
    bulks = []
    sd_rows = db.Region()
    gatpoly = regs['poly'] + polyres
    for path, trans, d, circ in devs:
        it = trans.to_itrans(dbu)
        dc = d.device_class()
        tsh = {}
        for td in dc.terminal_definitions():
            net = d.net_for_terminal(td.id())
            reg = db.Region()
            if net is not None:
                for tr in net.each_terminal():
                    if tr.device().id() == d.id() and tr.terminal_id() == td.id():
                        for _, rg in lvs.shapes_of_terminal(tr, it).items():
                            reg += rg
                        break
            tsh[td.name] = (net, reg)
        M = it * d.trans.to_itrans(dbu)
        parts = [db.ICplxTrans()] + [M * ca.trans.to_itrans(dbu) * M.inverted() for ca in d.each_combined_abstract()]

        def spread(reg):
            out = db.Region()
            for T in parts:
                out += reg.transformed(T)
            return out.merged()
        o = xref.other_device_for(d) if xref else None
        sname = ('x' + o.name).lower() if o is not None and o.name else ('x' + d.expanded_name().strip('$')).lower()
        inst = (path + '.' if path else '') + sname
        model = dc.name.lower()
        tnames = [td.name for td in dc.terminal_definitions()]
        if model.startswith('sg13_lv_'):
            order = ['D', 'G', 'S', 'B']
        elif model == 'rppd':
            order = ['rppd_1', 'rppd_2', 'rppd_sub']
        elif model.startswith('cap_'):
            order = ['mim_top', 'mim_btm']
        else:
            order = tnames
        line = subs.get(circ.name.lower(), {}).get(sname)
        params = ' '.join(f'{p.name.lower()}={d.parameter(p.id()):.6g}' for p in dc.parameter_definitions())
        if line is not None:
            snodes, smodel, sparams = line
            chosen = []
            for k, sn in enumerate(snodes):
                pref = order[k] if k < len(order) else None
                cand = [n for n in tnames if n not in chosen and tsh[n][0] is not None
                        and (tsh[n][0].name or '').lower() == sn.lower()]
                chosen.append(pref if pref in cand else (cand[0] if cand else pref))
            order, params, model = chosen, ' '.join(sparams), smodel
        tnodes = []
        for tn in order:
            net, reg = tsh[tn]
            F = uf.find((path, net.cluster_id)) if net is not None else None
            node = f'{inst}:{tn.lower()}'
            c0 = spread(reg).bbox().center() if not reg.is_empty() else spread(tsh[order[0]][1]).bbox().center()
            terms[node] = dict(dev=inst, term=tn, F=F, kind=None, at=(round(c0.x * dbu, 3), round(c0.y * dbu, 3)))
            tnodes.append(node)
            if model.startswith('sg13_lv_') and tn in ('S', 'D'):
                area = spread(reg).sized(int(0.2 / dbu))
                rows = (fcont.get(F, db.Region()) & area) - gatpoly
                sd_rows += rows
                for p, n in cut_rows(rows, dbu):
                    w = wnet('metal1', p.bbox().center())
                    if w is not None:
                        ports[w].append(dict(layer='metal1', poly=p, node=node, r=diffc['r'] / n, ncut=n, kind='sd'))
                terms[node]['kind'] = 'sd'
            elif model.startswith('sg13_lv_') and tn == 'G':
                chan = regs['poly'] & activ & spread(reg).sized(int(0.01 / dbu))
                for p in chan.each():
                    w = wnet('poly', p.bbox().center())
                    if w is not None:
                        ports[w].append(dict(layer='poly', poly=p, node=node, r=0.0, kind='gate'))
                terms[node]['kind'] = 'gate'
            elif tn in ('B', 'rppd_sub'):
                bulks.append((node, F, spread(reg).bbox().center()))
                terms[node]['kind'] = 'bulk'
            elif model == 'rppd':
                rows = fcont.get(F, db.Region()) & db.Region(reg.bbox().enlarged(int(1.0 / dbu))) & gatpoly
                for p, n in cut_rows(rows, dbu):
                    w = wnet('metal1', p.bbox().center())
                    if w is not None:
                        ports[w].append(dict(layer='metal1', poly=p, node=node, r=0.0, kind='rend'))
                terms[node]['kind'] = 'rend'
            elif model.startswith('cap_'):
                lay = 'metal5' if tn == 'mim_btm' else 'topmetal1'
                for p in (regs[lay] & spread(reg)).each():
                    w = wnet(lay, p.bbox().center())
                    if w is not None:
                        ports[w].append(dict(layer=lay, poly=p, node=node, r=0.0, kind='plate'))
                terms[node]['kind'] = 'plate'
        devlines.append((inst, tnodes, model, params, cell_at(boxes, spread(tsh[order[0]][1]).bbox().center())))
    # taps: contact cuts of an LVS net on diffusion that is neither a source
    # or drain nor poly
    tapF = {}
    for F, cr in fcont.items():
        taps = cr - gatpoly - sd_rows
        for p, n in cut_rows(taps, dbu):
            w = wnet('metal1', p.bbox().center())
            if w is None:
                continue
            pt = dict(layer='metal1', poly=p, node=None, r=diffc['r'] / n, ncut=n, kind='tap', F=F)
            ports[w].append(pt)
    # pins at their labels
    for name, lay, pt in labels:
        w = wnet(lay, pt)
        if w is not None:
            ports[w].append(dict(layer=lay, point=pt, node=name, r=0.0, kind='pin'))
    pinned = {p['node'] for pl in ports.values() for p in pl if p['kind'] == 'pin'}
    unpinned = [n for n in top_names if n not in pinned]

    # ---- names of the wiring nets: the LVS net of the terminals on them
    Fs = defaultdict(set)
    for w, pl in ports.items():
        for p in pl:
            if p['kind'] == 'pin':
                Fs[w].add(('pin', p['node']))
            elif p['node'] is not None:
                Fs[w].add(('F', terms[p['node']]['F']))
            else:
                Fs[w].add(('tap', p['F']))
    F_pieces = defaultdict(list)          # LVS net -> wiring nets that carry it
    wname = {}
    for w, s in Fs.items():
        pinn = sorted(x[1] for x in s if x[0] == 'pin')
        fl = sorted({x[1] for x in s if x[0] in ('F', 'tap') and x[1] is not None}, key=lambda f: fname.get(f, ''))
        for f in fl:
            F_pieces[f].append(w)
        wname[w] = pinn[0] if pinn else (fname[fl[0]] if fl else f'w{w}')
    # a second piece of one LVS net gets a suffix: it is an island
    seen = defaultdict(int)
    for w in sorted(wname, key=lambda w: (wname[w] not in top_names, -len(ports[w]), w)):
        n = wname[w]
        seen[n] += 1
        if seen[n] > 1:
            wname[w] = f'{n}~{seen[n]}'
    for net in wcirc.each_net():
        if net.cluster_id not in wname:
            wname[net.cluster_id] = f'w{net.cluster_id}'

    # ---- R per wiring net (KLayout square counting, series-simplified)
    lid = {n: i for i, n in enumerate(list(cond) + list(cuts))}
    lname_of = {v: k for k, v in lid.items()}
    order_c = list(cond)
    tech = pex.RExtractorTech()
    tech.skip_simplify = False
    for n, c in cond.items():
        tc = pex.RExtractorTechConductor()
        tc.layer, tc.resistance, tc.algorithm = lid[n], c['rs'], pex.Algorithm.SquareCounting
        tech.add_conductor(tc)
    for n, c in cuts.items():
        tv = pex.RExtractorTechVia()
        tv.cut_layer, tv.bottom_conductor, tv.top_conductor = lid[n], lid[c['bottom']], lid[c['top']]
        tv.resistance = c['r'] * c['side'] ** 2
        tech.add_via(tv)
    rext = pex.RNetExtractor(dbu)

    def imax_wire(lay, w):
        """The table's current limit for a wire of width w; a segment too
        short to infer its width from (nodes under 0.05 um apart) gets the
        narrowest line's limit, which errs on the safe side."""
        c = cond[lay]
        if c['jmax'] is None:
            return None
        return c['jmax'] * max(w if w is not None else 0.0, c['wnarrow'] or 0.0)

    def stack(lo, hi):
        i, j = order_c.index(lo), order_c.index(hi)
        return [n for k in range(i, j) for n, c in cuts.items()
                if c['bottom'] == order_c[k] and c['top'] == order_c[k + 1]]

    nodes, res, weight = {}, [], defaultdict(float)
    alias = UF()
    counter = defaultdict(int)
    for net in wcirc.each_net():
        w = net.cluster_id
        geo = {}
        for n, r in regs.items():
            s = l2n.shapes_of_net(net, r, True)
            if not s.is_empty():
                geo[lid[n]] = s
        if not any(lname_of[l] in cond for l in geo):
            continue
        vports, pports, vref, pref = defaultdict(list), defaultdict(list), defaultdict(list), defaultdict(list)
        for p in ports.get(w, []):
            if lid[p['layer']] not in geo:
                continue
            if 'point' in p:
                vports[lid[p['layer']]].append(p['point'])
                vref[lid[p['layer']]].append(p)
            else:
                pports[lid[p['layer']]].append(p['poly'])
                pref[lid[p['layer']]].append(p)
        nw = rext.extract(tech, geo, dict(vports), dict(pports))
        nid = {}
        for nd in nw.each_node():
            t = nd.type()
            pobj = None
            if t == pex.RNodeType.VertexPort:
                pobj = vref[nd.layer()][nd.port_index()]
            elif t == pex.RNodeType.PolygonPort:
                pobj = pref[nd.layer()][nd.port_index()]
            if pobj is not None and pobj['kind'] == 'pin':
                name = pobj['node']
            else:
                counter[w] += 1
                name = f'{wname[w]}.{counter[w]}'
            nid[nd.object_id()] = name
            c = nd.location().center()
            if name not in nodes:
                nodes[name] = dict(net=wname[w], layer=lname_of.get(nd.layer(), '?'), x=round(c.x, 3), y=round(c.y, 3))
            else:
                alias.union(name, name)
            if pobj is not None:
                pobj.setdefault('rnodes', []).append(name)
                if 'poly' in pobj:
                    weight[name] += pobj['poly'].area() * dbu * dbu
        for e in nw.each_element():
            a, b = nid[e.a().object_id()], nid[e.b().object_id()]
            la, lb = e.a().layer(), e.b().layer()
            ca, cb = e.a().location().center(), e.b().location().center()
            at = (round((ca.x + cb.x) / 2, 2), round((ca.y + cb.y) / 2, 2))
            r = e.resistance()
            if la == lb:
                lay = lname_of[la]
                L = abs(ca.x - cb.x) + abs(ca.y - cb.y)
                wd = cond[lay]['rs'] * L / r if (r > 0 and L > 0.05) else None
                im = imax_wire(lay, wd)
                info = dict(kind='wire', layer=lay, net=wname[w], w=wd, L=L, emk=(1.0 / im if im else 0.0), at=at)
                if r > 0:
                    area = cond[lay]['rs'] * L * L / r
                    weight[a] += area / 2
                    weight[b] += area / 2
            else:
                lo, hi = sorted([lname_of[la], lname_of[lb]], key=order_c.index)
                st = stack(lo, hi)
                ncut = max(1.0, sum(cuts[n]['r'] for n in st) / r) if (st and r > 0) else 1.0
                imc = min(cuts[n]['imax'] for n in st) if st else None
                info = dict(kind='cut', layer='+'.join(st) or f'{lo}-{hi}', net=wname[w], ncut=round(ncut, 1),
                            emk=(1.0 / (imc * ncut) if imc else 0.0), at=at)
            res.append([a, b, r, info])
    # terminals: a resistor per contact row, zero-ohm joins merged
    portless = set()
    for w, pl in ports.items():
        for p in pl:
            if p['kind'] == 'pin' or p['node'] is None:
                continue
            if not p.get('rnodes'):
                portless.add(p['node'])
                continue
            for rn in p['rnodes']:
                if p['r'] > 0:
                    c = p['poly'].bbox().center()
                    res.append([rn, p['node'], p['r'], dict(kind='contact', layer='cont', net=wname[w], ncut=p['ncut'],
                                emk=1.0 / (diffc['imax'] * p['ncut']), at=(round(c.x * dbu, 2), round(c.y * dbu, 2)))])
                else:
                    alias.union(p['node'], rn)
    # bulks: to the nearest tap row of their LVS net
    taprows = defaultdict(list)
    for w, pl in ports.items():
        for p in pl:
            if p['kind'] == 'tap' and p.get('rnodes'):
                taprows[p['F']].append((p['poly'].bbox().center(), p, w))
    bulk_missing, bulk_soft = [], []
    for node, F, c in bulks:
        lst = taprows.get(F)
        if not lst:
            bulk_missing.append(node)
            continue
        pt, p, w = min(lst, key=lambda t: (t[0].x - c.x) ** 2 + (t[0].y - c.y) ** 2)
        res.append([p['rnodes'][0], node, p['r'], dict(kind='bulk', layer='cont', net=wname[w], ncut=p['ncut'],
                    emk=1.0 / (diffc['imax'] * p['ncut']), at=(round(pt.x * dbu, 2), round(pt.y * dbu, 2)))])
    for node, d in terms.items():
        if node not in nodes:
            x, y = d.get('at', (None, None))
            nodes[node] = dict(net=fname.get(d['F'], '?'), layer='device', x=x, y=y)

    # zero-ohm joins: one name per group (a pin, else a terminal)
    ren = names_of_groups(alias, top_names, terms)
    res = [[ren.get(a, a), ren.get(b, b), r, i] for a, b, r, i in res]
    w2 = defaultdict(float)
    for n, v in weight.items():
        w2[ren.get(n, n)] += v
    weight = w2
    for n in list(nodes):
        k = ren.get(n, n)
        if k != n:
            if k not in nodes or nodes[k].get('x') is None:
                nodes[k] = nodes[n]
            del nodes[n]
    term_node = {n: ren.get(n, n) for n in terms}

    # ---- soft connections
    # pieces of one LVS net joined through wiring or device terminals (a
    # source and drain share diffusion); bulks are the soft part
    comp = UF()
    for a, b, r, info in res:
        if info['kind'] != 'bulk':
            comp.union(a, b)
    islands = []
    for F, wl in F_pieces.items():
        if len(wl) < 2:
            continue
        pieces = defaultdict(list)
        for w in wl:
            probe = [n for n, d in nodes.items() if d['net'] == wname[w]]
            if probe:
                pieces[comp.find(probe[0])].append(w)
        if len(pieces) < 2:
            continue
        ordered = sorted(pieces.values(), key=lambda l: (not any(wname[w] in top_names for w in l),
                                                         -sum(len(ports[w]) for w in l)))
        for grp in ordered[1:]:
            for w in grp:
                pts = [p['poly'].bbox().center() for p in ports[w] if 'poly' in p]
                if not pts:
                    continue
                cx = sum(p.x for p in pts) / len(pts)
                cy = sum(p.y for p in pts) / len(pts)
                cname, cpath = cell_at(boxes, db.Point(int(cx), int(cy)))
                devs_on = sorted({terms[p['node']]['dev'] for p in ports[w] if p['node'] is not None and p['kind'] != 'pin'})
                insts = sorted({d.rsplit('.', 1)[0] for d in devs_on if '.' in d})
                islands.append(dict(kind='island', net=fname.get(F, '?'), piece=wname[w], cell=cname, path=cpath, insts=insts,
                                    x=round(cx * dbu, 2), y=round(cy * dbu, 2), taps=sum(p['kind'] == 'tap' for p in ports[w]),
                                    devices=devs_on[:8]))
    # a tap whose wiring reaches no pin and no device terminal: floating
    for w, pl in ports.items():
        if not any(p['kind'] == 'tap' for p in pl):
            continue
        if any(p['kind'] == 'pin' for p in pl) or any(p['node'] is not None for p in pl):
            continue
        if any(i['piece'] == wname[w] for i in islands):
            continue
        pts = [p['poly'].bbox().center() for p in pl]
        cx = sum(p.x for p in pts) / len(pts)
        cy = sum(p.y for p in pts) / len(pts)
        cname, cpath = cell_at(boxes, db.Point(int(cx), int(cy)))
        islands.append(dict(kind='floating tap', net=fname.get(pl[0].get('F'), '?'), piece=wname[w], cell=cname, path=cpath, insts=[],
                            x=round(cx * dbu, 2), y=round(cy * dbu, 2), taps=len(pl), devices=[]))

    # ---- Magic's capacitances on the wiring nets
    mnode, sub = {}, None
    txt = open(args.ext).read() if args.ext else ''
    for line in txt.split('\n'):
        if line.startswith('node '):
            t = line.split()
            mnode[t[1].strip('"')] = (int(t[4]), int(t[5]), t[6])
        elif line.startswith('substrate '):
            sub = line.split()[1].strip('"')
    m = re.search(r'^scale\s+\S+\s+\S+\s+(\S+)', txt, re.M)
    lscale = float(m.group(1)) / 100.0 if m else 0.005          # centimicrons -> um
    mtype = {'m1': 'metal1', 'm2': 'metal2', 'm3': 'metal3', 'm4': 'metal4', 'm5': 'metal5',
             'm6': 'topmetal1', 'm7': 'topmetal2', 'p': 'poly', 'poly': 'poly'}
    # Magic names a child net <inst>.<net>, the instance without its X
    byname = {}
    for w, nm in wname.items():
        byname.setdefault(nm, nm)
        parts_ = nm.split('.')
        byname.setdefault('.'.join([q[1:] if q.startswith('x') else q for q in parts_[:-1]] + parts_[-1:]), nm)
    m2net, body = {}, set()
    for name, (x, y, typ) in mnode.items():
        if typ == 'pres':
            body.add(name)          # a poly-resistor body: inside the device model
            continue
        pt = db.Point(int(round(x * lscale / dbu)), int(round(y * lscale / dbu)))
        hit = None
        if typ in mtype:
            w = wnet(mtype[typ], pt)
            if w is None:
                for dx, dy in ((1, 1), (-1, 1), (1, -1), (-1, -1)):
                    w = wnet(mtype[typ], db.Point(pt.x + dx, pt.y + dy))
                    if w is not None:
                        break
            if w is not None:
                hit = wname[w]
        if hit is None and name.lower() in byname:
            hit = byname[name.lower()]
        if hit is not None:
            m2net[name] = hit
    # Magic's substrate is the block's vss (ground node 0 for a cell without vss)
    gnd = 'vss' if 'vss' in top_names else '0'
    if sub:
        m2net[sub] = gnd
        m2net[sub.rstrip('!')] = gnd
    m2net['0'] = gnd
    mcaps, unmapped = [], set()
    cap_total = cap_body = 0.0
    for line in (open(args.cnet).read() if args.cnet else '').replace('\n+', ' ').split('\n'):
        t = line.split()
        if len(t) < 4 or t[0][0] not in 'Cc':
            continue
        v = t[3].lower()
        mult = {'f': 1e-15, 'p': 1e-12, 'a': 1e-18}.get(v[-1], 1.0)
        val = float(v[:-1] if v[-1] in 'fpa' else v) * mult
        cap_total += val
        a, b = t[1], t[2]
        if a in body or b in body:
            cap_body += val
            continue
        fa, fb = m2net.get(a), m2net.get(b)
        if fa is None or fb is None:
            unmapped.update(x for x, f in ((a, fa), (b, fb)) if f is None)
            continue
        if fa != fb:
            mcaps.append((fa, fb, val))

    # ---- reduction and placement of C
    protected = set(top_names) | set(term_node.values())

    def eliminate(res, weight, maxdeg):
        """Star-mesh elimination of plain wire nodes (no pin, no terminal)
        of degree up to maxdeg, least connected first: exact in DC and, as
        no capacitor sits on them yet, in AC.  The new resistors are not
        wires, so the EM and IR checks use the R view, which keeps them."""
        adj = defaultdict(dict)          # node -> neighbour -> conductance
        info_of = {}
        for a, b, r, i in res:
            if a == b or r <= 0:
                continue
            g = 1.0 / r
            adj[a][b] = adj[a].get(b, 0.0) + g
            adj[b][a] = adj[b].get(a, 0.0) + g
            info_of[(a, b) if a < b else (b, a)] = i
        import heapq
        heap = [(len(adj[n]), n) for n in adj if n not in protected]
        heapq.heapify(heap)
        gone = set()
        while heap:
            d, n = heapq.heappop(heap)
            if n in gone or len(adj[n]) != d:
                if n not in gone and len(adj[n]) <= maxdeg:
                    heapq.heappush(heap, (len(adj[n]), n))
                continue
            if d > maxdeg:
                break
            nb = adj[n]
            gsum = sum(nb.values())
            wn = weight.pop(n, 0.0)
            items = list(nb.items())
            for k, (x, gx) in enumerate(items):
                weight[x] += wn * gx / gsum if gsum > 0 else 0.0
                del adj[x][n]
                for y, gy in items[k + 1:]:
                    g = gx * gy / gsum
                    adj[x][y] = adj[x].get(y, 0.0) + g
                    adj[y][x] = adj[y].get(x, 0.0) + g
            for x, _ in items:
                if x not in protected:
                    heapq.heappush(heap, (len(adj[x]), x))
            del adj[n]
            gone.add(n)
        out = []
        for a, nb in adj.items():
            for b, g in nb.items():
                if a < b and g > 0:
                    i = info_of.get((a, b), dict(kind='reduced', layer='-', net=nodes.get(a, {}).get('net', '?'), emk=0.0, at=''))
                    out.append([a, b, 1.0 / g, i])
        return out, weight

    def merge(res, weight, rn, pred):
        """Join the two ends of every resistor that pred selects into one
        node (a pin's name first, then a terminal's)."""
        u = UF()
        for a, b, r, i in res:
            if a != b and pred(a, b, r, i):
                u.union(a, b)
        step = names_of_groups(u, top_names, protected)
        for n, keep in step.items():
            # a terminal kept for a group stands where the group's wiring is
            if nodes.get(keep, {}).get('x') is None and nodes.get(n, {}).get('x') is not None:
                nodes[keep] = dict(nodes[n])
        res = [[step.get(a, a), step.get(b, b), r, i] for a, b, r, i in res]
        res = [x for x in res if x[0] != x[1]]
        w2 = defaultdict(float)
        for n, v in weight.items():
            w2[step.get(n, n)] += v
        rn = {n: step.get(k, k) for n, k in rn.items()}
        for n, k in step.items():
            rn.setdefault(n, k)
        return res, w2, rn

    def series_parallel(res, weight):
        """Parallel resistors combined, series chains through plain wire
        nodes joined, dead ends dropped: exact in DC, and emk (1/mA) keeps
        the worst constituent's current limit, so EM stays exact too."""
        while True:
            pairs, out = {}, []
            for a, b, r, i in res:
                k = (a, b) if a < b else (b, a)
                if k in pairs:
                    q = pairs[k]
                    g1, g2 = 1.0 / q[2], 1.0 / r
                    em1, em2 = q[3]['emk'] * g1, i['emk'] * g2
                    q[3] = dict(q[3] if em1 >= em2 else i, emk=max(em1, em2) / (g1 + g2))
                    q[2] = 1.0 / (g1 + g2)
                else:
                    q = [k[0], k[1], r, dict(i)]
                    pairs[k] = q
                    out.append(q)
            res = out
            adj = defaultdict(list)
            for idx, (a, b, r, i) in enumerate(res):
                adj[a].append(idx)
                adj[b].append(idx)
            dead, changed = set(), False
            for n, el in adj.items():
                if n in protected or len(el) > 2 or any(e in dead for e in el):
                    continue
                if len(el) == 1:
                    e = res[el[0]]
                    o = e[0] if e[1] == n else e[1]
                    weight[o] += weight.pop(n, 0.0)
                    dead.add(el[0])
                    changed = True
                    continue
                e1, e2 = res[el[0]], res[el[1]]
                o1 = e1[0] if e1[1] == n else e1[1]
                o2 = e2[0] if e2[1] == n else e2[1]
                if o1 == o2:
                    continue
                r1, r2 = e1[2], e2[2]
                wn = weight.pop(n, 0.0)
                weight[o1] += wn * (r2 / (r1 + r2) if r1 + r2 > 0 else 0.5)
                weight[o2] += wn * (r1 / (r1 + r2) if r1 + r2 > 0 else 0.5)
                worst = e1[3] if e1[3]['emk'] >= e2[3]['emk'] else e2[3]
                e1[0], e1[1], e1[2] = o1, o2, r1 + r2
                e1[3] = dict(worst, merged=e1[3].get('merged', 1) + e2[3].get('merged', 1))
                dead.add(el[1])
                changed = True
            res = [r for k, r in enumerate(res) if k not in dead]
            if not changed:
                return res, weight

    def reduce(res, weight, rmin=0.0, maxdeg=0, rmin_supply=0.0, rterm=0.0):
        """The views.  rmin 0: series and parallel merges only (the R view
        and the unreduced RC view).  Else, for the benches: resistors below
        rmin (rmin_supply on vdd and vss) joined, plain wire nodes of degree
        up to maxdeg eliminated, each bulk joined to its tap (the bulk
        carries no DC current and the substrate between is not modelled
        anyway), and a device terminal joined to the wiring when the
        resistance between is below rterm."""
        res = [list(r) for r in res]
        weight = defaultdict(float, weight)
        rn = {}
        if rmin > 0:
            def small(a, b, r, i):
                supply = i.get('net', '').split('~')[0] in ('vdd', 'vss')
                return r < (max(rmin, rmin_supply) if supply else rmin)
            res, weight, rn = merge(res, weight, rn, small)
        if maxdeg:
            res, weight, rn = merge(res, weight, rn, lambda a, b, r, i: i.get('kind') == 'bulk')
            if rterm > 0:
                tset = set(term_node.values())
                res, weight, rn = merge(res, weight, rn, lambda a, b, r, i: r < rterm and ((a in tset) != (b in tset)))
        res, weight = series_parallel(res, weight)
        if maxdeg:
            res, weight = eliminate(res, weight, maxdeg)
            res, weight = series_parallel(res, weight)
            if rmin > 0:
                # what the elimination left below rmin (terminal to terminal)
                res, weight, rn = merge(res, weight, rn, small)
                res, weight = series_parallel(res, weight)
                res, weight = eliminate(res, weight, maxdeg)
                res, weight = series_parallel(res, weight)
        return res, weight, rn

    def place_caps(res, weight, rn, cmin):
        live = set()
        for a, b, r, i in res:
            live.update((a, b))
        for n in term_node.values():
            live.add(rn.get(n, n))
        for n in top_names:
            if n in nodes:
                live.add(rn.get(n, n))
        per_net = defaultdict(list)
        for n in live:
            d = nodes.get(n)
            if d is not None and d.get('x') is not None:
                per_net[d['net']].append(n)
        arr = {k: np.array([[nodes[n]['x'], nodes[n]['y']] for n in v]) for k, v in per_net.items()}
        wts = {}
        for k, v in per_net.items():
            w = np.array([weight.get(n, 0.0) for n in v])
            wts[k] = w / w.sum() if w.sum() > 0 else np.ones(len(v)) / len(v)
        caps, lost = defaultdict(float), 0.0
        for na, nb, val in mcaps:
            if na == gnd:
                na, nb = nb, na
            if nb == '0' and na in per_net:
                # no vss net: ground capacitors to the global ground
                for n, share in zip(per_net[na], wts[na]):
                    caps[(n, '0')] += val * share
                continue
            if na not in per_net or nb not in per_net:
                lost += val
                continue
            A, B = arr[na], arr[nb]
            near = np.empty(len(A), int)
            dist = np.empty(len(A))
            for s in range(0, len(A), 512):
                d2 = ((A[s:s + 512, None, :] - B[None, :, :]) ** 2).sum(axis=2)
                near[s:s + 512] = d2.argmin(axis=1)
                dist[s:s + 512] = np.sqrt(d2[np.arange(d2.shape[0]), near[s:s + 512]])
            # ground: over the whole net; a coupling: where the nets come close
            sel = np.ones(len(A), bool) if nb == gnd else dist <= dist.min() + 10.0
            w = wts[na] * sel
            w = w / w.sum() if w.sum() > 0 else sel / sel.sum()
            for k in np.nonzero(w)[0]:
                a, b = per_net[na][k], per_net[nb][near[k]]
                caps[(a, b) if a < b else (b, a)] += val * w[k]
        if cmin > 0 and gnd in per_net:
            c2 = defaultdict(float)
            for (a, b), v in caps.items():
                if v < cmin and gnd not in (nodes.get(a, {}).get('net'), nodes.get(b, {}).get('net'), a, b):
                    for n in (a, b):
                        g = per_net[gnd][int(np.argmin(((arr[gnd] - [nodes[n]['x'], nodes[n]['y']]) ** 2).sum(axis=1)))]
                        c2[(n, g) if n < g else (g, n)] += v / 2
                else:
                    c2[(a, b)] += v
            caps = c2
        return caps, lost

    def spice_name(n):
        return re.sub(r'[^A-Za-z0-9_.~]', '_', n.replace(':', '_')).replace('~', '_i')

    def write(path, res, caps, rn, note):
        def N(n):
            return spice_name(rn.get(n, n))
        lines = [f'* {args.top}: {note}',
                 '* flow/py/rcx.py: devices from the kit LVS, R per net by KLayout square counting',
                 f'* ({args.tech}), C from Magic\'s flat extraction spread on the R nodes',
                 f'* {len(devlines)} devices, {len(res)} R, {len(caps)} C',
                 f'.subckt {args.top} ' + ' '.join(top_names)]
        for inst, tnodes, model, params, cp in devlines:
            # X + the path less its first x: ngspice then names the device
            # xdut.xbias.xmnref, as it names the schematic's
            dn = spice_name(inst)
            lines.append(f'X{dn[1:] if dn.startswith("x") else dn} ' + ' '.join(N(term_node[n]) for n in tnodes) + f' {model} {params}')
        k = 0
        for a, b, r, info in res:
            if N(a) != N(b):
                lines.append(f'R{k} {N(a)} {N(b)} {r:.6g}')
                k += 1
        for k, ((a, b), v) in enumerate(sorted(caps.items())):
            if v > 0 and N(a) != N(b):
                lines.append(f'C{k} {N(a)} {N(b)} {v:.6g}')
        lines.append('.ends')
        open(path, 'w').write('\n'.join(lines) + '\n')
        return N

    views = {}
    rres, rw, rrn = reduce(res, weight, 0.0)
    N = write(args.rview, rres, {}, rrn, 'R view: every resistor, no capacitor (IR drop and EM)')
    views['r'] = dict(R=len(rres))
    rmap, k = [], 0
    for a, b, r, info in rres:
        if N(a) == N(b):
            continue
        e = dict(name=f'R{k}', a=N(a), b=N(b), r=r)
        e.update({kk: vv for kk, vv in info.items() if kk in ('kind', 'layer', 'net', 'emk', 'at', 'w', 'ncut', 'merged')})
        rmap.append(e)
        k += 1
    if args.full:
        fcaps, _ = place_caps(rres, rw, rrn, 0.0)
        write(args.full, rres, fcaps, rrn, 'RC view, unreduced (series and parallel merges only)')
        views['full'] = dict(R=len(rres), C=len(fcaps))
    cres, cw, crn = reduce(res, weight, args.rmin, args.maxdeg, args.rmin_supply, args.rterm)
    ccaps, clost = place_caps(cres, cw, crn, args.cmin * 1e-15)
    write(args.out, cres, ccaps, crn, f'RC view, reduced: R below {args.rmin} ohm merged, couplings below {args.cmin} fF to ground')
    views['reduced'] = dict(R=len(cres), C=len(ccaps))
    nmap = {}
    for n, d in nodes.items():
        nmap.setdefault(N(n), d)
    tmap = defaultdict(list)
    for n, d in terms.items():
        tmap[N(term_node[n])].append(f"{d['dev']}:{d['term']}")
    csum = sum(ccaps.values())
    summary = dict(devices=len(devlines), nets=len(wname), islands=len(islands), bulk_without_tap=bulk_missing,
                   terminals_without_contact=sorted(portless), unpinned=unpinned,
                   cap_magic_fF=round(cap_total * 1e15, 3), cap_rppd_body_fF=round(cap_body * 1e15, 3),
                   cap_placed_fF=round(csum * 1e15, 3), cap_lost_fF=round(clost * 1e15, 3),
                   magic_nodes_unmapped=sorted(unmapped), rmin=args.rmin, rmin_supply=max(args.rmin, args.rmin_supply),
                   maxdeg=args.maxdeg, cmin_fF=args.cmin, views=views)
    json.dump(dict(summary=summary, resistors=rmap, nodes=nmap, terminals=tmap, islands=islands,
                   cells={i: list(c) for i, t, m_, p_, c in devlines}), open(args.map, 'w'), indent=0)
    with open(re.sub(r'\.json$', '', args.map) + '.tcl', 'w') as fh:
        fh.write('# written by flow/py/rcx.py: summary and soft connections of the RC view\n')
        for k, v in summary.items():
            fh.write(f'{k} {{{tcl(v)}}}\n' if isinstance(v, dict) else f'{k} {tcl(v)}\n')
        fh.write('soft {' + ' '.join('{' + tcl(i) + '}' for i in islands) + '}\n')
    print(f"rcx {args.top}: {len(devlines)} devices, {len(wname)} wiring nets; R view {views['r']['R']} R; "
          f"reduced {views['reduced']['R']} R {views['reduced']['C']} C; {len(islands)} soft connections; "
          f"C {csum*1e15:.1f} of {cap_total*1e15:.1f} fF placed ({cap_body*1e15:.1f} fF on rppd bodies, "
          f"{clost*1e15:.2f} fF lost, {len(unmapped)} Magic nodes unmapped)")


def tcl(v):
    """A value as Tcl list syntax (dicts as key value lists)."""
    if isinstance(v, dict):
        return ' '.join(f'{tcl(str(k))} ' + ('{' + tcl(x) + '}' if isinstance(x, dict) else tcl(x))
                        for k, x in v.items())
    if isinstance(v, (list, tuple)):
        return '{' + ' '.join(tcl(x) for x in v) + '}' if v else '{}'
    s = str(v) if not isinstance(v, float) else f'{v:.6g}'
    if s == '' or any(c in s for c in ' {}"\\[]$;'):
        return '{' + s.replace('{', '(').replace('}', ')') + '}'
    return s


if __name__ == '__main__':
    main()
