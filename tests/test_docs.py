"""Runs named in the documents"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COMMIT = re.compile(r"(?<![\w.])(?=[0-9a-f]*[0-9])(?=[0-9a-f]*[a-f])[0-9a-f]{7,40}(?![\w])")


def cited_commits(text):
    return sorted(set(COMMIT.findall(text)))


def unknown_commits(text, repository=ROOT):
    unknown = []
    for name in cited_commits(text):
        done = subprocess.run(["git", "cat-file", "-e", f"{name}^{{commit}}"], cwd=repository, capture_output=True)
        if done.returncode != 0:
            unknown.append(name)
    return unknown


def test_commit_names_are_found():
    text = "rerun at 8b2fb16, older runs at commit 531b0e6 (``signoff run``), a width of 0.3 um, ff and face"
    assert cited_commits(text) == ["531b0e6", "8b2fb16"]


def test_made_up_commit_is_unknown():
    assert unknown_commits("figures of commit 8b2fb16 and of 0123abc") == ["0123abc"]
    assert unknown_commits("figures of commit 0123abc and of 8b2fb16") == ["0123abc"]


def test_every_cited_commit_exists():
    pages = sorted((ROOT / "doc").glob("*.rst"))
    assert pages
    for page in pages:
        text = page.read_text()
        print(f"{page.name}: commits {', '.join(cited_commits(text)) or 'none'}")
        assert not unknown_commits(text), f"{page.name} names commits that are not in the history"
