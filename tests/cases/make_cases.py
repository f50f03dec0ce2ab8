#!/usr/bin/env python3
# ----------------------------------------------------------------------
# make_cases.py  writes the raw file cases of the tests
# ----------------------------------------------------------------------
"""Runs rc.sp in ngspice in a folder, then writes damaged copies of its output there."""
import pathlib
import shutil
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent


def make(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(HERE / "rc.sp", folder / "rc.sp")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, check=True, capture_output=True)

    binary = (folder / "rc.raw").read_bytes()
    (folder / "rc_truncated.raw").write_bytes(binary[:len(binary) - 100])
    (folder / "rc_garbled_header.raw").write_bytes(binary.replace(b"No. Points:", b"No. Pints:", 1))

    text = (folder / "rc_ascii.raw").read_text()
    (folder / "rc_ascii_truncated.raw").write_text(text[:len(text) // 2])
    head, values = text.split("Values:\n")
    (folder / "rc_garbled_values.raw").write_text(head + "Values:\n" + values.replace("e-", "x-", 3))
    return folder


if __name__ == "__main__":
    make(sys.argv[1] if len(sys.argv) > 1 else ".")
