"""Run a layout script and read the figures it prints"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_script(script, *arguments):
    """Run SCRIPT with ARGUMENTS from the project root; return the result and its 'name = number' figures."""
    result = subprocess.run([sys.executable, str(script), *map(str, arguments)],
                            capture_output=True, text=True, cwd=ROOT, timeout=120)
    print(result.stdout, result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            assert match.group(1) not in figures, f"{match.group(1)} printed twice"
            figures[match.group(1)] = float(match.group(2))
    return result, figures
