import fnmatch
import re
from dataclasses import dataclass
from pathlib import Path

from esguard.errors import InputError


ROW = re.compile(r"^decks:([a-z_]+):([^\s/]+)/(\S+)$")


@dataclass(frozen=True)
class Row:
    key: str
    cell: str
    item: str
    reason: str

    def covers(self, cell, item):
        return fnmatch.fnmatchcase(cell, self.cell) and fnmatch.fnmatchcase(item, self.item)


def read_rows(path, deck):
    """The rows of the pending list that name this deck, as decks:DECK:CELL/ITEM."""
    if path is None:
        return []
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: pending list not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#") or not text.startswith("decks:"):
            continue
        key, _, reason = text.partition(" ")
        found = ROW.match(key)
        if not found:
            raise InputError(f"{path}:{number}: a deck's row must be decks:DECK:CELL/ITEM, got {key!r}")
        if not reason.strip():
            raise InputError(f"{path}:{number}: row {key} gives no reason")
        if found.group(1) == deck:
            rows.append(Row(key, found.group(2), found.group(3), reason.strip()))
    return rows


def judge(results, rows):
    """Marks each failing item that a row lists as open.

    results holds (cell, item, passed) triples; it returns their verdicts in the same order and the
    rows under which nothing failed, which the caller must report, because such a row must be removed."""
    verdicts = []
    used = set()
    for cell, item, passed in results:
        listed = [row for row in rows if row.covers(cell, item)]
        if passed:
            verdicts.append("pass")
        elif listed:
            verdicts.append("open")
            used.update(row.key for row in listed)
        else:
            verdicts.append("fail")
    stale = [row for row in rows if row.key not in used]
    return verdicts, stale


def close(deck, verdicts, stale, out, idle=0):
    """Prints the stale rows and the deck's count line, and returns its exit status."""
    for row in stale:
        print(f"{deck}: pending row {row.key} lists no miss of this run, so it must be removed", file=out)
    failed = verdicts.count("fail")
    opened = verdicts.count("open")
    print(f"{deck}: {len(verdicts) - failed - opened - idle} passed, {failed} failed, {opened} open, {idle} n/a, "
          f"{len(stale)} stale pending rows", file=out)
    return 1 if failed or stale else 0
