"""Plant a layout fault by editing a GDS (never a report).
usage: python gds_fault.py in.gds out.gds via_removed <pin_label>
       python gds_fault.py in.gds out.gds spacing_cut <gap_um>
via_removed: deletes the lowest Via2 cut on the spine under the pin label
  (top cell): the spine then no longer reaches its row track, an open.
spacing_cut: adds a floating Metal2 bar <gap_um> above the topmost Metal2
  track of the top cell (M2 minimum space is 0.21 um): a DRC-only fault.
Prints one line describing the edit."""
import sys
import klayout.db as db

METAL2, VIA2, M3TEXT = (10, 0), (29, 0), (30, 25)

def main(src, dst, kind, arg):
    ly = db.Layout()
    ly.read(src)
    top = ly.top_cell()
    dbu = ly.dbu
    if kind == "via_removed":
        lt = ly.find_layer(*M3TEXT)
        xs = [s.text.x for s in top.shapes(lt).each() if s.is_text() and s.text.string == arg]
        if not xs:
            sys.exit(f"no pin label {arg}")
        lv = ly.find_layer(*VIA2)
        cuts = [s for s in top.shapes(lv).each() if abs(s.bbox().center().x - xs[0]) <= 2]
        if not cuts:
            sys.exit(f"no Via2 under pin {arg}")
        low = min(cuts, key=lambda s: s.bbox().bottom)
        c = low.bbox().center()
        top.shapes(lv).erase(low)
        msg = f"removed Via2 at ({c.x*dbu:.3f}, {c.y*dbu:.3f}) um on net {arg} ({len(cuts)} cut(s) on that spine)"
    elif kind == "spacing_cut":
        gap = float(arg)
        lm = ly.find_layer(*METAL2)
        hi = max(top.shapes(lm).each(), key=lambda s: s.bbox().top).bbox()
        y1 = hi.top + int(round(gap / dbu))
        bar = db.Box(hi.left, y1, hi.left + int(round(2.0 / dbu)), y1 + int(round(0.3 / dbu)))
        top.shapes(lm).insert(bar)
        msg = f"added Metal2 bar {bar.to_dtype(dbu)} um, {gap} um above the track {hi.to_dtype(dbu)}"
    else:
        sys.exit(f"unknown GDS fault {kind}")
    ly.write(dst)
    print(msg)

if __name__ == "__main__":
    main(*sys.argv[1:5])
