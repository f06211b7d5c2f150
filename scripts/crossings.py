import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

FOLDER = Path("build/crossings")
PROJECT = Path("signoff/cedra.toml")
RUNS_AT_ONCE = 2
LOGS = ("run.log", "post.log")
BENCHES = (
    ("loop", "CSA and shaper loops"),
    ("pulse", "Shaper pulse"),
    ("disc", "Discriminator"),
    ("dac_block", "Trim DAC"),
    ("dcop", "Bias and operating point"),
    ("function", "Channel hit decisions"),
)


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = ""

    def entry(self):
        lines = ["[[corner]]", f'name = "{self.name}"', f'process = "{self.process}"', f"vdd = {self.vdd}", f"temp = {self.temp}"]
        if self.passives:
            lines += [f'res = "{self.passives}"', f'cap = "{self.passives}"']
        return "\n".join(lines) + "\n"


CROSSINGS = (
    Crossing("ff_cold", "ff", 1.98, 0),
    Crossing("ss_hot", "ss", 1.62, 70),
    Crossing("ff_low_supply_rclow", "ff", 1.62, 70, "low"),
)

SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<where>\w+): (?P<text>.*)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")
SHORTENED = re.compile(r"^(?P<last>.*) and (?P<more>\d+) more$")
PRINTED = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
ROW = re.compile(
    r"^row (?P<name>[\w.+-]+), (?P<status>met|missed|measured|not measured)(?P<schematic> on the schematic)?: (?P<text>.*)$"
)
VERDICT = re.compile(
    r"^(?P<value>\S+)(?: (?P<unit>[^()]+?))? \((?P<limit>[^()]+)\) at (?P<where>\w+)"
    r"(?:; (?P<count>\d+) values from (?P<low>\S+) to (?P<high>\S+?)(?:, (?P<outside>\d+) outside)?)?$"
)
ENDING = re.compile(r"^Not a sign-off\. .*; runs in \S+$")


class RunError(Exception):
    pass


@dataclass(frozen=True)
class Spread:
    least: float
    most: float

    def __format__(self, spec):
        return f"{self.least:{spec}}..{self.most:{spec}}"


@dataclass(frozen=True)
class Row:
    name: str
    value: float
    unit: str
    least: float
    most: float
    status: str
    schematic: bool
    stretch: bool = False

    @property
    def met(self):
        return self.status != "missed"

    @property
    def limit(self):
        if self.least is not None and self.most is not None:
            return f"{self.least:g} to {self.most:g}"
        if self.least is not None:
            return f"at least {self.least:g}"
        if self.most is not None:
            return f"at most {self.most:g}"
        return "none"


@dataclass(frozen=True)
class Outcome:
    figures: dict
    rows: dict


# PARSING

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{what} is '{text}', not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise RunError(f"{what} is '{text}', not a finite number")
    return value


def parse_summary(text, where):
    words = text.split(", ")
    more = 0
    if shortened := SHORTENED.match(words[-1]):
        words[-1], more = shortened["last"], int(shortened["more"])
    shown = {}
    for word in words:
        match = FIGURE.match(word)
        if not match:
            raise RunError(f"at {where}, the run gave no figures: {text}")
        if match["name"] in shown:
            raise RunError(f"at {where}, {match['name']} is shown twice")
        shown[match["name"]] = match["value"]
    return shown, more


def parse_logs(texts, where):
    printed = {}
    for text in texts:
        found = {}
        for match in filter(None, map(PRINTED.match, text.split("\n"))):
            if match[3].strip() != "bytes.":
                found.setdefault(match[1].lower(), []).append(match[2])
        printed |= found
    figures = {}
    for name, words in printed.items():
        values = {number(word, f"at {where}, {name}") for word in words}
        if len(values) == 1:
            figures[name] = values.pop()
            continue

        # A figure judged at several trim codes or charges is printed once for each, beside a copy named for it
        copies = {value for other, others in printed.items() if other.startswith(f"{name}_") for value in map(float, others)}
        if not values <= copies:
            raise RunError(f"at {where}, {name} is printed {len(words)} times with different values and no coded copies")
        figures[name] = Spread(min(values), max(values))
    return figures


def parse_limit(text, what):
    if text == "no limit":
        return None, None
    bars = {}
    for part in text.split(", "):
        words = part.split(" ")
        if len(words) != 3 or words[0] != "at" or words[1] not in ("least", "most") or words[1] in bars:
            raise RunError(f"{what}: unparsed limit '{text}'")
        bars[words[1]] = number(words[2], f"{what}, the {words[1]}")
    if list(bars) == ["most", "least"]:
        raise RunError(f"{what}: unparsed limit '{text}'")
    return bars.get("least"), bars.get("most")


