"""The commit that a plot's title names."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


class TitleError(RuntimeError):
    pass


def commit(root=ROOT):
    """Short hash of HEAD, marked when tracked files outside doc/plots differ from it.

    The plots themselves are left out, because a target that draws two plots would otherwise mark the
    second one. A plot drawn later from a recorded run names that run's commit instead, given as
    GERSPAN_RUN_COMMIT and checked to be a commit of this repository.
    """
    given = os.environ.get("GERSPAN_RUN_COMMIT")
    if given is not None:
        if not re.fullmatch(r"[0-9a-f]{7,40}", given):
            raise TitleError(f"GERSPAN_RUN_COMMIT={given!r} is not a commit hash")
        known = subprocess.run(["git", "rev-parse", "--short", "--verify", "--quiet", f"{given}^{{commit}}"],
                               cwd=root, capture_output=True, text=True)
        if known.returncode or not known.stdout.strip():
            raise TitleError(f"GERSPAN_RUN_COMMIT={given} is no commit of {root}")
        return known.stdout.strip()
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode or not head.stdout.strip():
        raise TitleError(f"no git commit at {root}: {head.stderr.strip()}")
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/plots"],
                            cwd=root, capture_output=True, text=True)
    if status.returncode:
        raise TitleError(f"git status failed at {root}: {status.stderr.strip()}")
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")
