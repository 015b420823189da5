"""The README's results table, from one or more signoff spec tables"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import readme_results  # noqa: E402

HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
README = ("# x\n\nbefore\n\n" + readme_results.BEGIN + "\nold\n" + readme_results.END + "\n\nafter\n")


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_two_tables_give_one_header_and_every_row_in_order(tmp_path):
    first = write(tmp_path, "a.md", HEAD + "| A | at most 1 | 2 | V | tt | 1 | 2 | missed |\n")
    second = write(tmp_path, "b.md", HEAD + "| B | at least 3 | 4 | V | slow | 4 | 6 | met |\n")
    readme = write(tmp_path, "README.md", README)
    assert readme_results.main([second, first, "--run", "run X", "--readme", readme]) == 0
    text = Path(readme).read_text()
    assert text.count("| Row | Limit | Worst |") == 1
    assert text.index("| B |") < text.index("| A |")
    assert "From run X." in text and "old" not in text
    assert text.startswith("# x\n\nbefore") and text.endswith("after\n")


@pytest.mark.parametrize("second", [None, "| Row | Limit |\n| A | 1 |\n"], ids=["missing", "garbled"])
def test_a_missing_or_garbled_table_fails_and_leaves_the_readme(tmp_path, second):
    first = write(tmp_path, "a.md", HEAD + "| A | at most 1 | 2 | V | tt | 1 | 2 | missed |\n")
    other = str(tmp_path / "none.md") if second is None else write(tmp_path, "b.md", second)
    readme = write(tmp_path, "README.md", README)
    assert readme_results.main([first, other, "--run", "r", "--readme", readme]) == 1
    assert Path(readme).read_text() == README


def test_tables_with_other_columns_fail(tmp_path):
    first = write(tmp_path, "a.md", HEAD + "| A | at most 1 | 2 | V | tt | 1 | 2 | missed |\n")
    other = write(tmp_path, "b.md", "| Row | Limit | Worst | Unit | tt | Status |\n|---|---|---|---|---|---|\n| B | 1 | 1 | V | 1 | met |\n")
    readme = write(tmp_path, "README.md", README)
    assert readme_results.main([first, other, "--run", "r", "--readme", readme]) == 1
