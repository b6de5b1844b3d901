"""Text edits of a Liberty copy, for planted faults: scale, swap or replace one table or
one figure.  Each edit acts on the first group of its name, so it is meant for a file
that holds one cell (ours per cell, or one cell cut out of the kit's library)."""
import re

NUM = re.compile(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?")


def values_span(text, entry):
    """(start, end) of the values(...) text of table `entry`."""
    a = text.index(f"{entry} (")
    s = text.index("values(", a) + len("values(")
    return s, text.index(");", s)


def scale_table(text, entry, f):
    s, e = values_span(text, entry)
    return text[:s] + NUM.sub(lambda m: f"{float(m[0]) * f:.10g}", text[s:e]) + text[e:]


def set_value(text, entry, i, j, x):
    """Table `entry` with its value at index (i, j) replaced by x."""
    s, e = values_span(text, entry)
    rows = re.findall(r'"([^"]*)"', text[s:e])
    nums = [NUM.findall(r) for r in rows]
    nums[i][j] = f"{x:.10g}"
    body = ", \\\n".join('"' + ", ".join(r) + '"' for r in nums)
    return text[:s] + body + text[e:]


def swap_tables(text, a, b):
    (sa, ea), (sb, eb) = values_span(text, a), values_span(text, b)
    va, vb = text[sa:ea], text[sb:eb]
    if sa > sb:
        (sa, ea, va), (sb, eb, vb) = (sb, eb, vb), (sa, ea, va)
    return text[:sa] + vb + text[ea:sb] + va + text[eb:]


def copy_table(text, src, entry):
    """`text` with table `entry`'s values taken from Liberty text `src`."""
    s, e = values_span(text, entry)
    ss, se = values_span(src, entry)
    return text[:s] + src[ss:se] + text[e:]


def scalar_span(text, entry):
    """Span of the first pin capacitance figure (rise_capacitance, ...) of the cell or,
    for 'leakage[<when>]', of that leakage_power group's value."""
    if entry.startswith("leakage["):
        when = re.escape(entry[len("leakage["):-1])
        pat = r'leakage_power \(\) \{\s*value : ([-0-9.eE+]+);\s*when : "' + when + '";'
    else:
        pat = rf"\b{entry} : ([-0-9.eE+]+);"
    return re.compile(pat).search(text, text.index("\n    cell (")).span(1)


def scale_scalar(text, entry, f):
    s, e = scalar_span(text, entry)
    return text[:s] + f"{float(text[s:e]) * f:.10g}" + text[e:]


def set_attr(text, name, value):
    """The first simple attribute `name` set to `value` (written as is)."""
    new, n = re.subn(rf"(\n\s*{name} : )[^;]+;", rf"\g<1>{value};", text, count=1)
    if n != 1:
        raise ValueError(f"no attribute {name}")
    return new


def one_cell(text, cell):
    """A library of the header of Liberty `text` and its cell group `cell` only."""
    a = text.index(f'cell ("{cell}")')
    depth, i = 0, text.index("{", a)
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            break
        i += 1
    head = text[:text.index("\n    cell (")]
    return f"{head}\n    {text[a:i + 1]}\n}}\n"
