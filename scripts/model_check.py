import re
import sys
from pathlib import Path

# OpenVAF compiles these but simulates them wrongly, so the model stays continuous in time.
FORBIDDEN = re.compile(
    r"\b(cross|timer|transition|idtmod|absdelay|last_crossing|above|slew|laplace_[a-z]+|zi_[a-z]+)\b",
    re.IGNORECASE,
)


class SourceError(Exception):
    pass


def code_only(text):
    kept = []
    index = 0
    while index < len(text):
        pair = text[index:index + 2]

        # LINE COMMENT
        if pair == "//":
            end = text.find("\n", index)
            index = len(text) if end < 0 else end
            continue

        # BLOCK COMMENT
        if pair == "/*":
            end = text.find("*/", index + 2)
            end = len(text) if end < 0 else end + 2
            kept.append(_blank(text[index:end]))
            index = end
            continue

        # STRING
        if text[index] == '"':
            end = index + 1
            while end < len(text) and text[end] not in '"\n':
                end += 2 if text[end] == "\\" else 1
            end = min(end + 1, len(text))
            kept.append(_blank(text[index:end]))
            index = end
            continue

        kept.append(text[index])
        index += 1
    return "".join(kept)


def _blank(text):
    return "".join(character if character == "\n" else " " for character in text)


def findings(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SourceError(f"{path}: cannot read the source ({error})") from error
    found = []
    for number, line in enumerate(code_only(text).splitlines(), start=1):
        for match in FORBIDDEN.finditer(line):
            found.append(f"{path}:{number}: uses {match.group(1)}, which the model must not use")
    return found


def main(paths):
    if not paths:
        print("usage: model_check.py FILE.va ...", file=sys.stderr)
        return 1
    failed = False
    for path in paths:
        try:
            lines = findings(path)
        except SourceError as error:
            print(error, file=sys.stderr)
            failed = True
            continue
        for line in lines:
            print(line, file=sys.stderr)
        failed = failed or bool(lines)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
