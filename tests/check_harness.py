# Runs a check script and counts its test cases

import subprocess
import sys


class Harness:
    def __init__(self, check):
        self.check = check
        self.passed = 0
        self.failed = 0

    def report(self, name, ok, detail):
        if ok:
            self.passed += 1
            print(f"pass {name}")
        else:
            self.failed += 1
            print(f"FAIL {name}: {detail}")

    def run(self, *arguments):
        result = subprocess.run([sys.executable, self.check, *arguments], capture_output=True, text=True,
                                timeout=120)
        return result.returncode, result.stdout + result.stderr

    def expect(self, name, arguments, status, words=(), absent=()):
        """Runs the check, which must exit 0 only for status "pass" and print
        every one of words and none of absent."""
        code, output = self.run(*arguments)
        if (code == 0) != (status == "pass"):
            self.report(name, False, f"exit {code}, wanted {status}:\n{output}")
            return output
        for word in words:
            if word not in output:
                self.report(name, False, f"no \"{word}\" in:\n{output}")
                return output
        for word in absent:
            if word in output:
                self.report(name, False, f"\"{word}\" in:\n{output}")
                return output
        self.report(name, True, "")
        return output

    def finish(self):
        print(f"{self.passed} passed, {self.failed} failed")
        return 1 if self.failed else 0
