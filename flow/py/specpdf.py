"""Read named parameters out of the kit's process specification PDF.

usage: specpdf.py SPEC.pdf NAME [NAME ...]
Prints one line per name: NAME followed by the numbers of its table row
(min, target, max as the row gives them).  The PDF's text is in Flate
streams whose fonts map glyphs through ToUnicode tables; this decodes those
(no PDF library on the machine) into the table's cells, in page order, and
takes for each name the numeric cells that follow it up to the next text
cell after a number (units and symbols before the numbers are skipped).
"""
import re
import sys
import zlib


def objects(data):
    return {int(m.group(1)): m.group(2) for m in re.finditer(rb'(\d+)\s+0\s+obj(.*?)endobj', data, re.S)}


def stream(body):
    m = re.search(rb'stream\r?\n', body)
    if not m:
        return b''
    s = body[m.end():]
    s = s[:s.rfind(b'endstream')]
    try:
        return zlib.decompress(s)
    except zlib.error:
        return zlib.decompressobj().decompress(s)


def cmap(t):
    mp = {}
    for blk in re.findall(rb'beginbfchar(.*?)endbfchar', t, re.S):
        for a, b in re.findall(rb'<([0-9A-Fa-f]+)>\s*<([0-9A-Fa-f]+)>', blk):
            mp[int(a, 16)] = bytes.fromhex(b.decode()).decode('utf-16-be', 'replace')
    for blk in re.findall(rb'beginbfrange(.*?)endbfrange', t, re.S):
        for a, b, c in re.findall(rb'<([0-9A-Fa-f]+)>\s*<([0-9A-Fa-f]+)>\s*<([0-9A-Fa-f]+)>', blk):
            for i in range(int(a, 16), int(b, 16) + 1):
                mp[i] = chr(int(c, 16) + i - int(a, 16))
    return mp


def cells(path):
    """The text cells of every page, in order."""
    objs = objects(open(path, 'rb').read())
    fonts = {n: cmap(stream(objs[int(m.group(1))])) for n, b in objs.items()
             for m in [re.search(rb'/ToUnicode\s+(\d+)\s+0\s+R', b)] if m and b'/Font' in b}
    out = []
    for n in sorted(k for k, b in objs.items() if re.search(rb'/Type\s*/Page[^s]', b)):
        b = objs[n]
        rm = re.search(rb'/Resources\s+(\d+)\s+0\s+R', b)
        res = objs[int(rm.group(1))] if rm else b
        fm = re.search(rb'/Font\s*<<(.*?)>>', res, re.S)
        if not fm:
            fr = re.search(rb'/Font\s+(\d+)\s+0\s+R', res)
            fm = re.search(rb'<<(.*?)>>', objs[int(fr.group(1))], re.S) if fr else None
        fmap = {k: fonts.get(int(v), {}) for k, v in re.findall(rb'/(\S+?)\s+(\d+)\s+0\s+R', fm.group(1))} if fm else {}
        cs = re.search(rb'/Contents\s*(\[[^\]]*\]|\d+\s+0\s+R)', b)
        for r in ([int(x) for x in re.findall(rb'(\d+)\s+0\s+R', cs.group(1))] if cs else []):
            cur = {}
            for bt in re.findall(rb'BT(.*?)ET', stream(objs[r]), re.S):
                txt = []
                for tok in re.finditer(rb'/(\S+)\s+[\d.]+\s+Tf|<([0-9A-Fa-f]*)>|\((.*?)(?<!\\)\)', bt, re.S):
                    if tok.group(1):
                        cur = fmap.get(tok.group(1), {})
                    elif tok.group(2) is not None:
                        h = tok.group(2).decode()
                        w = 4 if len(h) % 4 == 0 and cur and max(cur) > 255 else 2
                        txt.append(''.join(cur.get(int(h[i:i + w], 16), '?') for i in range(0, len(h), w)))
                    elif tok.group(3) is not None:
                        txt.append(tok.group(3).decode('latin-1'))
                c = ''.join(txt).strip()
                if c:
                    out.append(c)
    return out


def row(cs, name):
    for i, c in enumerate(cs):
        if c != name:
            continue
        nums = []
        for d in cs[i + 1:i + 12]:
            if re.fullmatch(r'-?\d+(\.\d+)?', d):
                nums.append(d)
            elif nums:
                break
        return nums
    return None


if __name__ == '__main__':
    cs = cells(sys.argv[1])
    for name in sys.argv[2:]:
        r = row(cs, name)
        print(name, ' '.join(r) if r else 'MISSING')
