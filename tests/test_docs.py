# ---------------------------------------------------------------------------
# test_docs.py : every document parses without a docutils warning
# ---------------------------------------------------------------------------
import io
from pathlib import Path

import docutils.core
import docutils.utils
import pytest

ROOT = Path(__file__).resolve().parent.parent
DOCUMENTS = sorted((ROOT / "doc").rglob("*.rst"))


def parse(text, source="case.rst"):
    messages = io.StringIO()
    docutils.core.publish_doctree(
        text,
        source_path=source,
        settings_overrides={"report_level": 2, "halt_level": 5, "warning_stream": messages},
    )
    return messages.getvalue()


def test_documents_exist():
    assert DOCUMENTS, "doc/ holds no .rst file"


@pytest.mark.parametrize("path", DOCUMENTS, ids=lambda path: path.name)
def test_document_parses_cleanly(path):
    messages = parse(path.read_text(), str(path))
    assert not messages, messages


def test_short_title_adornment_is_caught():
    assert "Title underline too short" in parse("A long title\n=====\n\nText.\n")


def test_clean_text_passes():
    assert parse("A title\n=======\n\nText.\n") == ""
