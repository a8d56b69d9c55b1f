import argparse
import ast
import re
import sys
from pathlib import Path

KEY = re.compile(r"[^\s:]+:[^\s:]+(:\S+)?")
LISTED = re.compile(r"listed miss \((?P<key>[^\s()]+)\)")
TARGET = "library:target:"
REFUSED = {"skip", "skipif", "importorskip"}


class PendingError(ValueError):
    pass


# PENDING LIST

def read(path):
    """Rows of a pending list as (key, reason), in file order."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{path}: cannot read the pending list ({getattr(error, 'strerror', None) or error})")
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if not KEY.fullmatch(fields[0]):
            raise PendingError(f"{path} line {number}: {fields[0]} is not a key of the form NAME:CHECK[:ITEM]")
        if len(fields) < 2:
            raise PendingError(f"{path} line {number}: key {fields[0]} has no reason")
        rows.append((fields[0], fields[1].strip()))
    return rows


# MARKERS IN THE TESTS

def dotted(node):
    parts = []
    while isinstance(node, ast.Attribute):
        parts.append(node.attr)
        node = node.value
    if isinstance(node, ast.Name):
        parts.append(node.id)
    return ".".join(reversed(parts))


def markers(path):
    """Every xfail and skip marker of one test file as (line, kind, call), with call None where it is not called."""
    try:
        tree = ast.parse(Path(path).read_text(), filename=str(path))
    except (OSError, UnicodeDecodeError, SyntaxError) as error:
        raise PendingError(f"{path}: cannot parse the test file ({error})")

    calls = {id(node.func): node for node in ast.walk(tree) if isinstance(node, ast.Call)}
    found = []
    for node in ast.walk(tree):
        if not isinstance(node, ast.Attribute) or node.attr not in REFUSED | {"xfail"}:
            continue
        name = dotted(node)
        if name == f"pytest.{node.attr}":
            kind = f"{node.attr}()"
        elif name.endswith(f"mark.{node.attr}"):
            kind = node.attr
        else:
            continue
        found.append((node.lineno, kind, calls.get(id(node))))
    return sorted(found, key=lambda marker: marker[0])


def raised(call):
    """The exception named by raises=, or None where it is not a bare name."""
    for keyword in call.keywords:
        if keyword.arg == "raises":
            return keyword.value.id if isinstance(keyword.value, ast.Name) else None
    return None


def literal(call, name):
    for keyword in call.keywords:
        if keyword.arg == name:
            return keyword.value.value if isinstance(keyword.value, ast.Constant) else None
    return None


def test_files(folder):
    files = sorted(path for path in Path(folder).rglob("*.py") if "cases" not in path.relative_to(folder).parts
                   and "fixtures" not in path.relative_to(folder).parts)
    if not files:
        raise PendingError(f"{folder}: no test files")
    return files


def listed_misses(tests, pending):
    """The listed misses of the tests as (file, line, key), checked against the pending list.

    Every xfail must be strict, expect AssertionError alone and give the reason 'listed miss (KEY): ...' with KEY a
    row of the pending list, and every library:target: row must be named by one. Nothing may be skipped."""
    rows = dict(read(pending))
    problems = []
    misses = []
    for path in test_files(tests):
        for line, kind, call in markers(path):
            where = f"{path}:{line}"
            if kind != "xfail":
                problems.append(f"{where}: {kind} is refused, because nothing may be skipped and a listed miss "
                                "is a strict xfail mark")
                continue
            if call is None or call.args:
                problems.append(f"{where}: xfail must be called with keywords alone, strict=True and a reason")
                continue
            if literal(call, "strict") is not True:
                problems.append(f"{where}: xfail is not strict=True")
            # A strict xfail without raises passes on any exception, a missing file or tool among them.
            if raised(call) != "AssertionError":
                problems.append(f"{where}: xfail does not give raises=AssertionError")
            reason = literal(call, "reason")
            match = LISTED.match(reason) if isinstance(reason, str) else None
            if match is None:
                problems.append(f"{where}: the xfail reason is not a literal string that begins 'listed miss (KEY)'")
                continue
            key = match["key"]
            if key not in rows:
                problems.append(f"{where}: listed miss {key} has no row in {pending}")
                continue
            misses.append((path, line, key))

    named = {key for _path, _line, key in misses}
    for key in rows:
        if not key.startswith(TARGET):
            continue
        if "*" in key:
            problems.append(f"{pending}: {key} names no single target; each miss is listed by name")
        elif key not in named:
            problems.append(f"{pending}: {key} is named by no strict xfail in {tests}")

    if problems:
        raise PendingError("\n".join(problems))
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every expected failure of the tests is a listed miss.")
    parser.add_argument("--tests", default="tests")
    parser.add_argument("--pending", default="signoff/pending")
    arguments = parser.parse_args(argv)
    try:
        misses = listed_misses(arguments.tests, arguments.pending)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    for path, line, key in misses:
        print(f"{key}  {path}:{line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
