"""Own checks and sign-off"""

import subprocess
import sys
from pathlib import Path

from icdualrail import pinaccess

ROOT = Path(__file__).resolve().parent.parent


def rule_table():
    """Compare the rule table with the kit's deck; return (passed, lines)."""
    print("check: rule table against the kit's DRC deck", flush=True)
    result = subprocess.run([sys.executable, str(ROOT / "rules" / "generate.py"), "--check"],
                            capture_output=True, text=True, timeout=300)
    lines = (result.stdout + result.stderr).splitlines()
    for line in lines:
        print(line, flush=True)
    return result.returncode == 0


def pin_access(build, body, pending):
    """Run the pin-access report on the built library; return whether it passed."""
    print(f"check: pin access of {build}/{body}", flush=True)
    return pinaccess.main(["--build", str(build), "--body", body, "--pending", str(pending)]) == 0


def isolation(block, body):
    """Check the isolation rings and bias stripes of the routed block; return whether they pass."""
    from icdualrail.block import BlockError, RingError, ring_problems, stripe_problems

    print(f"check: isolation rings and bias stripes of {block}", flush=True)
    try:
        problems = ring_problems(f"{block}.gds") + stripe_problems(f"{block}.def", body)
    except (RingError, BlockError) as error:
        print(f"check: {error}")
        return False
    for problem in problems:
        print(f"check: {problem}")
    return not problems


def signoff(config):
    """Run signoff on a configuration and return (exit code, its last line)."""
    print(f"check: signoff run {config}", flush=True)
    try:
        process = subprocess.Popen(["signoff", "run", str(config)], stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        return None, f"signoff could not start: {error}"
    last = ""
    for line in process.stdout:
        print(line, end="", flush=True)
        if line.strip():
            last = line.rstrip("\n")
    return process.wait(), last


def run(build, body, config, pending, block):
    """Run the own checks, then signoff; return the exit code."""
    own = {
        "rule table": rule_table(),
        "pin access": pin_access(build, body, pending),
        "isolation ring": isolation(block, body),
    }
    summary = ", ".join(f"{name} {'PASS' if passed else 'FAIL'}" for name, passed in own.items())
    code, last = signoff(config)
    print(f"check: own checks: {summary}")
    print(last)
    if not all(own.values()):
        return 1
    return 2 if code is None else code