def check_spread(verdict, value, least, most, status, what):
    # A row judged on several values prints its worst first, then the spread rounded to five digits.
    low, high = number(verdict["low"], what), number(verdict["high"], what)
    outside = int(verdict["outside"] or 0)
    if int(verdict["count"]) < 2 or low > high:
        raise RunError(f"{what}: unparsed spread '{verdict['low']} to {verdict['high']}'")
    ends = [end for bar, end in ((least, low), (most, high)) if bar is not None]
    if not any(abs(end - value) <= 1e-4 * abs(value) for end in ends):
        raise RunError(f"{what}: worst value {value:g} is not the end of its spread {low:g} to {high:g}")
    if (status == "met") != (outside == 0):
        raise RunError(f"{what} is {status} with {outside} values outside")


def parse_row(match, where, stretch=()):
    name, status, text = match["name"], match["status"], match["text"]
    if status == "not measured":
        raise RunError(f"row {name} at {where} was not measured: {text}")
    verdict = VERDICT.match(text)
    if not verdict:
        raise RunError(f"row {name} at {where}: unparsed verdict '{text}'")
    if verdict["where"] != where:
        raise RunError(f"row {name} was judged at {verdict['where']}, not at {where}")
    value = number(verdict["value"], f"row {name} at {where}")
    least, most = parse_limit(verdict["limit"], f"row {name} at {where}")
    bounded = least is not None or most is not None
    within = (least is None or value >= least) and (most is None or value <= most)
    if bounded == (status == "measured") or bounded and (status == "met") != within:
        raise RunError(f"row {name} at {where} is {status} with {value:g} against '{verdict['limit']}'")
    if verdict["count"]:
        check_spread(verdict, value, least, most, status, f"row {name} at {where}")
    return Row(name, value, verdict["unit"] or "", least, most, status, bool(match["schematic"]), name in stretch)


def parse_output(text, returncode, bench, where, logs, stretch=()):
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise RunError(f"{bench} at {where}: signoff printed nothing (exit {returncode})")
    if not ENDING.match(lines[-1]):
        raise RunError(f"{bench} at {where}: unparsed last line '{lines[-1]}'")

    # SUMMARY OF THE RUN
    summary = SUMMARY.match(lines[0])
    if not summary or summary["bench"] != bench or summary["where"] != where:
        raise RunError(f"{bench} at {where}: unparsed first line '{lines[0]}'")
    try:
        shown, more = parse_summary(summary["text"], where)
        if "run.log" not in logs:
            raise RunError(f"at {where}, the run left no run.log")
        figures = parse_logs([logs[name] for name in LOGS if name in logs], where)
    except RunError as error:
        raise RunError(f"{bench} {error}") from None

    # LOGS AGAINST THE SUMMARY
    # signoff shows at most 30 figures of a run, so the figures come from the logs and its summary checks them.
    names = list(figures)
    if names[:len(shown)] != list(shown) or len(names) != len(shown) + more:
        raise RunError(f"{bench} at {where}: the logs print {', '.join(names)}, and signoff shows {', '.join(shown)} and {more} more")
    for name, word in shown.items():
        if f"{figures[name]:.5g}" != word:
            raise RunError(f"{bench} at {where}: {name} is {figures[name]:.5g} in the logs, and signoff shows {word}")

    # ROW VERDICTS
    rows = {}
    for line in lines[1:-1]:
        match = ROW.match(line)
        if not match:
            raise RunError(f"{bench} at {where}: unparsed line '{line}'")
        try:
            row = parse_row(match, where, stretch)
        except RunError as error:
            raise RunError(f"{bench}: {error}") from None
        if row.name in rows:
            raise RunError(f"{bench} at {where}: row {row.name} is printed twice")
        rows[row.name] = row

    # EXIT CODE
    # A missed stretch row gates nothing, so it leaves the exit code at 0.
    expected = 0 if all(row.met or row.stretch for row in rows.values()) else 1
    if returncode != expected:
        raise RunError(f"{bench} at {where}: signoff exited with {returncode}, expected {expected} from what it printed")
    return Outcome(figures, rows)


# TABLE

def cell(row, marked):
    return f"{row.value:.5g} {row.status}" + " (schematic)" * (row.schematic and marked)


