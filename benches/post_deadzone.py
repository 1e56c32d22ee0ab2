#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from verso import measure, post


def main():
    parser = argparse.ArgumentParser(description="Dead-zone half-width of the deadzone bench's run")
    parser.add_argument("--file", default="deadzone.txt", help="flip points in the run folder")
    args = parser.parse_args()

    post.figure("halfwidth_mv", measure.deadzone_halfwidth(post.run_file(args.file)))


if __name__ == "__main__":
    post.run(main)
