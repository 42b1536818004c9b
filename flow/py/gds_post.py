"""GDS post-step: Magic writes no EXTBlock (111/0) over poly resistors; without
it KLayout's LVS drops every rppd and the DRC rules that key on it pass
vacuously. Add EXTBlock over each PolyRes body plus its poly heads, in the cell
that holds the resistor, so the hierarchy stays as Magic wrote it.
usage: python gds_post.py in.gds out.gds  -> prints 'extblock N cells M resistors'"""
import sys
import klayout.db as db

POLYRES, GATPOLY, EXTBLOCK = (128, 0), (5, 0), (111, 0)

def main(src, dst):
    ly = db.Layout()
    ly.read(src)
    lpr = ly.find_layer(*POLYRES)
    lpo = ly.find_layer(*GATPOLY)
    lext = ly.layer(*EXTBLOCK)
    ncell = nres = 0
    if lpr is not None:
        for cell in ly.each_cell():
            pr = db.Region(cell.begin_shapes_rec(lpr)) if False else db.Region(cell.shapes(lpr))
            if pr.is_empty():
                continue
            heads = db.Region(cell.shapes(lpo)).interacting(pr) if lpo is not None else db.Region()
            body = (pr + heads).merged()
            for poly in body.each():
                cell.shapes(lext).insert(poly.bbox())
                nres += 1
            ncell += 1
    ly.write(dst)
    # count resistors as seen from the top: every instance of such a cell
    top = ly.top_cell()
    flat = db.Region(top.begin_shapes_rec(lext)).merged()
    print(f"extblock {flat.count()} cells {ncell}")

if __name__ == "__main__":
    main(*sys.argv[1:3])
