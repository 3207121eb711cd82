"""The project's own check of `signoff/pending` (knetra/pending.py) on small case files."""

from pathlib import Path

import pytest

from knetra import pending

CASES = Path(__file__).parent / "cases" / "pending"
PROJECT_PENDING = Path(__file__).parent.parent / "signoff" / "pending"


def problems_of(case_name: str) -> list[str]:
    return pending.check(CASES / case_name)


def test_rows_just_outside_the_accuracy_set_pass():
    assert problems_of("good.pending") == []


def test_main_returns_0_and_prints_a_summary_on_a_clean_list(capsys):
    assert pending.main([str(CASES / "good.pending")]) == 0
    out_lines = capsys.readouterr().out.splitlines()
    assert len(out_lines) == 1
    assert "5 row(s)" in out_lines[0]


def test_an_arcs_row_fails_with_file_and_line():
    problems = problems_of("accuracy_arcs.pending")
    assert len(problems) == 1
    assert "accuracy_arcs.pending:1:" in problems[0]
    assert "accuracy row" in problems[0]


def test_each_accuracy_form_fails():
    problems = problems_of("accuracy_each.pending")
    failed_lines = sorted(int(problem.split(":")[1]) for problem in problems)
    assert failed_lines == list(range(1, 11))
    assert all("accuracy row" in problem for problem in problems)


@pytest.mark.parametrize("case_name", ["wildcard_arcs.pending", "wildcard_check.pending"])
def test_a_wildcard_covering_arcs_fails(case_name):
    problems = problems_of(case_name)
    assert len(problems) == 1
    assert "arcs" in problems[0]


@pytest.mark.parametrize(
    ("case_name", "what"),
    [("no_reason.pending", "no reason"), ("two_word_reason.pending", "under 3 words")],
)
def test_a_row_without_a_three_word_reason_fails(case_name, what):
    problems = problems_of(case_name)
    assert len(problems) == 1
    assert "garbled row" in problems[0] and what in problems[0]


def test_a_garbled_key_fails():
    problems = problems_of("garbled_key.pending")
    assert len(problems) == 3
    assert "without a colon" in problems[0]
    assert "characters outside" in problems[1]
    assert "empty field" in problems[2]


def test_a_duplicate_key_fails():
    problems = problems_of("duplicate.pending")
    assert len(problems) == 1
    assert "duplicate.pending:3:" in problems[0] and "first on line 1" in problems[0]


def test_a_missing_file_fails(capsys):
    missing = CASES / "no_such_file.pending"
    assert len(pending.check(missing)) == 1
    assert pending.main([str(missing)]) == 1
    assert "no_such_file.pending" in capsys.readouterr().out


def test_the_project_pending_list_passes():
    assert pending.check(PROJECT_PENDING) == []


def test_review_table_and_pending_rows_agree():
    """doc/design_review.rst names DR-1 to DR-42 once each; an id whose cover is a pending row has exactly that
    row in signoff/pending, and every brief:review:DR-N row of signoff/pending is named so in the table."""
    import re
    text = Path("doc/design_review.rst").read_text()
    ids = re.findall(r"^   \* - (DR-\d+)$", text, re.M)
    assert ids == [f"DR-{n}" for n in range(1, 43)]
    named = set(re.findall(r"``brief:review:(DR-\d+)``", text))
    rows = {line.split()[0].removeprefix("brief:review:") for line in Path("signoff/pending").read_text().splitlines()
            if line.startswith("brief:review:")}
    assert named == rows
    assert not [line for line in Path("signoff/pending").read_text().splitlines() if line.startswith("brief:review2:")]
