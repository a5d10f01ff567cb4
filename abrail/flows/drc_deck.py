"""The kit's DRC deck read as text: every rule table (a category of the merged report) that a
run of the full deck writes, and what the main deck's log says of its switches in that run.

How the kit assembles a run (run_drc.py in one process, without --table): the main deck
(ihp-sg13g2.drc) with the table "main", which takes in every table file its `# %include` lines
name, each behind a switch of the deck (`if TABLES.include?('activ') || FEOL`, FEOL being
`!bool_check?($no_feol)`, so that run_drc.py's --no_feol leaves the front-end files out); then the
optional decks that run_drc.py runs through run_check_by_flag: antenna only with --antenna,
density unless --no_density, sg13g2_maximal (the extra rules) unless --disable_extra_rules.

The full deck here is the main deck with every switch at its default and every optional deck
that runs by default, less those the caller turns off (density: it belongs to a finished tile).
Every `.output("name", ...)` of its files is one category of the report. A name built in a loop
("M#{met_no}.a") is expanded from the literal lists the loop runs over; a name written under a
switch counts when the switch at its default lets it through; a name written only when the layout
asks for it (under a condition on the layout, or in a loop over what the layout holds) may be in
a report and need not be. What this reader cannot read is an error, never a smaller set.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass
from pathlib import Path

from abrail.layout.kit import deck_runner


class KitDeckError(RuntimeError):
    """A file of the kit's DRC deck is missing, or holds what this reader cannot read."""


@dataclass(frozen=True)
class DeckFile:
    """One file of the full deck, the switch that leaves it out of a run, the rules it writes on
    every layout and those it writes only when the layout asks for them."""
    path: Path
    switch: str                    # the deck's variable or run_drc.py's option, e.g. "no_feol"
    rules: tuple[str, ...]         # in the file's order
    on_some_layouts: tuple[str, ...] = ()

    def __post_init__(self):
        if not self.switch or not self.rules:
            raise ValueError(f"{self.path}: a deck file names its switch and its rules")
        if len(set(self.rules)) != len(self.rules) or set(self.rules) & set(self.on_some_layouts):
            raise ValueError(f"{self.path}: a rule listed twice")


@dataclass(frozen=True)
class KitDeck:
    files: tuple[DeckFile, ...]
    log_lines: tuple[str, ...]  # what the main deck's log says of its switches in a full run

    def __post_init__(self):
        if not self.files or not self.log_lines:
            raise ValueError("a kit deck has files and the log lines of its switches")
        seen: dict[str, Path] = {}
        for f in self.files:
            for rule in f.rules + f.on_some_layouts:
                if rule in seen:
                    raise ValueError(f"rule {rule} is written by both {seen[rule]} and {f.path}")
                seen[rule] = f.path

    @property
    def rules(self) -> frozenset[str]:
        """The categories every report of the full deck holds."""
        return frozenset(r for f in self.files for r in f.rules)

    @property
    def allowed(self) -> frozenset[str]:
        """The categories a report of the full deck may hold."""
        return self.rules | frozenset(r for f in self.files for r in f.on_some_layouts)

    def file_of(self, rule: str) -> DeckFile:
        return next(f for f in self.files if rule in f.rules or rule in f.on_some_layouts)


# ----------------------------------------------------------------------------- Ruby as text

_STRING = r'"(?:[^"\\]|\\.)*"|\'[^\']*\''
_OUTPUT = re.compile(r"\.output\(\s*(" + _STRING + r")?", re.S)
_LOOP = re.compile(r"^\s*(?:\w+\s*=\s*)?([\w.]+?(?:\([^()]*\))?)\.(each|each_with_index)\s*(?:do\s*\||\{\s*\|)([^|]*)\|")
_DEF = re.compile(r"^\s*def\s+(\w+)\s*\(([^)]*)\)")
_LAMBDA = re.compile(r"^\s*->\s*(\([^)]*\)\s*)?do\s*$")       # `-> do ... end.()`: run where it stands
_BRANCH = re.compile(r"^\s*(if|unless)\s+(.+?)\s*$")
_SKIP = re.compile(r"^\s*(?:next|return|break)\b(?:\s+nil)?\s+(if|unless)\s+(.+?)\s*$")
_MODIFIER = re.compile(r"\)\s+(if|unless)\s+(.+?)\s*$")
# `return if layer_polys.nil?` in a method called for each layer of a literal list: the lists name
# layers the deck defines, so the guard lets every call through (a real run writes them all,
# tests/test_drc.py).
_NIL_GUARD = re.compile(r"\w+\.nil\?")
_ASSIGN = r"^\s*{}\s*=(?!=)\s*(.*)$"

