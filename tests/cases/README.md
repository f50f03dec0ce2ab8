# Test cases

The raw files here are generated: `python3 make_cases.py` runs rc.sp in ngspice and writes rc.raw and rc_ascii.raw, then the truncated and garbled copies from them. The other test waveforms are written by the tests themselves, from known formulas.
