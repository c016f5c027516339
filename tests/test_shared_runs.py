# ---------------------------------------------------------------------------
# test_shared_runs.py   runs shared between the benches of one sign-off run
# ---------------------------------------------------------------------------

import os

import pytest

import pd_common as pd


def bench_folder(root, name, cells_text):
    """A bench folder as signoff lays it out, with its own header and cells."""
    folder = root / "spec" / name / "tt"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.2\n")
    (folder / "cells.spice").write_text(f"* The cells of bench {name}\n{cells_text}")
    return folder


def deck(folder, body="r1 a 0 1k\n"):
    return f"title\n.include {folder}/header.spice\n.include {folder}/cells.spice\n{body}"


CELLS = ".subckt el_x a b\nr1 a b 1k\n.ends\n"


def test_same_contents_under_other_paths_share_a_key(tmp_path):
    first = bench_folder(tmp_path, "lock", CELLS)
    second = bench_folder(tmp_path, "model", CELLS)
    assert pd.deck_key(deck(first)) == pd.deck_key(deck(second))


def test_a_changed_cell_or_deck_gives_another_key(tmp_path):
    first = bench_folder(tmp_path, "lock", CELLS)
    patched = bench_folder(tmp_path, "model", CELLS.replace("1k", "2k"))
    assert pd.deck_key(deck(first)) != pd.deck_key(deck(patched))
    assert pd.deck_key(deck(first)) != pd.deck_key(deck(first, "r1 a 0 2k\n"))


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(pd.BenchError):
        pd.deck_key(f"title\n.include {tmp_path}/absent.spice\n")


def test_the_run_root_is_the_folder_with_the_mark(tmp_path):
    folder = bench_folder(tmp_path, "lock", CELLS)
    assert pd.run_root(folder) is None
    (tmp_path / ".signoff").write_text("")
    assert pd.run_root(folder) == tmp_path


def test_a_stored_run_is_restored_with_a_note(tmp_path):
    source = tmp_path / "a"
    target = tmp_path / "b"
    source.mkdir()
    target.mkdir()
    (source / "old.txt").write_text("before")
    before = pd.folder_state(source)
    (source / "run.log").write_text("log")
    (source / "out.txt").write_text("1 2\n")
    cached = pd.CachedRun(tmp_path / "store")
    assert not cached.restore(target, "run")
    cached.save(source, before)
    assert cached.restore(target, "run")
    assert (target / "out.txt").read_text() == "1 2\n"
    assert (target / "run.log").read_text() == "log"
    assert not (target / "old.txt").exists()
    assert str(source) in (target / "shared_runs.txt").read_text()


def test_bench_run_runs_once_and_shares(tmp_path, monkeypatch):
    (tmp_path / ".signoff").write_text("")
    folders = [bench_folder(tmp_path, name, CELLS) for name in ("lock", "model")]
    calls = []

    def simulate(self, deck_path):
        calls.append(deck_path)
        (deck_path.parent / "out.txt").write_text("0 1\n")
        deck_path.with_suffix(".log").write_text("ran\n")
        return "ran\n"

    monkeypatch.setattr(pd.Bench, "simulate", simulate)
    for folder in folders:
        bench = pd.Bench.__new__(pd.Bench)
        bench.folder = folder
        assert bench.run("step", deck(folder).splitlines()) == "ran\n"
        assert (folder / "out.txt").read_text() == "0 1\n"
    assert calls == [folders[0] / "step.sp"]
    assert os.path.exists(folders[1] / "shared_runs.txt")
