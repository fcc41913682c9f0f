"""The reference paper's Table 2, found through ../shared/references/INDEX.md by its title:
read whole from the copied text; a missing index entry, document, section or row, and a row
that cannot be read, each fail with one line naming the document and the section."""
from __future__ import annotations

import shutil

import pytest

from ufabench import paper


def test_table2_is_read_from_the_document_the_index_names():
    rows = paper.table2()
    assert sorted(rows) == sorted(paper.TOPOLOGY.values())
    ss = rows["ss16t"]
    assert (ss["power_uW"], ss["delay_ns"], ss["pdp_printed_fJ"], ss["fmax_GHz"]) == (63, 0.56, 36.5, 1.72)
    assert ss["pdp_recomputed_fJ"] == 35.3          # 63 uW x 0.56 ns, not the printed 36.5
    assert rows["cmos28"]["power_uW"] == 161 and rows["serf"]["delay_ns"] == 0.63


@pytest.fixture
def refs(tmp_path):
    dst = tmp_path / "references"
    shutil.copytree(paper.REFERENCES, dst)
    doc = paper.document(dst / "INDEX.md")
    return dst / "INDEX.md", doc


def test_a_missing_document_or_index_entry_fails_naming_it(refs):
    index, doc = refs
    doc.unlink()
    with pytest.raises(paper.PaperError, match=f"'{paper.TITLE}': INDEX.md lists it as {doc.name}"):
        paper.table2(index)
    index.write_text(index.read_text().replace(paper.TITLE, "Another paper"))
    with pytest.raises(paper.PaperError, match="lists no document titled"):
        paper.table2(index)
    index.unlink()
    with pytest.raises(paper.PaperError, match="reference index .* is missing"):
        paper.table2(index)


def test_a_missing_section_a_missing_row_or_a_garbled_row_fails(refs):
    index, doc = refs
    text = doc.read_text()
    doc.write_text(text.replace(" Table 2: Simulation", " Table two: Simulation"))
    with pytest.raises(paper.PaperError, match="section 'Table 2'.*no such section"):
        paper.table2(index)
    doc.write_text(text.replace("MB12T 72 0.79 56.8 1.27\n", ""))
    with pytest.raises(paper.PaperError, match="no row for MB12T"):
        paper.table2(index)
    doc.write_text(text.replace("MB12T 72 0.79 56.8 1.27", "MB12T 72 0.79 five 1.27"))
    with pytest.raises(paper.PaperError, match="cannot read the row 'MB12T 72 0.79 five 1.27'"):
        paper.table2(index)
