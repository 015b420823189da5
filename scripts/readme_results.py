"""Results table of the README from a sign-off run"""

import argparse
import sys
from pathlib import Path

BEGIN = "<!-- results: written by scripts/readme_results.py from a signoff run; do not edit -->"
END = "<!-- end of results -->"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="readme_results")
    parser.add_argument("table", help="spec/table.md of a signoff run")
    parser.add_argument("--run", required=True, help="words naming the run: command, date, commit")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)

    # read the table and check its header
    table = Path(args.table).read_text().strip()
    if not table.startswith("| Row | Limit | Worst |"):
        print(f"readme_results: {args.table} is not a signoff spec table", file=sys.stderr)
        return 1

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
