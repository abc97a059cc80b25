import argparse
import csv
import io
import re
import sys

from . import BATH_LIMIT_DEGC, NC_MAX, NC_MIN, TRIM_DEGC, TrimError, check_bath, trim_code, trim_count

FIELDS = ("die", "code_read")
READINGS = {"reading_mv": "analog", "count": "digital"}
BATH_FIELD = "bath_degc"
WHOLE_NUMBER = re.compile(r"[0-9]+")

USAGE_EXIT = 2
REFUSED_EXIT = 1


class FileError(Exception):
    """The readings file cannot be used at all."""


def parser():
    command = argparse.ArgumentParser(
        prog="python3 -m trim",
        description="Trim codes of the analog and the digital mode from the readings taken in the bath.",
        epilog=f"READINGS is a CSV file with the header {','.join(FIELDS)}, one or both of reading_mv and count, "
               f"and optionally {BATH_FIELD}. reading_mv is the four-state-averaged VOUTP - VOUTN in mV and count "
               f"the digital mode's count of Nc periods (--nc), each taken with the die at code_read (0 to 63). "
               f"Each row is trimmed against the nominal transfer at its own {BATH_FIELD} if the file has that "
               f"column, else at --bath, which must lie within {BATH_LIMIT_DEGC:g} C of {TRIM_DEGC} C. "
               f"A reading exactly half a step between two codes takes the higher one. A file may begin with a "
               f"UTF-8 byte-order mark. The codes go out as CSV with the header die,mode,code, one row for each "
               f"mode read (analog or digital). Every refused row is named on stderr, and "
               f"the exit status is 0 when every row was trimmed, {REFUSED_EXIT} when a row was refused (the "
               f"codes of the others are still written) and {USAGE_EXIT} when the command or the file cannot be used.")
    command.add_argument("readings", metavar="READINGS", help="CSV file of die readings")
    command.add_argument("--bath", metavar="DEGC", help="bath temperature measured at trim, in C")
    command.add_argument("--nc", metavar="PERIODS", help=f"periods of each count, {NC_MIN} to {NC_MAX}")
    command.add_argument("-o", "--output", metavar="CODES", help="CSV file of codes to write (default: stdout)")
    return command


def read_table(path):
    """Header and (line number, fields) of each row that is not blank."""
    try:
        with open(path, newline="", encoding="utf-8-sig") as source:
            text = source.read()
    except OSError as error:
        raise FileError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise FileError(f"{path} is not a text file") from None
    reader = csv.reader(io.StringIO(text))
    rows = []
    try:
        for fields in reader:
            if any(field.strip() for field in fields):
                rows.append((reader.line_num, [field.strip() for field in fields]))
    except csv.Error as error:
        raise FileError(f"{path}:{reader.line_num}: {error}") from None
    if not rows:
        raise FileError(f"{path} is empty")
    (_, header), rows = rows[0], rows[1:]
    missing = [name for name in FIELDS if name not in header]
    unknown = [name for name in header if name not in FIELDS + tuple(READINGS) + (BATH_FIELD,)]
    if missing or unknown or len(set(header)) != len(header) or not set(READINGS) & set(header):
        raise FileError(f"{path}: the header {','.join(header)} must name {','.join(FIELDS)} and one or both of "
                        f"{' and '.join(READINGS)}, and may add {BATH_FIELD}, each once")
    if not rows:
        raise FileError(f"{path} holds a header and no readings")
    return header, rows


def row_codes(row, bath, nc):
    """(mode, code) for each reading of the row."""
    for name, text in row.items():
        if not text:
            raise TrimError(f"no {name}")
    if not WHOLE_NUMBER.fullmatch(row["code_read"]):
        raise TrimError(f"the code_read {row['code_read']!r} is not a whole number from 0 to 63")
    code_read = int(row["code_read"])
    bath = row.get(BATH_FIELD, bath)
    codes = []
    if "reading_mv" in row:
        try:
            millivolts = float(row["reading_mv"])
        except ValueError:
            raise TrimError(f"the reading_mv {row['reading_mv']!r} is not a number") from None
        codes.append(("analog", trim_code(millivolts * 1e-3, code_read, bath)))
    if "count" in row:
        if not WHOLE_NUMBER.fullmatch(row["count"]):
            raise TrimError(f"the count {row['count']!r} is not a whole number from 0 to {nc}")
        codes.append(("digital", trim_count(int(row["count"]), nc, code_read, bath)))
    return codes


def trim_file(path, bath, nc=None):
    """(die, mode, code) of every good row, and the message of every refused one."""
    header, rows = read_table(path)
    if BATH_FIELD in header and bath is not None:
        raise FileError(f"{path} holds {BATH_FIELD}, so --bath must not be given")
    if BATH_FIELD not in header and bath is None:
        raise FileError(f"{path} holds no {BATH_FIELD}, so --bath must be given")
    if "count" in header and nc is None:
        raise FileError(f"{path} holds counts, so --nc must be given")
    if "count" not in header and nc is not None:
        raise FileError(f"{path} holds no count, so --nc must not be given")
    codes, refused, seen = [], [], {}
    for line, fields in rows:
        row = dict(zip(header, fields))
        die = row.get("die", "")
        where = f"{path}:{line}: die {die}" if die else f"{path}:{line}"
        try:
            if len(fields) != len(header):
                raise TrimError(f"{len(fields)} fields where the header names {len(header)}")
            if die in seen:
                raise TrimError(f"die {die} was read on line {seen[die]} already")
            found = row_codes(row, bath, nc)
        except TrimError as error:
            refused.append(f"{where}: {error}")
            continue
        seen[die] = line
        codes.extend((die, mode, code) for mode, code in found)
    return codes, refused


def seen_dies(codes):
    return {die for die, _, _ in codes}


def write_codes(codes, target):
    writer = csv.writer(target, lineterminator="\n")
    writer.writerow(("die", "mode", "code"))
    writer.writerows(codes)


def main(argv=None):
    command = parser()
    arguments = command.parse_args(argv)
    bath = None
    if arguments.bath is not None:
        try:
            bath = check_bath(arguments.bath)
        except TrimError as error:
            command.error(f"--bath: {error}")
    nc = None
    if arguments.nc is not None:
        if not WHOLE_NUMBER.fullmatch(arguments.nc) or not NC_MIN <= int(arguments.nc) <= NC_MAX:
            command.error(f"--nc: {arguments.nc!r} is not a whole number from {NC_MIN} to {NC_MAX}")
        nc = int(arguments.nc)
    try:
        codes, refused = trim_file(arguments.readings, bath, nc)
    except FileError as error:
        print(f"trim: {error}", file=sys.stderr)
        return USAGE_EXIT
    if arguments.output:
        try:
            with open(arguments.output, "w", newline="") as target:
                write_codes(codes, target)
        except OSError as error:
            print(f"trim: cannot write {arguments.output}: {error.strerror}", file=sys.stderr)
            return USAGE_EXIT
    else:
        write_codes(codes, sys.stdout)
    for message in refused:
        print(f"trim: {message}", file=sys.stderr)
    if refused:
        print(f"trim: {len(seen_dies(codes))} dies trimmed, {len(refused)} rows refused", file=sys.stderr)
        return REFUSED_EXIT
    return 0


if __name__ == "__main__":
    sys.exit(main())
