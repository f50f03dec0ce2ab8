#!/usr/bin/env python3
# ----------------------------------------------------------------------
# make_cases.py  writes the raw file cases of the tests
# ----------------------------------------------------------------------
"""Runs rc.sp in ngspice, then writes the damaged copies of its output."""
import pathlib
import subprocess

HERE = pathlib.Path(__file__).resolve().parent


def main():
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=HERE, check=True, capture_output=True)

    binary = (HERE / "rc.raw").read_bytes()
    (HERE / "rc_truncated.raw").write_bytes(binary[:len(binary) - 100])

    text = (HERE / "rc_ascii.raw").read_text()
    (HERE / "rc_ascii_truncated.raw").write_text(text[:len(text) // 2])
    (HERE / "rc_garbled_header.raw").write_bytes(binary.replace(b"No. Points:", b"No. Pints:", 1))
    values = text.split("Values:\n")
    (HERE / "rc_garbled_values.raw").write_text(
        values[0] + "Values:\n" + values[1].replace("e-", "x-", 3))


if __name__ == "__main__":
    main()
