"""usage: python3 tests/check_run_logs.py build/signoff | --self-test"""

import re
import sys
from pathlib import Path

ERROR = re.compile(r"^(Error\b|PPerror\b|.*\bfatal error\b)", re.I)
CASES = Path(__file__).resolve().parent / "cases/run_logs"


def errors(folder):
    every = sorted(Path(folder).rglob("run.log"))
    # a planted fault's runs are meant to go wrong; signoff judges them by its faults check
    logs = [log for log in every if not any(part.lower().startswith("fault") for part in log.parts)]
    found = []
    for log in logs:
        for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
            if ERROR.match(line):
                found.append(f"{log}:{number}: {line.strip()}")
    return logs, found, len(every) - len(logs)


def main(argv):
    if argv == ["--self-test"]:
        _, bad, _ = errors(CASES / "bad")
        _, good, _ = errors(CASES / "good")
        ok = len(bad) == 2 and not good
        print(f"run-log check on its cases: {len(bad)} of 2 errors found in bad/, {len(good)} in good/")
        return 0 if ok else 1
    if len(argv) != 1:
        print(__doc__)
        return 2
    logs, found, skipped = errors(argv[0])
    if not logs:
        print(f"run-log check: no run.log under {argv[0]}")
        return 1
    for line in found:
        print(line)
    print(f"run-log check: {len(logs)} logs, {len(found)} ngspice error lines; "
          f"{skipped} logs of planted-fault runs not read")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
