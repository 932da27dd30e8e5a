# ----------------------------------------------------------------------------
# test_docs_pending.py  documents name only open pending rows
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from rhbd import ROOT, RhbdError

CASES = Path(__file__).resolve().parent / "cases" / "docs_pending"

# A key is library: or rhbd: and one or more segments. A full stop or a hyphen
# counts only between word characters, so a key that ends a sentence is read
# without the stop.
KEY = re.compile(r"(?<![\w.:/*-])(?:library|rhbd)(?::[\w*/]+(?:[.-][\w*/]+)*)+")
ROW = re.compile(r"[A-Za-z][\w.*/-]*:\S+")


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def pending_rows(path):
    """Row keys of a pending file."""
    path = Path(path)
    if not path.is_file():
        raise RhbdError(f"{shown(path)}: pending file not found")
    keys = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue

        # A reason carried onto a second line would otherwise stand as a row
        words = line.split(None, 1)
        if not ROW.fullmatch(words[0]) or len(words) < 2:
            raise RhbdError(f"{shown(path)}:{number}: not a key and its reason: {line.strip()}")
        keys.add(words[0])
    return keys


def named_keys(document):
    """Row keys that a document names, in the order they first appear."""
    return list(dict.fromkeys(KEY.findall(Path(document).read_text())))


def unlisted(documents, pending):
    """One line for each key that a document names and the pending file holds no row for."""
    rows = pending_rows(pending)
    return [f"{shown(document)} names {key}, which {shown(pending)} has no row for"
            for document in documents for key in named_keys(document) if key not in rows]


# ----------------------------------------------------------------------------
# The project's documents
# ----------------------------------------------------------------------------

def test_documents_name_only_open_pending_rows():
    documents = sorted((ROOT / "doc").rglob("*.rst"))
    assert documents, "no document found under doc/"
    assert unlisted(documents, ROOT / "signoff" / "pending") == []


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def test_keys_in_and_out_of_backquotes_are_read():
    assert named_keys(CASES / "open.rst") == ["library:study:qcrit_nodes", "library:study:qcrit_pairs",
                                             "rhbd:liberty:rhbd_dffdice_x1/*"]


def test_document_naming_held_rows_passes():
    assert unlisted([CASES / "open.rst"], CASES / "pending") == []


@pytest.mark.parametrize("document, key", [
    ("gone.rst", "library:cell:gone"),
    ("bare.rst", "library:bench:write"),
    ("prefix.rst", "library:study:qcrit"),
])
def test_key_without_its_row_fails_naming_key_and_document(document, key):
    found = unlisted([CASES / "open.rst", CASES / document], CASES / "pending")
    assert found == [f"tests/cases/docs_pending/{document} names {key}, "
                     f"which tests/cases/docs_pending/pending has no row for"]


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(RhbdError, match="pending file not found"):
        unlisted([CASES / "open.rst"], tmp_path / "pending")


def test_reason_carried_onto_a_second_line_fails():
    with pytest.raises(RhbdError, match=r"pending_wrapped:5: not a key and its reason: DICE flip-flops"):
        pending_rows(CASES / "pending_wrapped")


def test_row_without_a_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("library:study:qcrit_nodes\n")
    with pytest.raises(RhbdError, match=r"pending:1: not a key and its reason: library:study:qcrit_nodes$"):
        pending_rows(path)
