import subprocess


class RevisionError(Exception):
    pass


def revision(root, paths=()):
    """Short commit of HEAD, and whether the tree (or the given paths in it) has uncommitted changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0 or not head.stdout.strip():
        raise RevisionError("git rev-parse found no commit")
    status = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=root, capture_output=True,
                            text=True)
    if status.returncode != 0:
        raise RevisionError("git status failed")
    return head.stdout.strip(), bool(status.stdout.strip())
