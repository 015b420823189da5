"""Results table of the README from a sign-off run"""

import argparse
import sys
from pathlib import Path

BEGIN = "<!-- results: written by scripts/readme_results.py from a signoff run; do not edit -->"
END = "<!-- end of results -->"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="readme_results")
    parser.add_argument("tables", nargs="+",
                        help="spec/table.md of each configuration's signoff run, in the order to print")
    parser.add_argument("--run", required=True, help="words naming the run: command, date, commit")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)

    # read each table and check its header; the first keeps its header and rule, the
    # others give their rows only
    lines = []
    for name in args.tables:
        path = Path(name)
        if not path.is_file():
            print(f"readme_results: {name} does not exist", file=sys.stderr)
            return 1
        rows = path.read_text().strip().splitlines()
        if len(rows) < 3 or not rows[0].startswith("| Row | Limit | Worst |") or not rows[1].startswith("|---"):
            print(f"readme_results: {name} is not a signoff spec table", file=sys.stderr)
            return 1
        if lines and rows[0] != lines[0]:
            print(f"readme_results: {name} has other columns than {args.tables[0]}", file=sys.stderr)
            return 1
        lines.extend(rows if not lines else rows[2:])
    table = "\n".join(lines)

    # replace the block between the markers
    readme = Path(args.readme).read_text()
    if readme.count(BEGIN) != 1 or readme.count(END) != 1:
        print(f"readme_results: {args.readme} needs exactly one pair of result markers", file=sys.stderr)
        return 1
    head, rest = readme.split(BEGIN)
    _, tail = rest.split(END)
    block = f"{BEGIN}\nFrom {args.run}.\n\n{table}\n{END}"
    Path(args.readme).write_text(head + block + tail)
    print(f"readme_results: wrote {table.count(chr(10)) - 1} rows into {args.readme}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
