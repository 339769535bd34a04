# Pending rows named by the documents

import fnmatch
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PREFIXES = ("active_inductor", "ctle", "primitive", "bench", "study", "view", "fault", "analysis")
KEY = re.compile(r"(`{1,2})((?:%s):[a-z0-9_*]+(?:[:/][a-z0-9_*]+)*)\1" % "|".join(PREFIXES))
# Skip the row form that design review L5 names as one the list does not need yet
NAMED_AS_ABSENT = {"active_inductor:faults:*"}


def pending_rows(root):
    """The row keys of signoff/pending."""
    path = root / "signoff" / "pending"
    if not path.is_file():
        pytest.fail("signoff/pending is missing, so the documents' pending keys cannot be checked")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")}


def covered(key, rows):
    """True where a row is the key, a row with * takes it in, or the key with * takes in a row."""
    return any(key == row or fnmatch.fnmatchcase(key, row) or fnmatch.fnmatchcase(row, key) for row in rows)


def check(root):
    """The keys found and the 'file:line: key' of every key that is not pending."""
    rows = pending_rows(root)
    documents = sorted(root.glob("doc/*.rst")) + sorted(root.glob("docs/*.md")) + [root / "README.md"]
    found, stale = 0, []
    for path in documents:
        if not path.is_file():
            continue
        for number, line in enumerate(path.read_text().splitlines(), 1):
            for match in KEY.finditer(line):
                key = match.group(2)
                found += 1
                if key not in NAMED_AS_ABSENT and not covered(key, rows):
                    stale.append(f"{path.relative_to(root)}:{number}: {key}")
    return found, stale


def fake_project(tmp_path, text):
    """A project copy holding the real pending list and one document."""
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "pending", tmp_path / "signoff" / "pending")
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "review.rst").write_text(text)
    return tmp_path


def test_documents_name_only_pending_rows():
    # Scan doc, docs and README.md
    found, stale = check(ROOT)
    print(f"pending keys named in the documents: {found}, not in signoff/pending: {len(stale)}")
    assert found > 0, "no pending key found at all: the pattern no longer matches the documents"
    assert not stale, "keys not in signoff/pending:\n" + "\n".join(stale)


@pytest.mark.parametrize("text, expected", [
    ("Still open (pending row ``fault:nokit_missing``).\n", ["doc/review.rst:1: fault:nokit_missing"]),
    ("See `fault:ms_halve`.\n", ["doc/review.rst:1: fault:ms_halve"]),
    ("Still open (pending row ``fault:ms_halved``).\n", []),
    ("A planted fault ``ctle:faults:peaking_lost`` is held.\n", []),
    ("The ``ctle:spec:*`` rows stay.\n", []),
])
def test_key_just_past_and_inside(tmp_path, text, expected):
    # Check one document against the real pending list
    print(f"case: {text.strip()}")
    found, stale = check(fake_project(tmp_path, text))
    assert found == 1
    assert stale == expected


def test_missing_pending_list_fails(tmp_path):
    # Fail by name when signoff/pending is gone
    root = fake_project(tmp_path, "``fault:ms_halved``\n")
    (root / "signoff" / "pending").unlink()
    with pytest.raises(pytest.fail.Exception, match="signoff/pending is missing"):
        check(root)