# How a rule stands in a run of the full deck, worst last: written on every layout, written only
# when the layout asks for it, never written.
EVERY, SOME, NEVER = 0, 1, 2


@dataclass(frozen=True)
class _Ref:
    """An identifier in a literal list (a layer): it has no name to give a rule."""
    name: str


class _Computed(KitDeckError):
    """A loop over a list the deck computes from the layout, not one written in the deck."""


def _code_lines(path: Path) -> list[str]:
    """The file's lines with every whole-line comment blanked (line numbers kept)."""
    if not path.is_file():
        raise KitDeckError(f"no deck file {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise KitDeckError(f"{path}: unreadable ({exc})") from exc
    return ["" if line.lstrip().startswith("#") else line for line in text.splitlines()]


def _indent(line: str) -> int:
    return len(line) - len(line.lstrip())


def _split_top(text: str) -> list[str]:
    """Comma-separated parts of `text` at bracket depth 0."""
    parts, depth, cur, quote = [], 0, "", ""
    for ch in text:
        if quote:
            quote = "" if ch == quote else quote
        elif ch in "\"'":
            quote = ch
        elif ch in "([{":
            depth += 1
        elif ch in ")]}":
            depth -= 1
        if ch == "," and depth == 0 and not quote:
            parts.append(cur.strip())
            cur = ""
        else:
            cur += ch
    if cur.strip():
        parts.append(cur.strip())
    return parts


class _File:
    """One deck file's code lines and the few Ruby forms that name its rules. `switches` maps
    each switch of the deck the file runs in (a constant or a global) to its default value."""

    def __init__(self, path: Path, switches: dict[str, bool], table: str):
        self.path = path
        self.lines = _code_lines(path)
        self.switches = switches
        self.table = table      # the table a run of the full deck selects

    def fail(self, line: int, what: str) -> KitDeckError:
        return KitDeckError(f"{self.path}:{line + 1}: {what}")

    def rules(self) -> dict[str, int]:
        """Each rule name the file writes -> how it stands in a run of the full deck (EVERY,
        SOME, NEVER), the best over the places that write it."""
        text = "\n".join(self.lines)
        out: dict[str, int] = {}
        for m in _OUTPUT.finditer(text):
            line = text.count("\n", 0, m.start())
            if m.group(1) is None:
                raise self.fail(line, "an output whose rule name is not a string")
            # Ruby reads #{...} in double quotes only.
            literal, interpolated = m.group(1)[1:-1], m.group(1).startswith('"')
            for name, standing in self._rules_at(literal, interpolated, line):
                out[name] = min(out.get(name, NEVER), standing)
        return out

    # ------------------------------------------------------------------ where an output stands

    def _rules_at(self, template: str, interpolated: bool, line: int) -> list[tuple[str, int]]:
        standing, method, at = self._walk(line)
        if method is None:
            names = self._expand(template, line) if interpolated and "#{" in template else [template]
            return [(n, standing) for n in names]
        # Inside a method: each call writes the rule, with the call's own arguments.
        name, params = method.group(1), [p.split("=")[0].strip() for p in _split_top(method.group(2))]
        calls = [(i, c) for i, text in enumerate(self.lines) if i != at
                 for c in re.finditer(rf"(?<![\w.]){name}\(([^()]*)\)", text)]
        if not calls:
            raise self.fail(at, f"method {name} writes rules and is never called")
        out = []
        for i, call in calls:
            args = dict(zip(params, _split_top(call.group(1))))
            called = re.sub(r"#\{(\w+)\}", lambda m: "#{" + args.get(m.group(1), m.group(1)) + "}", template)
            modifier = _MODIFIER.search(self.lines[i][call.end() - 1:])
            guard = self._guard(modifier.group(1), modifier.group(2), i) if modifier else EVERY
            out += [(n, max(s, standing, guard)) for n, s in self._rules_at(called, interpolated, i)]
        return out

    def _walk(self, line: int) -> tuple[int, re.Match | None, int]:
        """How the statement at `line` stands under the branches, loops and skips around it, up
        to the top of the file or to the method it is in: (standing, the method's match or None,
        the method's line)."""
        standing, level = EVERY, _indent(self.lines[line])
        for i in range(line - 1, -1, -1):
            text = self.lines[i]
            if not text.strip() or _indent(text) > level:
                continue
            if _indent(text) == level:            # a statement before ours in the same block
                skip = _SKIP.match(text)
                if skip and not (skip.group(1) == "if" and _NIL_GUARD.fullmatch(skip.group(2))):
                    # `next if PRECHECK_DRC`: skipped when the condition holds
                    standing = max(standing, self._guard("unless" if skip.group(1) == "if" else "if",
                                                         skip.group(2), i))
                continue
            level = _indent(text)
            if _DEF.match(text):
                return standing, _DEF.match(text), i
            branch, loop = _BRANCH.match(text), _LOOP.match(text)
            if branch:
                standing = max(standing, self._guard(branch.group(1), branch.group(2), i))
            elif loop:
                try:
                    standing = max(standing, EVERY if self._collection(loop.group(1), i) else NEVER)
                except _Computed:
                    standing = max(standing, SOME)
            elif not _LAMBDA.match(text):
                raise self.fail(i, f"a rule inside a construct this reader does not read: {text.strip()[:60]}")
        return standing, None, -1

    def _guard(self, kind: str, condition: str, line: int) -> int:
        """EVERY when `kind condition` (if/unless) lets a run of the full deck through, NEVER when
        it does not, SOME when it asks the layout."""
        truth = self._truth(condition, line)
        if truth is None:
            return SOME
        return EVERY if truth == (kind == "if") else NEVER

    def _truth(self, condition: str, line: int) -> bool | None:
        """A condition on the deck's switches at their defaults; None when it asks anything else."""
        text = re.sub(r"TABLES\.include\?\('(\w+)'\)", lambda m: str(m.group(1) == self.table), condition)
        text = re.sub(r"TABLES\.any\?\s*\{\s*\|(\w+)\|\s*(\w+)\.include\?\(\1\)\s*\}",
                      lambda m: str(self.table in self._collection(m.group(2), line)), text)
        words = {"&&": "and", "||": "or", "!": "not", "and": "and", "or": "or", "not": "not",
                 "(": "(", ")": ")", "True": "True", "False": "False"}
        out = []
        for token in re.findall(r"&&|\|\||\$?\w+\??|\S", text):
            if token in words:
                out.append(words[token])
            elif token in self.switches:
                out.append(str(self.switches[token]))
            else:
                return None
        try:
            return bool(eval(" ".join(out), {"__builtins__": {}}, {}))  # only True/False/and/or/not/()
        except SyntaxError as exc:
            raise self.fail(line, f"a condition this reader cannot read: {condition}") from exc

    # ------------------------------------------------------------------ names built in loops

    def _expand(self, template: str, line: int) -> list[str]:
        at, loop = self._loop_around(line)
        envs = self._iterations(loop, at)
        assigned = self._assignments(at, line)
        return ["".join(str(self._value(e, env, assigned, at)) if k % 2 else e
                        for k, e in enumerate(re.split(r"#\{([^}]*)\}", template)))
                for env in envs]

    def _loop_around(self, line: int) -> tuple[int, re.Match]:
        inner = _indent(self.lines[line])
        for i in range(line - 1, -1, -1):
            text = self.lines[i]
            if not text.strip() or _indent(text) >= inner:
                continue
            inner = _indent(text)
            if _LOOP.match(text):
                return i, _LOOP.match(text)
        raise self.fail(line, "a rule name built outside any loop")

    def _literal_of(self, name: str, before: int) -> tuple[int, str]:
        """Line and text of the last assignment to `name` before line `before`, brackets closed."""
        for i in range(before - 1, -1, -1):
            m = re.match(_ASSIGN.format(re.escape(name)), self.lines[i])
            if m:
                text, j = m.group(1), i
                while sum(text.count(c) for c in "[{(") > sum(text.count(c) for c in "]})"):
                    j += 1
                    if j >= len(self.lines):
                        raise self.fail(i, f"{name}: brackets never close")
                    text += " " + self.lines[j].strip()
                return i, text.strip()
        raise self.fail(before, f"{name} is never assigned before it is used")

    def _parse(self, text: str, line: int):
        text = re.sub(r"\.freeze$", "", text.strip())
        if re.fullmatch(r"-?\d+", text):
            return int(text)
        if re.fullmatch(_STRING, text):
            return text[1:-1]
        m = re.fullmatch(r"%w[\[(](.*)[\])]", text, re.S)
        if m:
            return tuple(m.group(1).split())
        if text.startswith("[") and text.endswith("]"):
            return tuple(self._parse(p, line) for p in _split_top(text[1:-1]))
        if text.startswith("{") and text.endswith("}"):
            pairs = [p.split("=>", 1) for p in _split_top(text[1:-1])]
            if any(len(p) != 2 for p in pairs):
                raise self.fail(line, f"a hash this reader cannot read: {text[:60]}")
            return tuple((self._parse(k, line), self._parse(v, line)) for k, v in pairs)
        if re.fullmatch(r"\w+", text):
            return _Ref(text)
        raise _Computed(f"{self.path}:{line + 1}: not a literal: {text[:60]}")

    def _collection(self, expr: str, at: int) -> tuple:
        m = re.fullmatch(r"(\w+)\.zip\(([\w\s,]+)\)", expr)
        if m:
            lists = [self._collection(name, at) for name in [m.group(1), *_split_top(m.group(2))]]
            if len({len(x) for x in lists}) != 1:
                raise self.fail(at, f"{expr}: lists of {[len(x) for x in lists]} items")
            return tuple(zip(*lists))
        if not re.fullmatch(r"\w+", expr):
            raise _Computed(f"{self.path}:{at + 1}: a loop over {expr}")
        i, text = self._literal_of(expr, at)
        value = self._parse(text, i)
        if not isinstance(value, tuple):
            raise self.fail(i, f"{expr} is not a list")
        return value

    def _iterations(self, loop: re.Match, at: int) -> list[dict]:
        items = self._collection(loop.group(1), at)
        if loop.group(2) == "each_with_index":
            items = tuple((item, i) for i, item in enumerate(items))
        params = self._params(loop.group(3))
        return [self._bind(params, item, at) for item in items]

    @staticmethod
    def _params(text: str):
        """'(a, b), i' -> (('a', 'b'), 'i'); 'a' -> 'a'."""
        parts = _split_top(text)
        out = tuple(_File._params(p[1:-1]) if p.startswith("(") else p for p in parts)
        return out[0] if len(out) == 1 else out

    def _bind(self, params, value, at: int) -> dict:
        if isinstance(params, str):
            return {params: value}
        if not isinstance(value, tuple) or len(value) != len(params):
            raise self.fail(at, f"a loop's parameters {params} do not fit its items")
        env = {}
        for p, v in zip(params, value):
            env.update(self._bind(p, v, at))
        return env

    def _assignments(self, start: int, end: int) -> dict[str, str]:
        out = {}
        for text in self.lines[start + 1:end]:
            m = re.match(r"^\s*(\w+)\s*=(?!=)\s*(.+?)\s*$", text)
            if m:
                out[m.group(1)] = m.group(2)
        return out

    def _value(self, expr: str, env: dict, assigned: dict[str, str], at: int):
        """The value of a small expression in one iteration: a name, a literal, a + b, list[i]."""
        expr = expr.strip()
        if "+" in expr:
            terms = [self._value(t, env, assigned, at) for t in expr.split("+")]
            if not all(isinstance(t, int) for t in terms):
                raise self.fail(at, f"{expr}: a sum of what is not a number")
            return sum(terms)
        m = re.fullmatch(r"(\w+)\[(\w+)\]", expr)
        if m:
            items = self._collection(m.group(1), at)
            index = self._value(m.group(2), env, assigned, at)
            if not isinstance(index, int) or not 0 <= index < len(items):
                raise self.fail(at, f"{expr}: index {index!r} outside a list of {len(items)}")
            return self._named(items[index], expr, at)
        if expr in env:
            return self._named(env[expr], expr, at)
        if expr in assigned:
            return self._value(assigned[expr], env, {k: v for k, v in assigned.items() if k != expr}, at)
        try:
            value = self._parse(expr, at)
            if isinstance(value, _Ref):
                i, text = self._literal_of(expr, at)
                value = self._parse(text, i)
        except _Computed as exc:
            raise self.fail(at, f"{expr} in a rule name is not written in the deck") from exc
        return self._named(value, expr, at)

    def _named(self, value, expr: str, at: int):
        if not isinstance(value, (int, str)):
            raise self.fail(at, f"{expr} gives no name to a rule ({value!r})")
        return value


# ----------------------------------------------------------------------------- the kit's deck

def _main_deck(drc_dir: Path, runner_text: str) -> Path:
    m = re.search(r'run_check\(rule_deck_full_path / "([\w.-]+\.drc)"', runner_text)
    if not m:
        raise KitDeckError("run_drc.py: no call of the main deck (run_check(rule_deck_full_path / ...))")
    return drc_dir / m.group(1)


def _optional_decks(drc_dir: Path, runner_text: str, turned_off: frozenset[str]) -> list[tuple[Path, str]]:
    """The optional decks run_drc.py runs with its defaults, less those `turned_off`: (file, its option)."""
    flags = []
    for call in re.findall(r"(?<!def )run_check_by_flag\(([^()]*)\)", runner_text):
        m = re.fullmatch(r'(not )?args\.(\w+), "(\w+)"', call)
        if m:
            flags.append(m.groups())
        elif not re.fullmatch(r'True, "\w+"', call):     # the --*_only runs
            raise KitDeckError(f"run_drc.py: a call of an optional deck this reader cannot read: ({call})")
    if not flags:
        raise KitDeckError("run_drc.py: no optional deck (run_check_by_flag(args..., name))")
    unknown = turned_off - {flag for _, flag, _ in flags}
    if unknown:
        raise KitDeckError(f"run_drc.py has no option {sorted(unknown)} that turns an optional deck off")
    decks = []
    for negated, flag, name in flags:
        if not re.search(rf'"--{flag}",\s*action="store_true"', runner_text):
            raise KitDeckError(f"run_drc.py: --{flag} is not an option that is off unless given")
        if negated and flag not in turned_off:
            decks.append((drc_dir / "rule_decks" / f"{name}.drc", flag))
    return decks


def _table_folders(runner_text: str) -> list[str]:
    """The folders of table files that run_drc.py lists for a run split into tables."""
    folders = re.findall(r'add_tables\(Path\(drc_dir\) / "rule_decks" / "(\w+)"', runner_text)
    if not folders:
        raise KitDeckError("run_drc.py: no folder of rule tables (add_tables(...))")
    return folders


def _main_switches(main: _File) -> tuple[str, dict[str, bool], dict[str, str]]:
    """The main deck's default table; each switch constant -> its value at the defaults; each
    constant set from a deck variable -> that variable (FEOL -> no_feol)."""
    text = "\n".join(main.lines)
    table = re.search(r"^TABLES\s*=\s*\(\$tables \|\| '(\w+)'\)\.split", text, re.M)
    if not table:
        raise KitDeckError(f"{main.path}: no default table (TABLES = ($tables || '...').split)")
    main.table = table.group(1)
    variables = {}
    for i, line in enumerate(main.lines):
        m = re.match(r"^(\w+)\s*=\s*(!?)bool_check\?\(\$(\w+)\)\s*$", line)
        if m:
            main.switches[m.group(1)] = m.group(2) == "!"
            variables[m.group(1)] = m.group(3)
            continue
        m = re.match(r"^([A-Z][A-Z0-9_]*)\s*=\s*(.+?)\s*$", line)
        if m and main.switches:
            truth = main._truth(m.group(2), i)
            if truth is not None:
                main.switches[m.group(1)] = truth
    if not variables:
        raise KitDeckError(f"{main.path}: no switch (NAME = bool_check?($var))")
    return main.table, dict(main.switches), variables


def _log_lines(main: _File, variables: dict[str, str]) -> tuple[str, ...]:
    """What the main deck logs of its tables and of each switch set from a deck variable."""
    text = "\n".join(main.lines)
    said = re.search(r'logger\.info\("([^"#]*)#\{TABLES\.join\(\' \'\)\}"\)', text)
    if not said:
        raise KitDeckError(f"{main.path}: no log line of the tables selected")
    lines = [said.group(1) + main.table]
    for m in re.finditer(r'logger\.info\("([^"#]*)#\{(\w+)\}([^"#]*)"\)', text):
        if m.group(2) in variables:
            lines.append(m.group(1) + str(main.switches[m.group(2)]).lower() + m.group(3))
    if len(lines) != len(variables) + 1:
        raise KitDeckError(f"{main.path}: {len(variables)} switches, {len(lines) - 1} of them logged")
    return tuple(lines)


def _table_switch(table: _File, variables: dict[str, str]) -> str:
    """The deck variable that leaves a table file out of a run of the default table."""
    first = next((t for t in table.lines if t.strip()), "")
    m = re.match(r"^if TABLES\.include\?\('\w+'\) \|\| \(?(?:TABLES\.include\?\('\w+'\) && )?(\w+)\)?\s*$", first)
    if not m or m.group(1) not in variables:
        raise KitDeckError(f"{table.path}: the table is not guarded by a switch of the main deck: {first!r}")
    return variables[m.group(1)]


def _deck_globals(path: Path) -> dict[str, bool]:
    """An optional deck's own switches ($fillerRules, ...) -> the value it takes when not given."""
    values: dict[str, list[bool]] = {}
    for line in _code_lines(path):
        m = re.match(r"^\s*(\$\w+)\s*=\s*(true|false)\s*$", line)
        if m:
            values.setdefault(m.group(1), []).append(m.group(2) == "true")
    if any(len(v) != 1 for v in values.values()):
        raise KitDeckError(f"{path}: a switch given more than one default")
    return {k: v[0] for k, v in values.items()}


def _deck_file(f: _File, switch: str) -> DeckFile:
    standing = f.rules()
    rules = tuple(r for r, s in standing.items() if s == EVERY)
    if not rules:
        raise KitDeckError(f"{f.path}: writes no rule in a run of the full deck")
    return DeckFile(f.path, switch, rules, tuple(r for r, s in standing.items() if s == SOME))


def read_kit_deck(drc_dir: Path, turned_off: frozenset[str] = frozenset({"no_density"})) -> KitDeck:
    """The full deck of the kit's DRC in `drc_dir` (where run_drc.py is), less the optional decks
    whose run_drc.py options are `turned_off`; raises KitDeckError on any file it cannot read."""
    drc_dir = Path(drc_dir)
    runner = drc_dir / "run_drc.py"
    if not runner.is_file():
        raise KitDeckError(f"no run_drc.py in {drc_dir}")
    runner_text = runner.read_text()
    main = _File(_main_deck(drc_dir, runner_text), {}, "")
    table, switches, variables = _main_switches(main)
    included = [drc_dir / m.group(1) for t in main.path.read_text().splitlines()
                for m in [re.match(r"^# %include (rule_decks/\S+\.drc)\s*$", t)] if m]
    tables = sorted(p for folder in _table_folders(runner_text) for p in (drc_dir / "rule_decks" / folder).glob("*.drc"))
    if not tables:
        raise KitDeckError(f"{drc_dir}/rule_decks: no table files in run_drc.py's folders")
    left_out = sorted(set(tables) - set(included))
    if left_out:
        raise KitDeckError(f"{main.path} does not include {[str(p.relative_to(drc_dir)) for p in left_out]}, "
                           "which run_drc.py lists as tables")
    missing = [str(p.relative_to(drc_dir)) for p in included if not p.is_file()]
    if missing:
        raise KitDeckError(f"{main.path} includes {missing}: no deck file there")
    files = []
    for path in (p for p in included if p in tables):
        f = _File(path, switches, table)
        files.append(_deck_file(f, _table_switch(f, variables)))
    for path, flag in _optional_decks(drc_dir, runner_text, turned_off):
        files.append(_deck_file(_File(path, _deck_globals(path), table), flag))
    try:
        return KitDeck(tuple(files), _log_lines(main, variables))
    except ValueError as exc:
        raise KitDeckError(str(exc)) from exc


@functools.lru_cache(maxsize=None)
def kit_deck() -> KitDeck:
    """The full deck, density off, of the kit's DRC on this machine."""
    return read_kit_deck(deck_runner("drc").parent)
