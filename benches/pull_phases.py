"""Frequency shift at each of the pull bench's eight load phases, from one or more run folders."""

import sys

from benches.macro import post
from benches.pull import PHASES, frequency


def main():
    folders = sys.argv[1:]
    if not folders:
        print("usage: python3 -m benches.pull_phases RUN_FOLDER ...", file=sys.stderr)
        sys.exit(2)
    for folder in folders:
        matched = frequency(folder, "pull_matched.txt")
        print(f"{folder}: matched {matched / 1e9:.4f} GHz")
        for angle in PHASES:
            shift = (frequency(folder, f"pull_{angle}") - matched) / 1e6
            print(f"  shift_{angle}_mhz = {shift:+.2f}")


if __name__ == "__main__":
    post("pull_phases", main)
