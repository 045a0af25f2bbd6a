import json
import os


class Checks:
    """Named pass-or-fail checks of one bench case, appended to the file in LOGIC_CHECKS."""

    def __init__(self, case):
        self.case = case
        self.failed = []
        self.path = os.environ.get("LOGIC_CHECKS")

    def check(self, name, passed, detail=""):
        passed = bool(passed)
        if self.path:
            with open(self.path, "a") as stream:
                stream.write(json.dumps({"case": self.case, "check": name, "passed": passed,
                                         "detail": str(detail)}) + "\n")
        if not passed:
            self.failed.append(f"{name}: {detail}")
        return passed

    def finish(self):
        assert not self.failed, "; ".join(self.failed)
