"""What KLayout's LVS cross-reference says did not match.
usage: python lvsdb_summary.py X.lvsdb  -> one line per unmatched object (max 12)
Exits 1 on a database KLayout cannot read or one without a cross-reference
(a truncated file): neither says the netlists match."""
import sys
import klayout.db as db

def name(o):
    return "-" if o is None else (o.expanded_name() if hasattr(o, "expanded_name") else o.name)

def main(path):
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(path)
    except Exception as e:
        sys.exit(f"{path}: unreadable: {str(e).splitlines()[0] if str(e) else type(e).__name__}")
    xref = lvs.xref()
    if xref is None or xref.circuit_count() == 0:
        sys.exit(f"{path}: no cross-reference")
    out = []
    for cp in xref.each_circuit_pair():
        st = cp.status()
        if st in (db.NetlistCrossReference.Match, db.NetlistCrossReference.Skipped):
            continue
        a, b = cp.first(), cp.second()
        out.append(f"circuit {name(a)}/{name(b)}: {st}")
        for kind, it in (("device", xref.each_device_pair), ("pin", xref.each_pin_pair),
                         ("subcircuit", xref.each_subcircuit_pair), ("net", xref.each_net_pair)):
            for p in it(cp):
                if p.status() not in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning):
                    out.append(f"  {kind} {name(p.first())} / {name(p.second())}: {p.status()}")
    if not out:
        print("cross-reference: every circuit matches")
    for l in out[:12]:
        print(l)
    if len(out) > 12:
        print(f"  ... {len(out) - 12} more")

if __name__ == "__main__":
    main(sys.argv[1])
