"""Command line of the template measurement in sg13seq.kitcell.

Run plainly, it prints the fresh values in the rule table's own form. With --check it
compares every table entry with them and exits non-zero on any disagreement or on
anything it can't measure.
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
        return 1

    for key, measured in results.items():
        if measured.reason is None:
            print(f"{key} = {{ value = {measured.value:g}, {measured.source} }}")

    problems = kitcell.template_problems(data, results, compare=args.check)
    for problem in problems:
        print(f"measure_kit: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
