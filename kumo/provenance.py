"""The commit that a printed figure names."""

import subprocess


def commit():
    """HEAD's short hash, marked where the working tree differs from it, new files included."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")
