"""Compact view of the rebuilt DCO for transients: bank units and DAC cells whose
decode inputs hold still over a run are merged by their input levels into one
instance with m, which at nominal devices is the same circuit as the cell (equal
devices at equal bias in parallel).  Units on a line that moves in the run stay
merged only with units on that same line.  Mismatch runs use the cell itself.
"""
import sys
from pathlib import Path

TOP = "dco_therm"
BANK, ROW, UNIT = "dco_therm_bank", "dco_therm_row", "dco_therm_unit"
FDAC, DACROW, CELL = "dco_therm_fdac", "dco_therm_dacrow", "dco_therm_dac"
UNIT_INPUTS = {UNIT: (1, 2, 3), CELL: (2, 3, 4)}   # a1 a2 b1 in each leaf's port list
BANDS, FINE_MAX = 256, 1023
ROW_LINES = [f"rb{k}" for k in range(15)]
COL_LINES = [f"cb{j}" for j in range(15)]
FR_LINES = [f"fr{k}" for k in range(7)]
FC_LINES = [f"fc{j}" for j in range(7)]
FL_LINES = [f"fl{k}" for k in range(4)]
LINES = ROW_LINES + COL_LINES + FR_LINES + FC_LINES + FL_LINES    # the cell's port order


def band_lines(n):
    """{net: 0/1} of the bank's active-low row and column lines for band n."""
    if not 0 <= n < BANDS:
        raise ValueError(f"band {n} out of range")
    r, c = n >> 4, n & 15
    lines = {f"rb{k}": int(not r > k) for k in range(15)}
    lines.update({f"cb{j}": int(not c > j) for j in range(15)})
    return lines


def fine_lines(m):
    """{net: 0/1} of the fine DAC's active-high row, column and binary lines for code m."""
    if not 0 <= m <= FINE_MAX:
        raise ValueError(f"fine code {m} out of range")
    seg, low = m >> 4, m & 15
    mr, mc = seg >> 3, seg & 7
    lines = {f"fr{k}": int(mr > k) for k in range(7)}
    lines.update({f"fc{j}": int(mc > j) for j in range(7)})
    lines.update({f"fl{k}": (low >> k) & 1 for k in range(4)})
    return lines


def code_lines(band, fine):
    """{net: 0/1} of all 48 code lines."""
    return {**band_lines(band), **fine_lines(fine)}


