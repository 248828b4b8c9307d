"""The hardening deck on one built cell: python3 benches/hardening.py NAME"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from crivet import check, project  # noqa: E402


def main(argv):
    if len(argv) != 1:
        print("usage: python3 benches/hardening.py NAME", file=sys.stderr)
        return 2
    root = project.find(Path(__file__).resolve().parent)
    try:
        if not check.storage_nodes(root, argv[0]):
            # nothing to judge, which is neither a pass nor a failure of the cell
            print(check.no_storage(argv[0]))
            return 0
        passed, lines, _report = check.harden(root, argv[0])
    except check.CheckError as error:
        print(f"HARDENING ERROR {error}")
        return 1
    print("\n".join(lines))
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[1].isdigit() and int(words[1]) > 0:
            print(f"violated: {words[0]}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
