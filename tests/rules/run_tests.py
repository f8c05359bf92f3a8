import json
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
GENERATOR = os.path.join(ROOT, "tests", "rules", "make_cases.py")
DRAWN = ["build/gds/vco_core.gds", "build/layout/vco_varactor.gds", "build/layout/vco_bank.gds"]
LINES_A_FILE = 12
TIMEOUT = 300
LINE = re.compile(r"^(\S+) (\S+)(?: ([=>]) ([0-9.]+) \(|: (nothing to judge|no substrate tie)[ ,])")
WORDS = {">": "clear", "nothing to judge": "none", "no substrate tie": "notie"}

results = []


def report(name, problems):
    results.append(not problems)
    print(f"ok {name}" if not problems else f"FAIL {name}: {'; '.join(problems)}", flush=True)


def run(files):
    try:
        done = subprocess.run([sys.executable, SCRIPT] + files, capture_output=True, text=True,
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        return None, {}, [f"timed out after {TIMEOUT} s"]
    figures = {}
    problems = []
    for line in done.stdout.splitlines():
        match = LINE.match(line)
        if not match:
            problems.append(f"unparsed line {line!r}")
            continue
        name, key, sign, value, word = match.groups()
        figures[f"{name} {key}"] = float(value) if sign == "=" else WORDS[sign or word]
    if done.returncode in (0, 1) and len(done.stdout.splitlines()) != LINES_A_FILE * len(files):
        problems.append(f"{len(done.stdout.splitlines())} lines for {len(files)} files")
    if done.returncode in (0, 1) and done.stderr.strip():
        problems.append(f"stderr {done.stderr.strip()!r}")
    if done.returncode == 2 and not done.stderr.strip():
        problems.append("no message on stderr")
    return done.returncode, figures, problems


def compare(expected, found):
    problems = []
    for key, value in expected.items():
        got = found.get(key)
        if isinstance(value, str) or not isinstance(got, float):
            if got != value:
                problems.append(f"{key} {got}, expected {value}")
        elif abs(got - value) > max(0.003, 0.002 * value):
            problems.append(f"{key} = {got:g}, expected {value:g}")
    return problems


# KNOWN-ANSWER CASES
with tempfile.TemporaryDirectory(prefix="rules_cases_") as folder:
    made = subprocess.run([sys.executable, GENERATOR, folder], capture_output=True, text=True)
    manifest = os.path.join(folder, "cases.json")
    if made.returncode or not os.path.isfile(manifest):
        report("make_cases", [f"exit {made.returncode}", made.stderr.strip()[-300:]])
        cases = []
    else:
        with open(manifest) as handle:
            cases = json.load(handle)
    for case in cases:
        status, found, problems = run([os.path.join(folder, name) for name in case["files"]])
        if status != case["exit"]:
            problems.insert(0, f"exit {status}, expected {case['exit']}")
        report(case["name"], problems + compare(case["figures"], found))

# DRAWN BLOCKS
paths = [os.path.join(ROOT, path) for path in DRAWN]
absent = [path for path in DRAWN if not os.path.isfile(os.path.join(ROOT, path))]
if absent:
    report("drawn_blocks", [f"missing {', '.join(absent)} (run make layout)"])
else:
    status, found, problems = run(paths)
    if status != 0:
        problems.insert(0, f"exit {status}, expected 0")
    report("drawn_blocks", problems)

failed = results.count(False)
print(f"{len(results) - failed} passed, {failed} failed")
sys.exit(1 if failed else 0)
