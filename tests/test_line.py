"""Known answers for the line bench's deck pieces."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import line  # noqa: E402
from benchcommon import BenchError  # noqa: E402


def test_save_lines_keep_each_vector_once_in_order():
    vectors = [f"v(tap{k})" for k in range(10)] + ["v(tap3)"]
    lines = line.save_lines(vectors)
    assert lines == [".save " + " ".join(f"v(tap{k})" for k in range(8)), ".save v(tap8) v(tap9)"]


def test_save_lines_without_a_vector_fail():
    with pytest.raises(BenchError):
        line.save_lines([])


def test_deck_saves_what_it_writes_and_what_stops_it(tmp_path):
    deck = tmp_path / "chain.sp"
    line.write_deck(deck, ["line bench: chain", "vsupply vdd 0 0.7"], 1e-9, ["v(tap0)", "v(tap1)"], done=["tap11"])
    text = deck.read_text().splitlines()
    saved = [entry for entry in text if entry.startswith(".save")]
    assert saved == [".save v(tap0) v(tap1) v(tap11)"]
    assert text.index(saved[0]) < next(k for k, entry in enumerate(text) if entry.startswith(".tran"))
    assert "wrdata chain.txt v(tap0) v(tap1)" in text
