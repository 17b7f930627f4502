# ======================================================================
# merge.py  one library per corner from per-cell files
# ======================================================================

import re
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty


class MergeError(Exception):
    pass


def _split(path):
    text = Path(path).read_text()
    first = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    last  = text.rstrip().rfind("}")
    start = re.search(r"^library\s*\(([^)]*)\)\s*\{", text, re.MULTILINE)
    if not first or not start or last < first.start():
        raise MergeError(f"{path}: not a one-library Liberty file with cells")
    header = text[start.end():first.start()]
    cells  = text[first.start():last]
    return start.group(1).strip(), header, cells


def merge(paths, name, out):
    """Join per-cell libraries whose headers agree in all but the name."""
    if not paths:
        raise MergeError("no Liberty files to merge")
    reference = None
    bodies, seen = [], set()
    for path in sorted(paths, key=str):
        library, header, cells = _split(path)
        if reference is None:
            reference = (path, header)
        elif header != reference[1]:
            raise MergeError(f"{path}: header of {library} differs from that of "
                             f"{reference[0]} in more than the library name")
        for cell in re.findall(r"^\s*cell\s*\(\s*\"?([^\")\s]+)", cells, re.MULTILINE):
            if cell in seen:
                raise MergeError(f"{path}: cell {cell} is already in the merged library")
            seen.add(cell)
        bodies.append(cells.rstrip() + "\n")

    text = (f"/* {name}: merged from {len(bodies)} per-cell libraries of newcornerleak. */\n"
            f"library ({name}) {{{reference[1]}" + "".join(bodies) + "}\n")
    try:
        parse_liberty(text)
    except LibertyParserError as error:
        raise MergeError(f"the merged library {name} does not parse ({error})") from None
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
