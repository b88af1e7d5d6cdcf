"""`make mutations`: plant each bug of tests/mutations.yaml, one at a time, in a scratch copy of the
checkout, run the tests that must catch it there, and print caught or survived per bug.

On demand, outside CI; limited by count: --only picks bugs by id, --jobs how many run at once.
The tests named first run on the unchanged copy (a failing baseline would make every catch
meaningless). Tests that compare with committed files (named test_committed_*) are deselected, so
a bug counts as caught only by a behavioural test. Exit 0 when every bug is caught, 1 when one
survived, 2 on bad input (a table entry that does not apply, a failing baseline).
"""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[1]
TABLE = Path(__file__).with_name("mutations.yaml")
FIELDS = ("id", "why", "file", "old", "new", "tests")
COMMITTED_FILE_TESTS = "test_committed"  # the prefix of every test that compares with a committed file


class TableError(ValueError):
    """A mutation table entry that cannot be applied: names the entry and the field."""


def load(path: Path = TABLE) -> list[dict]:
    entries = (yaml.safe_load(path.read_text()) or {}).get("mutations")
    if not isinstance(entries, list) or not entries:
        raise TableError(f"{path}: 'mutations' must be a non-empty list")
    seen = set()
    for k, m in enumerate(entries):
        where = f"{path.name}: mutation {m.get('id', k) if isinstance(m, dict) else k}"
        if not isinstance(m, dict) or set(m) != set(FIELDS):
            raise TableError(f"{where}: must have exactly the fields {list(FIELDS)}")
        if m["id"] in seen:
            raise TableError(f"{where}: id given twice")
        seen.add(m["id"])
        if not isinstance(m["tests"], list) or not m["tests"]:
            raise TableError(f"{where}: field 'tests' must name at least one test")
        committed = [t for t in m["tests"] if t.split("::")[-1].startswith(COMMITTED_FILE_TESTS)]
        if committed:
            raise TableError(f"{where}: field 'tests' names {committed}, which compare with committed files, not behaviour")
    return entries


def apply(mutation: dict, root: Path) -> None:
    """Plant `mutation` in the copy at `root`; its `old` text must occur exactly once."""
    path = root / mutation["file"]
    if not path.is_file():
        raise TableError(f"mutation {mutation['id']}: field 'file' = {mutation['file']!r} does not exist")
    text = path.read_text()
    count = text.count(mutation["old"])
    if count != 1:
        raise TableError(f"mutation {mutation['id']}: field 'old' occurs {count} times in {mutation['file']}, not once")
    path.write_text(text.replace(mutation["old"], mutation["new"]))


def copy_checkout(source: Path, dest: Path) -> Path:
    """The checkout's tracked and new files (what git would show, no build products) into `dest`."""
    names = subprocess.run(["git", "-C", str(source), "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                           check=True, capture_output=True, text=True).stdout.split("\0")
    for name in filter(None, names):
        if (source / name).is_file():
            (dest / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source / name, dest / name)
    return dest


def run_tests(copy: Path, tests: list[str]) -> tuple[int, str]:
    """pytest on `tests` inside `copy`, importing the copy's package; (exit code, output)."""
    cmd = [sys.executable, "-m", "pytest", "-q", "-x", "-rf", "-p", "no:cacheprovider", "-n", "0", "-k", f"not {COMMITTED_FILE_TESTS}", *tests]
    env = dict(os.environ, PYTHONPATH=str(copy / "src"))
    proc = subprocess.run(cmd, cwd=copy, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return proc.returncode, proc.stdout + proc.stderr


def verdict(code: int, output: str) -> str:
    """caught (a named test failed), survived (all passed) or error (pytest could not run them)."""
    if code == 0:
        return "survived"
    if code == 1:
        failed = re.findall(r"^FAILED (\S+)", output, re.M)
        return f"caught by {failed[0].split(' ')[0] if failed else 'a failing test'}"
    return f"error (pytest exit {code}): {output.strip().splitlines()[-1] if output.strip() else ''}"


def run_mutation(mutation: dict, scratch: Path, source: Path) -> str:
    copy = copy_checkout(source, scratch / mutation["id"])
    apply(mutation, copy)
    return verdict(*run_tests(copy, mutation["tests"]))


def main(argv: list[str] | None = None, source: Path = ROOT, table: Path = TABLE) -> int:
    parser = argparse.ArgumentParser(prog="make mutations", description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--only", nargs="+", metavar="ID", help="run only these bugs (ids of the table)")
    parser.add_argument("--jobs", type=int, default=2, metavar="N", help="bugs run at once, a whole number >= 1 (default 2)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        print(f"make mutations: --jobs = {args.jobs}: must be a whole number >= 1", file=sys.stderr)
        return 2
    try:
        mutations = load(table)
        unknown = sorted(set(args.only or ()) - {m["id"] for m in mutations})
        if unknown:
            raise TableError(f"--only: {unknown} are not ids of {table.name}")
        chosen = [m for m in mutations if not args.only or m["id"] in args.only]
        with tempfile.TemporaryDirectory(prefix="odemux-mutations-") as tmp:
            scratch = Path(tmp)
            for m in chosen:  # every entry applies before anything runs
                apply(m, copy_checkout(source, scratch / "check" / m["id"]))
            baseline = sorted({t for m in chosen for t in m["tests"]})
            code, output = run_tests(copy_checkout(source, scratch / "baseline"), baseline)
            if code != 0:
                raise TableError(f"the named tests fail on the unchanged checkout (pytest exit {code}); fix them first:\n{output[-2000:]}")
            print(f"baseline: the {len(baseline)} named tests pass on the unchanged checkout")
            with ThreadPoolExecutor(args.jobs) as pool:
                results = list(pool.map(lambda m: run_mutation(m, scratch, source), chosen))
    except TableError as err:
        print(f"make mutations: {err}", file=sys.stderr)
        return 2
    for m, result in zip(chosen, results):
        print(f"{'caught  ' if result.startswith('caught') else 'SURVIVED'} {m['id']}: {m['why']}: {result}")
    survived = [m["id"] for m, r in zip(chosen, results) if not r.startswith("caught")]
    print(f"{len(chosen) - len(survived)} of {len(chosen)} planted bugs caught by a behavioural test"
          + (f"; not caught: {', '.join(survived)}" if survived else ""))
    return 1 if survived else 0


if __name__ == "__main__":
    sys.exit(main())
