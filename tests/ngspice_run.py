"""Runs an ngspice deck in batch and reads the figures that it prints."""
import re
import subprocess


def run_deck(deck, folder):
    """Return code, figures printed as 'name = value', and the whole output."""
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match:
            figures[match.group(1)] = match.group(2)
    return result.returncode, figures, result.stdout
