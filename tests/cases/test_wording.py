"""Issue 47: no committed file says that a person wrote, typed, edited or checked something of this
project.  Where a file's point is that a model is independent of what it judges, or that a value
was a constant rather than read from a measurement, it says that in those words.

The scan reads every file git tracks (text files; binary ones are skipped by their NUL byte) and
fails naming file, line and phrase.  The phrases are assembled from pieces below so that this file
does not hold them whole; the scanner is tested on planted lines (each phrase must be found, in
any case and across a hyphen, a space or none) and on near-miss words it must leave alone.
"""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]

_H = "hand"
_SEP = r"[-\s]?"
# (what it claims, regular expression); word boundaries keep 'handle', 'handshake', 'beforehand'
# and 'left-hand' out
PHRASES = [
    ("a person wrote it", rf"\b{_H}{_SEP}(?:written|writes|write|wrote|coded|code|made|crafted|drawn|drew)\b"),
    ("a person typed it", rf"\b{_H}{_SEP}(?:typed|type|entered|copied)\b"),
    ("a person edited or tuned it", rf"\b{_H}{_SEP}(?:edit|edits|edited|editing|tuned|tweaked|placed|routed|fixed|picked|checked)\b"),
    ("done by a person", rf"\bby\s+{_H}\b"),
    ("a person typed it in", r"\btyped\s+(?:in|into)\b"),
    ("done manually", r"\bmanual(?:ly)?\b"),
    ("a person read or labelled it", r"\b(?:labell?ed|reviewed|checked|verified|inspected)\s+by\s+(?:reading|eye|looking|inspection|a person|hand)\b"),
    ("a person looked", r"\bby\s+(?:eye|inspection)\b|\beyeball(?:ed|ing)?\b"),
]
_RX = [(what, re.compile(rx, re.I)) for what, rx in PHRASES]


def scan_text(text: str) -> list[tuple[int, str, str]]:
    """[(line number, claim, matched text)] of every phrase in `text`."""
    hits = []
    for n, line in enumerate(text.splitlines(), 1):
        for what, rx in _RX:
            for m in rx.finditer(line):
                hits.append((n, what, m.group(0)))
    return hits


def tracked_files(root: Path) -> list[Path]:
    p = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True, check=False)
    if p.returncode != 0:
        raise RuntimeError(f"git ls-files failed in {root}: {p.stderr.decode(errors='replace')}")
    files = [root / f for f in p.stdout.decode().split("\0") if f]
    if not files:
        raise RuntimeError(f"git ls-files listed no file in {root}")
    return files


def scan_tree(root: Path, skip=()) -> list[str]:
    found = []
    for f in tracked_files(root):
        if f.resolve() in skip or not f.is_file():
            continue
        data = f.read_bytes()
        if b"\0" in data:
            continue
        for n, what, text in scan_text(data.decode("utf-8", errors="replace")):
            found.append(f"{f.relative_to(root)}:{n}: '{text}' ({what})")
    return found


def test_tree_has_no_person_wording():
    found = scan_tree(ROOT, skip={Path(__file__).resolve()})
    assert not found, "files say a person did what was done here:\n" + "\n".join(found[:40])


@pytest.mark.parametrize("line", [
    "// racmp_cmp4_a: hand-written reference model.",
    "values typed by hand at every corner",
    "the HAND TYPED tt 1.8 V values",
    "a handwritten lvt nand2",
    "Hand-edited in Magic",
    "the label was hand tuned",
    "delays typed into the table",
    "nothing is typed in except",
    "manually placed",
    "Manual edits are allowed",
    "records labelled by reading each record",
    "verified by eye",
])
def test_scanner_finds_planted_wording(line):
    assert scan_text("first line, clean\n" + line + "\n"), line


@pytest.mark.parametrize("line", [
    "the handle of the file", "a handshake between cells", "beforehand", "left-hand side",
    "the kit's hand-off", "written by racmp.blocks", "the model is written apart from the netlists",
    "a constant of the code", "instantiated by name", "secondhand figures",
])
def test_scanner_leaves_near_misses(line):
    assert scan_text(line) == [], line


def test_scanner_names_file_and_line(tmp_path):
    """A planted line in a tracked file of a scratch repository is reported with file and line."""
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    (tmp_path / "ok.md").write_text("clean\n")
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub/bad.py").write_text("x = 1\n# values " + _H + "-typed from the datasheet\n")
    (tmp_path / "untracked.md").write_text(_H + "-written\n")      # not tracked: not scanned
    subprocess.run(["git", "add", "ok.md", "sub/bad.py"], cwd=tmp_path, check=True)
    found = scan_tree(tmp_path)
    assert found == [f"sub/bad.py:2: '{_H}-typed' (a person typed it)"], found


def test_scanner_fails_without_git_listing(tmp_path):
    """A folder git does not know is an error, never an empty (passing) scan."""
    with pytest.raises(RuntimeError):
        scan_tree(tmp_path / "nowhere") if (tmp_path / "nowhere").mkdir() is None else None
