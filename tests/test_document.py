"""Generated sections of the documents."""

import pytest

from godwit import ROOT, document, evaluation, startup

BEGIN, END = "<!-- begin -->", "<!-- end -->"


class CaseError(Exception):
    pass


def test_the_text_replaces_what_lies_between_the_markers(tmp_path):
    path = tmp_path / "page.md"
    path.write_text(f"# Page\n\n{BEGIN}\nold\n{END}\nafter\n")
    document.insert(path, BEGIN, END, "new\n", CaseError)
    assert path.read_text() == f"# Page\n\n{BEGIN}\nnew\n{END}\nafter\n"


@pytest.mark.parametrize("text", ["# Page\n", f"{BEGIN}\n", f"{END}\n{BEGIN}\n", f"{BEGIN}\n{BEGIN}\n{END}\n",
                                  f"{BEGIN}\n{END}\n{END}\n"])
def test_missing_repeated_or_reversed_markers_fail(tmp_path, text):
    path = tmp_path / "page.md"
    path.write_text(text)
    with pytest.raises(CaseError, match="needs one"):
        document.insert(path, BEGIN, END, "new\n", CaseError)
    assert path.read_text() == text


def test_a_missing_document_fails(tmp_path):
    with pytest.raises(CaseError, match="no such document"):
        document.insert(tmp_path / "none.md", BEGIN, END, "new\n", CaseError)


@pytest.mark.parametrize("page, begin, end", [(ROOT / "doc" / "sky130" / "sizing.md", evaluation.BEGIN, evaluation.END),
                                              (startup.DOCUMENT, startup.BEGIN, startup.END)])
def test_the_committed_documents_hold_their_markers(page, begin, end):
    text = page.read_text()
    assert text.count(begin) == 1 and text.count(end) == 1 and text.index(begin) < text.index(end)