def logical_lines(text):
    """Netlist lines with '+' continuations joined; comments dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        elif s and not s.startswith("*"):
            out.append(s)
    return out


def subckts(text):
    """name -> (ports, body lines) of every .subckt in a netlist."""
    subs, cur = {}, None
    for ln in logical_lines(text):
        low = ln.lower()
        if low.startswith(".subckt"):
            f = ln.split()
            cur = f[1]
            subs[cur] = ([p for p in f[2:] if "=" not in p], [])
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None:
            subs[cur][1].append(ln.split("$")[0].rstrip())
    return subs


def instance(ln):
    """(name, nodes, subckt, params) of an X line."""
    f = ln.split()
    params = [p for p in f[1:] if "=" in p]
    plain = [p for p in f[1:] if "=" not in p]
    return f[0], plain[:-1], plain[-1], params


def leaves(subs, name, mid, leaf):
    """The leaf instances of subckt `name` through one level `mid`, as node lists in
    `name`'s own node names, and `name`'s other lines."""
    ports_mid, body_mid = subs[mid]
    cells, other = [], []
    for ln in subs[name][1]:
        if ln[0] in "xX" and instance(ln)[2] == mid:
            _, nodes, _, _ = instance(ln)
            rename = dict(zip(ports_mid, nodes))
            for inner in body_mid:
                if inner[0] not in "xX" or instance(inner)[2] != leaf:
                    raise ValueError(f"{mid} holds a line that is not a {leaf}: {inner}")
                _, n2, _, p2 = instance(inner)
                if p2:
                    raise ValueError(f"{leaf} instance with parameters: {inner}")
                cells.append([rename.get(n, n) for n in n2])
        else:
            other.append(ln)
    return cells, other


def line_levels(codes):
    """line -> set of levels over the (band, fine) codes of a run."""
    lv = {}
    for band, fine in codes:
        for k, v in code_lines(band, fine).items():
            lv.setdefault(k, set()).add(v)
    return lv


def line_aliases(codes):
    """{line: the first line with the same levels over a run's codes} for the code lines
    that move in the run: lines that move together (every column line at a row carry)
    can drive one merged group of units."""
    seq = {n: tuple(code_lines(b, f)[n] for b, f in codes) for n in LINES}
    first, out = {}, {}
    for n in LINES:
        if len(set(seq[n])) > 1:
            out[n] = first.setdefault(seq[n], n)
    return out


def merged(cells, leaf, port_to_line, levels):
    """Groups of equal cells: inputs on still lines by level, on moving lines by name."""
    groups = {}
    for nodes in cells:
        key = []
        for i, n in enumerate(nodes):
            line = port_to_line.get(n, n)
            if i in UNIT_INPUTS[leaf]:
                if line in ("vdd", "vss"):
                    key.append(("level", 1 if line == "vdd" else 0))
                elif line in levels and len(levels[line]) == 1:
                    key.append(("level", next(iter(levels[line]))))
                elif line in levels:
                    key.append(("line", n))
                else:
                    raise ValueError(f"{leaf} input on {n}, which is no code line")
            else:
                key.append(("node", n))
        groups.setdefault(tuple(key), []).append(nodes)
    return groups


def scaled(line, k):
    """A device line of a leaf with its multiplier times k (m, and mult where the line has it)."""
    body, _, _ = line.partition("$")
    f = body.split()
    has_m = False
    for i, p in enumerate(f):
        key, eq, val = p.partition("=")
        if eq and key.lower() in ("m", "mult"):
            f[i] = f"{key}={k * int(val)}"
            has_m = has_m or key.lower() == "m"
    if not has_m:
        f.append(f"m={k}")
    return " ".join(f)


def leaf_copies(subs, leaf, counts):
    """A copy of the leaf for every merged count other than 1, each device line multiplied:
    a multiplier on the instance line reaches the kit's capacitor only in some of
    ngspice's compatibility modes, so the view carries none."""
    ports, body = subs[leaf]
    L = []
    for k in sorted(counts - {1}):
        L.append(f".subckt {leaf}_x{k} {' '.join(ports)}")
        L += [scaled(ln, k) if ln[0] in "xXcCrRmM" else ln for ln in body]
        L.append(f".ends {leaf}_x{k}")
    return L


def compact_body(name, ports, other, groups, leaf):
    L = [f".subckt {name} {' '.join(ports)}"] + other
    for i, (key, members) in enumerate(sorted(groups.items(), key=lambda kv: str(kv[0]))):
        k = len(members)
        L.append(f"Xg{i} {' '.join(members[0])} {leaf if k == 1 else f'{leaf}_x{k}'}")
    L.append(f".ends {name}")
    return L


def compact(text, codes, alias=False):
    """The netlist with the bank and the fine DAC of the rebuilt DCO replaced by their
    compact view over the run's codes (a list of (band, fine)); the view's instance count.
    alias: units on lines that move together are merged as well, each group on the first
    of those lines (line_aliases; their levels are equal throughout the run, so the
    circuit is the same; a row-carry run then holds 17 instances, not 83)."""
    subs = subckts(text)
    for n in (TOP, BANK, ROW, UNIT, FDAC, DACROW, CELL):
        if n not in subs:
            raise ValueError(f"netlist has no subckt {n}")
    levels = line_levels(codes)
    top_ports, top_body = subs[TOP]
    out, count = {}, 0
    for block, mid, leaf in ((BANK, ROW, UNIT), (FDAC, DACROW, CELL)):
        inst = [ln for ln in top_body if ln[0] in "xX" and instance(ln)[2] == block]
        if len(inst) != 1:
            raise ValueError(f"{TOP} holds {len(inst)} instances of {block}")
        _, nodes, _, _ = instance(inst[0])
        ports = subs[block][0]
        port_to_line = {p: n for p, n in zip(ports, nodes) if n in top_ports}
        cells, other = leaves(subs, block, mid, leaf)
        if alias:
            to_port = {n: p for p, n in port_to_line.items()}
            same = line_aliases(codes)
            cells = [[to_port.get(same.get(port_to_line.get(n), ""), n) for n in c] for c in cells]
        groups = merged(cells, leaf, port_to_line, levels)
        out[block] = compact_body(block, ports, other, groups, leaf) + leaf_copies(
            subs, leaf, {len(m) for m in groups.values()})
        count += len(groups)
    L, skip = [], None
    for raw in text.splitlines():
        s = raw.strip().lower()
        if skip is None and s.startswith(".subckt") and s.split()[1] in (BANK, FDAC):
            skip = raw.split()[1]
            L += out[skip]
            continue
        if skip is not None:
            if s.startswith(".ends"):
                skip = None
            continue
        L.append(raw)
    return "\n".join(L) + "\n", count


def write(netlist, codes, path):
    """A compact copy of a netlist file at `path`; returns (path, merged instances)."""
    text, n = compact(Path(netlist).read_text(), codes)
    Path(path).write_text("* compact view of the rebuilt DCO, written by benches/dcoview.py\n" + text)
    return str(path), n


def codes_window(band, fine_lo, fine_hi, bands=None):
    """The codes of a run that holds `band` (or each of `bands`) over fine_lo..fine_hi."""
    return [(b, m) for b in (bands or [band]) for m in range(max(0, fine_lo), min(1023, fine_hi) + 1)]


def code_in(codes, band, fine):
    """True when a code is one of the view's codes."""
    return (band, fine) in set(codes)


if __name__ == "__main__":
    text, n = compact(Path(sys.argv[1]).read_text(), [(int(sys.argv[2]), int(sys.argv[3]))])
    sys.stdout.write(text)
    print(f"* {n} merged instances", file=sys.stderr)
