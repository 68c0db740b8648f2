# Route table of the documents against the drawn core

from pathlib import Path

import pytest

from crowbar_pad import current_check, route_table

ROOT = Path(__file__).resolve().parents[1]
CORE_GDS = ROOT / "build" / "layout" / "crowbar_pad_core.gds"
TABLE = "layout/stress_paths.toml"


def block(text):
    start = text.index(route_table.START) + len(route_table.START) + 1
    return text[start:text.index(route_table.END)]


def test_documents_carry_the_checked_table():
    if not CORE_GDS.is_file():
        pytest.fail(f"no core layout at {CORE_GDS}; run make layout first")
    drawing, results, figures, reference = current_check.check(CORE_GDS, ROOT / TABLE)
    table = current_check.markdown(drawing, TABLE, results, figures, reference)
    document = ROOT / "doc" / "datasheet.md"
    print(f"comparing the route table of {document.name}")
    assert block(document.read_text()).rstrip() == table.rstrip(), f"{document.name}: run make routes"


def test_insert_replaces_the_block():
    text = f"intro\n{route_table.START}\nold\n{route_table.END}\nrest\n"
    assert route_table.insert(text, "| new |\n") == f"intro\n{route_table.START}\n| new |\n{route_table.END}\nrest\n"


def test_document_without_markers_fails():
    with pytest.raises(ValueError):
        route_table.insert("no table here\n", "| new |\n")
