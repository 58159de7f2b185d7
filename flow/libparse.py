"""A small Liberty reader: groups as dicts {"type", "name", "attrs", "groups"}; enough for our files
and for the kit's cells (tables, pins, timing groups)."""
import re

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def tokens(text):
    pos = 0
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip():
                raise ValueError(f"liberty: cannot read at {text[pos:pos + 40]!r}")
            return
        pos = m.end()
        if m.group(1) or m.group(4):
            continue
        yield m.group(2) or m.group(3) or m.group(5)


def parse(text):
    toks = list(tokens(text))
    i = 0

    def group(kind, name):
        nonlocal i
        g = {"type": kind, "name": name, "attrs": {}, "groups": []}
        while i < len(toks):
            t = toks[i]
            if t == "}":
                i += 1
                return g
            key = t
            i += 1
            if toks[i] == ":":
                val = toks[i + 1]
                i += 2
                if toks[i] == ";":
                    i += 1
                g["attrs"][key] = val.strip('"')
            elif toks[i] == "(":
                args = []
                i += 1
                while toks[i] != ")":
                    if toks[i] != ",":
                        args.append(toks[i].strip('"'))
                    i += 1
                i += 1
                if i < len(toks) and toks[i] == "{":
                    i += 1
                    g["groups"].append(group(key, args[0] if args else ""))
                else:
                    if i < len(toks) and toks[i] == ";":
                        i += 1
                    g["attrs"].setdefault(key, args)
        return g

    assert toks[1] == "("
    i = 5 if toks[3] == ")" else 4
    return group(toks[0], toks[2])


def floats(s):
    return [float(v) for v in s.replace("\\", " ").split(",") if v.strip()]


def table(g):
    """(index_1, index_2, values[i][j]) of a table group."""
    vals = [floats(r) for r in g["attrs"]["values"]]
    return floats(g["attrs"]["index_1"][0]), floats(g["attrs"]["index_2"][0]), vals


def interp(tab, x, y):
    """Bilinear interpolation (extrapolating at the edges, as STA tools do)."""
    i1, i2, v = tab

    def seg(idx, q):
        k = max(0, min(len(idx) - 2, next((n for n in range(len(idx) - 1) if q <= idx[n + 1]), len(idx) - 2)))
        return k, (q - idx[k]) / (idx[k + 1] - idx[k])

    a, fa = seg(i1, x)
    b, fb = seg(i2, y)
    return ((1 - fa) * (1 - fb) * v[a][b] + fa * (1 - fb) * v[a + 1][b] +
            (1 - fa) * fb * v[a][b + 1] + fa * fb * v[a + 1][b + 1])


def cells(lib):
    return {g["name"]: g for g in lib["groups"] if g["type"] == "cell"}


def sub(g, kind):
    return [x for x in g["groups"] if x["type"] == kind]
