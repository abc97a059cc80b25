import sys

from . import TrimError, trim_code


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: python3 -m trim VOLTS [CODE_READ]", file=sys.stderr)
        return 2
    try:
        code = trim_code(argv[0], int(argv[1]) if len(argv) == 2 else 32)
    except (TrimError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(code)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
