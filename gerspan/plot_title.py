"""The commit that a plot's title names."""

import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


class TitleError(RuntimeError):
    pass


def commit(root=ROOT):
    """Short hash of HEAD, marked when tracked files outside doc/plots differ from it.

    The plots themselves are left out, because a target that draws two plots would otherwise mark the
    second one.
    """
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode or not head.stdout.strip():
        raise TitleError(f"no git commit at {root}: {head.stderr.strip()}")
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/plots"],
                            cwd=root, capture_output=True, text=True)
    if status.returncode:
        raise TitleError(f"git status failed at {root}: {status.stderr.strip()}")
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")