def table(outcomes, crossings=CROSSINGS, benches=BENCHES):
    names = [crossing.name for crossing in crossings]

    # SAME FIGURES AND ROWS AT EVERY CROSSING
    for bench, _ in benches:
        first = outcomes[bench, names[0]]
        for name in names[1:]:
            other = outcomes[bench, name]
            if set(other.figures) != set(first.figures):
                raise RunError(f"{bench}: figures at {name} differ from {names[0]}: {sorted(set(other.figures) ^ set(first.figures))}")
            if set(other.rows) != set(first.rows):
                raise RunError(f"{bench}: rows at {name} differ from {names[0]}: {sorted(set(other.rows) ^ set(first.rows))}")
            for row in first.rows:
                if (other.rows[row].limit, other.rows[row].unit) != (first.rows[row].limit, first.rows[row].unit):
                    raise RunError(f"{bench}: row {row} has another limit or unit at {name}")

    rows = [(bench, row) for bench, _ in benches for row in outcomes[bench, names[0]].rows]
    judged = [(outcomes[bench, name].rows[row], name) for bench, row in rows for name in names]
    if not judged:
        raise RunError("no bench printed a row verdict")
    schematic = {row.schematic for row, _ in judged}
    missed = [f"- {row.name} at {name} is {f'{row.value:.5g} {row.unit}'.strip()}, against {row.limit}" for row, name in judged if not row.met]

    lines = [
        "# Crossings outside the locked corners",
        "",
        "Generated by `make crossings` (scripts/crossings.py) from `signoff sim` of each block's shortest bench. Do not edit by hand.",
        "The five locked corners leave out these crossings of process, supply and temperature, so we run each block's bench once at each of them.",
        "Where a figure is a row of the specification or one of our own, signoff judges it against the row's limit, and the other figures are shown as the bench printed them.",
        "",
        "| Crossing | Transistors | Supply (V) | Temperature (C) | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for crossing in crossings:
        lines.append(f"| {crossing.name} | {crossing.process} | {crossing.vdd:g} | {crossing.temp:g} | {crossing.passives or 'nominal'} |")

    # ROWS
    lines += ["", "## Rows", ""]
    if schematic == {True}:
        lines.append("Every row was judged on the schematic, as signoff calls a run in which any block is not drawn. The drawn core, cedra_amp and cedra_fb, ran from its extraction.")
    elif schematic == {False}:
        lines.append("Every row was judged on the extracted netlists.")
    else:
        lines.append("Rows marked (schematic) were judged on the schematic, the others on the extracted netlists.")
    if missed:
        lines += [f"We miss {len(missed)} of {len(judged)} verdicts.", "", *missed]
    else:
        lines.append("Every row is met at every crossing.")
    lines += ["", "| Row | Bench | Limit | Unit | " + " | ".join(names) + " |", "|---|---|---|---|" + "---|" * len(names)]
    for bench, row in rows:
        first = outcomes[bench, names[0]].rows[row]
        results = " | ".join(cell(outcomes[bench, name].rows[row], len(schematic) > 1) for name in names)
        limit = first.limit + " (stretch)" * first.stretch
        lines.append(f"| {row} | {bench} | {limit} | {first.unit} | {results} |")

    # FIGURES
    for bench, title in benches:
        lines += ["", f"## {title}, bench {bench}", "", "| Figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
        for figure in outcomes[bench, names[0]].figures:
            lines.append(f"| {figure} | " + " | ".join(f"{outcomes[bench, name].figures[figure]:.5g}" for name in names) + " |")
    return "\n".join(lines) + "\n"


# RUNS

def configuration():
    text = PROJECT.read_text()
    if re.search(r"(?m)^name\s*=", text.split("[", 1)[0]):
        sys.exit(f"crossings: {PROJECT} names itself, so the generated configuration can't")
    return f'name = "crossings"\n{text}\n# CROSSINGS\n' + "\n".join(crossing.entry() for crossing in CROSSINGS)


def stretch_rows(path):
    settings = tomllib.loads(path.read_text())
    names = {row["name"] for row in settings.get("spec", []) if row.get("stretch")}
    included = settings.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        names |= stretch_rows(Path(name))
    return names


def run(config, bench, crossing, stretch):
    out = FOLDER / "runs" / f"{bench}_{crossing.name}"
    command = ["signoff", "sim", str(config), bench, "--corner", crossing.name, "--samples", "0", "-j", "1", "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    folder = out / "spec" / bench / crossing.name
    logs = {name: (folder / name).read_text() for name in LOGS if (folder / name).is_file()}
    try:
        if result.stderr.strip():
            raise RunError(f"{bench} at {crossing.name}: signoff wrote to stderr: {result.stderr.strip()}")
        return result.stdout, parse_output(result.stdout, result.returncode, bench, crossing.name, logs, stretch)
    except RunError as error:
        return result.stdout, error


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("doc/crossings.md")
    FOLDER.mkdir(parents=True, exist_ok=True)

    # CONFIGURATION
    config = FOLDER / "config.toml"
    config.write_text(configuration())
    result = subprocess.run(["signoff", "validate", str(config)], capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"crossings: signoff does not accept {config}: {(result.stdout + result.stderr).strip()}")

    # RUNS
    stretch = stretch_rows(config)
    cases = [(bench, crossing) for bench, _ in BENCHES for crossing in CROSSINGS]
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        results = list(pool.map(lambda case: run(config, *case, stretch), cases))
    outcomes = {}
    failures = []
    for (bench, crossing), (output, outcome) in zip(cases, results):
        print(output, end="")
        if isinstance(outcome, RunError):
            failures.append(str(outcome))
        else:
            outcomes[bench, crossing.name] = outcome
    if failures:
        sys.exit("crossings: " + "\ncrossings: ".join(failures))

    # TABLE
    try:
        text = table(outcomes)
    except RunError as error:
        sys.exit(f"crossings: {error}")
    target.write_text(text)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
