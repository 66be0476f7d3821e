"""Command line of the template measurement in sg13seq.kitcell.

Run plainly, it prints the fresh values in the rule table's own form. With --check it
also compares every table entry with them. It exits with 2 where an entry can't be
measured and with 1 where a measured value disagrees with the table.
"""

import argparse
import sys
from pathlib import Path

from sg13seq import kitcell, rules

RULES_FILE = rules.RULES_FILE


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the row template from the kit's cells.")
    parser.add_argument("--check", action="store_true",
                        help="compare the [template] table with fresh measurements")
    parser.add_argument("--rules", type=Path, default=RULES_FILE, help="the rule table to read")
    args = parser.parse_args(argv)

    try:
        data = kitcell.read_table(args.rules)
        results = kitcell.measure_template(data)
    except rules.RulesError as error:
        print(f"measure_kit: {error}", file=sys.stderr)
        return 2

    for key, measured in results.items():
        if measured.reason is None:
            print(f"{key} = {{ value = {measured.value:g}, {measured.source} }}")

    unmeasured = [f"{key}: {measured.reason}" for key, measured in results.items() if measured.reason]
    for problem in unmeasured:
        print(f"measure_kit: {problem}", file=sys.stderr)
    if unmeasured:
        return 2

    problems = kitcell.template_problems(data, results, compare=args.check)
    for problem in problems:
        print(f"measure_kit: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
