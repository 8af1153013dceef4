import subprocess

import pytest

from gerspan import plot_title


def git(folder, *arguments):
    return subprocess.run(["git", *arguments], cwd=folder, check=True, capture_output=True, text=True).stdout


@pytest.fixture
def repository(tmp_path):
    git(tmp_path, "init", "-q")
    git(tmp_path, "config", "user.email", "bench@example.com")
    git(tmp_path, "config", "user.name", "bench")
    (tmp_path / "doc" / "plots").mkdir(parents=True)
    (tmp_path / "deck.cir").write_text("* deck\n")
    (tmp_path / "doc" / "plots" / "lock.png").write_text("old")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    return tmp_path


def test_clean_tree_gives_the_short_hash(repository):
    assert plot_title.commit(repository) == git(repository, "rev-parse", "--short", "HEAD").strip()


def test_changed_source_is_marked(repository):
    (repository / "deck.cir").write_text("* changed\n")
    assert plot_title.commit(repository).endswith(" with uncommitted changes")


def test_redrawn_plot_is_not_marked(repository):
    (repository / "doc" / "plots" / "lock.png").write_text("new")
    assert " " not in plot_title.commit(repository)


def test_outside_a_repository_fails(tmp_path):
    with pytest.raises(plot_title.TitleError):
        plot_title.commit(tmp_path)


def test_recorded_run_names_its_own_commit(repository, monkeypatch):
    first = git(repository, "rev-parse", "--short", "HEAD").strip()
    (repository / "deck.cir").write_text("* changed\n")
    git(repository, "commit", "-q", "-am", "second")
    monkeypatch.setenv("GERSPAN_RUN_COMMIT", first)
    assert plot_title.commit(repository) == first


@pytest.mark.parametrize("given", ["nokit", "0000000"])
def test_recorded_run_with_a_garbled_or_unknown_commit_fails(repository, monkeypatch, given):
    monkeypatch.setenv("GERSPAN_RUN_COMMIT", given)
    with pytest.raises(plot_title.TitleError):
        plot_title.commit(repository)
