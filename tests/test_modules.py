import ast
import subprocess
import sys

import pytest

from conftest import ROOT
from esguard import cdl, match, static


DECKS = ("drc", "rings", "pairs", "static", "match")


def imported(path):
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            found.add(node.module)
            found.update(f"{node.module}.{alias.name}" for alias in node.names)
    return found


@pytest.mark.parametrize("deck", DECKS)
def test_no_deck_imports_another(deck):
    others = {f"esguard.{other}" for other in DECKS if other != deck}
    assert not imported(ROOT / "esguard" / f"{deck}.py") & others


def test_static_and_match_share_one_reader():
    assert static.read_cdl is cdl.read_cdl and match.read_cdl is cdl.read_cdl


def test_command_line_starts_without_the_liberty_parser():
    # the Liberty parser imports sympy, about half a second at every start of the command line
    probe = ("import sys\nfrom esguard import cli\n"
             "try:\n    cli.main(['static', '--help'])\nexcept SystemExit:\n    pass\n"
             "print(sorted(name for name in sys.modules if name.split('.')[0] in ('liberty', 'sympy')))\n")
    done = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip().splitlines()[-1] == "[]", done.stdout
