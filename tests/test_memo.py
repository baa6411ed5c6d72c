"""The memo's key follows the content of a deck and of every file it names, not their paths."""

import pytest

from ulutaps import memo
from ulutaps.waveform import MeasurementError


@pytest.fixture(autouse=True)
def no_version(monkeypatch):
    monkeypatch.setattr(memo, "version", lambda: "ngspice-test")


def tree(base, cell_text, model_text="model A"):
    base.mkdir(parents=True)
    (base / "model.lib").write_text(model_text)
    (base / "cells.spice").write_text(f".include \"{base / 'model.lib'}\"\n{cell_text}\n")
    deck = base / "run" / "line.sp"
    deck.parent.mkdir()
    deck.write_text(f"* title\n.include \"{base / 'cells.spice'}\"\nv1 a 0 1\n.end\n")
    return deck


def test_same_content_in_other_folders_gives_the_same_key(tmp_path):
    assert memo.key(tree(tmp_path / "one", "r1 a 0 1k"), {}) == memo.key(tree(tmp_path / "two", "r1 a 0 1k"), {})


def test_a_changed_include_changes_the_key(tmp_path):
    assert memo.key(tree(tmp_path / "one", "r1 a 0 1k"), {}) != memo.key(tree(tmp_path / "two", "r1 a 0 2k"), {})


def test_a_change_two_includes_deep_changes_the_key(tmp_path):
    first = memo.key(tree(tmp_path / "one", "r1 a 0 1k", "model A"), {})
    assert first != memo.key(tree(tmp_path / "two", "r1 a 0 1k", "model B"), {})


def test_a_changed_deck_changes_the_key(tmp_path):
    deck = tree(tmp_path / "one", "r1 a 0 1k")
    first = memo.key(deck, {})
    deck.write_text(deck.read_text().replace("v1 a 0 1", "v1 a 0 2"))
    assert memo.key(deck, {}) != first


@pytest.mark.parametrize("line, name", [("v1 a 0 pwl file=tap0.txt", "tap0.txt"),
                                        ('.model stimulus d_source input_file="stimulus.txt"', "stimulus.txt")])
def test_a_file_beside_the_deck_counts_by_content(tmp_path, line, name):
    deck = tree(tmp_path / "one", "r1 a 0 1k")
    deck.write_text(deck.read_text().replace("v1 a 0 1", line))
    (deck.parent / name).write_text("0 0 1 1")
    first = memo.key(deck, {})
    (deck.parent / name).write_text("0 0 1 2")
    assert memo.key(deck, {}) != first


def test_a_file_that_the_run_writes_does_not_count(tmp_path):
    deck = tree(tmp_path / "one", "r1 a 0 1k")
    deck.write_text(deck.read_text().replace(".end", ".control\nrun\nwrdata line.txt v(a)\n.endc\n.end"))
    first = memo.key(deck, {})
    (deck.parent / "line.txt").write_text("an earlier run's waveform")
    assert memo.key(deck, {}) == first


def test_the_start_up_file_counts(tmp_path):
    deck = tree(tmp_path / "one", "r1 a 0 1k")
    start = tmp_path / "init"
    start.mkdir()
    (start / ".spiceinit").write_text("set num_threads=1\n")
    first = memo.key(deck, {"SPICE_USERINIT_DIR": str(start)})
    (start / ".spiceinit").write_text("set num_threads=2\n")
    assert memo.key(deck, {"SPICE_USERINIT_DIR": str(start)}) != first


def test_a_file_that_includes_itself_fails(tmp_path):
    loop = tmp_path / "loop.spice"
    loop.write_text(f".include \"{loop}\"\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(f".include \"{loop}\"\n")
    with pytest.raises(MeasurementError):
        memo.key(deck, {})


def test_outputs_come_back_where_the_deck_is(tmp_path):
    first = tmp_path / "first"
    first.mkdir()
    (first / "deck.sp").write_text("deck")
    since = 0.0
    (first / "line.txt").write_text("waveform")
    entry = memo.Entry(tmp_path / "memo", "ab" * 32)
    with memo.Held(entry):
        assert not entry.found()
        entry.store(memo.outputs(first, since, first / "deck.sp", first / "deck.log"), "the log", 12.5)
    second = tmp_path / "second"
    second.mkdir()
    with memo.Held(entry):
        assert entry.found()
        text, cpu = entry.restore(second, second / "deck.log")
    assert (text, cpu) == ("the log", 12.5)
    assert (second / "line.txt").read_text() == "waveform"
    assert (second / "deck.log").read_text() == "the log"


def test_off_turns_the_memo_off(tmp_path):
    assert memo.folder({"ULUTAPS_MEMO": "off"}) is None
    assert memo.folder({"ULUTAPS_MEMO": str(tmp_path)}) == tmp_path


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(MeasurementError):
        memo.key(tmp_path / "absent.sp", {})


def test_a_second_run_of_the_same_deck_takes_the_first_ones_outputs(tmp_path, monkeypatch):
    monkeypatch.setenv("ULUTAPS_MEMO", str(tmp_path / "memo"))
    calls = []

    def simulate(folder):
        def run():
            calls.append(folder)
            (folder / "wave.txt").write_text(f"from {folder.name}")
            return "log text", 3.0
        return run

    results = []
    for name in ("first", "second"):
        deck = tree(tmp_path / name, "r1 a 0 1k")
        results.append(memo.cached(deck, deck.parent / "line.log", simulate(deck.parent)))
    assert len(calls) == 1
    assert results == [("log text", 3.0), ("log text", 0.0)]
    assert (tmp_path / "second" / "run" / "wave.txt").read_text() == "from run"
