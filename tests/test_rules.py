"""Rule table against the deck"""

import subprocess
import sys
from pathlib import Path

import pytest

from icdualrail.rules import TABLE, RuleError, RuleTable
from rules import generate

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "rules" / "generate.py"


@pytest.fixture(scope="module")
def deck():
    return generate.deck_dir()


def run_check(table):
    """Run the check command on a table and return the finished process."""
    print(f"rules: running generate.py --check --table {table.name}")
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--check", "--table", str(table)],
        capture_output=True, text=True, timeout=120,
    )
    print(result.stdout + result.stderr, end="")
    return result


def edited_value(text, name, delta):
    """Return the table text with the value of one rule moved by delta."""
    lines = text.splitlines(keepends=True)
    start = lines.index(f'[rule."{name}"]\n')
    for number in range(start + 1, len(lines)):
        if lines[number].startswith("value = "):
            old = float(lines[number].split("=", 1)[1])
            lines[number] = f"value = {round(old + delta, 6)}\n"
            return "".join(lines)
    raise AssertionError(f"{name} has no value line")


def without_rule(text, name):
    """Return the table text without the entry of one rule."""
    lines = text.splitlines(keepends=True)
    start = lines.index(f'[rule."{name}"]\n')
    end = lines.index("\n", start)
    return "".join(lines[:start] + lines[end + 1:])


def test_committed_table_matches_deck(deck):
    print(f"rules: comparing {TABLE.name} with the deck")
    mismatches = generate.compare(TABLE, deck)
    for line in mismatches:
        print(f"rules: mismatch {line}")
    assert mismatches == []

    # regenerate in memory
    print("rules: regenerating the table in memory")
    assert generate.render(generate.read_deck(deck)) == TABLE.read_text()

    # run the command
    result = run_check(TABLE)
    assert result.returncode == 0


@pytest.mark.parametrize("name", ["Act.a", "M1.c", "nmosi.b", "LU.b"])
def test_one_grid_step_is_named(tmp_path, deck, name):
    table = RuleTable()
    copy = tmp_path / "sg13g2.toml"
    copy.write_text(edited_value(TABLE.read_text(), name, table.grid))
    print(f"rules: moved {name} by one grid step in {copy.name}")

    mismatches = generate.compare(copy, deck)
    print("\n".join(mismatches))
    assert len(mismatches) == 1
    assert mismatches[0].startswith(f"{name}: ")

    # run the command
    result = run_check(copy)
    assert result.returncode != 0
    assert f"mismatch {name}: " in result.stdout


def test_removed_rule_fails(tmp_path, deck):
    copy = tmp_path / "sg13g2.toml"
    copy.write_text(without_rule(TABLE.read_text(), "Cnt.g2"))
    print(f"rules: removed Cnt.g2 from {copy.name}")

    mismatches = generate.compare(copy, deck)
    print("\n".join(mismatches))
    assert mismatches == [mismatches[0]]
    assert mismatches[0].startswith("Cnt.g2: missing from the table")

    result = run_check(copy)
    assert result.returncode != 0
    assert "mismatch Cnt.g2: " in result.stdout


def test_unknown_rule_fails(tmp_path, deck):
    copy = tmp_path / "sg13g2.toml"
    extra = '[rule."Act.z"]\nvalue = 0.2\nsource = "sg13g2_tech_default.json:Act_z"\nabout = "nothing"\n'
    copy.write_text(TABLE.read_text() + extra)
    print(f"rules: added Act.z to {copy.name}")

    mismatches = generate.compare(copy, deck)
    print("\n".join(mismatches))
    assert len(mismatches) == 1
    assert mismatches[0].startswith("Act.z: ")


@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_unreadable_table_fails(tmp_path, deck, case):
    copy = tmp_path / "sg13g2.toml"
    if case == "garbled":
        copy.write_text(TABLE.read_text().replace('[rule."M1.b"]', '[rule."M1.b"', 1))
    print(f"rules: checking a {case} table")

    with pytest.raises(ValueError, match=case):
        generate.compare(copy, deck)

    # run the command
    result = run_check(copy)
    assert result.returncode != 0
    assert result.stdout.count("\n") == 1
    assert len(result.stderr.strip().splitlines()) == 1
    assert case in result.stderr


@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_rule_table_rejects_unreadable_file(tmp_path, case):
    path = tmp_path / "sg13g2.toml"
    if case == "garbled":
        path.write_text("grid = 0.005\n[rule.\"M1.a\"\nvalue = 0.16\n")
    print(f"rules: loading a {case} table")
    with pytest.raises(RuleError, match=case):
        RuleTable(path)
